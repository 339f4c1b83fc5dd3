#!/bin/sh
# writes the model header for a block bench run outside signoff
# usage: header.sh PROCESS RES CAP TEMP VDD > corner.spice   (RES, CAP: nom low high)
set -eu
process=$1 res=$2 cap=$3 temp=$4 vdd=$5
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
for f in "$kit/continuous/parameters_fet_$process.spice" "$kit/corners/$process.spice"; do
  test -f "$f" || { echo "header.sh: no such model file $f" >&2; exit 1; }
done
echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
echo ".include $kit/continuous/parameters_fet_$process.spice"
echo ".include $kit/continuous/parameters_res_$res.spice"
echo ".include $kit/continuous/parameters_cap_$cap.spice"
for m in global fet bjt diodes resistors capacitors; do
  echo ".include $kit/continuous/models_$m.spice"
done
echo ".include $kit/corners/$process.spice"
echo ".include $kit/corners/$process/specialized_cells.spice"
name() { case $1 in nom) echo typical ;; *) echo "$1" ;; esac; }
# the fixed-width resistor cells live in the rescap files, which exist only for
# matched corners, so a mixed corner takes the typical file for those cells
rescap="$kit/rescap/res_$(name "$res")__cap_$(name "$cap")"
[ -f "$rescap.spice" ] || rescap="$kit/rescap/res_typical__cap_typical"
echo ".include $rescap.spice"
echo ".include ${rescap}__lin.spice"
echo ".temp $temp"
echo ".param vdd=$vdd"
