# =============================================================================
# cli.py    The lumen-hyst command
# =============================================================================

import sys

# Command, module and one line of help
COMMANDS = {
    "netlist":      ("lumen_hyst.netlist",      "CDL of every schematic in build/cdl/ with xschem"),
    "build":        ("lumen_hyst.build",        "layout, kit DRC and LVS, Magic extraction and LEF of cells"),
    "characterise": ("lumen_hyst.characterise", "Liberty and Verilog from the netlists of signoff extract"),
    "edges":        ("lumen_hyst.edges",        "fastest receiver output edge into out_core"),
    "views":        ("lumen_hyst.views",        "replace lef/, lib/ and verilog/ from a complete build/"),
    "fit":          ("lumen_hyst.fit",          "square-law KP, V_th0 and psi of one thick-oxide device"),
    "sweep":        ("lumen_hyst.sweep",        "Al-Sarawi sizing sweep on drawn and extracted points"),
    "compare":      ("lumen_hyst.compare",      "comparison table of every receiver, chain and the kit's"),
    "datasheet":    ("lumen_hyst.datasheet",    "cell datasheets, and their check against a CI run"),
    "junctions":    ("lumen_hyst.junctions",    "junction rows of the ring cells and their check"),
    "ties":         ("lumen_hyst.ties",         "rail-to-tie resistance of a tie cell from its layout"),
    "decap":        ("lumen_hyst.decap",        "hand gate-oxide capacitance of a cell's MOS capacitors"),
}


def usage():
    width = max(len(name) for name in COMMANDS)
    lines = ["usage: lumen-hyst COMMAND [ARGS]", "", "commands:"]
    lines += [f"  {name:<{width}}  {text}" for name, (_, text) in COMMANDS.items()]
    lines += ["", "lumen-hyst COMMAND --help describes the arguments of one command."]
    return "\n".join(lines)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help"):
        print(usage())
        return 0 if argv else 2
    command, rest = argv[0], argv[1:]
    if command not in COMMANDS:
        print(f"lumen-hyst: unknown command '{command}'\n{usage()}", file=sys.stderr)
        return 2
    module = __import__(COMMANDS[command][0], fromlist=["main"])
    return module.main(rest)


if __name__ == "__main__":
    sys.exit(main())
