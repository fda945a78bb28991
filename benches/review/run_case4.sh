#!/usr/bin/env bash
# =============================================================================
# run_case4.sh    case4_feedback_loss.sp on st_conventional and its variants
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case4
schematic_netlist
cp "$work/st_conventional_sch.spice" "$work/drawn.spice"

# M3 is the feedback NMOS, M6 the feedback PMOS
declare -A edits=(
    [drawn]=''
    [m3_removed]='/^XM3 /d'
    [m6_removed]='/^XM6 /d'
    [m3_half]='/^XM3 /s/ w=1.2u / w=0.6u /'
    [m6_half]='/^XM6 /s/ w=8u / w=4u /'
)

printf '%-12s %8s %8s %8s\n' variant V_HL V_LH dV_H
for variant in drawn m3_removed m3_half m6_removed m6_half; do
    sed -e "${edits[$variant]}" "$work/drawn.spice" > "$work/st_conventional_sch.spice"
    if [ "$variant" != drawn ] && cmp -s "$work/drawn.spice" "$work/st_conventional_sch.spice"; then
        echo "$variant: edit changed nothing" >&2
        exit 1
    fi
    (cd "$work" && ngspice -b "$here/case4_feedback_loss.sp" > "$variant.log" 2>&1)
    awk -v name="$variant" '/^(vhl|vlh|dvh) = / { v[$1] = $3 }
        END { if (length(v) != 3) { print name ": figures missing" > "/dev/stderr"; exit 1 }
              printf "%-12s %8.4f %8.4f %8.4f\n", name, v["vhl"], v["vlh"], v["dvh"] }' "$work/$variant.log"
done
echo "logs in $work"
