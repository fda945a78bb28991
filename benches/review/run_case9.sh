#!/usr/bin/env bash
# =============================================================================
# run_case9.sh    case9_out_core_chain.sp with drawn and wider stages
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case9
schematic_netlist out_core
cp "$work/out_core_sch.spice" "$work/drawn.spice"

# wide: every stage, the thin driver too, with a 1 um NMOS and a 2 um PMOS
sed -E -e '/^XMM[0-9]+ .* sg13_(hv|lv)_nmos /s/ w=[^ ]+/ w=1u/' \
       -e '/^XMM[0-9]+ .* sg13_(hv|lv)_pmos /s/ w=[^ ]+/ w=2u/' "$work/drawn.spice" > "$work/wide.spice"
if cmp -s "$work/drawn.spice" "$work/wide.spice"; then
    echo "wide: edit changed nothing" >&2
    exit 1
fi

printf '%-8s %10s %10s %10s %10s\n' sizes "NMOS (V)" "PMOS (V)" "rise (ns)" "fall (ns)"
for variant in drawn wide; do
    cp "$work/$variant.spice" "$work/out_core_sch.spice"
    (cd "$work" && ngspice -b "$here/case9_out_core_chain.sp" > "$variant.log" 2>&1)
    awk -v name="$variant" '/^[a-z_]+ = / { v[$1] = $3 }
        END {
            n = 0; p = 0
            for (k in v) {
                if (k ~ /^nmos_/ && v[k] > n) n = v[k]
                if (k ~ /^pmos_/ && v[k] > p) p = v[k]
            }
            if (length(v) != 8) { print name ": figures missing" > "/dev/stderr"; exit 1 }
            printf "%-8s %10.3f %10.3f %10.3f %10.3f\n", name, n, p, v["delay_rise"] * 1e9, v["delay_fall"] * 1e9
        }' "$work/$variant.log"
done
echo "logs in $work"
