#!/usr/bin/env bash
# =============================================================================
# run_case6.sh    case6_kp_ratio.sp in a run folder of its own
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case6

(cd "$work" && ngspice -b "$here/case6_kp_ratio.sp" 2>&1) | grep -E '^kp_[a-z]+ = '
echo "logs in $work"
