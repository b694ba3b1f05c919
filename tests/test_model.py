import math
import subprocess
from pathlib import Path

import pytest
from printed_figures import printed_figures

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"

PRELUDE = f"""
source {{{MODEL / "spectrum.tcl"}}}
source {{{MODEL / "fit.tcl"}}}
proc show {{name value}} {{ puts "$name = $value" }}
"""

# the tanh part y = c tanh(x/b) sampled like the bench's tone runs
TANH_PART = """
proc tanh_gain {c b delay_deg dbm} {
    set frequency 2.44e9
    set omega [expr {2*acos(-1)*$frequency}]
    set step [expr {1.0/($frequency*82)}]
    set amplitude [fit::incident_amplitude $dbm]
    set delay [expr {$delay_deg*acos(-1)/180.0}]
    set times {}
    set source {}
    set output {}
    for {set k 0} {$k < 2000} {incr k} {
        set t [expr {$k*$step}]
        lappend times $t
        lappend source [expr {2*$amplitude*cos($omega*$t)}]
        lappend output [expr {$c*tanh($amplitude*cos($omega*$t - $delay)/$b)}]
    }
    set window [expr {20/$frequency}]
    lassign [spectrum::phasors $times $source $window $frequency] incident
    lassign [spectrum::phasors $times $output $window $frequency] reflected
    fit::cdiv $reflected [fit::cscale $incident 0.5]
}
"""


def run_tcl(script, cwd=None):
    # tclsh reading its standard input carries on after an error, so the script runs
    # inside catch and exits with status 1 on the first one
    wrapped = PRELUDE + "if {[catch {\n" + script + "\n} message]} {\n    puts stderr $message\n    exit 1\n}\n"
    return subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True, timeout=120, cwd=cwd)


def figures(script, cwd=None):
    done = run_tcl(script, cwd)
    assert done.returncode == 0, done.stderr
    return printed_figures(done.stdout)


def dbm_of_amplitude(amplitude):
    return 10 * math.log10(amplitude**2 / 100 / 1e-3)


# SPECTRUM
def test_tone_amplitude_and_phase():
    # v(sig) is 0.2 cos(w t + 30 deg) on 0.05 V of DC, v(port2) is 0.5 sin(w t) with a third harmonic
    found = figures(f"""
        set table [spectrum::read_table {{{CASES / "model_tone.txt"}}}]
        set times [spectrum::column $table time]
        set window [expr {{4/2.44e9}}]
        lassign [spectrum::phasors $times [spectrum::column $table v(sig)] $window 2.44e9] sig
        lassign [spectrum::phasors $times [spectrum::column $table v(port2)] $window 2.44e9] out
        show sig_mag [fit::cabs $sig]
        show sig_deg [fit::angle_deg $sig]
        show out_mag [fit::cabs $out]
        show out_deg [fit::angle_deg $out]
    """)
    assert found["sig_mag"] == pytest.approx(0.2, rel=1e-6)
    assert found["sig_deg"] == pytest.approx(30.0, abs=1e-4)
    assert found["out_mag"] == pytest.approx(0.5, rel=1e-6)
    assert found["out_deg"] == pytest.approx(-90.0, abs=1e-4)


@pytest.mark.parametrize("window,message", [
    ("[expr {3.5/2.44e9}]", "not a whole number of periods"),
    ("[expr {8/2.44e9}]", "too few samples"),
    ("[expr {4.03/2.44e9}]", "not a whole number of steps"),
])
def test_refused_window(window, message):
    done = run_tcl(f"""
        set table [spectrum::read_table {{{CASES / "model_tone.txt"}}}]
        spectrum::phasors [spectrum::column $table time] [spectrum::column $table v(sig)] {window} 2.44e9
    """)
    assert done.returncode != 0
    assert message in done.stderr


