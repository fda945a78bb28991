#!/usr/bin/env bash
# =============================================================================
# run_case7.sh    case7_alsarawi_loss.sp on st_alsarawi and its variants
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case7

# M3 and M4 join vcn to the inner rails, M5 and M6 feed the inner rails
variants=(
    'vn_shorted=/^XMM[13] /s/ vn / iovss /'
    'vp_shorted=/^XMM[24] /s/ vp / iovdd /'
    'm3_removed=/^XMM3 /d'
    'm4_removed=/^XMM4 /d'
    'm5_quarter=/^XMM5 /s/ w=64u / w=16u /'
    'm6_quarter=/^XMM6 /s/ w=64u / w=16u /'
    'm5_four_times=/^XMM5 /s/ w=64u / w=256u /'
    'm6_four_times=/^XMM6 /s/ w=64u / w=256u /'
)

# at 27 C, then at 125 C, where the hysteresis is least
for temp in 27 125; do
    echo "# tt, 3.3 V, $temp C"
    sed "s/^.include st_alsarawi_sch.spice/&\n.temp $temp/" "$here/case7_alsarawi_loss.sp" > "$work/case7_$temp.sp"
    schematic_netlist st_alsarawi
    run_variants st_alsarawi "$work/case7_$temp.sp" "${variants[@]}"
done
