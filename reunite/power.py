"""Power bench: supply power of the converter at 4 MS/s, logic included"""

import subprocess
import sys

import numpy as np

from . import converter, spice

LEVELS = [0.0, 0.31]
MEASURED = 1


def mean_power(table, start, stop, vdd):
    """Average supply power between two instants, in watts."""
    time, current = table["time"], table["i(vdd)"]
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 10:
        raise ValueError("the window holds too few points for an average")
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_current = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    # ngspice gives the current into the source's positive node, so the supply delivers minus that
    return -vdd * float(np.trapezoid(window_current, window_time)) / (stop - start)


def logic_power():
    done = subprocess.run([sys.executable, "scripts/logic_power.py"], capture_output=True, text=True, cwd=spice.ROOT)
    print(done.stdout + done.stderr, end="", flush=True)
    found = spice.values(done.stdout)
    if done.returncode != 0 or "logic_mw" not in found:
        raise spice.SimulationError("the logic power estimate failed")
    return found["logic_mw"]


def main():
    setup = spice.Setup()
    print(f"power bench at {setup.corner}", flush=True)
    # Measure the conversion after the first one, and stop once it ends
    start = converter.FIRST_EDGE + converter.CONVERSION
    stop = start + MEASURED * converter.CONVERSION
    codes, table = converter.convert(setup, LEVELS, 16, "power", stop=stop, count=1)
    print(f"first code {codes[0]}", flush=True)
    analog = mean_power(table, start, stop, setup.vdd)
    logic = logic_power()
    print(f"analog_mw = {analog * 1e3:.4f}")
    print(f"logic_mw = {logic:.4f}")
    print(f"power_mw = {analog * 1e3 + logic:.4f}")


if __name__ == "__main__":
    spice.bench_entry(main, "power")
