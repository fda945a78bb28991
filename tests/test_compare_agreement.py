# =============================================================================
# test_compare_agreement.py    Compare figures against a second source
# =============================================================================

import re
from dataclasses import dataclass

import pytest

from lumen_hyst import ROOT, cells, compare, fit
from lumen_hyst import config as signoff_config
from lumen_hyst.kit import kit_dir
from lumen_hyst.libtable import interpolate, table
from lumen_hyst.liberty import RAMP_PER_SLEW
from lumen_hyst.ngspice import Workers
from lumen_hyst.rate import crowbar_peak
from lumen_hyst.thresholds import read_columns
from lumen_hyst.waveform import read_raw, vector

from simulate import extracted_cell

TEMP = 27.0
RECEIVER = "st_conventional"
STAGE = "out_core"
CHAIN = f"{RECEIVER}+{STAGE}"

# compare's edge runs from 0 to 100 % in 1 ns, so 0.8 ns from 10 to 90 %
TRANSITION_NS = compare.EDGE_NS / RAMP_PER_SLEW
LOAD_PF = compare.LOAD_FF / 1000
PERIOD_NS = 1e3 / compare.POWER_MHZ

KIT_LIBERTY = "libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib"
KIT_CELL = "sg13g2_IOPadIn"


@pytest.fixture(scope="module")
def corner():
    found = signoff_config.corner(cells.RECEIVER_CONFIG, "typ")
    assert (found.process, found.vdd, float(found.params["vcore"])) == ("tt", 3.3, 1.2)
    return found


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in compare.make_rows(cells.receivers(), cells.output_stages()[0])}


@pytest.fixture(scope="module")
def workers(tmp_path_factory):
    with Workers(tmp_path_factory.mktemp("runs"), 2) as pool:
        yield pool


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return {name: extracted_cell(tmp_path_factory.mktemp(name), name, compare.ports_of(name))
            for name in (RECEIVER, STAGE)}


def square(workers, point, netlists):
    deck = compare.square_deck(point, netlists, PERIOD_NS, 3, "square.raw")
    return workers.submit(deck, "square.sp", lambda folder: compare.measure_square(point, folder, PERIOD_NS))


# -----------------------------------------------------------------------------
# Kit's receiver against the kit's Liberty
# -----------------------------------------------------------------------------
#
# The rising edge is left out because the kit's threshold is passed before 50 %
# of the input, so it simulates near zero against a near-constant 0.14 ns in the
# Liberty, and no tolerance loose enough to pass could catch a factor of 2.
#
# The secondary protection is left out because ngspice stalls on the first input
# edge with its dantenna and dpantenna diodes in the circuit. The kit's Liberty
# includes the protection's RC, so a small difference is expected.

# 10 %, since a factor of 2 or the rising delay of a few ps in place of the falling one lies far outside
KIT_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def kit_figures(corner, rows, workers):
    point = compare.Point(rows[compare.KIT_ROW], corner, TEMP)
    return square(workers, point, {compare.KIT_ROW: compare.kit_subckt()}).result()


def kit_table(kind):
    return table(kit_dir() / KIT_LIBERTY, KIT_CELL, "p2c", "pad", kind)


def test_kit_falling_delay_agrees_with_the_kit_liberty(kit_figures):
    liberty = interpolate(*kit_table("cell_fall"), TRANSITION_NS, LOAD_PF)
    simulated = kit_figures["t_fall_ns"]
    print(f"kit t_fall: compare {simulated:.4f} ns, Liberty {liberty:.4f} ns")
    assert simulated == pytest.approx(liberty, rel=KIT_TOLERANCE)
    assert kit_figures["t_rise_ns"] != pytest.approx(liberty, rel=KIT_TOLERANCE)


def test_kit_rising_delay_left_out_is_near_zero_against_a_constant(kit_figures):
    index_1, index_2, values = kit_table("cell_rise")
    along = [interpolate(index_1, index_2, values, transition, LOAD_PF) for transition in index_1]
    simulated = kit_figures["t_rise_ns"]
    print(f"kit t_rise: compare {simulated:.4f} ns, Liberty {min(along):.4f} to {max(along):.4f} ns")
    assert max(along) - min(along) < 0.01 * min(along)
    assert 0.13 < min(along) and max(along) < 0.145
    assert abs(simulated) < 0.1 * min(along)


