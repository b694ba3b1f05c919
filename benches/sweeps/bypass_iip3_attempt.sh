#!/bin/bash
# bypass_iip3_attempt.sh RUN_FOLDER NAME: reruns the bypass tone decks of a model bench run
# folder on a copy of its netlist with the attempt's edit, and prints the bypass fit
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)

# ATTEMPTS
case "$2" in
    switch_wide) edit='s/^\(xmsw[12] .*\) w=30 l=0.15 nf=6/\1 w=60 l=0.15 nf=12/I' ;;
    path_lower) edit='s/^\(xrpath[12] .*_5p73\) l=0.6/\1 l=0.4/I' ;;
    bias_higher) edit='s/^\(xrtopb vdd path_bias vss sky130_fd_pr__res_high_po_0p35\) l=150/\1 l=60/I' ;;
    *) echo "unknown attempt $2" >&2; exit 1 ;;
esac
echo "edit: sed '$edit'"
source_folder=$(cd "$1" && pwd)
folder=$(dirname "$source_folder")/attempt_$2
rm -rf "$folder"
mkdir -p "$folder"
cp "$source_folder"/.spiceinit "$source_folder"/header.spice "$source_folder"/cells.spice "$folder"/
sed -i "$edit" "$folder/cells.spice"
if cmp -s "$source_folder/cells.spice" "$folder/cells.spice"; then
    echo "the edit of $2 changed nothing in the netlist" >&2
    exit 1
fi
cd "$folder"
for level in m15 m5 m10; do
    sed "s#$source_folder#$folder#g" "$source_folder/tone_${level}_bypass.sp" > "tone_${level}_bypass.sp"
    ngspice -b "tone_${level}_bypass.sp" > "tone_${level}_bypass.log" 2>&1
    if grep -qiE '^\s*(error|fatal)|aborted|timestep too small' "tone_${level}_bypass.log"; then
        echo "ngspice failed on tone_${level}_bypass.sp of $2, see $folder" >&2
        exit 1
    fi
done
tclsh "$here/bypass_refit.tcl" "$folder"
