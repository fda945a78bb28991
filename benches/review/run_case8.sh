#!/usr/bin/env bash
# =============================================================================
# run_case8.sh    case8_alsarawi_dwell.sp at three temperatures, both netlists
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case8
schematic_netlist st_alsarawi
extracted=$root/build/extracted/st_alsarawi.spice

# netlists
netlists=(schematic)
[ -f "$extracted" ] && netlists+=(extracted)

status=0
for net in "${netlists[@]}"; do
    for temp in -40 27 125; do
        deck=$work/case8_${net}_$temp.sp
        sed "s/^.include st_alsarawi_sch.spice/&\n.temp $temp/" "$here/case8_alsarawi_dwell.sp" > "$deck"
        if [ "$net" = extracted ]; then
            sed -i "s|^.include st_alsarawi_sch.spice|.include $extracted|" "$deck"
        fi
        (cd "$work" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1)
        if grep -q 'aborted' "${deck%.sp}.log"; then
            echo "$net $temp C: ngspice aborted a run, see ${deck%.sp}.log" >&2
            status=1
        fi
        grep -E '^dwell_' "${deck%.sp}.log" | sed "s/^/$net $temp C /"
    done
done
echo "logs in $work"
exit $status
