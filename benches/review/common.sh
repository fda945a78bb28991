# =============================================================================
# common.sh    Run folder and netlists shared by the review runners
# =============================================================================

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
export PDK=ihp-sg13g2

# run folder with the kit's ngspice set-up, its kit named
new_run() {
    work=$(mktemp -d -t "$1.XXXXXX")
    sed 's:\$PDK/:ihp-sg13g2/:g' "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" > "$work/.spiceinit"
}

# simulation netlist from the schematic: kit MOS are subcircuits, taps are wires
schematic_netlist() {
    local cell=${1:-st_conventional}
    local cdl=$root/build/cdl/$cell.cdl
    if [ ! -f "$cdl" ]; then
        echo "$cdl not found, run make netlist first" >&2
        exit 1
    fi
    PYTHONPATH=$root python3 -c 'import sys
from lumen_hyst.netlist import simulation_netlist
sys.stdout.write(simulation_netlist(open(sys.argv[1]).read()))' "$cdl" > "$work/${cell}_sch.spice"
}

# V_HL, V_LH and dV_H of one deck on the drawn netlist and on edited copies
# usage: run_variants CELL DECK NAME=SED_EDIT ...
run_variants() {
    local cell=$1 deck=$2
    shift 2
    cp "$work/${cell}_sch.spice" "$work/drawn.spice"
    printf '%-18s %8s %8s %8s\n' variant V_HL V_LH dV_H
    for pair in "drawn=" "$@"; do
        local variant=${pair%%=*} edit=${pair#*=}
        sed -e "$edit" "$work/drawn.spice" > "$work/${cell}_sch.spice"
        if [ "$variant" != drawn ] && cmp -s "$work/drawn.spice" "$work/${cell}_sch.spice"; then
            echo "$variant: edit changed nothing" >&2
            exit 1
        fi
        (cd "$work" && ngspice -b "$deck" > "$variant.log" 2>&1)
        awk -v name="$variant" '/^(vhl|vlh|dvh) = / { v[$1] = $3 }
            END { if (length(v) != 3) { print name ": figures missing" > "/dev/stderr"; exit 1 }
                  printf "%-18s %8.4f %8.4f %8.4f\n", name, v["vhl"], v["vlh"], v["dvh"] }' "$work/$variant.log"
    done
    echo "logs in $work"
}
