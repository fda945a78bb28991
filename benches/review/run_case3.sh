#!/usr/bin/env bash
# =============================================================================
# run_case3.sh    case3_swing_load.sp at ss 3.0 V 125 C and tt 3.3 V 27 C
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case3
schematic_netlist

for point in "ss 3.0 125" "tt 3.3 27"; do
    set -- $point
    deck=$work/case3_$1.sp
    sed -e "s/mos_ss/mos_$1/" -e "s/^.temp 125/.temp $3/" -e "s/^Vio iovdd 0 3.0/Vio iovdd 0 $2/" \
        "$here/case3_swing_load.sp" > "$deck"
    echo "# $1 $2 V $3 C"
    (cd "$work" && ngspice -b "$deck" 2>&1) | grep -E '^[a-z_]+ = '
done

# a weak pull-down: M1 and M2 narrowed to 1 um at the slow point
sed -i -e '/^XM[12] /s/ w=[^ ]*/ w=1u/' "$work/st_conventional_sch.spice"
echo "# ss 3.0 V 125 C, M1 and M2 at 1 um"
(cd "$work" && ngspice -b "$work/case3_ss.sp" 2>&1) | grep -E '^[a-z_]+ = '
