"""Model bench: parameter extraction from block-run figures"""

import math

import numpy as np
import pytest

from reunite import model_bench


def sine_samples(a2, a3, amplitude=0.47, phase=0.7):
    count, cycles = model_bench.SAMPLES, model_bench.SAMPLE_CYCLES
    values = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)
    return values + a2 * values ** 2 + a3 * values ** 3


@pytest.mark.parametrize("a2, a3", [(0.0, 0.0), (1e-3, -4e-3), (-2e-3, 3e-3), (5e-4, 2e-3)])
def test_harmonics_known_coefficients(a2, a3):
    found = model_bench.harmonics(sine_samples(a2, a3), model_bench.SAMPLE_CYCLES, 0.47)
    assert found[0] == pytest.approx(a2, abs=1e-6)
    assert found[1] == pytest.approx(a3, abs=1e-6)


def test_harmonics_any_phase():
    for phase in (0.0, 1.0, 2.5, -1.2):
        found = model_bench.harmonics(sine_samples(1e-3, -4e-3, phase=phase), model_bench.SAMPLE_CYCLES, 0.47)
        assert found == pytest.approx([1e-3, -4e-3], abs=1e-6)


@pytest.mark.parametrize("order", [2, 4, 5, 7])
def test_other_harmonics_stay_out_of_the_third(order):
    count, cycles = model_bench.SAMPLES, model_bench.SAMPLE_CYCLES
    angle = 2 * np.pi * cycles * np.arange(count) / count + 0.7
    held = 0.47 * np.sin(angle) + 1e-3 * np.sin(order * angle + 0.4)
    found = model_bench.harmonics(held, cycles, 0.47)
    print(f"harmonic {order} of 1 mV on {count} samples: a2 {found[0]:.3g}, a3 {found[1]:.3g}")
    assert found[1] == pytest.approx(0, abs=1e-9)


def test_harmonics_refuses_a_record_without_the_sine():
    with pytest.raises(ValueError):
        model_bench.harmonics(np.zeros(model_bench.SAMPLES), model_bench.SAMPLE_CYCLES, 0.47)


def residues(gain, cubic, offset, differences):
    ideal = gain * np.asarray(differences)
    return list(offset + ideal - cubic * ideal ** 3)


def test_mdac_terms_known_answer():
    differences = [residue / 16 for residue in model_bench.RESIDUES]
    final = residues(15.9, 0.02, 0.003, differences)
    estimate = list(15.5 * np.asarray(differences))
    top = list(-0.8 * np.asarray(differences) + 0.001)
    bit_gains = [15.85, 15.8, 15.7, 15.5, 15.1]
    terms = model_bench.mdac_terms(differences, final, estimate, top, bit_gains)
    assert terms["mdac_gain"] == pytest.approx(15.9, rel=1e-4)
    assert terms["mdac_cubic"] == pytest.approx(0.02, rel=0.05)
    assert terms["mdac_estimate_error"] == pytest.approx(1 - 15.5 / 15.9, rel=1e-3)
    assert terms["mdac_shift_error"] == 0
    assert terms["coarse_parasitic"] == pytest.approx(32 * (1 / 0.8 - 1), rel=1e-6)
    assert terms["mdac_trim0"] == pytest.approx(1 / 15.85 - 1 / 15.9, rel=1e-3)
    assert terms["mdac_trim4"] == pytest.approx(1 / 15.1 - 1 / 15.9, rel=1e-3)
    assert terms["mdac_trim4"] > terms["mdac_trim0"] > 0


def test_mdac_terms_cubic_sign():
    differences = [residue / 16 for residue in model_bench.RESIDUES]
    compressive = model_bench.mdac_terms(differences, residues(16, 0.03, 0, differences), differences,
                                         differences, [16] * 5)
    expansive = model_bench.mdac_terms(differences, residues(16, -0.03, 0, differences), differences,
                                       differences, [16] * 5)
    assert compressive["mdac_cubic"] > 0 > expansive["mdac_cubic"]