# -----------------------------------------------------------------------------
# st_conventional against its own Liberty
# -----------------------------------------------------------------------------
#
# The committed Liberty was characterised on signoff's extraction, and the cell
# is drawn and extracted here to stand in for it.

# 10 %, since rise and fall differ by a factor of 1.7 here and a swapped edge lies far outside
RECEIVER_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def receiver_figures(corner, rows, drawn, workers):
    return square(workers, compare.Point(rows[RECEIVER], corner, TEMP), drawn).result()


def receiver_liberty(kind):
    libraries = sorted((ROOT / "lib" / "receivers" / "typ").glob("*.lib"))
    assert len(libraries) == 1, f"one typ Liberty of the receivers expected, found {libraries}"
    return interpolate(*table(libraries[0], RECEIVER, "Y", "A", kind), TRANSITION_NS, LOAD_PF)


@pytest.mark.parametrize("figure, kind, other", [
    ("t_rise_ns", "cell_rise", "cell_fall"),
    ("t_fall_ns", "cell_fall", "cell_rise"),
])
def test_receiver_delay_agrees_with_its_liberty(receiver_figures, figure, kind, other):
    liberty, swapped = receiver_liberty(kind), receiver_liberty(other)
    simulated = receiver_figures[figure]
    print(f"{RECEIVER} {figure}: compare {simulated:.4f} ns, Liberty {kind} {liberty:.4f} ns, "
          f"{other} {swapped:.4f} ns")
    assert simulated == pytest.approx(liberty, rel=RECEIVER_TOLERANCE)
    assert simulated != pytest.approx(swapped, rel=RECEIVER_TOLERANCE)


# -----------------------------------------------------------------------------
# Power of st_conventional+out_core against a hand sum
# -----------------------------------------------------------------------------
#
# P = f sum of (Q_net + Q_crowbar) V_supply, each capacitor on a net counted as
# if to ground and each gate as Cox W L. out_core's DC sweep carries its
# core-side stages through their thresholds within one input step, so their
# crowbar charge is left out.

POWER_TOLERANCE = 0.35
FREQUENCY = compare.POWER_MHZ * 1e6

# EPSROXO eps0 / TOXO of the kit's PSP model cards at tt, in F/m2, from
# TOXO of 7.4256, 6.945, 2.2404 and 1.9704 nm
OXIDE = {
    "sg13_hv_nmos": 4.650e-3,
    "sg13_hv_pmos": 4.972e-3,
    "sg13_lv_nmos": 1.5413e-2,
    "sg13_lv_pmos": 1.7525e-2,
}

# Zero-bias capacitance, built-in voltage and grading of the bottom (CJORBOT,
# F/m2), STI-edge and gate-edge (CJORSTI, CJORGAT, F/m) junctions, from the same
# model cards at their reference temperature of 21 C. With SWJUNCAP = 3 the
# models take the STI edge as the perimeter less W and the gate edge as W.
JUNCTIONS = {
    "sg13_hv_nmos": ((0.85856e-3, 0.74373, 0.27424), (2.4557e-11, 1.597, 0.16571), (1.3846e-11, 0.6629, 0.1451)),
    "sg13_hv_pmos": ((0.8095e-3, 0.72606, 0.33078), (4.2583e-11, 0.69819, 0.22409), (3.1e-11, 1.199, 0.4474)),
    "sg13_lv_nmos": ((0.97636e-3, 0.70829, 0.31309), (2.5279e-11, 0.79368, 0.27362), (3e-11, 2.0, 0.5424)),
    "sg13_lv_pmos": ((0.86306e-3, 0.7686, 0.3618), (3.1915e-11, 1.7036, 0.2548), (2.7474e-11, 1.399, 0.6475)),
}

# A device given AS = 0 takes all four diffusion sizes from W and z1 of the kit's
# subcircuit and ignores AD and PD. Magic writes AS = 0 for some devices, so the
# sum does the same.
Z1 = 0.34e-6

