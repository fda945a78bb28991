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
    local cdl=$root/build/cdl/st_conventional.cdl
    if [ ! -f "$cdl" ]; then
        echo "$cdl not found, run make netlist first" >&2
        exit 1
    fi
    sed -e '/^R/d' -e 's/^MM/XM/' -e 's/ sub! / iovss /' -e 's/ well / iovdd /' "$cdl" > "$work/st_conventional_sch.spice"
}
