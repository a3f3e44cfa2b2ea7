"""Whole converter on a DC staircase"""

import numpy as np

from . import spice

CLOCK = 25e-9
CONVERSION = 10 * CLOCK
RELEASE = 10e-9
FIRST_EDGE = 20e-9
SAMPLE = 2 * CLOCK
BITS = [f"dout{bit}" for bit in range(10)]

# ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices unless xtrtol is set. At 2 the
# staircase keeps its ten codes at tt and ss_cold with a quarter fewer time points, while 3 moved six
# of them at ss_cold.
TRTOL = 2


def sample_time(index):
    """Coarse sampling instant of conversion index (the start of its cycle 2)."""
    return FIRST_EDGE + index * CONVERSION + SAMPLE


def read_time(index):
    """End of cycle 5 of the conversion after index, by which DRDY carries the code of conversion index."""
    return FIRST_EDGE + (index + 1) * CONVERSION + 6 * CLOCK


def _input_pwl(levels, sign):
    """Each level is held from 5 ns after the previous sampling instant, with 1 ns edges."""
    points = [(0.0, 0.9 + sign * levels[0] / 2)]
    for index in range(1, len(levels)):
        start = sample_time(index - 1) + 5e-9
        points += [(start, 0.9 + sign * levels[index - 1] / 2), (start + 1e-9, 0.9 + sign * levels[index] / 2)]
    return "pwl(" + " ".join(f"{time:.6g} {value:.9g}" for time, value in points) + ")"


def deck(levels, trim_code, header, cells, top, title, extra_saves=(), stop=None):
    """A deck that converts each level once, and keeps the output bits, DRDY and the supply current.

    The run ends once the last code has been read, or at stop. RST_N starts high and pulses low,
    because the logic's asynchronous reset acts on its falling edge in d_cosim and a level held
    low from the operating point is never seen.
    """
    stop = read_time(len(levels) - 1) if stop is None else stop
    saves = ["i(vdd)", "v(drdy)", *(f"v({bit})" for bit in BITS), *extra_saves]
    lines = [f"* {title}", header, cells, f".include {top}",
             "VDD vdd 0 {vdd}", "VSS vss 0 0",
             "VRP refp_s 0 1.15", "RRP refp_s refp 20", "VRN refn_s 0 0.65", "RRN refn_s refn 20",
             "VCM vcm_s 0 0.9", "RCM vcm_s vcm 20",
             f"VIP vinp_s 0 {_input_pwl(levels, 1)}", "RIP vinp_s vinp 50",
             f"VIN vinn_s 0 {_input_pwl(levels, -1)}", "RIN vinn_s vinn 50",
             f"VCK clk_s 0 pulse(0 {{vdd}} {FIRST_EDGE - 0.25e-9:.6g} 0.5n 0.5n {CLOCK / 2 - 0.5e-9:.6g} {CLOCK:.6g})",
             "RCK clk_s clk 50",
             f"VRS rst_s 0 pwl(0 {{vdd}} 1n {{vdd}} 2n 0 {RELEASE:.6g} 0 {RELEASE + 1e-9:.6g} {{vdd}})", "RRS rst_s rst_n 50"]
    lines += [f"VT{bit} trim{bit} 0 {{{(trim_code >> bit) & 1}*vdd}}" for bit in range(5)]
    lines += ["XADC vdd vss vinp vinn refp refn vcm clk rst_n trim4 trim3 trim2 trim1 trim0 "
              + " ".join(f"dout{bit}" for bit in range(9, -1, -1)) + " drdy reunite_adc"]
    for bit in BITS + ["drdy"]:
        lines.append(f"C{bit} {bit} vss 20f")
    lines += [".control", f"set xtrtol={TRTOL}", "save " + " ".join(saves), f"tran 1n {stop:.6g}",
              f"wrdata {title}.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decode(table, count, vdd):
    """Output codes from the bit levels in the middle of each DRDY pulse, in order."""
    high = table["v(drdy)"] > vdd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    if len(rises) < count:
        raise spice.SimulationError(f"{len(rises)} DRDY pulses where {count} codes are due")
    codes = []
    for index, rise in enumerate(rises[:count]):
        time = table["time"][rise] + CLOCK / 2
        if np.interp(time, table["time"], table["v(drdy)"]) < 0.8 * vdd:
            raise spice.SimulationError(f"DRDY of conversion {index} is shorter than half a clock")
        code = 0
        for bit in range(10):
            level = float(np.interp(time, table["time"], table[f"v(dout{bit})"]))
            if 0.2 * vdd < level < 0.8 * vdd:
                raise spice.SimulationError(f"DOUT{bit} sits at {level:.3f} V for conversion {index}")
            code |= (level > vdd / 2) << bit
        codes.append(code)
    return codes


def convert(setup, levels, trim_code, name, extra_saves=(), stop=None, count=None):
    """Codes of the first count levels (all by default), and the run's table of saved vectors."""
    folder = setup.folder
    spice.project_file("ctrl.spice", folder)
    top = spice.project_file("reunite_adc.spice", folder)
    needed = top.read_text() + (folder / "ctrl.spice").read_text()
    text = deck(levels, trim_code, setup.header_text(), setup.cells_text(needed), top.name, name, extra_saves, stop)
    spice.run(text, folder, name)
    saves = ["i(vdd)", "v(drdy)", *(f"v({bit})" for bit in BITS), *extra_saves]
    table = spice.read_table(folder / f"{name}.txt", saves)
    return decode(table, len(levels) if count is None else count, setup.vdd), table