RAILS = ("iovdd", "iovss", "vdd", "vss")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float

    @property
    def pmos(self):
        return self.model.endswith("pmos")

    def diffusions(self):
        """(net, area, perimeter) of the drain and the source, as the models size them."""
        if self.source_area <= 1e-50:
            area, perimeter = self.width * Z1, 2 * (self.width + Z1)
            return [(self.drain, area, perimeter), (self.source, area, perimeter)]
        return [(self.drain, self.drain_area, self.drain_perimeter),
                (self.source, self.source_area, self.source_perimeter)]


@dataclass
class Term:
    name: str
    supply: str
    charge: float
    detail: str = ""
    power_uw: float = 0.0


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    assert match, f"unparsed SPICE value '{text}'"
    return float(match.group(1)) * SCALE[match.group(2)]


def layout_parts(path, cell):
    """Devices and capacitors of the cell's Magic subcircuit, on Magic's net names."""
    devices, capacitors = [], []
    inside = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head in (".subckt", ".ends"):
            inside = head == ".subckt" and fields[1] == f"{cell}_layout"
        elif inside and head.startswith("x"):
            params = dict(field.split("=", 1) for field in fields[6:])
            assert params.get("ng", "1") == "1" and params.get("m", "1") == "1", f"multiplied device: {line}"
            sizes = [spice_number(params[key]) for key in ("w", "l", "ad", "pd", "as", "ps")]
            devices.append(Device(*fields[1:6], *sizes))
        elif inside and head.startswith("c"):
            capacitors.append((fields[1], fields[2], spice_number(fields[3])))
    assert devices and all(device.model in OXIDE for device in devices), f"{path}: devices of {cell}"
    return devices, capacitors


def inner_nets(devices):
    return sorted({net for device in devices for net in (device.drain, device.gate, device.source)}
                  - set(RAILS) - {"A", "Y"})


def junction_charge(zero_bias, built_in, grading, swing):
    """Depletion charge taken up from zero to swing volts of reverse bias."""
    return zero_bias * built_in / (1 - grading) * ((1 + swing / built_in) ** (1 - grading) - 1)


def net_charges(devices, capacitors, net, swing):
    """Wire and gate capacitance on a net and the junction charge of its diffusions."""
    wire = sum(value for a, b, value in capacitors if net in (a, b))
    gate = sum(OXIDE[device.model] * device.width * device.length for device in devices if device.gate == net)
    junction = 0.0
    for device in devices:
        bottom, sti, edge = JUNCTIONS[device.model]
        for found, area, perimeter in device.diffusions():
            if found == net:
                junction += (junction_charge(bottom[0] * area, *bottom[1:], swing)
                             + junction_charge(sti[0] * (perimeter - device.width), *sti[1:], swing)
                             + junction_charge(edge[0] * device.width, *edge[1:], swing))
    return wire, gate, junction


def stack_swings(corner, devices, run_dir):
    """Swing of the receiver's inner PMOS and NMOS nets, from fit's square law with body effect.

    The NMOS net rises until the feedback NMOS, its gate at iovdd, stops
    conducting, and the PMOS net falls until the feedback PMOS, its gate at
    ground, does.
    """
    lengths = {device.length for device in devices}
    assert len(lengths) == 1, f"{RECEIVER} draws more than one length: {lengths}"
    length = round(lengths.pop() * 1e6, 4)
    nmos, pmos = (fit.fit_device(device, length, corner.process, TEMP, run_dir=run_dir / device)
                  for device in ("sg13_hv_nmos", "sg13_hv_pmos"))
    nmos_high = (corner.vdd - nmos.vth0) / (1 + nmos.psi)
    pmos_low = (pmos.vth0 + pmos.psi * corner.vdd) / (1 + pmos.psi)
    return {"nmos": nmos_high, "pmos": corner.vdd - pmos_low}


