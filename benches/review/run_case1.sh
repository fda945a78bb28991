#!/usr/bin/env bash
# =============================================================================
# run_case1.sh    case1_dokic_n_chatter.sp in a run folder of its own
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case1

cp "$here/case1_dokic_n_chatter.sp" "$work/"
(cd "$work" && ngspice -b case1_dokic_n_chatter.sp 2>&1) | grep -E '^[a-z_0-9]+ += '
echo "logs in $work"
