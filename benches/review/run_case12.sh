#!/usr/bin/env bash
# =============================================================================
# run_case12.sh    The kit's KLayout LVS on the built ring segment
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case12

gds=$root/build/gds/ring_segment.gds
cdl=$root/build/cdl/ring_segment.cdl
for file in "$gds" "$cdl"; do
    if [ ! -f "$file" ]; then
        echo "$file not found, run make ci-cells first" >&2
        exit 1
    fi
done

# The deck exits non-zero on a mismatch, which is the finding here
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
"${PYTHON_EXE:-python3}" "$deck" --layout="$gds" --netlist="$cdl" --topcell=ring_segment \
    --run_dir="$work/lvs" --run_mode=deep > "$work/lvs.log" 2>&1 || true
extracted=$(ls "$work"/lvs/*_extracted.cir)

echo "verdict: $(grep -o -E "Netlists (don't )?match" "$work/lvs.log" | tail -1)"
echo "rppd in the schematic: $(grep -c -w rppd "$cdl")"
echo "rppd in the extracted layout: $(grep -c -w rppd "$extracted")"
echo "pins of the extracted pad: $(grep -E '^\.SUBCKT sg13g2_IOPadAnalog ' "$extracted" | cut -d' ' -f3-)"
echo "logs in $work"