def test_mdac_terms_refuse_garbled_figures():
    differences = [residue / 16 for residue in model_bench.RESIDUES]
    final = residues(16, 0, 0, differences)
    final[1] = math.nan
    with pytest.raises(ValueError):
        model_bench.mdac_terms(differences, final, differences, differences, [16] * 5)
    with pytest.raises(ValueError):
        model_bench.mdac_terms(differences[:2], final[:2], differences[:2], differences[:2], [16] * 5)
    with pytest.raises(ValueError):
        model_bench.mdac_terms(differences, [-value for value in residues(16, 0, 0, differences)], differences,
                               differences, [16] * 5)


def test_gain_at_codes():
    params = {"mdac_gain": 16.5, **{f"mdac_trim{bit}": 0.0002 * (1 << bit) for bit in range(5)}}
    assert model_bench.gain_at(params, 0) == pytest.approx(16.5)
    assert model_bench.gain_at(params, 5) == pytest.approx(1 / (1 / 16.5 + 0.0002 * 5))
    assert model_bench.gain_at(params, 31) < model_bench.gain_at(params, 16) < model_bench.gain_at(params, 1)


def test_weights_of_a_binary_array():
    weights, dummy = model_bench.normalised_weights([0.01, 0.02, 0.04, 0.08, 0.16], 32)
    assert weights == pytest.approx([16, 8, 4, 2, 1])
    assert dummy == pytest.approx(1)


def test_weights_keep_the_bit_order_and_the_total():
    swings = [1.0, 2.1, 3.9, 8.0, 16.2]
    weights, dummy = model_bench.normalised_weights(swings, 64)
    assert sum(weights) + dummy == pytest.approx(64)
    assert weights[0] / weights[4] == pytest.approx(16.2)
    assert weights[3] / weights[4] == pytest.approx(2.1)
    assert dummy == pytest.approx(weights[4])


def test_weights_refuse_a_missing_or_dead_bit():
    with pytest.raises(ValueError):
        model_bench.normalised_weights([0.01, 0.02, 0.04, 0.08], 32)
    with pytest.raises(ValueError):
        model_bench.normalised_weights([0.01, 0.02, math.nan, 0.08, 0.16], 32)
    with pytest.raises(ValueError):
        model_bench.normalised_weights([0.01, 0.0, 0.04, 0.08, 0.16], 32)


def test_window_noise_of_a_white_density():
    frequencies = np.logspace(3, 12, 2000)
    density = np.full_like(frequencies, 10e-9)
    for window in (0.5e-9, 2e-9):
        assert model_bench.window_noise(frequencies, density, window) == pytest.approx(
            10e-9 / math.sqrt(2 * window), rel=0.02)


def test_window_noise_counts_only_what_the_window_passes():
    frequencies = np.logspace(3, 12, 2000)
    low = np.where(frequencies < 1e8, 10e-9, 0.0)
    high = np.where(frequencies > 1e11, 10e-9, 0.0)
    assert model_bench.window_noise(frequencies, low, 1e-9) == pytest.approx(10e-9 * math.sqrt(1e8 - 1e3), rel=0.02)
    # Above 1/T the window passes S^2 / (2 pi^2 T^2 f^2) on average
    assert model_bench.window_noise(frequencies, high, 1e-9) == pytest.approx(
        10e-9 / (math.pi * 1e-9 * math.sqrt(2e11)), rel=0.1)


def test_window_noise_refuses_garbled_input():
    frequencies = np.logspace(3, 12, 100)
    with pytest.raises(ValueError):
        model_bench.window_noise(frequencies, np.full(100, math.nan), 1e-9)
    with pytest.raises(ValueError):
        model_bench.window_noise(frequencies[::-1], np.full(100, 1e-9), 1e-9)
    with pytest.raises(ValueError):
        model_bench.window_noise(frequencies, np.full(100, 1e-9), 0)
    with pytest.raises(ValueError):
        model_bench.window_noise(frequencies, np.full(99, 1e-9), 1e-9)


def test_model_offset_has_the_opposite_sign_of_the_trip_point():
    assert model_bench.model_offset(1.5) == pytest.approx(-1.5e-3)
    assert model_bench.model_offset(-0.2) == pytest.approx(0.2e-3)
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.model_offset(None)
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.model_offset(math.nan)


