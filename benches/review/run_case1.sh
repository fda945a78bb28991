#!/usr/bin/env bash
# =============================================================================
# run_case1.sh    case1_dokic_n_chatter.sp in a run folder of its own
# =============================================================================
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d -t case1.XXXXXX)
export PDK=ihp-sg13g2

# the kit's ngspice set-up, with its kit named
sed 's:\$PDK/:ihp-sg13g2/:g' "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" > "$work/.spiceinit"

cp "$here/case1_dokic_n_chatter.sp" "$work/"
(cd "$work" && ngspice -b case1_dokic_n_chatter.sp 2>&1) | grep -E '^[a-z_0-9]+ += '
echo "logs in $work"
