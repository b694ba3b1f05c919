import re
import shutil
import subprocess
from pathlib import Path

import pytest
from printed_figures import printed_figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "hbm.tcl"
CASES = ROOT / "tests" / "cases"

# The hand-written case: M0 has two fingers (x0, x9), rf_in has two NMOS fingers of 8 um (x1 drain on the pad, x2 source
# on the pad) and one PMOS of 8 um with its source on the pad, iref one of each, the test
# pin the schematic pad of 48 um, and the supply a grounded-gate clamp of 10 um and a
# driven one of 12 um. x8 and the mux device are not ESD devices. Each resistance is the
# class's ohm um over the width, so 4022 / 8 for an NMOS finger, 2242 / 8 for a PMOS one,
# 6932 / 10 for the grounded-gate clamp and 56310 / 12 for the driven one.
DEVICES = [
    ("m.x1.xcore.x1.msky130_fd_pr__nfet_01v8", 502.75),
    ("m.x1.xcore.x2.msky130_fd_pr__nfet_01v8", 502.75),
    ("m.x1.xcore.x3.msky130_fd_pr__pfet_01v8", 280.25),
    ("m.x1.xcore.x4.msky130_fd_pr__nfet_01v8", 693.2),
    ("m.x1.xcore.x5.msky130_fd_pr__nfet_01v8", 4692.5),
    ("m.x1.xcore.x6.msky130_fd_pr__nfet_01v8", 502.75),
    ("m.x1.xcore.x7.msky130_fd_pr__pfet_01v8", 280.25),
    ("m.x1.xpad.xmn.msky130_fd_pr__nfet_01v8", 83.7917),
    ("m.x1.xpad.xmp.msky130_fd_pr__pfet_01v8", 46.7083),
]
ZAPS = ["iref_pos_vss", "iref_neg_vss", "iref_pos_vdd", "iref_neg_vdd"]
X1 = "@m.x1.xcore.x1.msky130_fd_pr__nfet_01v8"
X3 = "@m.x1.xcore.x3.msky130_fd_pr__pfet_01v8"
X6 = "@m.x1.xcore.x6.msky130_fd_pr__nfet_01v8"


def run_script(*arguments, env=None):
    return subprocess.run(["tclsh", str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, timeout=60, env=env)


def run_dir(tmp_path, cells="hbm_cells.spice"):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / cells, folder / "cells.spice")
    shutil.copy(CASES / "hbm_run.sp", folder / "run.sp")
    return folder


def control(folder, group="iref"):
    done = run_script("control", group, folder, folder / "control.cir")
    assert done.returncode == 0, done.stderr
    text = (folder / "control.cir").read_text()
    lists = dict(re.findall(r"^set (\w+) = \( (.*) \)$", text, re.M))
    return {name: value.split() for name, value in lists.items()}


# Waveforms over four time points: every saved vector at 0 but those given, each a list
def write_zap(folder, zap, columns, given):
    rows = [[f"{t * 1e-9:.3e}"] for t in range(4)]
    for name in columns:
        values = given.get(name, [0.0] * 4)
        for row, value in zip(rows, values):
            row.append(f"{value:.6e}")
    header = " ".join(["time", *columns])
    (folder / f"hbm_{zap}").write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


# The first zap peaks at the second point: 1.2 A with iref 5 V over vss, M0's gate 3 V over
# src, vdd 2.5 V, and x8's gate (iref) 5 V over its source. rf_in's NMOS group carries twice
# x1's 0.1 + 0.2 A and its PMOS, source on the pad, 0.05 + 0.3 A. The other zaps are smaller.
FIRST = {
    "i(lhbm)": [0.0, 1.2, -0.4, 0.1],
    "iref": [0.0, 5.0, 1.0, 0.5],
    "gate": [0.0, 1.0, 3.5, 0.0],
    "src": [0.0, 0.0, 0.5, 0.0],
    "vdd": [0.0, 2.5, -1.0, 0.0],
    f"{X1}[id]": [0.0, 0.1, 0.0, 0.0],
    f"{X1}[ibd]": [0.0, 0.2, 0.0, 0.0],
    f"{X3}[id]": [0.0, -0.05, 0.0, 0.0],
    f"{X3}[ibs]": [0.0, 0.3, 0.0, 0.0],
    f"{X6}[id]": [0.0, -0.3, 0.0, 0.0],
    f"{X6}[ibd]": [0.0, -0.5, 0.0, 0.0],
}
SMALL = {"i(lhbm)": [0.0, 0.5, 0.0, 0.0], "iref": [0.0, 1.0, 0.0, 0.0], "gate": [0.0, 0.7, 0.0, 0.0]}


def zap_folder(tmp_path, order=(FIRST, SMALL, SMALL, SMALL)):
    folder = run_dir(tmp_path)
    columns = control(folder)["hbm_saves"]
    for zap, given in zip(ZAPS, order):
        write_zap(folder, zap, columns, given)
    return folder


def report(folder):
    done = run_script("report", "iref", folder)
    assert done.returncode == 0, done.stderr
    return printed_figures(done.stdout), done.stdout


# CONTROL BLOCK
def test_devices_and_resistances(tmp_path):
    lists = control(run_dir(tmp_path))
    found = list(zip(lists["hbm_devices"], map(float, lists["hbm_well_ohms"])))
    assert [name for name, _ in found] == [name for name, _ in DEVICES]
    for (_, got), (_, want) in zip(found, DEVICES):
        assert got == pytest.approx(want, rel=1e-4)


def test_zaps_of_group(tmp_path):
    lists = control(run_dir(tmp_path))
    assert lists["hbm_zaps"] == ZAPS
    assert lists["hbm_zap_pins"] == ["4"] * 4
    assert lists["hbm_ground_pins"] == ["6", "6", "5", "5"]
    assert lists["hbm_zap_kv"] == ["2", "-2", "2", "-2"]


