#!/usr/bin/env python3
"""Logic power estimate for sar_ctrl."""

# The figure is an estimate: OpenSTA propagates the stated input activity
# through the synthesised netlist at tt, 1.8 V and 25 C. It has no wire load
# from a layout, and glitches are not counted.

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "logic_power"
RTL = ROOT / "rtl" / "sar_ctrl.sv"
TOP = "sar_ctrl"

# Keep to the cells that the stock flow places
DONT_USE = "-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*"

CLOCK_MHZ = 40.0
CYCLES_PER_CONVERSION = 10
COARSE_DECISIONS = 5
FINE_DECISIONS = 6

# Activities in transitions per CLK period. Each decision is one ready pulse
# (two transitions), and the comparator's OUTP pulses on about half of them.
# OpenSTA carries no activity through the phase counter's own loop, so every
# net inside gets a stated 0.1, above the average of the counter, the bit
# registers and the output word.
INTERNAL_ACTIVITY = 0.1
READY_ACTIVITY = {
    "CRDY": 2 * COARSE_DECISIONS / CYCLES_PER_CONVERSION,
    "FRDY": 2 * FINE_DECISIONS / CYCLES_PER_CONVERSION,
}
DECISION_ACTIVITY = {
    "COUT": COARSE_DECISIONS / CYCLES_PER_CONVERSION,
    "FOUT": FINE_DECISIONS / CYCLES_PER_CONVERSION,
}


def fail(message):
    print(f"logic_power: {message}", file=sys.stderr)
    sys.exit(1)


def liberty_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        fail(f"no Liberty file at {path}")
    return path


def run(command, log):
    print(f"running {command[0]}, log in {log.relative_to(ROOT)}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=WORK, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def synthesise(liberty):
    netlist = WORK / f"{TOP}.v"
    script = WORK / "synth.ys"
    script.write_text(f"""\
read_slang {RTL}
hierarchy -check -top {TOP}
synth -flatten -top {TOP}
dfflibmap -liberty {liberty} {DONT_USE}
abc -liberty {liberty} {DONT_USE}
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty {liberty}
write_verilog -noattr -noexpr {netlist}
""")
    text = run(["yosys", "-q", "-l", str(WORK / "yosys.log"), "-s", str(script)],
               WORK / "yosys.out")
    del text
    log = (WORK / "yosys.log").read_text()
    area = re.findall(r"Chip area for (?:top )?module '\\?\S+':\s+([0-9.]+)", log)
    if not area or not netlist.is_file():
        fail("synthesis report or netlist missing")
    print(f"synthesised {TOP}: {float(area[-1]):.1f} um2 of cells", flush=True)
    return netlist


def report_power(liberty, netlist):
    period_ns = 1e3 / CLOCK_MHZ
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"create_clock -name clk -period {period_ns:g} [get_ports CLK]",
        f"set_power_activity -global -activity {INTERNAL_ACTIVITY:g} -duty 0.5",
        "set_power_activity -input_ports [get_ports RST_N] -activity 0 -duty 1",
    ]
    for port, activity in {**READY_ACTIVITY, **DECISION_ACTIVITY}.items():
        lines.append(f"set_power_activity -input_ports [get_ports {port}] "
                     f"-activity {activity:g} -duty 0.2 -clock clk")
    lines += ["report_power -digits 6", "exit"]
    script = WORK / "power.tcl"
    script.write_text("\n".join(lines) + "\n")
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], WORK / "sta.log")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not match:
        fail("no Total line in the power report")
    try:
        return float(match.group(4))
    except ValueError:
        fail(f"unreadable total power '{match.group(4)}'")


def main():
    for tool in ("yosys", "sta"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    liberty = liberty_path()
    WORK.mkdir(parents=True, exist_ok=True)

    netlist = synthesise(liberty)
    watts = report_power(liberty, netlist)
    if not 0 < watts < 1e-2:
        fail(f"total power {watts} W is out of any sensible range")
    print(f"logic_mw = {watts * 1e3:.4f}")


if __name__ == "__main__":
    main()
