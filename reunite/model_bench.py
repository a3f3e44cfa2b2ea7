"""Model bench: block runs at the corner, the tester's trim on the model, then SNDR near Nyquist"""

import math
import re

import numpy as np

from . import mdac, model, spectrum, spice, tester, trim_bench

ROOT = spice.ROOT

CODE = 16
RESIDUES = [-0.2, 0.2, -0.45, 0.45]

# Nine conversions of four cycles put the third harmonic on a bin that only the sixth shares, and the
# fifth and seventh, which the input switches also make, on other bins.
SAMPLES = 9
SAMPLE_CYCLES = 4
REPEATS = 4
WEIGHTS = 32
NOISE_BAND = (1e3, 1e11)
WEIGHT_FREQUENCY = 1e6
CDAC_TOTALS = {"coarse": 32, "fine": 64}
PREAMP_DEVICES = ["XTA", "XIP", "XIN"]
PARAMETERS = ["mdac_gain", "mdac_trim4", "mdac_trim3", "mdac_trim2", "mdac_trim1", "mdac_trim0",
              "mdac_estimate_error", "mdac_shift_error", "mdac_cubic", "mdac_noise_v", "coarse_parasitic",
              "sampler_a2", "sampler_a3", "sampler_ktc_v", "fine_ktc_v",
              *[f"coarse_weight{bit}" for bit in range(4, -1, -1)], "coarse_dummy",
              *[f"fine_weight{bit}" for bit in range(4, -1, -1)], "fine_dummy",
              "coarse_offset_v", "fine_offset_v", "coarse_noise_v", "fine_noise_v"]


def centre():
    return (CODE - 15.5) * mdac.COARSE_LSB