def test_saves_pin_side(tmp_path):
    saves = control(run_dir(tmp_path))["hbm_saves"]
    assert f"{X1}[ibd]" in saves and f"{X3}[ibs]" in saves
    assert f"{X3}[ibd]" not in saves
    assert "xprobe" not in " ".join(saves)


def test_clamp_expression(tmp_path):
    folder = run_dir(tmp_path)
    done = run_script("clamps", folder, folder / "clamps.cir")
    assert done.returncode == 0, done.stderr
    text = (folder / "clamps.cir").read_text()
    assert ('set clamp_current = "1*(@m.x1.xcore.x4.msky130_fd_pr__nfet_01v8[id]+@m.x1.xcore.x4.msky130_fd_pr__nfet_01v8[ibd])'
            '+1*(@m.x1.xcore.x5.msky130_fd_pr__nfet_01v8[id]+@m.x1.xcore.x5.msky130_fd_pr__nfet_01v8[ibd])"') in text


# KNOWN ANSWER
def test_known_answer(tmp_path):
    found, output = report(zap_folder(tmp_path))
    assert found["iref_pos_vss_m0_gate_v"] == pytest.approx(3.0)
    assert found["iref_pos_vss_vdd_v"] == pytest.approx(2.5)
    assert found["iref_pos_vss_pad_v"] == pytest.approx(5.0)
    assert found["iref_pos_vss_peak_a"] == pytest.approx(1.2)
    assert found["iref_pos_vss_oxide_v"] == pytest.approx(5.0)
    assert found["iref_pos_vss_iref_at_peak_v"] == pytest.approx(5.0)
    assert found["iref_pos_vss_vdd_at_peak_v"] == pytest.approx(2.5)
    assert found["iref_pos_vss_rf_in_at_peak_v"] == pytest.approx(0.0)
    assert found["iref_pos_vss_rf_in_pad_n_a"] == pytest.approx(0.6)
    assert found["iref_pos_vss_rf_in_pad_p_a"] == pytest.approx(0.35)
    assert found["iref_pos_vss_iref_pad_n_a"] == pytest.approx(0.8)
    assert found["m0_gate_v"] == pytest.approx(3.0)
    assert found["vdd_v"] == pytest.approx(2.5)
    assert "iref_pos_vss: highest oxide voltage on x1.xcore.x8" in output


def test_m0_left_out_of_oxide(tmp_path):
    # M0's fingers, with src as source (x0) or as drain (x9), give the gate row alone
    gated = dict(FIRST, gate=[0.0, 1.0, 9.0, 0.0])
    found, _ = report(zap_folder(tmp_path, order=(gated, SMALL, SMALL, SMALL)))
    assert found["iref_pos_vss_m0_gate_v"] == pytest.approx(8.5)
    assert found["iref_pos_vss_oxide_v"] == pytest.approx(5.0)


# BOTH ORDERS
def test_worst_zap_last(tmp_path):
    # the last zap is grounded on vdd, so its pad reads iref less vdd at the peak
    found, _ = report(zap_folder(tmp_path, order=(SMALL, SMALL, SMALL, FIRST)))
    assert found["m0_gate_v"] == pytest.approx(3.0)
    assert found["iref_neg_vdd_pad_v"] == pytest.approx(2.5)
    assert found["iref_neg_vdd_vdd_at_peak_v"] == pytest.approx(0.0)
    assert found["iref_pos_vss_m0_gate_v"] == pytest.approx(0.7)


def test_time_reversed(tmp_path):
    folder = zap_folder(tmp_path)
    name = folder / "hbm_iref_pos_vss"
    header, *rows = name.read_text().splitlines()
    name.write_text("\n".join([header, *reversed(rows)]) + "\n")
    found, _ = report(folder)
    assert found["iref_pos_vss_m0_gate_v"] == pytest.approx(3.0)
    assert found["iref_pos_vss_pad_v"] == pytest.approx(5.0)


# MISSING AND GARBLED
def test_missing_zap_fails(tmp_path):
    folder = zap_folder(tmp_path)
    (folder / "hbm_iref_neg_vdd").unlink()
    done = run_script("report", "iref", folder)
    assert done.returncode != 0 and "hbm_iref_neg_vdd" in done.stderr


def test_garbled_value_fails(tmp_path):
    folder = zap_folder(tmp_path)
    name = folder / "hbm_iref_neg_vss"
    name.write_text(name.read_text().replace("0.000000e+00", "0.0x0", 1))
    done = run_script("report", "iref", folder)
    assert done.returncode != 0 and "not a number" in done.stderr


def test_unknown_group_fails(tmp_path):
    done = run_script("control", "src", run_dir(tmp_path), tmp_path / "control.cir")
    assert done.returncode != 0 and "unknown zap group" in done.stderr


def test_no_esd_device_fails(tmp_path):
    folder = run_dir(tmp_path)
    text = (folder / "cells.spice").read_text()
    kept = [line for line in text.splitlines() if "l=0.5" not in line and "L=0.5" not in line and " trigger vss vss" not in line]
    (folder / "cells.spice").write_text("\n".join(kept) + "\n")
    done = run_script("control", "iref", folder, folder / "control.cir")
    assert done.returncode != 0 and "no ESD device" in done.stderr


def test_width_missing_fails(tmp_path):
    folder = run_dir(tmp_path)
    text = (folder / "cells.spice").read_text().replace("ps=10.5 w=8 l=0.5", "ps=10.5 l=0.5", 1)
    (folder / "cells.spice").write_text(text)
    done = run_script("control", "iref", folder, folder / "control.cir")
    assert done.returncode != 0 and "has no w" in done.stderr
