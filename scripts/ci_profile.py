#!/usr/bin/env python3
"""CPU time of a CI run by bench and run folder"""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN_FOLDER = re.compile(r"/build/signoff/(?P<config>[^/]+)/(?:faults/(?P<fault>[^/]+)/run/)?spec/(?P<bench>[^/]+)/(?P<run>[^/]+)")
TICK = os.sysconf("SC_CLK_TCK")
DEFAULT_MINUTES = 30
OUTSIDE = "outside sign-off"


def read_process(pid):
    """Parent, command name, CPU seconds, start tick, working folder and SIGNOFF_DIR of a process, or None."""
    try:
        stat = pathlib.Path(f"/proc/{pid}/stat").read_text()
        cwd = os.readlink(f"/proc/{pid}/cwd")
        environ = pathlib.Path(f"/proc/{pid}/environ").read_bytes()
    except OSError:
        return None
    close = stat.rfind(")")
    fields = stat[close + 2:].split()
    folder = ""
    for entry in environ.split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            folder = entry[12:].decode(errors="replace")
    return {"ppid": int(fields[1]), "comm": stat[stat.find("(") + 1:close],
            "cpu": (int(fields[11]) + int(fields[12])) / TICK, "start": int(fields[19]),
            "cwd": cwd, "signoff_dir": folder}


def record(output, command, interval):
    """Run a command, sample its process tree every interval seconds, and write one JSON line a process.

    A process that lives shorter than one interval is missed, and each one loses at most an interval
    of CPU, so the last line gives the exact CPU of the whole tree from wait4 for comparison.
    """
    began = time.time()
    child = subprocess.Popen(command)
    seen = {}
    status = None
    while status is None:
        now = time.time() - began
        processes = {}
        for name in os.listdir("/proc"):
            if name.isdigit():
                found = read_process(int(name))
                if found:
                    processes[int(name)] = found

        # Keep the command and its descendants
        inside = {child.pid}
        for pid in sorted(processes):
            chain, parent = [], pid
            while parent in processes and parent not in inside and parent not in chain:
                chain.append(parent)
                parent = processes[parent]["ppid"]
            if parent in inside:
                inside.update(chain)
        for pid in inside & processes.keys():
            entry = processes[pid]
            key = (pid, entry["start"])
            if key not in seen:
                seen[key] = {"pid": pid, **entry, "first": now}
            seen[key].update(cpu=entry["cpu"], cwd=entry["cwd"], last=now)
        time.sleep(interval)
        _, status, usage = os.wait4(child.pid, os.WNOHANG)
        if (_, status) == (0, 0):
            status = None

    with open(output, "w") as file:
        for entry in seen.values():
            file.write(json.dumps(entry) + "\n")
        file.write(json.dumps({"total_cpu": usage.ru_utime + usage.ru_stime, "wall": time.time() - began,
                               "exit": os.waitstatus_to_exitcode(status)}) + "\n")
    return os.waitstatus_to_exitcode(status)


def load(path):
    """Process entries and the closing totals of a recording."""
    processes, totals = [], None
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}:{number}: not a JSON line ({error})") from None
        if "total_cpu" in entry:
            totals = entry
        elif {"cpu", "cwd", "first", "last"} <= entry.keys():
            processes.append(entry)
        else:
            raise ValueError(f"{path}:{number}: neither a process nor the totals")
    if totals is None:
        raise ValueError(f"{path}: no closing totals, so the recording did not finish")
    return processes, totals


def place(entry):
    """Bench and run folder of a process, from SIGNOFF_DIR or its working folder."""
    for folder in (entry.get("signoff_dir", ""), entry["cwd"]):
        match = RUN_FOLDER.search(folder)
        if match:
            bench = match["bench"] if match["fault"] is None else f"{match['bench']} under fault {match['fault']}"
            return f"{match['config']}: {bench}", match["run"]
    return OUTSIDE, entry["comm"]