def net_terms(receiver, stage, volts, stack_swing):
    """Charge that each switching net of the chain draws per period from its supply."""
    parts = {"mid": [(receiver, "Y"), (stage, "A")], "y": [(stage, "Y")]}
    parts.update({f"{RECEIVER}:{net}": [(receiver, net)] for net in inner_nets(receiver[0])})
    parts.update({f"{STAGE}:{net}": [(stage, net)] for net in inner_nets(stage[0])})

    terms = []
    for name, joined in parts.items():
        # a net is charged from the n-well of its PMOS
        wells = {device.body for (devices, _), net in joined for device in devices
                 if device.pmos and net in (device.drain, device.source)}
        supply = "vdd" if "vdd" in wells else "iovdd"
        swing = volts[supply]
        if name.startswith(f"{RECEIVER}:"):
            swing = stack_swing["pmos" if wells else "nmos"]

        wire = gate = junction = 0.0
        for (devices, capacitors), net in joined:
            found = net_charges(devices, capacitors, net, swing)
            wire, gate, junction = wire + found[0], gate + found[1], junction + found[2]
        load = compare.LOAD_FF * 1e-15 if name == "y" else 0.0
        detail = (f"wire {wire * 1e15:.2f} fF, gate {gate * 1e15:.2f} fF, load {load * 1e15:.0f} fF, "
                  f"junction {junction * 1e15:.2f} fC over {swing:.3f} V")
        terms.append(Term(name, supply, (wire + gate + load) * swing + junction, detail))
    return terms


