#!/bin/bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

work=$(pwd)/build/flow
logs=$work/logs/sky130hd/kagrel_testctl/base
results=$work/results/sky130hd/kagrel_testctl/base
reports=$work/reports/sky130hd/kagrel_testctl/base

rm -rf "$work"
mkdir -p "$work"

# FLOW
export WORK_HOME=$work
export NUM_CORES=${NUM_CORES:-2}
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/kagrel_testctl/config.mk > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

# SANITY
for corner in slow fast; do
    if ! grep -q "^read_liberty -corner $corner " "$logs/6_report.log"; then
        echo "final report did not load the $corner corner" >&2
        exit 1
    fi
done
for pair in bias_driver:buf_2 detector_driver:buf_2 enable_driver:buf_2 bypass_driver:buf_4 \
    bypass_inverter:inv_2; do
    driver=${pair%:*}
    cell=${pair#*:}
    if ! grep -q "sky130_fd_sc_hd__$cell $driver " "$results/6_final.v"; then
        echo "select driver $driver is not a sky130_fd_sc_hd__$cell in the final netlist" >&2
        exit 1
    fi
done

# BYPASS BOUND
# A missing port is dropped from an exception with only a warning, which would leave a bypass
# path untimed and the slack figures still met. write_sdc keeps only the ports that were found,
# so both selects must be named in the final constraints.
if ! grep -q "^Path Group: path delay" "$reports/6_finish.rpt"; then
    echo "final report has no max delay path from bypass" >&2
    exit 1
fi
bound=$(sed -e ':join' -e '/\\$/{N;s/\\\n//;b join' -e '}' "$results/6_final.sdc" |
    grep '^set_max_delay.*-from \[get_ports {bypass}\]' || true)
for port in sel_bypass sel_bypass_n; do
    if ! grep -qF "[get_ports {$port}]" <<< "$bound"; then
        echo "final constraints do not bound the path from bypass to $port" >&2
        exit 1
    fi
done

# DRIVE LIMITS
# The bypass buf_4 drives within a few percent of its max_capacitance, and a slew or load over
# a cell's limit shows in neither slack figure.
python3 - "$logs/6_report.json" <<'EOF'
import json
import sys

final_file = sys.argv[1]
with open(final_file) as report:
    metrics = json.load(report)
for key in ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap"):
    count = metrics.get(key)
    if isinstance(count, bool) or count != 0:
        sys.exit(f"{key} in {final_file} is {count!r}, see report_check_types in 6_finish.rpt")
EOF

# FIGURES
# Detailed routing's DRC count, and the final report's worst slack over both corners.
python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'EOF'
import json
import math
import sys

route_file, final_file = sys.argv[1:3]
figures = [
    ("route_violations", route_file, "detailedroute__route__drc_errors"),
    ("setup_slack_ns", final_file, "finish__timing__setup__ws"),
    ("hold_slack_ns", final_file, "finish__timing__hold__ws"),
]
lines = []
for name, path, key in figures:
    with open(path) as report:
        metrics = json.load(report)
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"{key} in {path} is missing or not a number: {value!r}")
    # OpenSTA reports its infinite slack, 1e30, where no path is timed
    if abs(value) >= 1e20:
        sys.exit(f"{key} in {path} is {value!r}, so nothing was timed")
    if name == "route_violations":
        if value != int(value) or value < 0:
            sys.exit(f"{key} in {path} is not a count: {value!r}")
        lines.append(f"{name} = {int(value)}")
    else:
        lines.append(f"{name} = {value:.3f}")
print("\n".join(lines))
EOF
