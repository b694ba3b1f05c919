import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "kagrel_sizing.tcl"
PARAMS = ROOT / "sizing" / "params.txt"
DECKS = {"tt": "m0_op_tt.sp", "ss_hot": "m0_op_ss_hot.sp", "ff_cold": "m0_op_ff_cold.sp"}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
BOLTZMANN = 1.380649e-23

# Script against ngspice on the same linear network
ZIN_GATE_TOLERANCE = 0.005      # relative, Zin of the gate branch
S11_TT_LIMIT = 0.01             # |S11| at tt, both sides
S11_CORNER_TOLERANCE_DB = 0.1
S21_TOLERANCE_DB = 0.05
NF_TOLERANCE_DB = 0.02


def read_values(text):
    values = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        values[name] = float(value)
    return values


def run_ngspice(deck, folder):
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    (folder / ".spiceinit").write_text(SPICEINIT)
    # two ngspice runs at a time on a shared machine
    running = {}
    logs = {}
    for corner, deck in DECKS.items():
        if len(running) == 2:
            first = next(iter(running))
            logs[first] = running.pop(first).communicate(timeout=120)
        running[corner] = subprocess.Popen(
            ["ngspice", "-b", str(ROOT / "sizing" / deck)], cwd=folder,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for corner, process in running.items():
        logs[corner] = process.communicate(timeout=120)
    files = {corner: folder / f"m0_op_{corner}.txt" for corner in DECKS}
    for corner, path in files.items():
        assert path.exists(), f"{corner}: no operating-point file\n{logs[corner][0]}"
    return files


@pytest.fixture(scope="module")
def sizing(operating_points):
    done = subprocess.run(
        ["tclsh", str(SCRIPT), str(PARAMS)]
        + [f"{corner}={path}" for corner, path in operating_points.items()],
        capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return read_values(done.stdout)


def test_operating_point_at_tt(operating_points):
    op = read_values(operating_points["tt"].read_text())
    w = 2 * math.pi * 2.44e9
    # 45 times the 101 uA bench current, a few percent up because M0's drain sits
    # higher than the reference's
    assert 4.4e-3 < op["id"] < 5.2e-3
    assert op["id1"] == pytest.approx(op["id"], rel=1e-3)
    # the cascode gate at the supply leaves M0 about 0.9 V of drain
    assert 0.8 < op["vmid"] < 1.0
    assert 0.03 < op["gm"] < 0.08
    assert 150e-15 < op["cgg"] - op["cgd"] < 400e-15
    assert 20e-15 < op["cgd"] < 120e-15
    assert op["cgg"] == pytest.approx(op["y0_gg_im"] / w, rel=1e-5)
    assert op["gm_ac"] == pytest.approx(op["y0_dg_re"], rel=1e-5)
    # the gate row leaves Cgb over, which is near zero with the body at the source
    gate_to_body = (op["y0_gg_im"] + op["y0_gd_im"] + op["y0_gs_im"]) / w
    assert 20e-15 < gate_to_body < 150e-15
    assert 80e-15 < op["cesd_in"] < 140e-15
    assert 0.5 < op["gamma_eff"] < 3


def test_wrong_kit_section_fails(tmp_path):
    deck = (ROOT / "sizing" / "m0_op_tt.sp").read_text().replace(
        "sky130.lib.spice tt", "sky130.lib.spice nokit").replace(
        ".include m0_op.inc", f".include {ROOT / 'sizing' / 'm0_op.inc'}")
    (tmp_path / "nokit.sp").write_text(deck)
    run_ngspice(tmp_path / "nokit.sp", tmp_path)
    done = subprocess.run(["tclsh", str(SCRIPT), str(PARAMS), f"tt={tmp_path / 'm0_op_tt.txt'}"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0


# LINEAR DECK
def lossy_coil(name, a, b, inductance, q, w):
    return [f"L{name} {a} {name}_m {inductance:.9e}", f"R{name} {name}_m {b} {w * inductance / q:.9e}"]


def lossy_cap(name, a, b, capacitance, q, w):
    return [f"C{name} {a} {name}_m {capacitance:.9e}", f"R{name} {name}_m {b} {1 / (w * capacitance * q):.9e}"]


def admittance_block(name, terminals, op, device, w):
    """A measured Y-block: a VCCS for each real part and a copied voltage across a C or
    an L, sensed and fed back by a CCCS, for each imaginary part."""
    lines = []
    letters = "gds"
    for into, node_in in zip(letters, terminals):
        for driven, node_driven in zip(letters, terminals):
            key = f"{device}_{into}{driven}"
            tag = f"{name}_{into}{driven}"
            lines.append(f"G{tag} {node_in} 0 {node_driven} 0 {op[key + '_re']:.9e}")
            susceptance = op[key + "_im"]
            if susceptance == 0:
                continue
            lines.append(f"E{tag} {tag}_e 0 {node_driven} 0 1")
            if susceptance > 0:
                lines.append(f"C{tag} {tag}_e {tag}_s {susceptance / w:.9e}")
            else:
                lines.append(f"L{tag} {tag}_e {tag}_s {-1 / (w * susceptance):.9e}")
            lines.append(f"V{tag} {tag}_s 0 0")
            lines.append(f"F{tag} {node_in} 0 V{tag} 1")
    return lines


def chip_side(suffix, gate, printed, params, op, op_tt):
    """Rg, Cex, M0, the cascode and its gate, the source bonds, the tank and the output."""
    w = 2 * math.pi * params["frequency"]
    bond = params["bond_inductance"]
    esd_tap_c = params["esd_cap"] * op["cesd_tap"] / op_tt["cesd_tap"]
    esd_tap_g = params["esd_cap"] * op["gesd_tap"] / op["cesd_tap"]
    g0, src, x, cas, drain, tap, q, out = (
        f"{n}{suffix}" for n in ("g0", "src", "x", "cas", "drain", "tap", "q", "out"))
    return [
        f"Rg{suffix} {gate} {g0} {printed['gate_resistance']:.9e}",
        f"Cex{suffix} {g0} {src} {printed['cex']:.9e}",
        *admittance_block(f"m0{suffix}", (g0, x, src), op, "y0", w),
        f"Cwire_src{suffix} {src} 0 {params['source_wire_cap']:.9e}",
        *lossy_coil(f"ls{suffix}", src, "0", printed["ls"], params["bond_q"], w),
        f"Cwire_mid{suffix} {x} 0 {params['mid_wire_cap']:.9e}",
        *admittance_block(f"m1{suffix}", (cas, drain, x), op, "y1", w),
        f"Ccas{suffix} {cas} 0 {params['cascode_bypass']:.9e}",
        f"Rcas{suffix} {cas} 0 {params['cascode_bias_resistor']:.9e}",
        f"Cwire_drain{suffix} {drain} 0 {params['drain_wire_cap']:.9e}",
        *lossy_coil(f"ld{suffix}", drain, "0", printed["ld"], params["spiral_q"], w),
        f"Rd{suffix} {drain} 0 {printed['rd']:.9e}",
        f"C1{suffix} {drain} {tap} {printed['c1']:.9e}",
        f"C2{suffix} {tap} 0 {printed['c2']:.9e}",
        f"Cpad_tap{suffix} {tap} 0 {params['pad_cap']:.9e}",
        f"Cwire_tap{suffix} {tap} 0 {params['tap_wire_cap']:.9e}",
        f"Cesd_tap{suffix} {tap} 0 {esd_tap_c:.9e}",
        f"Resd_tap{suffix} {tap} 0 {1 / esd_tap_g:.9e}",
        *lossy_coil(f"output_bond{suffix}", tap, q, bond * params["output_bond_length"], params["bond_q"], w),
        *lossy_cap(f"cdc_out{suffix}", q, out, printed["cdc_out"], params["board_cap_q"], w),
        f"Gload{suffix} {out} 0 {out} 0 {1 / params['source_resistance']:.9e}",
    ]


def linear_deck(printed, params, op, op_tt):
    """The printed network with M0 and M1 as their measured Y-blocks."""
    f = params["frequency"]
    w = 2 * math.pi * f
    kelvin = params["temperature"] + 273.15
    rs = params["source_resistance"]
    bond = params["bond_inductance"]
    esd_in_c = params["esd_cap"] * op["cesd_in"] / op_tt["cesd_in"]
    esd_in_g = params["esd_cap"] * op["gesd_in"] / op["cesd_in"]
    gamma_gm = op["gamma_eff"] * op["gm"]
    cgs = op["cgg"] - op["cgd"]
    sid = 4 * BOLTZMANN * kelvin * gamma_gm
    sig = (4 * BOLTZMANN * kelvin * params["gate_noise_ratio"] * op["gamma_eff"]
           * params["noise_alpha"] ** 2 * (w * cgs) ** 2 / (5 * op["gm"]))
    c = params["noise_correlation"]
    uncorrelated = sig * (1 - c * c) / (4 * BOLTZMANN * kelvin)
    correlation_cap = c * math.sqrt(sig / sid) * gamma_gm / w
    lines = [
        "Kagrel sizing check with linear M0 and M1",
        f".options temp={params['temperature']}",
        "Vsrc vs 0 dc 0 ac 1",
        # dtemp, because an instance temp= on a resistor gives the wrong noise in ngspice-45
        f"Rsrc vs in {rs} dtemp={290 - kelvin:.6f}",
        *lossy_cap("cdc_in", "in", "b", printed["cdc_in"], params["board_cap_q"], w),
        *lossy_cap("cm", "b", "0", printed["cm"], params["board_cap_q"], w),
        *lossy_coil("lm", "b", "p", printed["lm"], params["board_coil_q"], w),
        *lossy_coil("gate_bond", "p", "rf_in", bond * params["gate_bond_length"], params["bond_q"], w),
        f"Cpad_in rf_in 0 {params['pad_cap']:.9e}",
        f"Cesd_in rf_in 0 {esd_in_c:.9e}",
        f"Resd_in rf_in 0 {1 / esd_in_g:.9e}",
    ]
    if printed["lg"] > 0:
        lines += lossy_coil("lg", "rf_in", "gate", printed["lg"], params["spiral_q"], w)
    else:
        lines.append("Vlg rf_in gate 0")
    lines += [
        f"Rb gate 0 {printed['rb']:.9e}",
        f"Cwire_gate gate 0 {params['gate_wire_cap']:.9e}",
        *chip_side("", "gate", printed, params, op, op_tt),
        # channel noise: a resistor's open-circuit noise drives a VCCS
        f"Rnoise_d nd 0 {1 / gamma_gm:.9e}",
        f"Gnoise_d x src nd 0 {gamma_gm:.9e}",
        # correlated gate noise, j|c| sqrt(Sig/Sid) times the channel noise
        "Enoise_c nc 0 nd 0 1",
        f"Cnoise_c nc ncs {correlation_cap:.9e}",
        "Vnoise_c ncs 0 0",
        "Fnoise_c src g0 Vnoise_c 1",
        f"Rnoise_u nu 0 {1 / uncorrelated:.9e}",
        f"Gnoise_u src g0 nu 0 {uncorrelated:.9e}",
        # gate branch alone, driven by 1 A, with its own copy of the drain side
        "Izin 0 gz dc 0 ac 1",
        *chip_side("_z", "gz", printed, params, op, op_tt),
        ".control",
        "set num_threads=1",
        f"ac lin 1 {f} {f}",
        "let s11 = 2*v(in) - 1",
        "let s11_db = db(s11)",
        "let s21_db = db(2*v(out))",
        "let zin_gate_re = real(v(gz))",
        "let zin_gate_im = imag(v(gz))",
        'echo "s11_db = $&s11_db"',
        'echo "s21_db = $&s21_db"',
        'echo "zin_gate_re = $&zin_gate_re"',
        'echo "zin_gate_im = $&zin_gate_im"',
        f"noise v(out) Vsrc lin 1 {f} {f}",
        f"let nf_db = 10*log10(inoise_spectrum^2/(4*{BOLTZMANN}*290*{rs}))",
        'echo "nf_db = $&nf_db"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(tmp_path, name, deck):
    path = tmp_path / f"{name}.sp"
    path.write_text(deck)
    log = run_ngspice(path, tmp_path)
    assert "KLU" not in log, "the noise run must not use KLU"
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    for name in ("s11_db", "s21_db", "zin_gate_re", "nf_db"):
        assert name in found, f"ngspice gave no {name}\n{log}"
    return {name: float(value) for name, value in found.items()}


def test_linear_network_against_ngspice(sizing, operating_points, tmp_path):
    params = read_values(PARAMS.read_text())
    op_tt = read_values(operating_points["tt"].read_text())
    result = simulate(tmp_path, "tt", linear_deck(sizing, params, op_tt, op_tt))

    assert result["zin_gate_re"] == pytest.approx(sizing["zin_gate_re"], rel=ZIN_GATE_TOLERANCE)
    assert result["zin_gate_im"] == pytest.approx(sizing["zin_gate_im"], rel=ZIN_GATE_TOLERANCE)
    assert 10 ** (result["s11_db"] / 20) < S11_TT_LIMIT
    assert 10 ** (sizing["s11_db"] / 20) < S11_TT_LIMIT
    assert result["s21_db"] == pytest.approx(sizing["s21_db"], abs=S21_TOLERANCE_DB)
    assert result["nf_db"] == pytest.approx(sizing["nf_db"], abs=NF_TOLERANCE_DB)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_corner_s11_against_ngspice(sizing, operating_points, tmp_path, corner):
    params = read_values(PARAMS.read_text())
    op_tt = read_values(operating_points["tt"].read_text())
    op = read_values(operating_points[corner].read_text())
    result = simulate(tmp_path, corner, linear_deck(sizing, params, op, op_tt))

    assert result["s11_db"] == pytest.approx(sizing[f"s11_{corner}_db"], abs=S11_CORNER_TOLERANCE_DB)
    assert result["s21_db"] == pytest.approx(sizing[f"s21_{corner}_db"], abs=S21_TOLERANCE_DB)


def test_tools_present():
    for tool in ("ngspice", "tclsh"):
        assert shutil.which(tool), f"{tool} is not installed"
