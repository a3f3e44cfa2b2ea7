"""ngspice runs for the command benches"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such command|too (few|many) parameters|could not find", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!|^\s*error: measure\s+(\S+)", re.I | re.M)
PROMPT = re.compile(r"^ngspice \d+ -> ")
VALUE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:[ \t].*)?$", re.M)


class SimulationError(RuntimeError):
    pass


class Setup:
    """The corner, sample and files that signoff hands a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.process = environ["SIGNOFF_PROCESS"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.pdk_root = pathlib.Path(environ.get("PDK_ROOT", "/opt/pdk"))

    def header_text(self, temp=None, vdd=None):
        """The corner's models, with the temperature and supply moved where asked."""
        text = self.header.read_text()
        if temp is not None:
            text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
            if count != 1:
                raise SimulationError("the header has no single .temp line")
        if vdd is not None:
            text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
            if count != 1:
                raise SimulationError("the header has no single vdd parameter")
        return text

    def cells_text(self, extra=""):
        """The bench's cells, and any kit cell that the extra text needs and they lack."""
        cells = self.netlist.read_text()
        return cells + "\n" + kit_cells(extra + cells, cells, self.pdk_root)


def kit_cells(needed_by, present, pdk_root):
    """Subcircuits of kit standard cells used in needed_by and not defined in present."""
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", present)}
    wanted = sorted({name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", needed_by)} - have)
    if not wanted:
        return ""
    library = pathlib.Path(pdk_root, KIT_CELLS).read_text()
    parts = {}
    for part in re.split(r"(?im)^(?=\.subckt\s)", library):
        match = re.match(r"(?i)\.subckt\s+(\S+)", part)
        if match:
            parts[match[1].lower()] = part[:part.lower().index(".ends") + 5]
    absent = [name for name in wanted if name not in parts]
    if absent:
        raise SimulationError(f"the kit has no cell {', '.join(absent)}")
    return "\n".join(parts[name] for name in wanted) + "\n"


def project_file(name, folder):
    """Copy a file of cells/ into the run folder with the project's root written in."""
    text = (ROOT / "cells" / name).read_text().replace("$ROOT", str(ROOT))
    target = pathlib.Path(folder) / name
    target.write_text(text)
    return target


def run(deck, folder, name):
    """Run a deck in batch mode, and return its log. Any error line, or a failed measure, raises."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [match.group(0).strip() for match in ERROR.finditer(log)]
    failed = [match[1] or match[2] for match in FAILED_MEASURE.finditer(log)]
    if errors:
        raise SimulationError(f"ngspice run {name} in {folder}: {errors[0]}")
    if failed:
        raise SimulationError(f"ngspice run {name} in {folder}: measure {failed[0]} failed")
    if done.returncode != 0:
        raise SimulationError(f"ngspice run {name} in {folder}: exit code {done.returncode}")
    return log


def values(log):
    """The 'name = number' lines of a log, by lower-case name; the last one wins."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def read_table(path, columns):
    """A wrdata file as a time vector and one array per named column."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns where {2 * len(columns)} were written")
    table = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, 2 * index + 1]
    return table


class Session:
    """One ngspice process in pipe mode, so that a search parses the circuit once."""

    MARK = "@@done"

    def __init__(self, deck, folder, name):
        self.folder = pathlib.Path(folder)
        self.name = name
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, line):
        """Send one command and return what it printed. An error line or a failed measure raises."""
        self.process.stdin.write(f"{line}\necho {self.MARK}\n")
        self.process.stdin.flush()
        printed = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                raise SimulationError(f"ngspice session {self.name} ended during '{line}'")
            self.log.write(text)
            if text.strip() == self.MARK:
                break
            if not PROMPT.match(text):
                printed.append(text)
        output = "".join(printed)
        errors = [match.group(0).strip() for match in ERROR.finditer(output)]
        failed = [match[1] or match[2] for match in FAILED_MEASURE.finditer(output)]
        if errors or failed or "checkvalid" in output:
            reason = errors[0] if errors else f"measure {failed[0]} failed" if failed else "a vector is missing"
            raise SimulationError(f"ngspice session {self.name}, '{line}': {reason}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def bench_entry(main, name):
    """Run a command bench's main, and exit non-zero with the reason when a simulation or a measurement fails."""
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
