import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "kagrel_sizing.tcl"
PARAMS = ROOT / "sizing" / "params.txt"
OP_DECK = ROOT / "sizing" / "m0_op.sp"
FIXTURE = ROOT / "package" / "kagrel_package.spice"
LIMITS = ROOT / "signoff" / "kagrel.limits.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
BOLTZMANN = 1.380649e-23
TERMINALS = "gdsb"

# Script against ngspice on the same linear network
ZIN_GATE_TOLERANCE = 0.005      # relative, Z into the cell's gate port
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
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return values


# OPERATING POINTS
# make sizing runs sizing/m0_op.sp through signoff at each corner of the lock.
@pytest.fixture(scope="module")
def operating_points():
    files = {corner: ROOT / "build" / "sizing" / f"m0_op_{corner}.txt" for corner in CORNERS}
    for corner, path in files.items():
        assert path.exists(), f"{path} is missing; run make sizing first"
    return files


@pytest.fixture(scope="module")
def sizing(operating_points):
    done = subprocess.run(
        ["tclsh", str(SCRIPT), str(PARAMS)]
        + [f"{corner}={path}" for corner, path in operating_points.items()],
        capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return read_values(done.stdout)


def test_operating_point_at_tt(operating_points):
    op = read_values(operating_points["tt"].read_text())
    w = 2 * math.pi * 2.44e9
    # 45 times the bench current, a little under because the meter dummy takes its share
    assert 4.4e-3 < op["id"] < 5.2e-3
    assert op["id1"] == pytest.approx(op["id"], rel=1e-3)
    # the replica cascode leaves M0 the reference's Vds, about 0.4 V
    assert 0.3 < op["vmid"] < 0.5
    assert 0.03 < op["gm"] < 0.08
    assert 150e-15 < op["cgg"] - op["cgd"] < 400e-15
    assert 20e-15 < op["cgd"] < 120e-15
    assert op["cgg"] == pytest.approx(op["y0_gg_im"] / w, rel=1e-5)
    assert op["gm_ac"] == pytest.approx(op["y0_dg_re"], rel=1e-5)
    assert 20e-15 < -op["y0_gb_im"] / w < 150e-15
    assert 80e-15 < op["cesd_in_vss"] + op["cesd_in_vdd"] < 140e-15
    assert op["cesd_in_vss"] > op["cesd_in_vdd"] > 0
    assert 10e-15 < op["cdet_drain"] < 60e-15
    assert 0.5 < op["gamma_eff"] < 3
    # a 15 x 15 um MIM at 2 fF/um2 with 0.15 um of growth, and res_high_po_2p85 l=5
    assert op["mim_cap"] == pytest.approx(2e-15 * 15.15 ** 2, rel=0.01)
    assert op["poly_res"] == pytest.approx(325 * 5.247 / 2.849 + 345.8312 / 3.0048, rel=0.01)


def test_passives_follow_the_lock(operating_points):
    # res and cap high at ss_hot and low at ff_cold, by about an eighth of the kit's nominal
    tt, slow, fast = (read_values(operating_points[corner].read_text()) for corner in CORNERS)
    assert 1.08 < slow["mim_cap"] / tt["mim_cap"] < 1.2
    assert 0.8 < fast["mim_cap"] / tt["mim_cap"] < 0.92
    assert 1.08 < slow["poly_res"] / tt["poly_res"] < 1.25
    assert 0.75 < fast["poly_res"] / tt["poly_res"] < 0.92


@pytest.mark.parametrize("corner", CORNERS)
def test_admittances_conserve_current(operating_points, corner):
    # every column of a four-terminal Y-matrix sums to zero
    op = read_values(operating_points[corner].read_text())
    for device in ("y0", "y1"):
        for driven in TERMINALS:
            for part in ("re", "im"):
                column = [op[f"{device}_{into}{driven}_{part}"] for into in TERMINALS]
                assert abs(sum(column)) < 1e-5 * max(abs(value) for value in column), (device, driven, part)


def test_corners_are_the_locks(operating_points):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    for name, path in operating_points.items():
        op = read_values(path.read_text())
        assert op["temp_c"] == pytest.approx(corners[name]["temp"], abs=1e-6), name
        assert op["supply"] == pytest.approx(corners[name]["vdd"], abs=1e-6), name


def test_op_deck_leaves_models_to_signoff():
    deck = OP_DECK.read_text()
    assert not re.search(r"^\s*\.(lib|temp)\b", deck, re.M | re.I)
    assert "/opt/pdk" not in deck
    assert not re.search(r"^XM[01] ", deck, re.M), "M0 and M1 must come from the cell"


# LINEAR DECK
# The cell and the fixture in their own order: the fixture as it is, around a linear
# copy of the core whose M0 and M1 are their measured Y-blocks.
def admittance_block(name, terminals, op, device, w):
    """A measured Y-block: a VCCS for each real part and a copied voltage across a C or
    an L, sensed and fed back by a CCCS, for each imaginary part."""
    lines = []
    for into, node_in in zip(TERMINALS, terminals):
        for driven, node_driven in zip(TERMINALS, terminals):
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


def junction(name, pad, rail, op, key):
    conductance, capacitance = op["g" + key], op["c" + key]
    if conductance == 0 and capacitance == 0:
        return []
    return [f"R{name} {pad} {rail} {1 / conductance:.9e}", f"C{name} {pad} {rail} {capacitance:.9e}"]


def wire_lines(params):
    nets = {"tap": "rf_out"}
    lines = []
    for name in sorted(key for key in params if key.startswith("wire_")):
        first, second = name.split("_")[1:]
        lines.append(f"C{name} {nets.get(first, first)} {nets.get(second, second)} {params[name]:.9e}")
    return lines


def core_lines(printed, params, op, op_tt, w, kelvin):
    """kagrel_lna, Rb, the ESD pads at rf_in and rf_out, the detector's load and the bypass cell, with
    the cell's MIM capacitors and poly resistors scaled to the corner."""
    cap = op["mim_cap"] / op_tt["mim_cap"]
    res = op["poly_res"] / op_tt["poly_res"]
    gamma_gm = op["gamma_eff"] * op["gm"]
    cgs = op["cgg"] - op["cgd"]
    sid = 4 * BOLTZMANN * kelvin * gamma_gm
    sig = (4 * BOLTZMANN * kelvin * params["gate_noise_ratio"] * op["gamma_eff"]
           * params["noise_alpha"] ** 2 * (w * cgs) ** 2 / (5 * op["gm"]))
    c = params["noise_correlation"]
    uncorrelated = sig * (1 - c * c) / (4 * BOLTZMANN * kelvin)
    correlation_cap = c * math.sqrt(sig / sid) * gamma_gm / w
    return [
        ".subckt linear_core rf_in gate src drain rf_out vdd vss",
        *admittance_block("m0", ("gate", "mid", "src", "vss"), op, "y0", w),
        # channel noise: a resistor's open-circuit noise drives a VCCS
        f"Rnoise_d nd 0 {1 / gamma_gm:.9e}",
        f"Gnoise_d mid src nd 0 {gamma_gm:.9e}",
        # correlated gate noise, j|c| sqrt(Sig/Sid) times the channel noise
        "Enoise_c nc 0 nd 0 1",
        f"Cnoise_c nc ncs {correlation_cap:.9e}",
        "Vnoise_c ncs 0 0",
        "Fnoise_c src gate Vnoise_c 1",
        f"Rnoise_u nu 0 {1 / uncorrelated:.9e}",
        f"Gnoise_u src gate nu 0 {uncorrelated:.9e}",
        f"Cex gate src {cap * printed['cex']:.9e}",
        *admittance_block("m1", ("cas", "drain", "mid", "vss"), op, "y1", w),
        f"Rcas vdd cas {res * params['cascode_bias_resistor']:.9e}",
        f"Rdamp cas cas_bypass {res * params['cascode_damping']:.9e}",
        f"Ccas cas_bypass vss {cap * params['cascode_bypass']:.9e}",
        f"Rd vdd drain {res * printed['rd']:.9e}",
        f"C1 drain rf_out {cap * printed['c1']:.9e}",
        f"C2 rf_out vss {cap * printed['c2']:.9e}",
        f"Rtop vdd rf_out {res * params['tap_bias_resistor']:.9e}",
        f"Rbot rf_out vss {res * params['tap_bias_resistor']:.9e}",
        f"Cdec vdd vss {cap * params['supply_decoupling']:.9e}",
        f"Rsnub vdd snub {res * params['snubber_resistance']:.9e}",
        f"Csnub snub vss {cap * params['snubber_cap']:.9e}",
        *wire_lines(params),
        # the reference's decoupling holds Rb's far end at vss
        f"Rb gate vss {res * printed['rb']:.9e}",
        *junction("esd_in_vss", "rf_in", "vss", op, "esd_in_vss"),
        *junction("esd_in_vdd", "rf_in", "vdd", op, "esd_in_vdd"),
        *junction("esd_tap_vss", "rf_out", "vss", op, "esd_tap_vss"),
        *junction("esd_tap_vdd", "rf_out", "vdd", op, "esd_tap_vdd"),
        *junction("det_drain", "drain", "vss", op, "det_drain"),
        # the bypass cell in normal mode; the through term's conductance is negative
        *junction("byp_in", "rf_in", "vss", op, "byp_in"),
        *junction("byp_tap", "rf_out", "vss", op, "byp_tap"),
        *junction("byp_drain", "drain", "vss", op, "byp_drain"),
        *junction("byp_through", "rf_in", "rf_out", op, "byp_through"),
        ".ends linear_core",
    ]


def fixture_instance(name, subckt, nodes, printed, params):
    bond = params["bond_inductance"]
    return (f"{name} {nodes} {subckt} cdc_in={printed['cdc_in']:.9e} cm={printed['cm']:.9e} "
            f"lm={printed['lm']:.9e} lbond_gate={bond * params['gate_bond_length']:.9e} "
            f"lbond_src={bond * printed['source_bond_length']:.9e} ld={printed['ld']:.9e} "
            f"lbond_out={bond * params['output_bond_length']:.9e} cdc_out={printed['cdc_out']:.9e}")


# each coupled bond pair of the fixture, with the printed k that it takes
COUPLINGS = {
    "KSRC": ("LS1", "LS2", "source_bond_k"),
    "KVDD": ("LVDD1", "LVDD2", "supply_bond_k"),
    "KVSS": ("LVSS1", "LVSS2", "supply_bond_k"),
}


def coupled_fixture(printed):
    """The fixture with the script's k on every bond pair, as its other values are
    taken from the script on the instance line."""
    text = FIXTURE.read_text()
    assert sorted(re.findall(r"^(K\w+) ", text, re.M)) == sorted(COUPLINGS)
    assert len(re.findall(r"^LS\d+ src ", text, re.M)) == printed["source_bond_count"]
    for name, (first, second, printed_name) in COUPLINGS.items():
        pattern = re.compile(rf"^{name} {first} {second} \S+$", re.M)
        assert len(pattern.findall(text)) == 1, f"{name} {first} {second} is not in the fixture once"
        text = pattern.sub(f"{name} {first} {second} {printed[printed_name]:.9f}", text)
    return text


def cut_fixture(text):
    """The fixture with the gate resistance lifted off the gate port."""
    assert len(re.findall(r"^RGATE gate_feed gate ", text, re.M)) == 1
    text = re.sub(r"^RGATE gate_feed gate ", "RGATE gate_feed gate_cut ", text, flags=re.M)
    return text.replace("kagrel_package", "kagrel_package_cut")


def linear_deck(printed, params, op, op_tt, folder):
    f = params["frequency"]
    w = 2 * math.pi * f
    kelvin = params["temperature"] + 273.15
    rs = params["source_resistance"]
    assert printed["lg"] == 0, "the fixture holds a trace, not a spiral"
    fixture = coupled_fixture(printed)
    (folder / "fixture.spice").write_text(fixture)
    (folder / "cut_fixture.spice").write_text(cut_fixture(fixture))
    ports = "port1 port2 supply rf_in gate src drain rf_out iref test_pin vdd vss"
    lines = [
        "Kagrel sizing check with linear M0 and M1 in the fixture",
        f".options temp={params['temperature']}",
        ".include fixture.spice",
        ".include cut_fixture.spice",
        *core_lines(printed, params, op, op_tt, w, kelvin),
        "Vsrc vs 0 dc 0 ac 1",
        # dtemp, because an instance temp= on a resistor gives the wrong noise in ngspice-45
        f"Rsrc vs port1 {rs} dtemp={290 - kelvin:.6f}",
        f"Gload port2 0 port2 0 {1 / rs:.9e}",
        "Vsupply supply 0 0",
        "Viref iref 0 0",
        fixture_instance("XPKG", "kagrel_package", ports, printed, params),
        "XCORE rf_in gate src drain rf_out vdd vss linear_core",
        # the gate port alone, driven by 1 A, in its own cut copy
        f"Rsrc_z port1_z 0 {rs}",
        f"Gload_z port2_z 0 port2_z 0 {1 / rs:.9e}",
        "Vsupply_z supply_z 0 0",
        "Viref_z iref_z 0 0",
        fixture_instance("XPKG_Z", "kagrel_package_cut", " ".join(f"{node}_z" for node in ports.split()),
                         printed, params),
        "XCORE_Z rf_in_z gate_z src_z drain_z rf_out_z vdd_z vss_z linear_core",
        "Izin 0 gate_z dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {f} {f}",
        "let s11 = 2*v(port1) - 1",
        "let s11_db = db(s11)",
        "let s21_db = db(2*v(port2))",
        "let zin_gate_re = real(v(gate_z))",
        "let zin_gate_im = imag(v(gate_z))",
        'echo "s11_db = $&s11_db"',
        'echo "s21_db = $&s21_db"',
        'echo "zin_gate_re = $&zin_gate_re"',
        'echo "zin_gate_im = $&zin_gate_im"',
        f"noise v(port2) Vsrc lin 1 {f} {f}",
        f"let nf_db = 10*log10(inoise_spectrum^2/(4*{BOLTZMANN}*290*{rs}))",
        'echo "nf_db = $&nf_db"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert "KLU" not in log, "the noise run must not use KLU"
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    for name in ("s11_db", "s21_db", "zin_gate_re", "nf_db"):
        assert name in found, f"ngspice gave no {name}\n{log}"
    return {name: float(value) for name, value in found.items()}


def test_linear_network_against_ngspice(sizing, operating_points, tmp_path):
    params = read_values(PARAMS.read_text())
    op_tt = read_values(operating_points["tt"].read_text())
    result = simulate(tmp_path, "tt", linear_deck(sizing, params, op_tt, op_tt, tmp_path))

    assert result["zin_gate_re"] == pytest.approx(sizing["zin_gate_re"], rel=ZIN_GATE_TOLERANCE)
    assert result["zin_gate_im"] == pytest.approx(sizing["zin_gate_im"], rel=ZIN_GATE_TOLERANCE)
    assert 10 ** (result["s11_db"] / 20) < S11_TT_LIMIT
    assert 10 ** (sizing["s11_db"] / 20) < S11_TT_LIMIT
    assert result["s21_db"] == pytest.approx(sizing["s21_db"], abs=S21_TOLERANCE_DB)
    assert result["nf_db"] == pytest.approx(sizing["nf_db"], abs=NF_TOLERANCE_DB)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_corner_s11_against_ngspice(sizing, operating_points, tmp_path, corner):
    params = read_values(PARAMS.read_text())
    op = read_values(operating_points[corner].read_text())
    op_tt = read_values(operating_points["tt"].read_text())
    result = simulate(tmp_path, corner, linear_deck(sizing, params, op, op_tt, tmp_path))
    assert sizing[f"cap_scale_{corner}"] == pytest.approx(op["mim_cap"] / op_tt["mim_cap"], rel=1e-5)
    assert sizing[f"res_scale_{corner}"] == pytest.approx(op["poly_res"] / op_tt["poly_res"], rel=1e-5)

    assert result["s11_db"] == pytest.approx(sizing[f"s11_{corner}_db"], abs=S11_CORNER_TOLERANCE_DB)
    assert result["s21_db"] == pytest.approx(sizing[f"s21_{corner}_db"], abs=S21_TOLERANCE_DB)


def test_tools_present():
    for tool in ("ngspice", "tclsh"):
        assert shutil.which(tool), f"{tool} is not installed"
