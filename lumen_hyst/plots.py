# =============================================================================
# plots.py    Compare-table plots by corner and temperature
# =============================================================================

import math
from pathlib import Path

from matplotlib.figure import Figure

# LVCMOS input levels of the JEDEC Interface Standard for Nominal 3 V/3.3 V
# Supply Digital Integrated Circuits
INPUT_LEVELS = ((0.8, "V_IL = 0.8 V, LVCMOS input low", "top"),
                (2.0, "V_IH = 2.0 V, LVCMOS input high", "bottom"))

CORNERS = ("typ", "slow")
KINDS = ("alone", "chain", "kit")
DPI = 100
WIDE = (9.0, 4.2)

# Without the Software entry, which names the matplotlib version, the PNG
# holds no text, and a rerun writes the same bytes
METADATA = {"Software": None}


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def field(row, column):
    try:
        return row[column]
    except KeyError:
        raise PlotError(f"compare row {row.get('row', '?')} has no column {column}") from None


def number(row, column):
    """A figure of a row as a float, or None where the table leaves it empty."""
    value = field(row, column)
    if value is None or (isinstance(value, str) and not value.strip()):
        return None
    try:
        found = float(value)
    except (TypeError, ValueError):
        found = math.nan
    if not math.isfinite(found):
        raise PlotError(f"compare row {field(row, 'row')} at {field(row, 'corner')} "
                        f"{field(row, 'temp')} C: {column} '{value}' is not a number")
    return found


def figure_of(row, column):
    found = number(row, column)
    if found is None:
        raise PlotError(f"compare row {field(row, 'row')} at {field(row, 'corner')} "
                        f"{field(row, 'temp')} C has no {column}")
    return found


def temperature(row):
    return figure_of(row, "temp")


def checked(rows):
    """The rows that measured, after every row's key columns are read."""
    if not rows:
        raise PlotError("no compare rows to plot")
    good = []
    for row in rows:
        if field(row, "kind") not in KINDS:
            raise PlotError(f"compare row {field(row, 'row')}: unknown kind '{row['kind']}'")
        temperature(row)
        if not field(row, "corner"):
            raise PlotError(f"compare row {field(row, 'row')} has no corner")
        if not (field(row, "error") or "").strip():
            good.append(row)
    return good


def corners_of(rows):
    seen = list(dict.fromkeys(row["corner"] for row in rows))
    return [name for name in CORNERS if name in seen] + [name for name in seen if name not in CORNERS]


def names_of(rows, kinds):
    return list(dict.fromkeys(row["row"] for row in rows if row["kind"] in kinds))


def points(rows):
    """Corner and temperature pairs in corner order, then by temperature."""
    order = {name: i for i, name in enumerate(corners_of(rows))}
    pairs = {(row["corner"], temperature(row)) for row in rows}
    return sorted(pairs, key=lambda pair: (order[pair[0]], pair[1]))


def threshold_rows(rows, cell):
    """The rows of a cell's thresholds: its own alone row, or for an output stage the chains."""
    alone = [row for row in rows if row["kind"] == "alone" and row["row"] == cell]
    if alone:
        return alone
    return [row for row in rows if row["kind"] == "chain" and cell in (row["cells"] or "").split()]


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    return path


def level_lines(axes, levels):
    """A dotted line and its label for each (level, label, side of the line)."""
    for level, label, side in levels:
        axes.axhline(level, color="grey", linestyle=":", linewidth=1)
        axes.text(0.01, level, label, transform=axes.get_yaxis_transform(), fontsize=7,
                  color="dimgrey", va=side)


def volts(value):
    """A supply as written on a datasheet, 3.0 rather than 3."""
    text = f"{value:g}"
    return text if "." in text or "e" in text else text + ".0"


def corner_title(rows, corner):
    row = next((row for row in rows if row["corner"] == corner), None)
    if row is None:
        return corner
    return (f"{corner}: {field(row, 'process')}, iovdd {volts(figure_of(row, 'iovdd'))} V, "
            f"vdd {volts(figure_of(row, 'vdd'))} V")


