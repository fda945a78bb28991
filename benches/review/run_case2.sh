#!/usr/bin/env bash
# =============================================================================
# run_case2.sh    case2_supply_corners.sp at every corner, both netlists
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
cell=${1:-st_conventional}
new_run case2
schematic_netlist "$cell"
extracted=$root/build/extracted/$cell.spice

# netlists
netlists=(schematic)
[ -f "$extracted" ] && netlists+=(extracted)

# one run per corner and netlist
for net in "${netlists[@]}"; do
    for corner in tt ss ff sf fs; do
        deck=$work/case2_${net}_$corner.sp
        sed -e "s/mos_tt/mos_$corner/" -e "s/st_conventional/$cell/g" "$here/case2_supply_corners.sp" > "$deck"
        if [ "$net" = extracted ]; then
            sed -i "s|^.include ${cell}_sch.spice|.include $extracted|" "$deck"
        fi
        (cd "$work" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1)
        grep -E '^(vhl|vlh|dvh)_.*C = ' "${deck%.sp}.log" | sed "s/^/$net $corner /"
    done
done > "$work/figures.txt"

# table and worst of each
awk '
{
    split($3, f, "_"); key = $1 " " $2 " " f[2] " " f[3]
    if (!(key in seen)) { seen[key] = 1; keys[++n] = key }
    val[key, f[1]] = $5
}
END {
    printf "%-10s %-6s %-6s %-6s %8s %8s %8s\n", "netlist", "corner", "vdd", "temp", "V_HL", "V_LH", "dV_H"
    for (i = 1; i <= n; i++) {
        k = keys[i]; split(k, p, " ")
        hl = val[k, "vhl"]; lh = val[k, "vlh"]; dv = val[k, "dvh"]
        printf "%-10s %-6s %-6s %-6s %8.4f %8.4f %8.4f\n", p[1], p[2], p[3], p[4], hl, lh, dv
        if (!(p[1] in hlw) || hl > hlw[p[1]]) { hlw[p[1]] = hl; hlk[p[1]] = k }
        if (!(p[1] in lhw) || lh < lhw[p[1]]) { lhw[p[1]] = lh; lhk[p[1]] = k }
        if (!(p[1] in dvw) || dv < dvw[p[1]]) { dvw[p[1]] = dv; dvk[p[1]] = k }
    }
    print ""
    for (net in hlw) {
        printf "worst_vhl_%s = %.4f    limit <= 2.0    %s    %s\n", net, hlw[net], substr(hlk[net], length(net) + 2), (hlw[net] <= 2.0 ? "pass" : "FAIL")
        printf "worst_vlh_%s = %.4f    limit >= 0.8    %s    %s\n", net, lhw[net], substr(lhk[net], length(net) + 2), (lhw[net] >= 0.8 ? "pass" : "FAIL")
        printf "worst_dvh_%s = %.4f    limit >= 0.25   %s    %s\n", net, dvw[net], substr(dvk[net], length(net) + 2), (dvw[net] >= 0.25 ? "pass" : "FAIL")
    }
}' "$work/figures.txt"
echo "logs in $work"
