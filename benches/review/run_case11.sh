#!/usr/bin/env bash
# =============================================================================
# run_case11.sh    Al-Sarawi sizing screen with bodies on their rails
# =============================================================================
set -euo pipefail

source "$(dirname "$0")/common.sh"
new_run case11
schematic_netlist st_alsarawi

# M2 and M4 with their bodies on iovdd, every size a parameter
screen=$work/st_alsarawi_screen.spice
sed -E -e '/^XMM[24] /s/ vp vp sg13_hv_pmos / vp iovdd sg13_hv_pmos /' \
       -e '/^XMM[13] /s/ w=[^ ]+ l=[^ ]+/ w={w1} l={lin}/' \
       -e '/^XMM[24] /s/ w=[^ ]+ l=[^ ]+/ w={w2} l={lin}/' \
       -e '/^XMM5 /s/ w=[^ ]+ l=[^ ]+/ w={w5} l={lfb}/' \
       -e '/^XMM6 /s/ w=[^ ]+ l=[^ ]+/ w={w6} l={lfb}/' \
       "$work/st_alsarawi_sch.spice" > "$screen"
if [ "$(grep -c '^XMM[1-6] .* w={w[1256]} l={l' "$screen")" != 6 ] ||
   [ "$(grep -Ec '^XMM[24] .* vp iovdd sg13_hv_pmos ' "$screen")" != 2 ]; then
    echo "$screen: edit incomplete" >&2
    exit 1
fi

# at most two runs at once
pids=()
throttle() {
    pids+=($!)
    if [ ${#pids[@]} -eq 2 ]; then
        wait "${pids[0]}"
        wait "${pids[1]}"
        pids=()
    fi
}
drain() {
    for pid in "${pids[@]}"; do
        wait "$pid"
    done
    pids=()
}

# one screening run: corner, measure
screen_run() {
    local deck=$work/screen_$1_$2.sp
    sed -e "s/mos_tt/mos_$1/" -e "s/^set measure = vhl/set measure = $2/" "$here/case11_alsarawi_screen.sp" > "$deck"
    (cd "$work" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1)
    awk -v run="$1_$2" '/^size / { print run, $2, $3, $4, $5, $6, $7, (NF == 8 ? $8 : "none") }' \
        "${deck%.sp}.log" > "${deck%.sp}.txt"
    if [ "$(wc -l < "${deck%.sp}.txt")" != 1600 ]; then
        echo "${deck%.sp}.log: not every sizing was run" >&2
        exit 1
    fi
}

for run in "ss vhl" "sf vhl" "fs vlh" "ff vlh" "ss swing"; do
    screen_run $run &
    throttle
done
drain

# miss of each sizing against 2.0 V and 0.8 V, swing at 0.983 or more
cat "$work"/screen_*.txt | awk '
{
    key = $2 " " $3 " " $4 " " $5 " " $6 " " $7
    if (!(key in seen)) { seen[key] = 1; keys[++n] = key }
    val[key, $1] = $8
}
END {
    for (i = 1; i <= n; i++) {
        k = keys[i]
        if (val[k, "ss_vhl"] == "none" || val[k, "sf_vhl"] == "none" || val[k, "fs_vlh"] == "none" ||
            val[k, "ff_vlh"] == "none" || val[k, "ss_swing"] == "none") { none++; continue }
        if (val[k, "ss_swing"] < 0.983) { low++; continue }
        hl = val[k, "ss_vhl"] > val[k, "sf_vhl"] ? val[k, "ss_vhl"] : val[k, "sf_vhl"]
        lh = val[k, "fs_vlh"] < val[k, "ff_vlh"] ? val[k, "fs_vlh"] : val[k, "ff_vlh"]
        miss = hl - 2.0 > 0.8 - lh ? hl - 2.0 : 0.8 - lh
        printf "%s %.4f %.4f %.4f %.4f\n", k, hl, lh, val[k, "ss_swing"], miss
    }
    printf "%d sizings, %d with no crossing or no swing, %d with a swing below 0.983\n", n, none, low > "/dev/stderr"
}' 2> "$work/counts.txt" | sort -g -k 10 > "$work/ranked.txt"
cat "$work/counts.txt"

echo
echo "best sizings in 5 mV steps, V_HL of ss and sf at 3.6 V, V_LH of fs and ff at 3.0 V, both at -40 C"
printf '%6s %6s %6s %6s %6s %6s %8s %8s %8s %8s\n' W1 W2 W5 W6 L1 L5 V_HL V_LH swing miss
head -5 "$work/ranked.txt" | awk '{ printf "%6s %6s %6s %6s %6s %6s %8s %8s %8s %8s\n", $1, $2, $3, $4, $5, $6, $7, $8, $9, $10 }'

# the five best and the drawn sizes at every corner, in 1 mV steps
{ head -5 "$work/ranked.txt" | cut -d' ' -f1-6; echo "5u 2.5u 64u 64u 0.45u 0.45u"; } > "$work/full.txt"
index=0
while read -r w1 w2 w5 w6 lin lfb; do
    index=$((index + 1))
    printf '.param w1=%s w2=%s w5=%s w6=%s lin=%s lfb=%s\n' "$w1" "$w2" "$w5" "$w6" "$lin" "$lfb" > "$work/full$index.spice"
    cat "$screen" >> "$work/full$index.spice"
    for corner in tt ss ff sf fs; do
        deck=$work/full${index}_$corner.sp
        sed -e "s/mos_tt/mos_$corner/" -e "s/st_conventional/st_alsarawi/g" \
            -e "s|^.include st_alsarawi_sch.spice|.include full$index.spice|" "$here/case2_supply_corners.sp" > "$deck"
        (cd "$work" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1) &
        throttle
    done
done < "$work/full.txt"
drain

echo
echo "the same at every corner, 3.0 and 3.6 V, -40 to 150 C, in 1 mV steps (the last row has the drawn sizes)"
printf '%6s %6s %6s %6s %6s %6s %8s %8s %8s %8s\n' W1 W2 W5 W6 L1 L5 V_HL V_LH dV_H miss
index=0
while read -r sizes; do
    index=$((index + 1))
    cat "$work"/full${index}_*.log | awk -v sizes="$sizes" '
        /^(vhl|vlh|dvh)_.*C = / { split($1, f, "_"); count[f[1]]++
            if (f[1] == "vhl" && (!("vhl" in w) || $3 > w["vhl"])) w["vhl"] = $3
            if (f[1] != "vhl" && (!(f[1] in w) || $3 < w[f[1]])) w[f[1]] = $3 }
        END {
            if (count["vhl"] != 40 || count["vlh"] != 40 || count["dvh"] != 40) { print sizes ": figures missing" > "/dev/stderr"; exit 1 }
            miss = w["vhl"] - 2.0 > 0.8 - w["vlh"] ? w["vhl"] - 2.0 : 0.8 - w["vlh"]
            split(sizes, s, " ")
            printf "%6s %6s %6s %6s %6s %6s %8.4f %8.4f %8.4f %8.4f\n", s[1], s[2], s[3], s[4], s[5], s[6], w["vhl"], w["vlh"], w["dvh"], miss
        }'
done < "$work/full.txt"
echo "logs in $work"
