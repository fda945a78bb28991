#!/usr/bin/env bash
# =============================================================================
# run_case5.sh    case5_steyaert_feedback.sp on st_steyaert and its variants
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case5
schematic_netlist st_steyaert

# M5 is the feedback NMOS from v1 to iovss, gate on Y
run_variants st_steyaert "$here/case5_steyaert_feedback.sp" \
    'm5_three_quarters=/^XMM5 /s/ w=1.2u / w=0.9u /' \
    'm5_half=/^XMM5 /s/ w=1.2u / w=0.6u /' \
    'm5_removed=/^XMM5 /d'
