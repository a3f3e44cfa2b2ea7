"""CI profile table"""

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ci_profile", ROOT / "scripts" / "ci_profile.py")
ci_profile = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ci_profile)

RUNS = "/ci/main/build/signoff/reunite/spec"
TOTALS = {"total_cpu": 400.0, "wall": 600.0, "exit": 0}


def process(pid, cwd, cpu, first, last, ppid=1, comm="ngspice", signoff_dir=""):
    return {"pid": pid, "ppid": ppid, "comm": comm, "cpu": cpu, "start": pid, "cwd": cwd,
            "signoff_dir": signoff_dir, "first": first, "last": last}


def write(path, entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    return path


def test_bench_cpu_and_longest_run():
    entries = [process(10, f"{RUNS}/trim/tt", 30, 0, 100), process(11, f"{RUNS}/trim/tt", 90, 10, 200),
               process(12, f"{RUNS}/trim/tt_sample_1", 60, 300, 350),
               process(13, f"{RUNS}/comparator/tt", 6, 0, 20)]
    for order in (entries, entries[::-1]):
        benches = ci_profile.profile(order)
        assert benches["reunite: trim"]["runs"] == 2
        assert benches["reunite: trim"]["cpu"] == pytest.approx(180)
        assert benches["reunite: trim"]["longest"] == pytest.approx(200)
        assert benches["reunite: trim"]["longest_run"] == "tt"
        assert benches["reunite: comparator"]["cpu"] == pytest.approx(6)


def test_longest_run_in_both_orders():
    short = process(20, f"{RUNS}/redundancy/tt_sample_1", 10, 0, 40)
    long = process(21, f"{RUNS}/redundancy/tt_sample_2", 10, 100, 250)
    for order in ([short, long], [long, short]):
        row = ci_profile.profile(order)["reunite: redundancy"]
        assert (row["longest"], row["longest_run"]) == (150, "tt_sample_2")


def test_command_bench_process_takes_its_run():
    python = process(30, "/ci/main", 12, 0, 90, comm="python3")
    ngspice = process(31, f"{RUNS}/model/ss_cold", 48, 5, 80, ppid=30)
    named = process(32, "/ci/main", 3, 0, 10, comm="python3", signoff_dir=f"{RUNS}/power/tt")
    benches = ci_profile.profile([python, ngspice, named])
    assert benches["reunite: model"]["cpu"] == pytest.approx(60)
    assert benches["reunite: power"]["cpu"] == pytest.approx(3)
    assert "outside sign-off" not in benches


def test_fault_runs_apart_from_spec_runs():
    key, run = ci_profile.place(process(40, "/ci/main/build/signoff/reunite/faults/sampler_pfet_minimum/run/spec/model/ss_cold", 1, 0, 1))
    assert (key, run) == ("reunite: model under fault sampler_pfet_minimum", "ss_cold")


def test_table_sorts_by_cpu_and_states_totals():
    entries = [process(50, f"{RUNS}/startup/tt", 60, 0, 60), process(51, f"{RUNS}/staircase/tt", 600, 0, 900)]
    text = ci_profile.table(entries, TOTALS, {"reunite: staircase": 40})
    rows = [line for line in text.splitlines() if line.startswith("| reunite")]
    assert rows[0].startswith("| reunite: staircase | 1 | 10.0 | 15.0 (tt) | 40 |")
    assert rows[1].startswith("| reunite: startup | 1 | 1.0 |")
    assert "Sampled 11.0 core minutes of the 6.7" in text


def test_time_outs_default_and_own(tmp_path):
    config = tmp_path / "demo.toml"
    config.write_text('name = "demo"\n[[bench]]\nname = "slow"\nminutes = 40\n[[bench]]\nname = "quick"\n'
                      'deck = "x.sp"\n')
    assert ci_profile.time_outs([config]) == {"demo: slow": 40, "demo: quick": 30}


def test_garbled_or_unfinished_recording_fails(tmp_path):
    good = process(60, f"{RUNS}/trim/tt", 1, 0, 1)
    garbled = tmp_path / "a.jsonl"
    garbled.write_text(json.dumps(good) + "\n{oops\n")
    with pytest.raises(ValueError, match="not a JSON line"):
        ci_profile.load(garbled)
    with pytest.raises(ValueError, match="no closing totals"):
        ci_profile.load(write(tmp_path / "b.jsonl", [good]))
    with pytest.raises(ValueError, match="neither"):
        ci_profile.load(write(tmp_path / "c.jsonl", [{"pid": 1}, TOTALS]))
    with pytest.raises(FileNotFoundError):
        ci_profile.load(tmp_path / "missing.jsonl")
    processes, totals = ci_profile.load(write(tmp_path / "d.jsonl", [good, TOTALS]))
    assert len(processes) == 1 and totals["total_cpu"] == 400


def test_record_samples_a_busy_child(tmp_path):
    output = tmp_path / "busy.jsonl"
    busy = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"
    assert ci_profile.record(output, ["python3", "-c", busy], 0.05) == 0
    processes, totals = ci_profile.load(output)
    assert totals["total_cpu"] == pytest.approx(0.6, abs=0.25)
    assert sum(entry["cpu"] for entry in processes) == pytest.approx(totals["total_cpu"], abs=0.15)
