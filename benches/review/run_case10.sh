#!/usr/bin/env bash
# =============================================================================
# run_case10.sh    case10_alsarawi_swing.sp on both netlists
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case10
schematic_netlist st_alsarawi
extracted=$root/build/extracted/st_alsarawi.spice
if [ ! -f "$extracted" ]; then
    echo "$extracted not found, run signoff extract signoff/receivers.toml first" >&2
    exit 1
fi

printf '%-10s %8s %8s %8s\n' netlist VOH VOL swing
for net in schematic extracted; do
    deck=$work/case10_$net.sp
    cp "$here/case10_alsarawi_swing.sp" "$deck"
    if [ "$net" = extracted ]; then
        sed -i "s|^.include st_alsarawi_sch.spice|.include $extracted|" "$deck"
    fi
    (cd "$work" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1)

    # with Y low at A low the load would not oppose either state
    awk -v name="$net" '/^(vdd|voh|vol|swing) = / { v[$1] = $3 }
        END {
            if (length(v) != 4) { print name ": figures missing" > "/dev/stderr"; exit 1 }
            if (v["voh"] < v["vdd"] / 2 || v["vol"] > v["vdd"] / 2) { print name ": Y does not follow A" > "/dev/stderr"; exit 1 }
            printf "%-10s %8.4f %8.4f %8.4f\n", name, v["voh"], v["vol"], v["swing"]
        }' "${deck%.sp}.log"
done
echo "logs in $work"
