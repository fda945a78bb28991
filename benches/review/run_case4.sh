#!/usr/bin/env bash
# =============================================================================
# run_case4.sh    case4_feedback_loss.sp on st_conventional and its variants
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case4
schematic_netlist

# M3 is the feedback NMOS, M6 the feedback PMOS
run_variants st_conventional "$here/case4_feedback_loss.sp" \
    'm3_removed=/^XMM3 /d' \
    'm3_half=/^XMM3 /s/ w=1.2u / w=0.6u /' \
    'm6_removed=/^XMM6 /d' \
    'm6_half=/^XMM6 /s/ w=8u / w=4u /'