def time_outs(configs):
    """Time-out in minutes of every bench of the given configurations, keyed as place() keys them."""
    limits = {}
    for path in configs:
        config = tomllib.loads(pathlib.Path(path).read_text())
        name = config.get("name", pathlib.Path(path).stem)
        for bench in config.get("bench", []):
            limits[f"{name}: {bench['name']}"] = bench.get("minutes", DEFAULT_MINUTES)
    return limits


def placed(processes):
    """Each process with its bench and run.

    A process outside any run folder takes the one run folder that its children work in, or else its
    parent's: a command bench's Python process runs in the project's root, its simulations in the run
    folder, and its Icarus runs in the root again.
    """
    by_pid = {entry["pid"]: entry for entry in processes if "pid" in entry}
    children = {}
    for entry in processes:
        children.setdefault(entry.get("ppid"), []).append(entry)

    def from_children(entry):
        found = {place(child) for child in children.get(entry.get("pid"), [])}
        found = {key for key in found if key[0] != OUTSIDE}
        return found.pop() if len(found) == 1 else None

    for entry in processes:
        key, current, steps = place(entry), entry, 0
        while key[0] == OUTSIDE and steps < 64:
            key = from_children(current) or key
            if key[0] != OUTSIDE or current.get("ppid") not in by_pid:
                break
            current, steps = by_pid[current["ppid"]], steps + 1
            key = place(current) if place(current)[0] != OUTSIDE else key
        yield key, entry


def profile(processes):
    """Per bench: runs, CPU seconds and the longest run's wall time in seconds, with that run's name."""
    runs = {}
    for key, entry in placed(processes):
        run = runs.setdefault(key, {"cpu": 0.0, "first": entry["first"], "last": entry["last"]})
        run["cpu"] += entry["cpu"]
        run["first"] = min(run["first"], entry["first"])
        run["last"] = max(run["last"], entry["last"])
    benches = {}
    for (bench, name), run in runs.items():
        row = benches.setdefault(bench, {"runs": 0, "cpu": 0.0, "longest": -1.0, "longest_run": ""})
        row["runs"] += 1
        row["cpu"] += run["cpu"]
        if run["last"] - run["first"] > row["longest"]:
            row["longest"], row["longest_run"] = run["last"] - run["first"], name
    return benches


def table(processes, totals, limits):
    """Markdown table, costliest bench first, with the totals below it."""
    benches = profile(processes)
    lines = ["| Bench | Runs | Core minutes | Longest run (min) | Time-out (min) |", "|---|---|---|---|---|"]
    for bench, row in sorted(benches.items(), key=lambda item: -item[1]["cpu"]):
        limit = limits.get(bench.split(" under fault ")[0])
        lines.append(f"| {bench} | {row['runs']} | {row['cpu'] / 60:.1f} | {row['longest'] / 60:.1f}"
                     f" ({row['longest_run']}) | {'' if limit is None else f'{limit:g}'} |")
    sampled = sum(row["cpu"] for row in benches.values())
    lines += ["", f"Sampled {sampled / 60:.1f} core minutes of the {totals['total_cpu'] / 60:.1f} that the whole run"
              f" used, in {totals['wall'] / 60:.1f} minutes of wall time (exit {totals['exit']})."]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    recorder = commands.add_parser("record", help="run a command and record its processes")
    recorder.add_argument("output")
    recorder.add_argument("--interval", type=float, default=0.25)
    recorder.add_argument("command", nargs="+")
    reporter = commands.add_parser("table", help="print the table of a recording")
    reporter.add_argument("recording")
    reporter.add_argument("--config", nargs="*", default=["signoff/reunite.toml", "signoff/mdac_core.toml"])
    arguments = parser.parse_args()

    if arguments.action == "record":
        print(f"recording {' '.join(arguments.command)} into {arguments.output}", flush=True)
        return record(arguments.output, arguments.command, arguments.interval)
    processes, totals = load(arguments.recording)
    print(table(processes, totals, time_outs(ROOT / path for path in arguments.config)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
