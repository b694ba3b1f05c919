import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "sizing" / "kagrel_sizing.tcl"
PARAMS = ROOT / "sizing" / "params.txt"
CASES = ROOT / "tests" / "cases"
OPERATING_POINTS = {corner: CASES / f"sizing_op_{corner}.txt" for corner in ("tt", "ss_hot", "ff_cold")}

HAND_CASES = sorted(CASES.glob("sizing_*.tcl"))
FAILING_CASES = sorted(path for path in CASES.glob("sizing_*.txt") if "expect failure" in path.read_text())


def read_values(text):
    values = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, value = (part.strip() for part in line.split("=", 1))
            try:
                values[name] = float(value)
            except ValueError:
                values[name] = value
    return values


def run_script(params=PARAMS, **corners):
    arguments = ["tclsh", str(SCRIPT), str(params)]
    arguments += [f"{corner}={path}" for corner, path in corners.items()]
    return subprocess.run(arguments, capture_output=True, text=True, timeout=60)


# HAND-WORKED CASES
@pytest.mark.parametrize("case", HAND_CASES, ids=lambda path: path.stem)
def test_hand_case(case):
    expected = re.findall(r"^#\s*expect\s+(\w+)\s*=\s*(\S+)\s+rel\s+(\S+)\s*$", case.read_text(), re.M)
    assert expected, f"{case.name} has no expect lines"
    done = subprocess.run(["tclsh", str(case)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    found = read_values(done.stdout)
    for name, value, tolerance in expected:
        assert name in found, f"{case.name}: {name} not printed"
        assert found[name] == pytest.approx(float(value), rel=float(tolerance), abs=1e-30), name


# REFUSED INPUTS
@pytest.mark.parametrize("case", FAILING_CASES, ids=lambda path: path.stem)
def test_refused_operating_point(case):
    message = re.search(r"^#\s*expect failure:\s*(.+?)\s*$", case.read_text(), re.M).group(1)
    done = run_script(tt=case)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def edited_params(tmp_path, name, line):
    text = PARAMS.read_text()
    pattern = re.compile(rf"^{name}\s*=.*$", re.M)
    assert pattern.search(text), name
    path = tmp_path / "params.txt"
    path.write_text(pattern.sub(line, text))
    return path


@pytest.mark.parametrize("name,line,message", [
    ("bias_resistor", "", "bias_resistor is missing"),
    ("pad_cap", "pad_cap = -100e-15", "pad_cap must be positive"),
    ("spiral_q", "spiral_q = 0", "spiral_q must be positive"),
    ("bond_q", "bond_q = thirty", "bond_q is not a number"),
])
def test_refused_parameter(tmp_path, name, line, message):
    done = run_script(edited_params(tmp_path, name, line), tt=OPERATING_POINTS["tt"])
    assert done.returncode != 0
    assert message in done.stderr


def test_missing_files_and_corners(tmp_path):
    assert run_script(tt=tmp_path / "absent.txt").returncode != 0
    assert run_script(ss_hot=OPERATING_POINTS["ss_hot"]).returncode != 0
    done = run_script(tt=OPERATING_POINTS["tt"], nokit=OPERATING_POINTS["tt"])
    assert done.returncode != 0 and "corner" in done.stderr


def test_low_bias_resistor_refused(tmp_path):
    done = run_script(edited_params(tmp_path, "bias_resistor", "bias_resistor = 5e3"), tt=OPERATING_POINTS["tt"])
    assert done.returncode != 0
    assert "below 50 times Rp" in done.stderr


# WHOLE RUN ON THE TYPED OPERATING POINTS
@pytest.fixture(scope="module")
def printed():
    done = run_script(**OPERATING_POINTS)
    assert done.returncode == 0, done.stderr
    return read_values(done.stdout)


def test_design_inside_windows(printed):
    params = read_values(PARAMS.read_text())
    assert 0 <= printed["cex"] <= params["cex_max"]
    assert 0 <= printed["lg"] <= params["gate_coil_max"]
    assert params["intermediate_min"] <= printed["intermediate_resistance"] <= params["intermediate_max"]
    assert printed["source_bond_count"] in (2, 3)
    assert params["source_bond_min_length"] <= printed["source_bond_length"] <= params["source_bond_max_length"]
    for name in ("lm", "cm", "ld", "rd", "c1", "c2"):
        assert printed[name] > 0, name


def test_design_relations(printed):
    # Ls = Rint*Ct/gm, and for the two bonds at 1 nH/mm Ls = L(1 + k)/2
    ls = printed["intermediate_resistance"] * printed["total_gate_cap"] / printed["device_gm"]
    assert printed["ls"] == pytest.approx(ls, rel=1e-4)
    assert printed["source_bond_count"] == 2
    own = 1e-6 * printed["source_bond_length"]
    assert printed["ls"] == pytest.approx(own * (1 + printed["source_bond_k"]) / 2, rel=1e-4)
    assert printed["supply_inductance"] == pytest.approx(1e-9 * (1 + printed["supply_bond_k"]) / 2, rel=1e-4)
    assert printed["total_gate_cap"] == pytest.approx(printed["cex"] + printed["device_cgs"], rel=1e-4)
    assert printed["gate_resistance"] == pytest.approx(155 / 90, rel=1e-4)


def test_match_gain_and_rb(printed):
    assert printed["s11_db"] < -40
    assert printed["s22_db"] < -40
    target = read_values(PARAMS.read_text())["target_gain_db"]
    assert printed["s21_db"] == pytest.approx(target, abs=0.01)
    assert printed["rb_over_rp"] >= 50
    assert printed["rb_over_rp"] == pytest.approx(printed["rb"] / printed["rp_gate"], rel=1e-4)
    # Rp/Rb, scaled by T/290, is the Rb term of a lossless input network. The bonds, board
    # parts and ESD junctions take part of Rp's conductance from the source, so the
    # network's own term lies above it (1.33 times at tt with the extracted wiring).
    assert printed["rb_estimate"] <= printed["noise_rb"] <= 1.6 * printed["rb_estimate"]


def test_noise_terms_add_up(printed):
    terms = ("source_network", "bonds", "pad_esd", "lg", "rb", "gate_resistance",
             "channel", "induced_gate", "correlation", "cascode", "tank", "detector", "bypass", "supply")
    total = 1 + sum(printed[f"noise_{term}"] for term in terms)
    assert printed["noise_factor"] == pytest.approx(total, rel=1e-4)
    assert printed["nf_db"] == pytest.approx(10 * __import__("math").log10(total), abs=1e-4)
    for term in terms:
        if term != "correlation":
            assert printed[f"noise_{term}"] >= 0, term


def test_bias_resistor_is_the_cells(printed):
    # res_high_po W 0.35 L 30 at tt, not the 25 kohm of the first budget
    assert printed["rb"] == pytest.approx(30.8e3, rel=0.01)


def test_corner_figures_printed(printed):
    for corner in ("ss_hot", "ff_cold"):
        assert printed[f"s11_{corner}_db"] < -10
        assert printed[f"s11_{corner}_band_max_db"] >= printed[f"s11_{corner}_db"]
        assert printed[f"s21_{corner}_band_min_db"] <= printed[f"s21_{corner}_db"]
    # passives high at ss_hot and low at ff_cold
    assert printed["cap_scale_ss_hot"] > 1 > printed["cap_scale_ff_cold"]
    assert printed["res_scale_ss_hot"] > 1 > printed["res_scale_ff_cold"]


def test_band_edges(printed):
    # matched at the centre, so both edges reflect a little and carry gain near the target
    for edge in ("low", "high"):
        assert -40 < printed[f"s11_band_{edge}_db"] < -15
        assert printed[f"s21_band_{edge}_db"] == pytest.approx(printed["s21_db"], abs=0.5)
    # an inductively degenerated input falls with frequency, so the low edge is the higher
    assert printed["s21_band_low_db"] > printed["s21_band_high_db"]


def test_coupling_follows_the_length(printed):
    # M grows with the bond length faster than L does, so the shorter source bonds
    # couple less than the 1 mm supply bonds at the same pitch
    assert 0 < printed["source_bond_k"] < printed["supply_bond_k"] < 1
    assert printed["source_bond_length"] < 1e-3


def test_bounds_printed(printed):
    for name in ("cex", "lg", "intermediate_resistance"):
        assert printed[f"bound_{name}"] in ("none", "low", "high")


# SEARCH BOUNDS
# Both cases run a hand-made device (sizing_bounds_op.txt) through the whole script.
BOUNDS_OP = CASES / "sizing_bounds_op.txt"


def bound_warnings(stderr):
    return [line for line in stderr.splitlines() if "search bound" in line]


def run_bounds_case(name):
    params_path = CASES / name
    done = run_script(params_path, tt=BOUNDS_OP)
    assert done.returncode == 0, done.stderr
    return done, read_values(done.stdout), read_values(params_path.read_text())


def test_optimum_inside_window():
    done, found, params = run_bounds_case("sizing_bounds_inside.txt")
    for name in ("cex", "lg", "intermediate_resistance"):
        assert found[f"bound_{name}"] == "none", name
    # a grid step or more from every bound
    assert 0.1 * params["cex_max"] < found["cex"] < 0.9 * params["cex_max"]
    assert 0.1 * params["gate_coil_max"] < found["lg"] < 0.9 * params["gate_coil_max"]
    assert 1.1 * params["intermediate_min"] < found["intermediate_resistance"] < 0.9 * params["intermediate_max"]
    assert bound_warnings(done.stderr) == []


def test_optimum_on_bounds_reported():
    done, found, params = run_bounds_case("sizing_bounds_edge.txt")
    assert found["bound_lg"] == "low" and found["lg"] == 0
    assert found["bound_intermediate_resistance"] == "high"
    assert found["intermediate_resistance"] == pytest.approx(params["intermediate_max"], rel=1e-9)
    assert found["bound_cex"] == "none"
    warnings = bound_warnings(done.stderr)
    assert len(warnings) == 1
    assert "lg low" in warnings[0] and "intermediate_resistance high" in warnings[0]
    assert "cex" not in warnings[0]


def test_search_is_repeatable():
    first = run_script(**OPERATING_POINTS).stdout
    assert first and first == run_script(**OPERATING_POINTS).stdout
