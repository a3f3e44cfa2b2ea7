"""Measurements of the command benches"""

import math

import numpy as np
import pytest

from reunite import converter, mdac, power, redundancy, residue, spice


def test_values_reads_measures_and_skips_other_lines():
    log = "\n".join(["res0                =  2.504286e-01", "res1                =  -2.503384e-01 from= 1e-9",
                     "Reference value :  5.2e-07", "vdd#branch = nonsense", "Res0 = 3e-3"])
    assert spice.values(log) == {"res0": 3e-3, "res1": -0.2503384}


def test_read_table_names_columns_and_refuses_a_short_file(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1.0 0 2.0\n1e-9 1.5 1e-9 2.5\n")
    table = spice.read_table(path, ["v(a)", "v(b)"])
    assert list(table["v(b)"]) == [2.0, 2.5]
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["v(a)", "v(b)", "v(c)"])


def test_ideal_residue_and_coarse_bits():
    assert mdac.ideal_residue(0.0, 15) == pytest.approx(0.25)
    assert mdac.ideal_residue(0.0, 16) == pytest.approx(-0.25)
    assert mdac.coarse_bits(16) == [1, 0, 0, 0, 0]
    assert mdac.coarse_bits(1) == [0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        mdac.coarse_bits(32)


RESIDUE_CENTRE = 0.5 * mdac.COARSE_LSB
RESIDUE_HALF_SPAN = 0.028


def residue_levels(order):
    return [RESIDUE_CENTRE + RESIDUE_HALF_SPAN * k / 4 for k in order]


def bent_residue(levels, bend):
    return [16 * (level - RESIDUE_CENTRE) + bend * (level - RESIDUE_CENTRE) ** 2 for level in levels]


def test_residue_line_error_of_a_straight_residue_is_zero():
    levels = residue_levels(range(-4, 5))
    assert residue.line_error_pct(levels, bent_residue(levels, 0)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [range(-4, 5), (0, 4, -4, 3, -3, 2, -2, 1, -1)], ids=["rising", "alternating"])
@pytest.mark.parametrize("bend", [pytest.param(-1.5, id="compressive"), pytest.param(1.5, id="expansive")])
def test_residue_line_error_of_compressive_and_expansive_residues(order, bend):
    # Over nine even points the mean of x squared is 5/12 of the half span squared. The best-fit
    # line of a parabola is then 7/12 of bend times half span squared off at the ends, and 5/12
    # off at the centre with the opposite sign.
    levels = residue_levels(order)
    expected = 100 * abs(bend) * RESIDUE_HALF_SPAN ** 2 * 7 / 12 / mdac.FINE_FULL_SCALE
    assert residue.line_error_pct(levels, bent_residue(levels, bend)) == pytest.approx(expected, rel=1e-6)
    assert residue.line_error_pct(levels, bent_residue(levels, 2 * bend)) == pytest.approx(2 * expected, rel=1e-6)


def test_residue_refuses_a_falling_or_missing_output():
    levels = residue.inputs()
    with pytest.raises(ValueError):
        residue.line_error_pct(levels, [-16 * level for level in levels])
    with pytest.raises(ValueError):
        residue.line_error_pct(levels, [math.nan] * len(levels))


def test_residue_memory_known_answer():
    assert residue.memory_pct((0.45, -0.45), (0.0011, -0.0011)) == pytest.approx(100 * 0.0022 / 0.9)
    assert residue.memory_pct((0.45, -0.45), (0.0, 0.0)) == 0
    assert residue.memory_pct((0.45, -0.45), (-0.0011, 0.0011)) == pytest.approx(-100 * 0.0022 / 0.9)


def test_residue_memory_in_both_orders():
    # Unequal residues and outputs, so that a swapped pair or a dropped term changes the answer
    forward = residue.memory_pct((0.44, -0.46), (0.0012, -0.0006))
    backward = residue.memory_pct((-0.46, 0.44), (-0.0006, 0.0012))
    assert forward == pytest.approx(0.2)
    assert backward == pytest.approx(0.2)
    assert residue.memory_pct((0.44, -0.46), (-0.0006, 0.0012)) == pytest.approx(-0.2)


@pytest.mark.parametrize("previous, outputs", [((0.45, None), (0.001, 0.0)), ((0.45, -0.45), (math.nan, 0.0)),
                                               ((math.inf, -0.45), (0.001, 0.0)), ((0.45, -0.45), (0.001, -math.inf)),
                                               ((0.45, -0.45), (0.001,)), ((0.3, 0.3), (0.001, 0.0))])
def test_residue_memory_refuses_a_missing_or_odd_value(previous, outputs):
    with pytest.raises(ValueError):
        residue.memory_pct(previous, outputs)


def test_residue_inputs_each_follow_a_distant_residue():
    plan = residue.conversions()
    assert sorted(residue.ORDER) == list(range(residue.POINTS))
    assert sorted(level for level, _ in plan[len(residue.memory_inputs()):]) == residue.inputs()
    outputs = [mdac.ideal_residue(level, code) for level, code in plan]
    assert min(abs(after - before) for before, after in zip(outputs, outputs[1:])) > 0.4
    assert outputs[0] > 0.4 and outputs[2] < -0.4 and outputs[1] == outputs[3]


def test_fine_bits_follow_the_residue():
    assert mdac.fine_bits(0.0) == [1, 0, 0, 0, 0]
    assert mdac.fine_bits(-mdac.FINE_LSB / 2) == [0, 1, 1, 1, 1]
    assert mdac.fine_bits(0.25) == [1, 1, 0, 0, 0]
    assert mdac.fine_bits(-0.25) == [0, 1, 0, 0, 0]
    assert mdac.fine_bits(2.0) == [1, 1, 1, 1, 1]
    assert mdac.fine_bits(-2.0) == [0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        mdac.fine_bits(math.nan)


def test_chain_clears_the_fine_caps_before_they_join_the_output():
    steps = mdac._phase_levels(2)
    rises = {name: [time for time, level in steps[name][1:] if level == 1] for name in ("f_top", "f_smp", "m_est")}
    for top, sample, estimate in zip(rises["f_top"], rises["f_smp"], rises["m_est"]):
        assert sample - top >= 10e-9
        assert sample == estimate
    # The first residue is +0.23 V, so the fine MSB is set in the second conversion and cleared as F_TOP_I rises
    text = mdac.deck([(0.03, 16), (-0.01, 15)], "* header", "* cells", "chain")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    clear = mdac.START + mdac.PERIOD + mdac.FINE_RESET
    assert f"{clear:.6g} {{1*vdd}} {clear + mdac.EDGE:.6g} {{0*vdd}}" in lines["Vfup4"]
    assert f"{clear:.6g} {{0*vdd}} {clear + mdac.EDGE:.6g} {{1*vdd}}" in lines["Vf_top"]
    assert "XCCMP topn topp c_en" in text


BRACKET = 2 * redundancy.SEARCH / 2 ** redundancy.STEPS


def bisection(decide, low=-redundancy.SEARCH, high=redundancy.SEARCH, steps=redundancy.STEPS):
    """The seven-step bisection that the grid walk must match, with its own refusal at the range ends."""
    start = (low, high)
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    if low == start[0] or high == start[1]:
        raise ValueError("no turn inside the range")
    return (low + high) / 2


def bisection_inputs():
    """Every input at which the bisection decides, as it computes them."""
    inputs = set()

    def record(vin):
        inputs.add(vin)
        return int(vin > trip)

    for cell in range(2 ** redundancy.STEPS):
        trip = -redundancy.SEARCH + (cell + 0.5) * BRACKET
        try:
            bisection(record)
        except ValueError:
            pass
    return inputs


BISECTION_INPUTS = bisection_inputs()


def comparator(trip, zero=None, gain=redundancy.LATCH_GAIN, calls=None):
    """Decisions that turn at trip, and a latch difference through zero at zero (trip where not given)."""
    zero = trip if zero is None else zero

    def decide(vin):
        if calls is not None:
            calls.append(vin)
        return int(vin > trip), gain * (vin - zero)
    return decide


def quiet(_):
    pass


# Trips a quarter and three quarters into a last bracket, where either end is off by more than half
@pytest.mark.parametrize("trip", [-redundancy.SEARCH + 40.25 * BRACKET, -redundancy.SEARCH + 70.75 * BRACKET, -0.0093, 0.0071])
def test_trip_point_within_half_its_last_bracket(trip):
    found = redundancy.trip_point(comparator(trip), log=quiet)
    assert found == pytest.approx(trip, abs=BRACKET / 2)


# Latch zeros on either side of the trip, a gain far from the typical one, and a bent difference
@pytest.mark.parametrize("trip, zero, gain", [
    (-0.0938e-3, -0.25e-3, 5.0), (2.72e-3, 2.49e-3, 5.0), (5.72e-3, 5.4e-3, 5.0), (-5.16e-3, -4.1e-3, 5.0),
    (2.7e-3, 2.7e-3, 2.0), (-3.3e-3, -3.3e-3, 12.0), (11.7e-3, 11.0e-3, 5.0), (-11.7e-3, -11.9e-3, 5.0), (0.0, 0.0, 5.0),
], ids=["sample 1", "sample 2", "zero below", "zero above", "low gain", "high gain", "near the top", "near the bottom",
        "on a grid point"])
def test_trip_point_matches_the_bisection(trip, zero, gain):
    expected = bisection(lambda vin: int(vin > trip))
    calls = []
    found = redundancy.trip_point(comparator(trip, zero, gain, calls), log=quiet)
    assert found == expected
    assert len(calls) == len(set(calls))
    assert set(calls) <= BISECTION_INPUTS


def test_trip_point_matches_the_bisection_on_random_comparators():
    random = np.random.default_rng(11)
    for _ in range(400):
        trip = random.uniform(-11.5e-3, 11.5e-3)
        zero = trip + random.normal(0, 0.5e-3)
        gain = random.uniform(3, 8)
        bend = random.uniform(-2e3, 2e3)
        decide = lambda vin: (int(vin > trip), gain * (vin - zero) + bend * (vin - zero) ** 3)
        assert redundancy.trip_point(decide, log=quiet) == bisection(lambda vin: decide(vin)[0])


@pytest.mark.parametrize("trip, zero, most", [(-0.0938e-3, -0.25e-3, 3), (2.72e-3, 2.49e-3, 4), (-5.16e-3, -5.0e-3, 4),
                                              (5.72e-3, 5.72e-3, 4)])
def test_trip_point_takes_few_decisions_where_the_latch_points_near(trip, zero, most):
    calls = []
    redundancy.trip_point(comparator(trip, zero, calls=calls), log=quiet)
    assert calls[0] == 0
    assert len(calls) <= most


# A latch difference that saturates a few millivolts from its zero, as the latch does
@pytest.mark.parametrize("trip, zero", [(5.72e-3, 5.6e-3), (-5.16e-3, -5.0e-3), (8.1e-3, 8.3e-3)])
def test_trip_point_takes_few_decisions_on_a_saturating_latch(trip, zero):
    calls = []

    def decide(vin):
        calls.append(vin)
        return int(vin > trip), 0.02 * math.tanh(redundancy.LATCH_GAIN * (vin - zero) / 0.02)

    found = redundancy.trip_point(decide, log=quiet)
    assert found == bisection(lambda vin: int(vin > trip))
    assert len(calls) <= 6


# A latch zero five cells off the trip makes the bracket close from below, and from above
@pytest.mark.parametrize("offset, walk", [(-5 * BRACKET, 1), (5 * BRACKET, -1)], ids=["walk up", "walk down"])
def test_trip_point_walks_from_either_side(offset, walk):
    trip = 1.3 * BRACKET
    calls = []
    found = redundancy.trip_point(comparator(trip, trip + offset, calls=calls), log=quiet)
    assert found == bisection(lambda vin: int(vin > trip))
    walked = calls[1:]
    assert len(walked) >= 2
    assert all(walk * (after - before) > 0 for before, after in zip(walked, walked[1:]))


@pytest.mark.parametrize("decide", [
    lambda vin: (int(vin < 0.001), 5.2 * (0.001 - vin)),
    lambda vin: (int(vin > 0.0125), 5.2 * (vin - 0.0125)),
    lambda vin: (int(vin > -0.0125), 5.2 * (vin + 0.0125)),
    lambda vin: (0, -1.0),
    lambda vin: (1, 1.0),
], ids=["swapped", "above the search", "below the search", "never 1", "always 1"])
def test_trip_point_refuses_a_swapped_distant_or_unturning_decision(decide):
    with pytest.raises(ValueError, match="does not turn"):
        redundancy.trip_point(decide, log=quiet)


@pytest.mark.parametrize("decide, reason", [
    (lambda vin: (int(vin > 0.001), math.nan), "not a number"),
    (lambda vin: (int(vin > 0.001), 5.2 * (vin - 0.001) if vin < 0.0005 else math.inf), "not a number"),
    (lambda vin: (2 * int(vin > 0.001), 5.2 * (vin - 0.001)), "not 0 or 1"),
], ids=["no latch level", "a later level broken", "not a decision"])
def test_trip_point_refuses_a_garbled_decision(decide, reason):
    with pytest.raises(ValueError, match=reason):
        redundancy.trip_point(decide, log=quiet)


def test_trip_point_probes_inside_the_bracket_when_the_guess_falls_on_a_decided_point():
    calls = []
    found = redundancy.trip_point(comparator(-0.4 * BRACKET, 0.0, calls=calls), log=quiet)
    assert found == pytest.approx(-0.5 * BRACKET)
    assert calls == pytest.approx([0, -BRACKET], abs=1e-15)
    calls.clear()
    found = redundancy.trip_point(comparator(0.4 * BRACKET, 0.0, calls=calls), log=quiet)
    assert found == pytest.approx(0.5 * BRACKET)
    assert calls == pytest.approx([0, BRACKET], abs=1e-15)


@pytest.mark.parametrize("below, above", [(0.31, -0.12), (-0.12, 0.31), (-0.31, 0.12), (0.12, -0.31)])
def test_residue_peak_takes_the_larger_magnitude_in_either_order_and_sign(below, above):
    assert redundancy.residue_peak(below, above) == pytest.approx(0.31)


@pytest.mark.parametrize("below, above", [(math.nan, 0.2), (0.2, math.nan), (-math.inf, 0.2)])
def test_residue_peak_refuses_a_missing_residue(below, above):
    with pytest.raises(ValueError):
        redundancy.residue_peak(below, above)


def table_for(codes, vdd=1.8, drdy=True, settle=0.0):
    """A record with a one-clock DRDY pulse for each code, and bits that change settle seconds after it rises."""
    times = np.arange(0, converter.read_time(len(codes) - 1) + 30e-9, 0.5e-9)
    table = {"time": times, "v(drdy)": np.zeros(times.size)}
    for bit in range(10):
        table[f"v(dout{bit})"] = np.zeros(times.size)
    for index, code in enumerate(codes):
        start = converter.read_time(index) - 2 * converter.CLOCK
        if drdy:
            table["v(drdy)"][(times >= start) & (times < start + converter.CLOCK)] = vdd
        held = (times >= start + settle) & (times < start + settle + converter.CONVERSION)
        for bit in range(10):
            table[f"v(dout{bit})"][held] = vdd * ((code >> bit) & 1)
    return table


def word_at(table, time, vdd=1.8):
    return sum(int(np.interp(time, table["time"], table[f"v(dout{bit})"]) > vdd / 2) << bit for bit in range(10))


def test_decode_reads_each_word_in_order():
    codes = [5, 1000, 513]
    assert converter.decode(table_for(codes), 3, 1.8) == codes
    assert converter.decode(table_for(codes[::-1]), 3, 1.8) == codes[::-1]


def test_decode_reads_bits_that_settle_after_drdy_rises():
    # Hold the previous word at the DRDY edge, and settle well before the middle of the pulse
    codes = [5, 1000, 513]
    table = table_for(codes, settle=4e-9)
    edges = [converter.read_time(index) - 2 * converter.CLOCK for index in range(len(codes))]
    assert [word_at(table, edge) for edge in edges] == [0, 5, 1000]
    assert [word_at(table, edge + converter.CLOCK / 2) for edge in edges] == codes
    assert converter.decode(table, 3, 1.8) == codes


def test_decode_fails_without_drdy_or_with_a_half_level():
    with pytest.raises(spice.SimulationError):
        converter.decode(table_for([5, 6]), 3, 1.8)
    with pytest.raises(spice.SimulationError):
        converter.decode(table_for([5, 6], drdy=False), 2, 1.8)
    table = table_for([5, 6])
    table["v(dout0)"][:] = 0.9
    with pytest.raises(spice.SimulationError):
        converter.decode(table, 2, 1.8)


def control_lines(text):
    return text[text.index(".control"):].splitlines()


def test_deck_stops_once_the_last_code_is_read():
    levels = [0.0, 0.31, -0.27]
    lines = control_lines(converter.deck(levels, 16, "* header", "* cells", "top.spice", "title"))
    assert f"tran 1n {converter.read_time(2):.6g}" in lines
    lines = control_lines(converter.deck(levels, 16, "* header", "* cells", "top.spice", "title", stop=520e-9))
    assert "tran 1n 5.2e-07" in lines


def test_power_window_is_one_whole_conversion_after_the_first():
    start = converter.FIRST_EDGE + converter.CONVERSION
    assert power.MEASURED == 1
    assert start + power.MEASURED * converter.CONVERSION <= converter.read_time(len(power.LEVELS) - 1)
    # The first code is out before the run stops
    assert converter.read_time(0) < start + power.MEASURED * converter.CONVERSION


def test_setup_needs_signoff_variables():
    with pytest.raises(spice.SimulationError):
        spice.Setup({})


def test_mean_power_known_answer_and_sign():
    times = np.linspace(0, 100e-9, 1001)
    table = {"time": times, "i(vdd)": np.where(times < 50e-9, -1e-3, -3e-3)}
    assert power.mean_power(table, 0, 100e-9, 1.8) == pytest.approx(1.8 * 2e-3, rel=1e-3)
    assert power.mean_power(table, 50e-9, 100e-9, 1.8) == pytest.approx(1.8 * 3e-3, rel=1e-3)
    assert power.mean_power(table, 0, 50e-9, 1.8) == pytest.approx(1.8 * 1e-3, rel=5e-3)
    with pytest.raises(ValueError):
        power.mean_power(table, 100e-9, 0, 1.8)


DIVIDER = "* divider\nV1 a 0 dc 1\nR1 a b 3k\nR2 b 0 1k\n.end\n"


def test_session_alters_and_reads_a_known_divider(tmp_path):
    with spice.Session(DIVIDER, tmp_path, "divider") as session:
        session.command("op")
        first = spice.values(session.command("let vb = v(b)\nprint vb"))["vb"]
        session.command("alter v1 dc=2")
        session.command("op")
        second = spice.values(session.command("let vb = v(b)\nprint vb"))["vb"]
    assert first == pytest.approx(0.25)
    assert second == pytest.approx(0.5)


def test_session_raises_on_a_missing_vector_or_failed_measure(tmp_path):
    with spice.Session(DIVIDER, tmp_path, "divider") as session:
        session.command("op")
        with pytest.raises(spice.SimulationError):
            session.command("print v(nowhere)")
        with pytest.raises(spice.SimulationError):
            session.command("meas op x find v(b)")


def test_run_raises_on_a_broken_deck(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nR1 a 0 1k\nXU a missing_cell\n.op\n.end\n", tmp_path, "broken")


def test_converter_deck_writes_its_table_under_its_own_name():
    text = converter.deck([0.1, -0.2], 16, "* header", "* cells", "reunite_adc.spice", "staircase2")
    assert "wrdata staircase2.txt i(vdd) v(drdy)" in text
    assert "converter.txt" not in text


def test_converter_deck_sets_its_own_truncation_tolerance():
    text = converter.deck([0.1], 16, "* header", "* cells", "reunite_adc.spice", "power")
    lines = text.splitlines()
    assert f"set xtrtol={converter.TRTOL}" in lines
    assert lines.index(f"set xtrtol={converter.TRTOL}") < next(i for i, line in enumerate(lines) if line.startswith("tran "))
