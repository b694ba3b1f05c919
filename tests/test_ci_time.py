import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "ci_time.tcl"
CASES = ROOT / "tests" / "cases"
BASE = 1798124400  # 2026-12-24 15:00:00 UTC


def build(tmp_path, case="ci_time_run.txt"):
    for line in (CASES / case).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        path, *rest = line.split()
        target = tmp_path / path
        target.parent.mkdir(parents=True, exist_ok=True)
        if rest[0] == "=":
            target.write_text(f"{BASE + float(rest[1]):.3f}\n")
            continue
        if len(rest) > 1:
            shutil.copy(CASES / rest[1], target)
        else:
            target.touch()
        stamp(target, float(rest[0]))
    return tmp_path


def stamp(path, seconds):
    os.utime(path, (BASE + seconds, BASE + seconds))


def run_script(folder, *configs):
    arguments = [folder / "ci_time"] + [folder / config for config in configs or ("kagrel",)]
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, timeout=60)


def record(folder, *configs):
    done = run_script(folder, *configs)
    assert done.returncode == 0, done.stderr
    return done.stdout


def table_row(output, name):
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return fields[1:]
    raise AssertionError(f"no row for {name}")


# KNOWN ANSWER
def test_known_answer(tmp_path):
    output = record(build(tmp_path))
    assert "make test: 1800.0 s, from 2026-12-24 15:00:00 to 2026-12-24 15:30:00" in output
    assert "kagrel: 1700.0 s, verdict OPEN, from 2026-12-24 15:00:05 to 2026-12-24 15:28:25" in output
    assert "checks in report.json: spec 1153.0 s, faults 268.0 s, drc 21.2 s" in output
    assert "not applicable: lock" in output
    assert table_row(output, "detector") == ["3", "560.5", "240.0", "tt"]
    assert table_row(output, "soa") == ["2", "401.5", "201.5", "tt"]
    assert table_row(output, "esd_no_junction_area") == ["1", "101.0", "101.0"]
    assert output.index("detector ") < output.index("soa ")


# LONGEST RUN, BOTH ORDERS
@pytest.mark.parametrize("ff_cold,tt", [(230, 150), (150, 230)])
def test_longest_either_order(tmp_path, ff_cold, tt):
    folder = build(tmp_path)
    runs = folder / "kagrel" / "spec" / "soa"
    (runs / "tt" / "post.log").unlink()
    (runs / "tt" / "post.log.cmd").unlink()
    stamp(runs / "tt" / "run.log", 20 + tt)
    stamp(runs / "ff_cold" / "run.log", 30 + ff_cold)
    longest = "ff_cold" if ff_cold > tt else "tt"
    assert table_row(record(folder), "soa") == ["2", "380.0", "230.0", longest]


def test_two_configurations(tmp_path):
    folder = build(tmp_path)
    shutil.copytree(folder / "kagrel", folder / "kagrel_core", copy_function=shutil.copy2)
    report = folder / "kagrel_core" / "report.json"
    report.write_text(report.read_text().replace('"kagrel"', '"kagrel_core"'))
    stamp(report, 1705)
    output = record(folder, "kagrel", "kagrel_core")
    assert output.count("detector ") == 2
    assert "kagrel_core: 1700.0 s" in output


# REFUSED INPUTS
def drop(path):
    path.unlink()


@pytest.mark.parametrize("change,message", [
    (lambda f: drop(f / "ci_time" / "test_end"), "cannot read the stamp"),
    (lambda f: drop(f / "kagrel" / "report.json"), "has no report.json"),
    (lambda f: shutil.rmtree(f / "kagrel" / "spec"), "has a spec check in report.json but no run folders"),
    (lambda f: drop(f / "kagrel" / "spec" / "detector" / "tt" / "run.log"), "has run.log.cmd but no run.log"),
    (lambda f: drop(f / "kagrel" / "spec" / "soa" / "ff_cold" / "run.log.cmd"), "has no command line"),
    (lambda f: stamp(f / "kagrel" / "report.json", 1900), "is not from the timed run"),
], ids=["stamp", "report", "spec", "log", "command", "stale"])
def test_missing(tmp_path, change, message):
    folder = build(tmp_path)
    change(folder)
    done = run_script(folder)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_missing_configuration(tmp_path):
    done = run_script(build(tmp_path), "kagrel", "kagrel_core")
    assert done.returncode != 0
    assert "no run folder" in done.stderr


@pytest.mark.parametrize("case,message", [
    ("ci_time_report_truncated.json", "is not a complete JSON object"),
    ("ci_time_report_garbled.json", "gives check faults no seconds"),
])
def test_garbled_report(tmp_path, case, message):
    folder = build(tmp_path)
    report = folder / "kagrel" / "report.json"
    shutil.copy(CASES / case, report)
    stamp(report, 1705)
    done = run_script(folder)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_garbled_stamp(tmp_path):
    folder = build(tmp_path)
    (folder / "ci_time" / "test_start").write_text("soon\n")
    done = run_script(folder)
    assert done.returncode != 0
    assert 'holds "soon", not a time in seconds' in done.stderr


def test_other_report(tmp_path):
    folder = build(tmp_path)
    report = folder / "kagrel" / "report.json"
    report.write_text(report.read_text().replace('"kagrel"', '"kagrel_core"'))
    stamp(report, 1705)
    done = run_script(folder)
    assert done.returncode != 0
    assert "is the report of kagrel_core, not of kagrel" in done.stderr