def line_fit(inputs, outputs, cubic=False):
    """Offset, slope and (with cubic) third-order coefficient of outputs against inputs, by least squares."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    columns = [np.ones_like(inputs), inputs] + ([inputs ** 3] if cubic else [])
    if inputs.size < len(columns) + (1 if cubic else 0) or not np.all(np.isfinite(outputs)):
        raise ValueError("too few or unusable points for the fit")
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), outputs, rcond=None)
    return [float(value) for value in solution]


def mdac_terms(differences, final, estimate, top, bit_gains):
    """Model parameters of the MDAC from its residues at trim code 0 and its gain at each trim bit.

    differences are the inputs less the centre of the coarse code. The residue is fitted as
    o + G x + b x^3, so the cubic term of the model, r - k r^3 with r = G x, has k = -b / G^3.
    The level-shift phase leaves an error that sits inside the measured gain, so e2 is zero and
    e1 is the estimate phase's own shortfall against the final gain.
    """
    _, gain, third = line_fit(differences, final, cubic=True)
    _, estimate_gain = line_fit(differences, estimate)
    _, attenuation = line_fit(differences, top)
    if gain <= 0 or estimate_gain <= 0 or attenuation == 0:
        raise ValueError("a fitted gain has the wrong sign")
    terms = {"mdac_gain": gain, "mdac_cubic": -third / gain ** 3,
             "mdac_estimate_error": 1 - estimate_gain / gain, "mdac_shift_error": 0.0,
             "coarse_parasitic": WEIGHTS * (1 / abs(attenuation) - 1)}
    for bit in range(5):
        terms[f"mdac_trim{bit}"] = 0.0 if bit_gains is None else 1 / bit_gains[bit] - 1 / gain
    return terms


def harmonics(held, cycles, amplitude):
    """Coefficients a2 and a3 of held = v + a2 v^2 + a3 v^3 from held samples of a coherent sine.

    Each harmonic is projected on the phase that a memoryless term gives it, and its size is kept,
    so that its power is the measured one.
    """
    count = len(held)
    spectrum_ = np.fft.fft(np.asarray(held, float)) * 2 / count
    fundamental = spectrum_[cycles % count]
    if abs(fundamental) < amplitude / 2:
        raise ValueError("the held samples carry less than half the input amplitude")
    unit = fundamental / abs(fundamental)
    results = []
    for order, scale in ((2, 2 / amplitude ** 2), (3, 4 / amplitude ** 3)):
        index = order * cycles % count
        value = spectrum_[index] if index <= count // 2 else np.conj(spectrum_[count - index])
        ratio = value / unit ** order
        results.append(math.copysign(abs(ratio), ratio.real) * scale)
    return results


def sampled_instants():
    return [mdac.START + index * mdac.PERIOD + mdac.TRACK for index in range(SAMPLES)]


def coarse_code(value):
    return min(max(math.floor(32 * (value + 0.5)), 0), 31)


def run_mdac(setup, trim_code=0, bits=True, name="model_mdac"):
    """Residues, estimate-phase outputs and comparator inputs at a trim code, and with bits the gain at each bit."""
    inputs = [centre() + residue / mdac.GAIN for residue in RESIDUES]
    starts = [mdac.START + index * mdac.PERIOD for index in range(len(inputs))]
    with mdac.Stage(setup, [(value, CODE) for value in inputs], name) as stage:
        stage.set_tolerance(trim_bench.SEARCH_RELTOL)
        final = stage.residues(trim_code)
        estimate = stage.find("v(outp) - v(outn)", [start + mdac.LEVEL_SHIFT - 0.5e-9 for start in starts])
        top = stage.find("v(topp) - v(topn)", [start + mdac.ESTIMATE - 5e-9 for start in starts])
        bit_gains = None
        if bits:
            bit_gains = []
            for bit in range(5):
                low, high = stage.residues(1 << bit, count=2)
                bit_gains.append((high - low) / (inputs[1] - inputs[0]))
    return [value - centre() for value in inputs], final, estimate, top, bit_gains


def dc_parameters(setup, trim_code):
    """Parameters for DC inputs at one trim code: the MDAC's terms at that code, and both kT/C terms.

    The gain is the one measured at the code, so the model takes it with every trim term at zero.
    Sampling distortion is left out, because a DC input gives none.
    """
    return {**mdac_terms(*run_mdac(setup, trim_code, bits=False, name="model_dc")), **block_terms(setup)}


def block_terms(setup):
    """Terms of the CDACs, the comparators and the OTA from their own short runs.

    Both comparators are the one cell, so they share the preamplifier's noise. The OTA's noise is
    taken from the level-shift phase, because that phase corrects the estimate phase's output, its
    noise included, as it corrects the estimate's settling error.
    """
    terms = {"sampler_ktc_v": noise_deck(setup, "coarse"), "fine_ktc_v": noise_deck(setup, "fine"),
             **matching_terms(setup)}
    terms["coarse_noise_v"] = terms["fine_noise_v"] = comparator_noise(setup)
    estimate_noise, terms["mdac_noise_v"] = ota_noise(setup)
    print(f"MDAC output noise from .noise: {1e3 * estimate_noise:.3f} mV rms in the estimate phase,"
          f" {1e3 * terms['mdac_noise_v']:.3f} mV rms in the level-shift phase", flush=True)
    return terms


def matching_terms(setup):
    """Both CDACs' weights and both comparators' offsets, as the run's header draws them."""
    terms = {}
    for block in ("coarse", "fine"):
        weights, dummy = cdac_weights(setup, block)
        terms.update({f"{block}_weight{bit}": weight for bit, weight in zip(range(4, -1, -1), weights)})
        terms[f"{block}_dummy"] = dummy
        terms[f"{block}_offset_v"] = comparator_offset(setup, block)
    return terms


def run_sampler(setup, gain, cubic):
    """Held input at each sampling instant of a coherent sine, read through the MDAC at trim code 0."""
    amplitude = spectrum.FULL_SCALE / 2 * 10 ** (spectrum.LEVEL_DBFS / 20)
    frequency = SAMPLE_CYCLES / SAMPLES / mdac.PERIOD
    phase = 30.0
    values = [amplitude * math.sin(2 * math.pi * frequency * time + math.radians(phase))
              for time in sampled_instants()]
    codes = [coarse_code(value) for value in values]
    with mdac.Stage(setup, [(None, code) for code in codes], "model_sampler",
                    sine=(amplitude, frequency, phase)) as stage:
        stage.set_tolerance(trim_bench.SEARCH_RELTOL)
        residues = stage.residues(0)
    held = [(code - 15.5) * mdac.COARSE_LSB + (residue + cubic * residue ** 3) / gain
            for code, residue in zip(codes, residues)]
    return held, amplitude