def threshold_panels(rows, names, title, path):
    """V_HL and V_LH against temperature, a panel per corner and a colour per row."""
    corners = corners_of(rows) or list(CORNERS[:1])
    figure = Figure(figsize=WIDE, dpi=DPI)
    panels = figure.subplots(1, len(corners), sharey=True, squeeze=False)[0]
    colours = {name: f"C{i % 10}" for i, name in enumerate(names)}
    top = max([level for level, _, _ in INPUT_LEVELS]
              + [figure_of(row, "vhl") for row in rows if row["row"] in names])
    for axes, corner in zip(panels, corners):
        for name in names:
            series = sorted((temperature(row), figure_of(row, "vhl"), figure_of(row, "vlh"))
                            for row in rows if row["row"] == name and row["corner"] == corner)
            if not series:
                continue
            temps = [point[0] for point in series]
            axes.plot(temps, [point[1] for point in series], "o-", color=colours[name], label=name)
            axes.plot(temps, [point[2] for point in series], "s--", color=colours[name])
        level_lines(axes, INPUT_LEVELS)
        axes.set_title(corner_title(rows, corner), fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("threshold (V)")
    panels[0].set_ylim(0.0, top + 0.3)
    if names:
        panels[-1].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"{title}: V_HL solid, V_LH dashed", fontsize=10)
    figure.tight_layout()
    return save(figure, path)


def bar_panels(rows, names, columns, title, path, unity=False):
    """Grouped bars of some figures by row, a bar per corner and temperature."""
    pairs = points(rows)
    figure = Figure(figsize=WIDE, dpi=DPI)
    panels = figure.subplots(1, len(columns), squeeze=False)[0]
    width = 0.8 / max(1, len(pairs))
    for axes, (column, label) in zip(panels, columns):
        for index, (corner, temp) in enumerate(pairs):
            places, heights = [], []
            for position, name in enumerate(names):
                for row in rows:
                    if row["row"] == name and row["corner"] == corner and temperature(row) == temp:
                        places.append(position - 0.4 + (index + 0.5) * width)
                        heights.append(figure_of(row, column))
            axes.bar(places, heights, width, color=f"C{index % 10}", label=f"{corner} {temp:g} C")
        if unity:
            axes.axhline(1.0, color="black", linewidth=1)
        if not names:
            axes.text(0.5, 0.5, "no rows in this run", transform=axes.transAxes, ha="center")
        axes.set_xticks(range(len(names)), names, fontsize=7, rotation=15)
        axes.set_ylabel(label)
        axes.grid(True, axis="y", alpha=0.3)
    if pairs and names:
        panels[-1].legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    return save(figure, path)


def temperature_plot(series, limits, label, title, path):
    """Figures against temperature, a line per (name, temps, values, style), limits dotted."""
    if not series:
        raise PlotError(f"no figures to plot in {Path(path).name}")
    figure = Figure(figsize=(6.0, 4.2), dpi=DPI)
    axes = figure.subplots()
    colours = {}
    for name, temps, values, style in series:
        if len(temps) != len(values) or not temps:
            raise PlotError(f"{name}: {len(temps)} temperatures for {len(values)} values")
        figure_name = name.split(",")[0]
        colour = colours.setdefault(figure_name, f"C{len(colours) % 10}")
        axes.plot(temps, values, style, color=colour, label=name)
    level_lines(axes, [(level, text, "bottom") for level, text in limits])
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(label)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="best")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    return save(figure, path)


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def compare_plots(rows, out_dir):
    """thresholds.png, fom.png and ratios.png of a compare table, in out_dir."""
    good = checked(rows)
    out_dir = Path(out_dir)
    thresholds = threshold_panels(good, names_of(good, ("alone", "kit")),
                                  "Receivers alone and the kit's receiver", out_dir / "thresholds.png")
    fom = bar_panels(good, names_of(good, ("alone",)),
                     [("fom_area", "figure of merit, circuit area"), ("fom_wl", "figure of merit, sum of W*L")],
                     "Figure of merit, equation (51), of the receivers alone", out_dir / "fom.png")
    ratios = bar_panels(good, names_of(good, ("chain",)),
                        [("kit_delay_ratio", "t_rise + t_fall over the kit's"),
                         ("kit_power_ratio", "power over the kit's")],
                        "Pad to core against the kit's receiver", out_dir / "ratios.png", unity=True)
    return [thresholds, fom, ratios]


def cell_plot(rows, cell, path):
    """One cell's thresholds against temperature, with the LVCMOS input levels."""
    chosen = threshold_rows(checked(rows), cell)
    if not chosen:
        raise PlotError(f"no measured compare row of {cell}")
    return threshold_panels(chosen, names_of(chosen, KINDS), cell, path)