def test_refused_uneven_steps():
    done = run_tcl("spectrum::phasors {0 1e-12 2e-12 3.5e-12 4e-12} {0 1 0 -1 0} 4e-12 2.5e11")
    assert done.returncode != 0
    assert "not uniform" in done.stderr


@pytest.mark.parametrize("name,message", [
    ("model_empty.txt", "has no header line"),
    ("model_garbled_line.txt", 'model_garbled_line.txt:31: "abc" is not a number'),
    ("model_nan.txt", 'model_nan.txt:11: "nan" is not a number'),
    ("model_short_row.txt", "model_short_row.txt:21: expected 3 columns, found 2"),
    ("model_few_samples.txt", "has too few samples (1)"),
    ("model_absent.txt", "cannot read"),
])
def test_refused_table(name, message):
    done = run_tcl(f"spectrum::read_table {{{CASES / name}}}")
    assert done.returncode != 0
    assert message in done.stderr


def test_missing_column():
    done = run_tcl(f"spectrum::column [spectrum::read_table {{{CASES / 'model_tone.txt'}}}] v(out)")
    assert done.returncode != 0
    assert "no column v(out)" in done.stderr


# FIT ON A TANH PART
# y = c tanh(x/b) has a1 = c/b, a3 = -c/(3 b^3) and its IIP3 at an input amplitude of 2b.
# The output is delayed by 50 degrees, so the fit must work on complex gains.
def tanh_fit(iip3_dbm, levels):
    b = math.sqrt(2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10)) / 2
    c = 5 * b
    low, high, check = levels
    found = figures(TANH_PART + f"""
        set fit [fit::solve {low} [tanh_gain {c} {b} 50 {low}] {high} [tanh_gain {c} {b} 50 {high}]]
        set coefficients [fit::coefficients $fit]
        show a1 [dict get $coefficients a1]
        show a3 [dict get $coefficients a3]
        show angle_deg [dict get $coefficients angle_deg]
        show g1_deg [fit::angle_deg [dict get $fit g1]]
        show check_error [fit::check_error $fit {check} [tanh_gain {c} {b} 50 {check}]]
        show tolerance $fit::check_tolerance
        show iip3_dbm [fit::cubic_iip3_dbm [dict get $coefficients a1] [dict get $coefficients a3]]
    """)
    return found, c / b, -c / (3 * b**3)