COMPARATOR = """* other cell
.subckt other A B
XIP A B C D sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt comparator INP INN EN OUTP OUTN RDY VDD VSS
XTA PTAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ; tail
XIP FP INP PTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ; pair
XIN FN INN PTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1
XRP FP STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def test_preamp_lines_come_from_the_comparator_alone():
    lines = model_bench.preamp_lines(COMPARATOR)
    assert [line.split()[0] for line in lines] == ["XTA", "XIP", "XIN"]
    assert lines[1] == "XIP FP INP PTAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=1"
    assert not any(";" in line for line in lines)


def test_preamp_lines_refuse_a_netlist_without_them():
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.preamp_lines(COMPARATOR.replace("XIN FN", "XINX FN"))
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.preamp_lines("* nothing\n")


def test_offset_deck_ends_at_the_trip_point_on_either_cdac():
    text = (model_bench.ROOT / "benches" / "comparator.sp").read_text()
    for block in ("coarse", "fine"):
        body = model_bench.offset_deck(text, block)
        print(f"{block} offset deck: {len(body.splitlines())} of {len(text.splitlines())} lines")
        assert body.endswith("print offset_mv\n.endc\n.end\n")
        assert "decision_ns" not in body and "tran 0.2n 183n" in body
        assert ("cdac_fine" in body) == (block == "fine")
        assert ("cdac_coarse" in body) == (block == "coarse")


def test_offset_deck_refuses_a_deck_without_its_trip_point():
    text = (model_bench.ROOT / "benches" / "comparator.sp").read_text()
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.offset_deck(text.replace("print offset_mv", "print offset"), "coarse")
    with pytest.raises(model_bench.spice.SimulationError):
        model_bench.offset_deck(text.replace("cdac_coarse", "cdac_other"), "fine")


# Stand-in CDAC whose bit k caps go to the references when UPk is high and to VCM when it is low
STAND_IN_CDAC = """.subckt cdac_coarse TOPP TOPN VINP VINN VREFP VREFN VCM SMP TOP UP4 UP3 UP2 UP1 UP0 DN4 DN3 DN2 DN1 DN0 VDD VSS
{bits}
CDP TOPP VCM 1p
CDN TOPN VCM 1p
.ends
"""


def stand_in_setup(tmp_path, weights):
    bits = []
    for bit, weight in zip(range(4, -1, -1), weights):
        bits += [f"BP{bit} bp{bit} 0 v=v(vcm) + (v(vrefp) - v(vcm)) * v(up{bit}) / 1.8",
                 f"BN{bit} bn{bit} 0 v=v(vcm) + (v(vrefn) - v(vcm)) * v(up{bit}) / 1.8",
                 f"CP{bit} TOPP bp{bit} {weight}p", f"CN{bit} TOPN bn{bit} {weight}p"]
    (tmp_path / "header.spice").write_text("* stand-in corner\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(STAND_IN_CDAC.format(bits="\n".join(bits)))
    return model_bench.spice.Setup({
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "27"})


def test_cdac_weights_of_a_stand_in_array_come_out_in_bit_order(tmp_path):
    drawn = [16.4, 8.0, 3.9, 2.1, 1.0]
    weights, dummy = model_bench.cdac_weights(stand_in_setup(tmp_path, drawn), "coarse")
    scale = 32 / (sum(drawn) + drawn[4])
    print(f"stand-in weights {[round(weight, 4) for weight in weights]}, dummy {dummy:.4f}")
    assert weights == pytest.approx([scale * weight for weight in drawn], rel=1e-6)
    assert dummy == pytest.approx(scale * drawn[4], rel=1e-6)


def test_cdac_weights_fail_on_a_dead_bit(tmp_path):
    setup = stand_in_setup(tmp_path, [16, 8, 4, 2, 1])
    cells = setup.netlist.read_text().replace("v(up2) / 1.8", "0")
    setup.netlist.write_text(cells)
    with pytest.raises(ValueError):
        model_bench.cdac_weights(setup, "coarse")
