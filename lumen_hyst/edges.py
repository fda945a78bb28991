# =============================================================================
# edges.py    Fastest receiver output edge into out_core
# =============================================================================
#
# Every drawn receiver, extracted, drives an extracted out_core from the
# fastest input of its own Liberty, at both CI corners and three temperatures.
# The fastest 10 to 90 % edge at out_core's input bounds the first transition
# of out_core's Liberty and sets the pulse of its stress bench.

import argparse
import sys

from . import BUILD
from . import config as signoff_config
from . import jobs as job_option
from .cells import OUTPUT_CONFIG, RECEIVER_CONFIG, CellError, receivers
from .edge_table import INCLUDE, EdgeError, write
from .kit import KitError
from .liberty import BASE_SLEWS, RAMP_PER_SLEW, SLEW_HIGH, SLEW_LOW
from .ngspice import SpiceError, Workers, model_lines
from .progress import Progress, reported
from .waveform import WaveformError, read_raw, transition, vector

EXTRACTED = BUILD / "extracted"
RUNS = BUILD / "characterise" / "edges"
LOAD = "out_core"
TEMPS = (-40, 27, 125)
FALL_AT = 11e-9

# the receivers' own fastest Liberty input, in ns
DRIVE = BASE_SLEWS[0]


def deck(entry, load_ports, corner, temp):
    supplies = {port: signoff_config.evaluate(value, corner.names()) for port, value in entry.bias.items()}
    ramp = DRIVE * RAMP_PER_SLEW
    rail = supplies["iovdd"]
    rx_ports = " ".join("a" if p == "A" else "y" if p == "Y" else p for p in entry.ports)
    load = " ".join("y" if p == "A" else "z" if p == "Y" else p for p in load_ports)
    lines = [
        f"* {entry.name} into {LOAD} at {corner.name}, {temp} C",
        *model_lines(corner),
        f".temp {temp}",
        ".options reltol=1e-4 trtol=1",
        f".include {EXTRACTED / (entry.name + '.spice')}",
        f".include {EXTRACTED / (LOAD + '.spice')}",
        *[f"V{port} {port} 0 {value!r}" for port, value in supplies.items()],
        f"Va a 0 pwl(0 0 1n 0 {1 + ramp:.6g}n {rail!r} 11n {rail!r} {11 + ramp:.6g}n 0)",
        f"Xrx {rx_ports} {entry.name}",
        f"Xload {load} {LOAD}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran 3p 22n 0 20p",
        "write edge.raw v(y)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", rail


def measure(folder, rail):
    """10 to 90 % time of the receiver's output on each edge of its input."""
    waves = read_raw(folder / "edge.raw")
    times, y = vector(waves, "time"), vector(waves, "v(y)")

    # the receiver's sense decides which way its output goes first
    starts_low = y[0] < rail / 2
    first = transition(times, y, rail, starts_low, 0.0, FALL_AT, SLEW_LOW, SLEW_HIGH)
    second = transition(times, y, rail, not starts_low, FALL_AT, times[-1], SLEW_LOW, SLEW_HIGH)
    return {"rise": first, "fall": second} if starts_low else {"rise": second, "fall": first}


def run(jobs, progress):
    loaded = signoff_config.load(RECEIVER_CONFIG)
    drawn = [entry for entry in loaded.cells if entry.name in receivers()]
    if not drawn:
        raise EdgeError(f"no receivers in {RECEIVER_CONFIG}")
    for name in [entry.name for entry in drawn] + [LOAD]:
        if not (EXTRACTED / f"{name}.spice").is_file():
            raise EdgeError(f"{EXTRACTED / (name + '.spice')} not found; run signoff extract first")
    load_ports = [entry for entry in signoff_config.load(OUTPUT_CONFIG).cells if entry.name == LOAD][0].ports

    rows = []
    with Workers(RUNS, jobs) as workers:
        futures = []
        for entry in drawn:
            for corner in loaded.corners:
                for temp in TEMPS:
                    text, rail = deck(entry, load_ports, corner, temp)
                    read = lambda folder, rail=rail: measure(folder, rail)
                    futures.append((entry, corner, temp, workers.submit(text, "edge.sp", read)))
        for entry, corner, temp, future in futures:
            edges = reported(progress, f"{entry.name} {corner.name}", f"{temp:g} C", future.result,
                             detail=lambda edges: f"rise {edges['rise'] * 1e12:.1f} ps, "
                                                  f"fall {edges['fall'] * 1e12:.1f} ps")
            rows.append({"cell": entry.name, "corner": corner.name, "temp": temp,
                         "rise_ns": edges["rise"] * 1e9, "fall_ns": edges["fall"] * 1e9})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lumen-hyst edges",
                                     description="Fastest receiver output edge into out_core")
    job_option.add_argument(parser)
    args = parser.parse_args(argv)

    progress = Progress("edges")
    try:
        rows = run(args.jobs, progress)
        edge = write(rows)
    except (EdgeError, SpiceError, CellError, signoff_config.ConfigError, WaveformError,
            KitError) as error:
        progress.close()
        print(f"edges: {error}", file=sys.stderr, flush=True)
        return 1
    progress.close()
    print(f"edges: fastest edge {edge * 1e3:.3g} ps, in {INCLUDE}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