def test_tanh_part_fitted_below_compression():
    found, a1, a3 = tanh_fit(-6.0, (-35, -25, -30))
    assert found["a1"] == pytest.approx(a1, rel=1e-4)
    assert found["a3"] == pytest.approx(a3, rel=0.05)
    assert found["g1_deg"] == pytest.approx(-50.0, abs=0.01)
    assert abs(found["angle_deg"]) == pytest.approx(180.0, abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(-6.0, abs=0.2)
    assert found["check_error"] < found["tolerance"]


def test_tanh_part_fitted_above_compression():
    # a second point at -15 dBm lies above this part's P1dB (about -21.6 dBm)
    found, _, _ = tanh_fit(-12.0, (-35, -15, -30))
    assert found["iip3_dbm"] - (-12.0) > 1.5
    assert found["check_error"] > found["tolerance"]


@pytest.mark.parametrize("angle,sign", [(75.0, 1), (-75.0, 1), (100.0, -1), (165.0, -1), (-165.0, -1)])
def test_a3_from_complex_g3(angle, sign):
    # G1 = 3 + 4j, and G3 of magnitude 80 lies at angle from it. A fit to amplitudes alone
    # would give 80 cos(angle), and a3 keeps the whole magnitude.
    found = figures(f"""
        set phase [expr {{({angle})*acos(-1)/180 + atan2(4, 3)}}]
        set g3 [list [expr {{80*cos($phase)}}] [expr {{80*sin($phase)}}]]
        set coefficients [fit::coefficients [dict create g1 {{3.0 4.0}} g3 $g3]]
        show a1 [dict get $coefficients a1]
        show a3 [dict get $coefficients a3]
        show angle_deg [dict get $coefficients angle_deg]
    """)
    assert found["a1"] == pytest.approx(5.0, rel=1e-9)
    assert found["a3"] == pytest.approx(sign * 80.0, rel=1e-9)
    assert found["angle_deg"] == pytest.approx(angle, abs=1e-6)


def test_fit_refuses_levels_out_of_order():
    done = run_tcl("fit::solve -25 {5 0} -35 {5 0}")
    assert done.returncode != 0
    assert "second above the first" in done.stderr


# TWO-TONE READING
def test_two_tone_on_known_cubic():
    # out = a1 x + a3 x^3 with a1 = 5 and a3 = -70 has its IIP3 at (4/3)(5/70) V^2 of amplitude
    a1, a3 = 5.0, -70.0
    intercept = dbm_of_amplitude(math.sqrt(4 / 3 * a1 / -a3))
    tone = -36.0
    amplitude = math.sqrt(100 * 1e-3 * 10 ** (tone / 10))
    exact = tone + 10 * math.log10(abs(a1 + 9 / 4 * a3 * amplitude**2) / (3 / 4 * abs(a3) * amplitude**2))
    found = figures(f"""
        set amplitude [fit::incident_amplitude {tone}]
        set times {{}}
        set output {{}}
        for {{set k 0}} {{$k < 200000}} {{incr k}} {{
            set t [expr {{$k*5e-12}}]
            set x [expr {{$amplitude*(cos(2*acos(-1)*2.439e9*$t) + cos(2*acos(-1)*2.441e9*$t + 1.0))}}]
            lappend times $t
            lappend output [expr {{{a1}*$x + ({a3})*$x*$x*$x}}]
        }}
        set fundamentals [spectrum::phasors $times $output 1e-6 {{2.439e9 2.441e9}}]
        set products [spectrum::phasors $times $output 1e-6 {{2.437e9 2.443e9}}]
        show fundamental [fit::cabs [lindex $fundamentals 0]]
        show iip3_dbm [fit::two_tone_iip3_dbm {tone} $fundamentals $products]
        show cubic_iip3_dbm [fit::cubic_iip3_dbm {a1} {a3}]
    """)
    assert found["cubic_iip3_dbm"] == pytest.approx(intercept, abs=1e-9)
    assert found["fundamental"] == pytest.approx(abs(a1 * amplitude + 9 / 4 * a3 * amplitude**3), rel=1e-9)
    assert found["iip3_dbm"] == pytest.approx(exact, abs=1e-6)
    assert found["iip3_dbm"] == pytest.approx(intercept, abs=0.05)


# COMPILED MODEL
BENCH = f"""
set argv0 bench
source {{{MODEL / "model_bench.tcl"}}}
proc show {{name value}} {{ puts "$name = $value" }}
"""


def test_compiled_model(tmp_path):
    found = figures(BENCH + f"""
        set directory {{{tmp_path}}}
        set osdi [compile_model {{{MODEL / "kagrel_lna.va"}}} $directory]
        set model [model_runs $osdi {{a1 5.0 a3 -70.0 nf_db 2.5}} -40.0]
        show model_gain_db [dict get $model model_gain_db]
        show model_nf_db [dict get $model model_nf_db]
        show iip3_dbm [dict get $model iip3_dbm]
        show cubic_iip3_dbm [fit::cubic_iip3_dbm 5.0 -70.0]
    """, cwd=tmp_path)
    assert found["model_gain_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-4)
    assert found["model_nf_db"] == pytest.approx(2.5, abs=1e-3)
    assert found["iip3_dbm"] == pytest.approx(found["cubic_iip3_dbm"], abs=0.05)


def test_failed_simulation_stops_bench(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.include nokit/absent.spice\nV1 a 0 1\nR1 a 0 1\n.control\nop\n.endc\n.end\n")
    done = run_tcl(BENCH + f"run_ngspice {{{deck}}}", cwd=tmp_path)
    assert done.returncode != 0
    assert "broken.sp" in done.stderr


@pytest.mark.parametrize("text,message", [
    ("nf_db = 2.5\n", "printed no gain_db"),
    ("nf_db = 2.5\ngain_db = nan\n", "gain_db = nan, which is not a number"),
])
def test_echoed_figures_refused(text, message):
    done = run_tcl(BENCH + f"echoed_figures {{{text}}} {{nf_db gain_db}} deck.sp")
    assert done.returncode != 0
    assert message in done.stderr


# BYPASS
# One card carries both sets, and the bypass parameter alone picks the set that runs.
@pytest.mark.parametrize("bypass,tone,a1,a3,nf_db", [
    (0, -40.0, 5.0, -70.0, 2.5),
    (1, -23.0, 0.4, 0.9, 5.5),
])
def test_compiled_model_modes(tmp_path, bypass, tone, a1, a3, nf_db):
    found = figures(BENCH + f"""
        set directory {{{tmp_path}}}
        set osdi [compile_model {{{MODEL / "kagrel_lna.va"}}} $directory]
        set card {{a1 5.0 a3 -70.0 nf_db 2.5 a1_bypass 0.4 a3_bypass 0.9 nf_db_bypass 5.5 bypass {bypass}}}
        set model [model_runs $osdi $card {tone}]
        show model_gain_db [dict get $model model_gain_db]
        show model_nf_db [dict get $model model_nf_db]
        show iip3_dbm [dict get $model iip3_dbm]
        show cubic_iip3_dbm [fit::cubic_iip3_dbm {a1} {a3}]
    """, cwd=tmp_path)
    assert found["model_gain_db"] == pytest.approx(20 * math.log10(a1), abs=1e-4)
    assert found["model_nf_db"] == pytest.approx(nf_db, abs=1e-3)
    assert found["iip3_dbm"] == pytest.approx(found["cubic_iip3_dbm"], abs=0.05)
    name = "model_bypass.sp" if bypass else "model.sp"
    assert (tmp_path / name).exists()


# The bench's tone runs replaced by a tanh part, so the bypass fit runs without transistors
def bypass_fit(iip3_dbm):
    b = math.sqrt(2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10)) / 2
    c = 0.4 * b
    done = run_tcl(BENCH + TANH_PART + f"""
        set asked {{}}
        proc tone_gain {{dbm {{mode normal}}}} {{
            if {{$mode ne "bypass"}} {{
                error "a $mode tone run in the bypass fit"
            }}
            lappend ::asked $dbm
            tanh_gain {c} {b} 50 $dbm
        }}
        show tolerance $fit::check_tolerance
        transistor_fit $bypass_fit_levels $bypass_check_level bypass
        foreach dbm $asked index {{0 1 2}} {{
            show level_$index $dbm
        }}
    """)
    return done, printed_figures(done.stdout), c / b, -c / (3 * b**3)


def test_bypass_fit_on_tanh_part():
    done, found, a1, a3 = bypass_fit(10.0)
    assert done.returncode == 0, done.stderr
    assert [found[f"level_{index}"] for index in range(3)] == [-15, -5, -10]
    assert found["a1_bypass"] == pytest.approx(a1, rel=1e-3)
    assert found["a3_bypass"] == pytest.approx(a3, rel=0.06)
    assert abs(found["g3_angle_bypass_deg"]) == pytest.approx(180.0, abs=0.01)
    assert found["fitted_iip3_bypass_dbm"] == pytest.approx(10.0, abs=0.3)
    assert found["check_error_bypass"] < found["tolerance"]


def test_bypass_check_miss_is_printed():
    # this part's P1dB is near -14.6 dBm, so the -5 dBm point lies above it; the miss is
    # printed for the bypass check row and the bench goes on
    done, found, _, _ = bypass_fit(-5.0)
    assert done.returncode == 0, done.stderr
    assert found["check_error_bypass"] > found["tolerance"]
    assert "fitted_iip3_bypass_dbm" in found


# A stand-in for ngspice prints the given lines and leaves the bench's deck in place.
def stub_bench(tmp_path, lines, status=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    stub = folder / "ngspice"
    stub.write_text(f"#!/bin/sh\ncat <<'END'\n{lines}END\nexit {status}\n")
    stub.chmod(0o755)
    return BENCH + f"""
        set ::env(PATH) "{folder}:$::env(PATH)"
        set ::env(SIGNOFF_HEADER) header.spice
        set ::env(SIGNOFF_NETLIST) cells.spice
        set root {{{ROOT}}}
        set directory {{{tmp_path}}}
    """


@pytest.mark.parametrize("lines,message", [
    ("m0_id_ma = 0\nnf_db = 5.5\n", "small_signal_bypass.sp printed no gain_db"),
    ("m0_id_ma = 0\ngain_db = -8\n", "small_signal_bypass.sp printed no nf_db"),
])
def test_bypass_small_signal_refused(tmp_path, lines, message):
    done = run_tcl(stub_bench(tmp_path, lines) + "transistor_small_signal bypass", cwd=tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    deck = (tmp_path / "small_signal_bypass.sp").read_text()
    assert ".param bias_level=0 det_level=0 bypass_level={vdd}" in deck


def test_bypass_model_refused(tmp_path):
    card = "{a1 5.0 a3 -70.0 nf_db 2.5 bypass 1 a1_bypass 0.4 a3_bypass 0.9 nf_db_bypass 5.5}"
    done = run_tcl(stub_bench(tmp_path, "model_gain_db = -8\n") + f"model_runs kagrel_lna.osdi {card} -23.0", cwd=tmp_path)
    assert done.returncode != 0
    assert "model_bypass.sp printed no model_nf_db" in done.stderr
    deck = (tmp_path / "model_bypass.sp").read_text()
    assert "bypass=1 a1_bypass=0.4 a3_bypass=0.9 nf_db_bypass=5.5" in deck


def test_normal_decks_keep_bypass_low(tmp_path):
    done = run_tcl(stub_bench(tmp_path, "m0_id_ma = 4.6\nnf_db = 2.4\n") + "transistor_small_signal", cwd=tmp_path)
    assert done.returncode != 0
    assert "small_signal.sp printed no gain_db" in done.stderr
    deck = (tmp_path / "small_signal.sp").read_text()
    assert ".param bias_level=0 det_level=0 bypass_level=0" in deck


@pytest.mark.parametrize("reltol,option", [
    (None, None),
    ("", None),
    ("1e-4", ".option reltol=1e-4"),
])
def test_tone_deck_reltol(tmp_path, reltol, option):
    setting = "unset -nocomplain ::env(MODEL_TONE_RELTOL)" if reltol is None else f"set ::env(MODEL_TONE_RELTOL) {{{reltol}}}"
    done = run_tcl(stub_bench(tmp_path, "", status=1) + setting + "\ntone_gain -5 bypass", cwd=tmp_path)
    assert done.returncode != 0
    assert "ngspice failed on tone_m5_bypass.sp" in done.stderr
    deck = (tmp_path / "tone_m5_bypass.sp").read_text()
    assert "bypass_level={vdd}" in deck
    if option is None:
        assert ".option reltol" not in deck
    else:
        assert option in deck.splitlines()


@pytest.mark.parametrize("reltol", ["fast", "0", "1.5"])
def test_tone_reltol_refused(reltol):
    done = run_tcl(BENCH + f"set ::env(MODEL_TONE_RELTOL) {{{reltol}}}\ntone_reltol")
    assert done.returncode != 0
    assert f"MODEL_TONE_RELTOL is {reltol}" in done.stderr


def test_unknown_mode_refused():
    done = run_tcl(BENCH + "deck_head title gain_step")
    assert done.returncode != 0
    assert "unknown mode gain_step" in done.stderr