def dc_current_deck(point, netlists):
    """compare's deck head with bidirectional DC sweeps that keep the supply currents."""
    top = point.iovdd
    lines = compare.deck_head(point, netlists, "DC supply current", "Va a 0 dc 0") + [
        f"dc Va 0 {top!r} 1m",
        "wrdata up.txt v(a) i(Vio) i(Vcore)",
        f"dc Va {top!r} 0 -1m",
        "wrdata down.txt v(a) i(Vio) i(Vcore)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crowbar_terms(folder, label, edge_ns, swing):
    """Charge drawn from each supply as the input ramps over swing in edge_ns, by direction."""
    terms = []
    for direction in ("up", "down"):
        columns = read_columns(folder / f"{direction}.txt", ["v(a)", "i(Vio)", "i(Vcore)"])
        inputs = columns["v(a)"]
        for supply, source in (("iovdd", "i(Vio)"), ("vdd", "i(Vcore)")):
            drawn = [-value for value in columns[source]]
            area = sum(abs(b - a) * (low + high) / 2
                       for a, b, low, high in zip(inputs, inputs[1:], drawn, drawn[1:]))
            terms.append(Term(f"{label}, input {direction}", supply, area * edge_ns * 1e-9 / swing,
                              f"{area * 1e6:.2f} uA V over {edge_ns:g} ns"))
    return terms


@pytest.fixture(scope="module")
def chain_power(corner, rows, drawn, workers, tmp_path_factory):
    """compare's power of the chain, and the hand terms."""
    volts = {"iovdd": corner.vdd, "vdd": float(corner.params["vcore"])}
    receiver = layout_parts(drawn[RECEIVER], RECEIVER)
    stage = layout_parts(drawn[STAGE], STAGE)
    swings = stack_swings(corner, receiver[0], tmp_path_factory.mktemp("fit"))

    chain = compare.Point(rows[CHAIN], corner, TEMP)
    alone = compare.Point(compare.Row(STAGE, "alone", (STAGE,), cells.cell(STAGE).sense, "vdd"), corner, TEMP)
    running = square(workers, chain, drawn)
    first = workers.submit(dc_current_deck(chain, drawn), "first.sp", lambda folder: crowbar_terms(
        folder, f"crowbar of {RECEIVER}", compare.EDGE_NS, volts["iovdd"]))
    # out_core's input is the receiver's output, which the receiver's positive
    # feedback switches faster than its own input, so compare's edge bounds it.
    second = workers.submit(dc_current_deck(alone, drawn), "second.sp", lambda folder: crowbar_terms(
        folder, f"crowbar of {STAGE}", compare.EDGE_NS, volts["iovdd"]))

    terms = net_terms(receiver, stage, volts, swings) + first.result() + second.result()
    for term in terms:
        term.power_uw = FREQUENCY * term.charge * volts[term.supply] * 1e6
    return running.result()["power_uw"], terms


def test_chain_power_agrees_with_the_hand_sum(chain_power):
    simulated, terms = chain_power
    hand = sum(term.power_uw for term in terms)
    for term in terms:
        print(f"{term.name:40} {term.supply:5} {term.charge * 1e15:8.2f} fC {term.power_uw:7.3f} uW  {term.detail}")
    print(f"{CHAIN} power: compare {simulated:.3f} uW, hand sum {hand:.3f} uW")
    assert hand == pytest.approx(simulated, rel=POWER_TOLERANCE)


def test_hand_sum_holds_every_net_of_the_chain(chain_power):
    """mid and y, two inner nets of the receiver's stacks and three of out_core."""
    _, terms = chain_power
    nets = {term.name: term.supply for term in terms if not term.name.startswith("crowbar")}
    print(nets)
    assert len(nets) == 7
    assert list(nets.values()).count("iovdd") == 4
    assert (nets["mid"], nets["y"]) == ("iovdd", "vdd")


# -----------------------------------------------------------------------------
# Crowbar peak against the slow ramp
# -----------------------------------------------------------------------------
#
# compare takes the crowbar current from its DC sweeps. The transient ramp of
# 100 us each way follows them, and st_conventional's snap charges little
# inside the cell, so its peak supply current less the load's lies within a
# few percent of the DC one.

PEAK_TOLERANCE = 0.10
RAMP_US = 100.0


def ramp_deck(point, netlists):
    top = point.iovdd
    source = f"Va a 0 pwl(0 0 {RAMP_US:g}u {top!r} {2 * RAMP_US:g}u 0)"
    lines = compare.deck_head(point, netlists, "slow ramp", source) + [
        f"tran 10n {2 * RAMP_US:g}u 0 50n",
        "write ramp.raw v(a) v(y) i(Vio) i(Vcore) i(Vload)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_peak(folder):
    waves = read_raw(folder / "ramp.raw")
    times = vector(waves, "time")
    drawn = [-(io + core) for io, core in zip(vector(waves, "i(Vio)"), vector(waves, "i(Vcore)"))]
    return crowbar_peak(times, drawn, vector(waves, "i(Vload)"), times[0], times[-1]) * 1e6


def test_crowbar_peak_agrees_with_the_slow_ramp(corner, rows, drawn, workers):
    point = compare.Point(rows[RECEIVER], corner, TEMP)
    swept = workers.submit(compare.dc_deck(point, drawn), "sweep.sp",
                           lambda folder: compare.measure_dc(point, folder))
    ramp = workers.submit(ramp_deck(point, drawn), "ramp.sp", ramp_peak)
    simulated, transient = swept.result()["i_peak_ua"], ramp.result()
    print(f"{RECEIVER} i_peak: compare {simulated:.1f} uA, slow ramp {transient:.1f} uA")
    assert simulated == pytest.approx(transient, rel=PEAK_TOLERANCE)


# -----------------------------------------------------------------------------
# Kit's maximum rate against its duty limit
# -----------------------------------------------------------------------------
#
# The kit's output is high from its rising delay after the input rises to its
# falling delay after the input falls, so at frequency f its duty is
# 0.5 + (t_fall - t_rise) f, and the 60 % limit falls at 0.1 / (t_fall - t_rise)
# while both rails are still reached.

def test_kit_rate_agrees_with_its_duty_limit(corner, rows, workers, kit_figures):
    point = compare.Point(rows[compare.KIT_ROW], corner, TEMP)
    netlists = {compare.KIT_ROW: compare.kit_subckt()}
    found = compare.rate.bisect_rate(lambda frequency: compare.rate_passes(point, netlists, workers, frequency),
                                     compare.RATE_LOW_MHZ, compare.RATE_HIGH_MHZ, 6, unit="MHz")
    limit = 0.1 / (kit_figures["t_fall_ns"] - kit_figures["t_rise_ns"]) * 1e3
    print(f"kit max_rate: compare {found.rate:.1f} to {found.failed_at:.1f} MHz, duty limit {limit:.1f} MHz")
    assert found.rate * 0.95 <= limit <= found.failed_at * 1.05