def noise_deck(setup, block):
    """Integrated differential noise of a CDAC's top plates while it tracks, from .noise."""
    dut = f"XDAC topp topn vinp vinn refp refn vcm on on {' '.join(['off'] * 10)} vdd vss cdac_{block}"
    lines = [f"* {block} sampling noise", setup.header_text(), setup.cells_text(),
             "VDD vdd 0 {vdd}", "VSS vss 0 0", "VON on 0 {vdd}", "VOFF off 0 0",
             "VRP refp 0 1.15", "VRN refn 0 0.65", "VCM vcm_s 0 0.9", "RCM vcm_s vcm 20",
             "VIP vinp_s 0 dc 0.9 ac 1", "RIP vinp_s vinp 50", "VIN vinn_s 0 dc 0.9", "RIN vinn_s vinn 50",
             dut, ".control",
             f"noise v(topp,topn) vip dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
             "setplot noise2", "print onoise_total", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", setup.folder, f"model_noise_{block}")
    total = spice.values(log).get("onoise_total")
    if total is None or not math.isfinite(total) or total <= 0:
        raise spice.SimulationError(f"the {block} noise run gave no total")
    return total


def normalised_weights(swings, total):
    """Weights of the bits, MSB first, from their top-plate swings, with the dummy taken equal to the LSB.

    swings are ordered from bit 0 up, and the weights and the dummy sum to total.
    """
    swings = [float(value) for value in swings]
    if len(swings) != 5 or not all(math.isfinite(value) and value > 0 for value in swings):
        raise ValueError("a CDAC weight run gave no positive swing for every bit")
    scale = total / (sum(swings) + swings[0])
    return [scale * swings[bit] for bit in range(4, -1, -1)], scale * swings[0]


def cdac_weights(setup, block):
    """Bit weights of a CDAC from its netlist, each bit set alone in turn.

    The references swing at one frequency and the top plates follow by the set bit's share of the
    array. The dummy is drawn as the LSB cap and is taken equal to it.
    """
    lines = [f"* {block} CDAC weights", setup.header_text(), setup.cells_text(),
             "VDD vdd 0 {vdd}", "VSS vss 0 0", "VOFF off 0 0", "VCM vcm 0 0.9",
             "VRP refp 0 dc 1.15 ac 0.5", "VRN refn 0 dc 0.65 ac -0.5",
             *[f"VUP{bit} up{bit} 0 0" for bit in range(5)],
             f"XB topp topn vcm vcm refp refn vcm off off up4 up3 up2 up1 up0 {' '.join(['off'] * 5)}"
             f" vdd vss cdac_{block}",
             "RLP topp vcm 1G", "RLN topn vcm 1G", ".control"]

    # Set one bit at a time on the one array, top plates open
    # A copy of the array for each bit would take five times the parse, and under mismatch
    # each copy would draw its own capacitors.
    for bit in range(5):
        lines += [f"alter vup{index} dc={setup.vdd if index == bit else 0:g}" for index in range(5)]
        lines += [f"ac lin 1 {WEIGHT_FREQUENCY:g} {WEIGHT_FREQUENCY:g}",
                  f"let swing{bit} = mag(v(topp) - v(topn))", f"print swing{bit}"]
    lines += [".endc", ".end"]
    found = spice.values(spice.run("\n".join(lines) + "\n", setup.folder, f"model_weights_{block}"))
    return normalised_weights([found.get(f"swing{bit}", math.nan) for bit in range(5)], CDAC_TOTALS[block])


def comparator_offset(setup, block):
    """Offset of the comparator on a CDAC's top plates, in the model's sign, from the comparator bench's deck.

    The deck reads the input v(topn) - v(topp) at which OUTP turns high. The model's comparator turns
    high when its input plus its offset is positive, so its offset is that trip point negated.
    """
    body = offset_deck((ROOT / "benches" / "comparator.sp").read_text(), block)
    deck = "\n".join([f"* {block} comparator offset", setup.header_text(), setup.cells_text(body), body])
    return model_offset(spice.values(spice.run(deck, setup.folder, f"model_offset_{block}")).get("offset_mv"))


def offset_deck(text, block):
    """The comparator deck without its title, on the given CDAC, ending once it prints its trip point."""
    body = text.split("\n", 1)[1]
    if block == "fine":
        body, count = re.subn(r"\bcdac_coarse\b", "cdac_fine", body)
        if count != 1:
            raise spice.SimulationError("the comparator deck has no single coarse CDAC to replace")

    # Drop the decision-time run after the trip point, because it gives no term of the model
    body, count = re.subn(r"(?ms)^(print offset_mv[ \t]*\n).*", r"\1.endc\n.end\n", body)
    if count != 1:
        raise spice.SimulationError("the comparator deck prints no offset_mv")
    return body


def model_offset(trip_mv):
    """The model's offset in volts for a comparator whose output turns high at trip_mv."""
    if trip_mv is None or not math.isfinite(trip_mv):
        raise spice.SimulationError("the comparator deck gave no offset")
    return -trip_mv * 1e-3


def preamp_lines(cells):
    """The comparator's tail and input pair, as the netlist has them."""
    match = re.search(r"(?ims)^\.subckt\s+comparator\b.*?^\.ends", cells)
    if not match:
        raise spice.SimulationError("the netlist has no comparator")
    found = {}
    for line in match[0].splitlines():
        words = line.split(";")[0].split()
        if words and words[0].upper() in PREAMP_DEVICES:
            found[words[0].upper()] = " ".join(words)
    missing = [name for name in PREAMP_DEVICES if name not in found]
    if missing:
        raise spice.SimulationError(f"the comparator has no {', '.join(missing)}")
    return [found[name] for name in PREAMP_DEVICES]


def window_noise(frequencies, density, window):
    """Rms of an input noise density seen through an integrator that runs for window seconds.

    The integrator's power response is sinc^2(f T), so a white density S gives S^2 / (2 T).
    """
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    if (window <= 0 or frequencies.size < 10 or frequencies.shape != density.shape
            or not np.all(np.isfinite(density)) or np.any(np.diff(frequencies) <= 0)):
        raise ValueError("the noise spectrum or the integration window is unusable")
    return math.sqrt(np.trapezoid(density ** 2 * np.sinc(frequencies * window) ** 2, frequencies))


def integration_window(setup):
    """Time from the comparator's strobe to its preamplifier outputs reaching a third of the supply.

    Near that level the hold nfets let go and the latch takes over, so the preamplifier's noise is
    integrated for about this long.
    """
    lines = ["* comparator integration window", setup.header_text(), setup.cells_text(),
             "VDD vdd 0 {vdd}", "VIP inp_s 0 0.9005", "RIP inp_s inp 1k", "VIN inn_s 0 0.8995", "RIN inn_s inn 1k",
             "VEN en 0 PWL(0 0 1n 0 1.1n {vdd})", "XCMP inp inn en outp outn rdy vdd 0 comparator",
             "COP outp 0 20f", "CON outn 0 20f", "CRD rdy 0 20f", ".control",
             "save xcmp.strobe xcmp.fp xcmp.fn", "tran 5p 6n",
             "let common = (v(xcmp.fp) + v(xcmp.fn))/2",
             f"meas tran tstrobe when v(xcmp.strobe)={setup.vdd / 2:g} rise=1",
             f"meas tran tend when common={setup.vdd / 3:g} fall=1",
             "let window_ns = 1e9*(tend - tstrobe)", "print window_ns", ".endc", ".end"]
    window = spice.values(spice.run("\n".join(lines) + "\n", setup.folder, "model_window")).get("window_ns")
    if window is None or not 0 < window < 5:
        raise spice.SimulationError(f"the comparator's integration window reads {window} ns")
    return window * 1e-9


def comparator_noise(setup):
    """Input-referred noise of the comparator from .noise on its preamplifier, integrated over its window.

    The tail and pair are biased as they are half-way through the integration, with both drains held
    at two thirds of the supply, and their drain currents are read through current-controlled sources.
    The latch and the preamplifier's reset kT/C are divided by the preamplifier's gain and left out.
    """
    cells = setup.cells_text()
    lines = ["* comparator preamplifier noise", setup.header_text(), cells,
             ".subckt reunite_preamp FP FN INP INN STROBE VSS", *preamp_lines(cells), ".ends",
             "VSTROBE strobe 0 {vdd}", "VDRAIN drain 0 {2*vdd/3}", "VFP drain fp 0", "VFN drain fn 0",
             "HFP sensep 0 VFP 1", "HFN sensen 0 VFN 1",
             "VIP inp 0 dc 0.9 ac 1", "VIN inn 0 dc 0.9", "XPRE fp fn inp inn strobe 0 reunite_preamp",
             ".control", f"noise v(sensep, sensen) vip dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
             "setplot noise1", "wrdata model_preamp_noise.txt inoise_spectrum", ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", setup.folder, "model_preamp_noise")
    data = np.loadtxt(setup.folder / "model_preamp_noise.txt", ndmin=2)
    if data.shape[1] != 2:
        raise spice.SimulationError("the preamplifier noise run wrote no single spectrum")
    return window_noise(data[:, 0], data[:, 1], integration_window(setup))


def ota_noise(setup):
    """Integrated differential output noise of the MDAC in its estimate and level-shift phases, from .noise.

    The circuit is the stability deck's at trim code 16, with its loop probes open. Its 1 Gohm
    operating-point paths are made silent, because their noise on the floating nodes belongs to the
    deck and not to the circuit.
    """
    deck = (ROOT / "benches" / "stability.sp").read_text()
    circuit = re.split(r"(?m)^\.control\b", deck.split("\n", 1)[1])[0]
    circuit, count = re.subn(r"(?m)^(RH\w+\s+\S+\s+\S+\s+1G)[ \t]*$", r"\1 noisy=0", circuit)
    if count != 7:
        raise spice.SimulationError(f"the stability deck has {count} operating-point resistors where 7 were expected")
    phases = {"estimate": {"vsest": 1, "vsls": 0, "vsnls": 1}, "shift": {"vsest": 0, "vsls": 1, "vsnls": 0}}
    lines = ["* MDAC noise in amplify", setup.header_text(), setup.cells_text(circuit), circuit, ".control",
             "alter vsamp dc=1", "alter vsge dc=0", "alter vsgl dc=0", "alter vsgc dc=0", "alter vins ac=1"]
    for number, (phase, levels) in enumerate(phases.items()):
        lines += [f"alter {source} dc={level}" for source, level in levels.items()]
        lines += [f"noise v(outp, outn) vins dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
                  f"setplot noise{2 * number + 2}", f"let {phase}_noise = onoise_total", f"print {phase}_noise"]
    lines += [".endc", ".end"]
    found = spice.values(spice.run("\n".join(lines) + "\n", setup.folder, "model_ota_noise"))
    totals = [found.get(f"{phase}_noise") for phase in phases]
    if any(value is None or not math.isfinite(value) or value <= 0 for value in totals):
        raise spice.SimulationError("the MDAC noise run gave no total for each phase")
    return totals


def gain_at(params, code):
    inverse = 1 / params["mdac_gain"] + sum(params[f"mdac_trim{bit}"] for bit in range(5) if code >> bit & 1)
    return 1 / inverse


def main():
    setup = spice.Setup()
    print(f"model bench at {setup.corner}", flush=True)

    # Take the MDAC's terms from its residues
    differences, final, estimate, top, bit_gains = run_mdac(setup)
    params = mdac_terms(differences, final, estimate, top, bit_gains)

    # Take the sampling distortion from a sine read through the MDAC
    held, amplitude = run_sampler(setup, params["mdac_gain"], params["mdac_cubic"])
    params["sampler_a2"], params["sampler_a3"] = harmonics(held, SAMPLE_CYCLES, amplitude)

    # Take the CDACs, comparators, OTA noise and kT/C from their own runs
    params.update(block_terms(setup))
    for name in PARAMETERS:
        print(f"parameter {name} {params[name]:.6g}", flush=True)

    # Trim the model as the tester does
    folder = setup.folder / "model"
    model.build(folder)
    seed = int(setup.seed or 1)

    def convert(levels, trim_code):
        return model.convert(params, [float(level) for level in levels], trim_code, folder, seed=seed)

    found = tester.search(convert, log=lambda line: print(line, flush=True), repeats=REPEATS)
    gain_error = gain_at(params, found.code) / mdac.GAIN - 1
    print(f"trim code {found.code}: tester's estimate {100 * found.gain_error:+.4f} %,"
          f" gain error {100 * gain_error:+.4f} %", flush=True)

    # Convert a coherent sine near Nyquist
    frequency, samples = spectrum.coherent_input()
    result = spectrum.measure(convert(samples, found.code))
    print(f"input {frequency / 1e6:.4f} MHz at {result.level_dbfs:.2f} dBFS", flush=True)
    print(f"trim_code = {found.code}")
    print(f"gain_error_pct = {100 * abs(gain_error):.4f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"sndr_db = {result.sndr_db:.3f}")


if __name__ == "__main__":
    spice.bench_entry(main, "model")
