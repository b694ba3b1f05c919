"""bypass_match_attempt.py RUN_FOLDER NAME: reruns the bypass bench of one corner's run folder
on a copy of its extracted netlist with the attempt's edit, and prints the in-band figures.

RUN_FOLDER is build/.../spec/bypass/CORNER of signoff sim signoff/kagrel.toml bypass. The edit
changes device sizes in the extracted kagrel_core only; the wiring parasitics stay those of the
drawn layout. NAME as_drawn reruns the netlist unchanged, which shows that the copy reproduces
the signoff run.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

# ATTEMPTS
# Each edit names its devices by their nets, because the extracted devices are numbered.
SERIES = r"^X\d+ \S*xbypass_path_\w+ xbypass_switch_gate_(in|out) .*nfet_01v8.*$"
INPUT_BLOCK = r"^(X\d+ rf_in xbypass_path_in sky130_fd_pr__cap_mim_m3_1) l=(\S+) w=(\S+)$"
PATH = r"^(X\d+ xbypass_path_out xbypass_path_mid vss sky130_fd_pr__res_high_po_5p73) l=(\S+)$"


def path_higher(lines):
    """XRPATH1 and XRPATH2 from 0.6 to 1.5 um: more series resistance for the pad"""
    return [re.sub(PATH, r"\1 l=1.5", line) for line in lines]


def input_block_larger(lines):
    """XCIN from 17 x 31 um to 17 x 40 um: less series reactance in the path"""
    return [re.sub(INPUT_BLOCK, r"\1 l=40 w=\3", line) for line in lines]


def switch_narrower(lines):
    """XMSW1 and XMSW2 from six fingers to four: less junction capacitance on the path"""
    kept, seen = [], {"in": 0, "out": 0}
    for line in lines:
        match = re.match(SERIES, line)
        if match:
            seen[match.group(1)] += 1
            if seen[match.group(1)] > 4:
                continue
        kept.append(line)
    return kept


def switch_wider(lines):
    """XMSW1 and XMSW2 from six fingers to twelve: less on-resistance"""
    doubled = []
    for index, line in enumerate(lines):
        doubled.append(line)
        if re.match(SERIES, line):
            doubled.append(re.sub(r"^X(\d+)", rf"X9{index}", line))
    return doubled


ATTEMPTS = {
    "as_drawn": lambda lines: lines,
    "path_higher": path_higher,
    "input_block_larger": input_block_larger,
    "switch_narrower": switch_narrower,
    "switch_wider": switch_wider,
}


def main(source, name):
    source = Path(source).resolve()
    if name not in ATTEMPTS:
        sys.exit(f"unknown attempt {name}")
    folder = source.parent / f"attempt_{source.name}_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    lines = (source / "cells.spice").read_text().splitlines()
    edited = ATTEMPTS[name](lines)
    if name != "as_drawn" and edited == lines:
        sys.exit(f"the edit of {name} changed nothing in the netlist")
    (folder / "cells.spice").write_text("\n".join(edited) + "\n")
    shutil.copy(source / "run.sp", folder / "run.sp")
    # the kit's models need ngspice's HSPICE compatibility, as in the signoff run
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(s21_min_db|s21_max_db|s11_db|k_min) = (\S+)\s*$", result.stdout, re.M))
    if result.returncode != 0 or len(figures) != 4:
        sys.exit(f"ngspice failed on {name}, see {folder}/run.log")
    doc = ATTEMPTS[name].__doc__ or "the netlist as extracted"
    print(f"{source.name} {name}: " + ", ".join(f"{key}={figures[key]}" for key in ("s21_min_db", "s21_max_db", "s11_db", "k_min")) + f"  ({doc})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
