# ==============================================================================
# table_accuracy.py  interpolation error of the device tables
# ==============================================================================

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gradetank import tables
from gradetank.tables import TableError

CORNERS = ("tt", "ss_hot")
FOLDER  = Path("build/calc/table_accuracy")
WORKERS = 4
SEED    = 1
OMEGA   = 2 * math.pi * tables.FREQUENCY

# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

NFET_POINTS_PER_L     = 40
NFET_OFF_GRID_L_UM    = (0.2, 0.3, 0.42, 0.6, 0.9)
NFET_POINTS_OFF_GRID  = 20
NFET_LOW              = (0.2, 0.05, 0.0)
NFET_HIGH             = (1.0, 1.2, 0.6)
NFET_CONTROL          = ((0.5, 0.6, 0.2), (0.8, 0.1, 0.0))

VARACTOR_POINTS       = 30
VARACTOR_RANGE        = (-1.0, 1.2)
VARACTOR_OFF_GRID_UM  = ((1.5, 0.3), (4.0, 0.6), (8.0, 0.4))
VARACTOR_CONTROL_V    = (-0.5, 0.3, 0.9)

SWITCH_OFF_GRID_UM    = (6.0, 12.0, 20.0, 24.0, 48.0)
SWITCH_CONTROL_UM     = (8.0, 32.0)

MIM_OFF_GRID_UM       = ((5.0, 5.0), (7.3, 13.1), (25.0, 3.0))
MIM_CONTROL_UM        = ((30.0, 30.0),)

CAPACITANCES = ("cgg_w", "cgs_w", "cgd_w", "cgb_w", "cdd_w", "cdg_w")


def draw_points():
    """Biases rounded to the microvolt, so that the deck and the reader see one value."""
    rng = np.random.default_rng(SEED)
    groups = {"table L": [], "off-grid L": [], "on-grid": []}
    for length, group, count in ([(l, "table L", NFET_POINTS_PER_L) for l in tables.NFET_L_UM]
                                 + [(l, "off-grid L", NFET_POINTS_OFF_GRID) for l in NFET_OFF_GRID_L_UM]):
        biases = np.round(rng.uniform(NFET_LOW, NFET_HIGH, size=(count, 3)), 6)
        groups[group] += [(float(length), *bias) for bias in biases]
    groups["on-grid"] = [(float(length), *bias) for length in tables.NFET_L_UM for bias in NFET_CONTROL]
    voltages = np.round(rng.uniform(*VARACTOR_RANGE, size=VARACTOR_POINTS), 6)
    return groups, np.concatenate([voltages, VARACTOR_CONTROL_V])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def header(corner, title):
    return [f"* {title}, corner {corner.name}", *tables.model_lines(corner), f".temp {corner.temp:g}"]


def nfet_deck(corner, points):
    lines = header(corner, "nfet operating points")
    width = tables.NFET_W_UM
    for index, (length, vgs, vds, vsb) in enumerate(points):
        lines += [f"xn{index} d{index} g{index} 0 b{index} {tables.NFET} L={length:g} W={width:g} "
                  f"nf={tables.NFET_FINGERS} {tables.diffusion(width, tables.NFET_FINGERS)} sa=0 sb=0 sd=0",
                  f"vg{index} g{index} 0 {vgs:.9g}",
                  f"vd{index} d{index} 0 {vds:.9g}",
                  f"vb{index} b{index} 0 {-vsb:.9g}"]
    for index in range(len(points)):
        lines.append(".save " + " ".join(tables.probe(index, name) for name in tables.NFET_PARAMETERS))
    lines += [".control", "set filetype=binary", "op", "write op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def varactor_sizes():
    grid = [(w, l) for w in tables.VARACTOR_W_UM for l in tables.VARACTOR_L_UM]
    return [(float(w), float(l)) for w, l in grid + list(VARACTOR_OFF_GRID_UM)]


def switch_widths():
    return SWITCH_OFF_GRID_UM + SWITCH_CONTROL_UM


def mim_sizes():
    return MIM_OFF_GRID_UM + MIM_CONTROL_UM


def passive_deck(corner, voltages):
    lines = header(corner, "tank elements") + [f"vdd vdd 0 {corner.vdd:g}", "vvar gbus 0 dc 0 ac 1"]
    for index, (w, l) in enumerate(varactor_sizes()):
        lines += [f"vv{index} gbus gv{index} 0", f"xv{index} gv{index} 0 0 {tables.VARACTOR} w={w:g} l={l:g}"]
    lines.append("vmim mbus 0 dc 0 ac 1")
    for index, (w, l) in enumerate(mim_sizes()):
        lines += [f"vm{index} mbus cm{index} 0", f"xm{index} cm{index} 0 {tables.MIM} w={w:g} l={l:g}"]
    for index, width in enumerate(switch_widths()):
        lines += tables.switch_cell(index, width, True, corner.vdd)
        lines += tables.switch_cell(index, width, False, corner.vdd)

    fixed = [f"i(vm{index})" for index in range(len(mim_sizes()))]
    fixed += [f"i(va{index}{state})" for index in range(len(switch_widths())) for state in "nf"]
    currents = " ".join(f"i(vv{index})" for index in range(len(varactor_sizes())))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1 {tables.FREQUENCY:g} {tables.FREQUENCY:g}",
              "wrdata fixed.txt " + " ".join(fixed), "set appendwrite"]
    for voltage in voltages:
        lines += [f"alter vvar dc = {voltage:.9g}", f"ac lin 1 {tables.FREQUENCY:g} {tables.FREQUENCY:g}",
                  f"wrdata varactor.txt {currents}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Direct values
# ------------------------------------------------------------------------------

def finite(values, what):
    values = np.asarray(values)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{what}: a direct value is not a finite number")
    return values


def nfet_direct(folder, count):
    vectors = tables.read_raw(folder / "op.raw")
    raw = {}
    for name in tables.NFET_PARAMETERS:
        column = []
        for index in range(count):
            probe = tables.probe(index, name)
            vector = vectors.get(probe, vectors.get(f"i({probe})"))
            if vector is None or len(vector) != 1:
                raise TableError(f"{folder}: {probe} is missing from op.raw")
            column.append(float(vector[0]))
        raw[name] = finite(column, f"{folder} {name}")

    # the tables' own conversion, which rounds to single precision as they are stored
    converted = tables.transistor_quantities(raw, tables.NFET_W_UM)
    return {key: value.astype(float) for key, value in converted.items()}


def passive_direct(folder, voltages):
    sizes = varactor_sizes()
    varactor = tables.read_wrdata(folder / "varactor.txt", len(sizes), len(voltages)).T
    fixed = tables.read_wrdata(folder / "fixed.txt", len(mim_sizes()) + 2 * len(switch_widths()), 1)[0]
    finite(varactor, f"{folder} varactor")
    finite(fixed, f"{folder} fixed")

    # the plate current is -i(va), as in the tables
    switch = -fixed[len(mim_sizes()):].reshape(len(switch_widths()), 2)
    return {
        "varactor_c": varactor.imag / OMEGA,
        "varactor_g": varactor.real,
        "mim": fixed[:len(mim_sizes())].imag / OMEGA,
        "g_on": switch[:, 0].real, "c_on": switch[:, 0].imag / OMEGA,
        "g_off": switch[:, 1].real, "c_off": switch[:, 1].imag / OMEGA,
    }


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

class Errors:
    """Relative errors of one quantity and group, with the place of each."""

    def __init__(self):
        self.values, self.places, self.skipped = [], [], []

    def add(self, table, direct, reference, place):
        if not reference > 0:
            self.skipped.append(place)
            return
        self.values.append(abs(table - direct) / reference)
        self.places.append(place)

    def row(self, label):
        if not self.values:
            return f"| {label} | 0 | not compared | | |"
        worst = int(np.argmax(self.values))
        return (f"| {label} | {len(self.values)} | {percent(self.values[worst])} | {self.places[worst]} | "
                f"{percent(np.percentile(self.values, 95))} |")


def percent(value):
    return f"{100 * value:.2g} %" if value < 1e-3 else f"{100 * value:.3g} %"


# The reader refuses a size that is not in the table. To show why, the
# off-grid sizes are interpolated here between the neighbouring table sizes:
# the transistor in 1/L (log of ID/W and gds/W), the varactor bilinearly in W
# and L, the switch linearly in W per um of width.
def nfet_between_lengths(table, quantity, length, vgs, vds, vsb):
    d = table.data
    axes = (1 / d["nfet_l_um"][::-1], d["nfet_vsb"], d["nfet_vds"], d["nfet_vgs"])
    values = table.nfet_values[quantity][::-1]
    value = tables.interpolate(axes, values, (1 / length, vsb, vds, vgs), ("1/L", "VSB", "VDS", "VGS"))
    return math.exp(value) if quantity in tables.LOG_QUANTITIES else value


def varactor_between_sizes(table, quantity, w, l, volts):
    d = table.data
    axes = (d["varactor_w_um"], d["varactor_l_um"], d["varactor_v"])
    if quantity == "q":
        c = varactor_between_sizes(table, "c", w, l, volts)
        return OMEGA * c / varactor_between_sizes(table, "g", w, l, volts)
    return tables.interpolate(axes, d[f"varactor_{quantity}"], (w, l, volts), ("W", "L", "V"))


def switch_between_widths(table, quantity, width):
    d = table.data
    return tables.interpolate((d["switch_w_um"],), d[f"switch_{quantity}_w"], (width,), ("W",)) * width


def compare_nfet(table, corner, points, direct, errors, group):
    for index, (length, vgs, vds, vsb) in enumerate(points):
        place = f"{corner}, L {length:g} um, VGS {vgs:.3f} V, VDS {vds:.3f} V, VSB {vsb:.3f} V"
        for quantity in tables.NFET_QUANTITIES:
            if group == "off-grid L":
                value = nfet_between_lengths(table, quantity, length, vgs, vds, vsb)
            else:
                value = table.nfet(quantity, length, vgs, vds, vsb)
            truth = direct[quantity][index]
            reference = direct["cgg_w"][index] if quantity in CAPACITANCES else abs(truth)
            errors.setdefault((quantity, group), Errors()).add(value, truth, reference, place)


def compare_passive(table, corner, voltages, direct, errors):
    grid_count = len(tables.VARACTOR_W_UM) * len(tables.VARACTOR_L_UM)
    for row, (w, l) in enumerate(varactor_sizes()):
        for column, volts in enumerate(voltages):
            control = column >= VARACTOR_POINTS
            group = "on-grid" if control and row < grid_count else "grid W, L" if row < grid_count else "off-grid W, L"
            if control and row >= grid_count:
                continue
            place = f"{corner}, W {w:g} um, L {l:g} um, V {volts:.3f} V"
            c, g = direct["varactor_c"][row, column], direct["varactor_g"][row, column]
            for quantity, truth in (("c", c), ("g", g), ("q", OMEGA * c / g)):
                if row < grid_count:
                    value = table.varactor(quantity, w, l, volts)
                else:
                    value = varactor_between_sizes(table, quantity, w, l, volts)
                errors.setdefault((quantity.upper(), group), Errors()).add(value, truth, abs(truth), place)
    for index, width in enumerate(switch_widths()):
        group = "on-grid" if width in SWITCH_CONTROL_UM else "off-grid W"
        for quantity in ("g_on", "c_on", "g_off", "c_off"):
            truth = direct[quantity][index]
            value = table.switch(quantity, width) if group == "on-grid" else switch_between_widths(table, quantity, width)
            errors.setdefault((quantity, group), Errors()).add(value, truth, abs(truth), f"{corner}, W {width:g} um")
    for index, (w, l) in enumerate(mim_sizes()):
        group = "on-grid" if (w, l) in MIM_CONTROL_UM else "off-grid size"
        truth = direct["mim"][index]
        errors.setdefault(("MIM C", group), Errors()).add(table.mim(w, l), truth, abs(truth),
                                                     f"{corner}, {w:g} x {l:g} um")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

HEAD = ["| quantity | points | largest error | where | 95th percentile |", "|---|---|---|---|---|"]


def device_table(errors, quantities, groups):
    return HEAD + [errors[(quantity, group)].row(f"{quantity}, {group}")
                   for group in groups for quantity in quantities if (quantity, group) in errors]


def control_line(errors, quantities):
    found = [errors[(quantity, "on-grid")] for quantity in quantities if (quantity, "on-grid") in errors]
    count = max(len(item.values) for item in found)
    worst = max(max(item.values) for item in found)
    return f"At the {count} on-grid control points the largest error of any quantity was {percent(worst)}."


def report(errors, tables_folder):
    point_counts = len({place for item in errors.values() for place in item.places})
    skipped = sorted({place for item in errors.values() for place in item.skipped})
    lines = [
        "# Table accuracy", "",
        f"The reader of gradetank/tables.py was compared with direct ngspice runs at corners {' and '.join(CORNERS)}.",
        f"This is run table_accuracy, made by `make table-accuracy` (doc/calc/table_accuracy.py) from the tables of {tables_folder}.",
        f"The direct runs are in {FOLDER} and use the model cards, device geometry and conversions of the tables,",
        "so the errors below are those of the interpolation alone. Every error is an absolute difference",
        "divided by a positive reference value, and each table collects both corners.", "",
        "The reader interpolates biases and accepts only the device sizes that the tables hold. The rows",
        "marked off-grid were interpolated by this script between the neighbouring table sizes (the transistor",
        "in 1/L, the varactor in W and L, the switch in W), which the reader refuses; they show why it refuses.", "",
        "## NFET", "",
        "Each nfet point is a separate instance with its own sources in one operating point run per corner and group.",
        f"There are {NFET_POINTS_PER_L} random biases at each table length and {NFET_POINTS_OFF_GRID} at each of the",
        f"off-grid lengths {', '.join(f'{l:g}' for l in NFET_OFF_GRID_L_UM)} um, drawn with numpy default_rng({SEED})",
        f"over VGS {NFET_LOW[0]:g} to {NFET_HIGH[0]:g} V, VDS {NFET_LOW[1]:g} to {NFET_HIGH[1]:g} V and VSB "
        f"{NFET_LOW[2]:g} to {NFET_HIGH[2]:g} V. Both corners use the same biases.",
        "The errors of id_w, gm_id and gds_w are relative to the direct value. The errors of the capacitances are",
        "relative to the direct Cgg at the same bias, because Cgd in saturation is too small to be its own reference.", "",
        "The nfet errors are these.", "",
        *device_table(errors, tables.NFET_QUANTITIES, ("table L", "off-grid L")), "",
        control_line(errors, tables.NFET_QUANTITIES), "",
        "## Varactor", "",
        f"The varactor was run as an AC analysis at {tables.FREQUENCY / 1e9:g} GHz with the gate through an ammeter and",
        f"the well and substrate grounded, at {VARACTOR_POINTS} random gate voltages from {VARACTOR_RANGE[0]:g} to "
        f"{VARACTOR_RANGE[1]:g} V.",
        "The voltages were applied at every grid W and L and at the off-grid sizes "
        + ", ".join(f"{w:g}/{l:g}" for w, l in VARACTOR_OFF_GRID_UM) + " um (W/L).", "",
        "The varactor errors are these.", "",
        *device_table(errors, ("C", "G", "Q"), ("grid W, L", "off-grid W, L")), "",
        control_line(errors, ("C", "G", "Q")), "",
        "## Switch", "",
        "The switch cell of tables.switch_cell was run as an AC analysis in both states at the off-grid widths "
        + ", ".join(f"{w:g}" for w in SWITCH_OFF_GRID_UM) + " um.", "",
        "The switch errors are these.", "",
        *device_table(errors, ("g_on", "c_on", "g_off", "c_off"), ("off-grid W",)), "",
        control_line(errors, ("g_on", "c_on", "g_off", "c_off")), "",
        "## MIM", "",
        "The MIM capacitor was run as an AC analysis at the sizes "
        + ", ".join(f"{w:g} x {l:g}" for w, l in MIM_OFF_GRID_UM) + " um.", "",
        "The MIM error is this.", "",
        *device_table(errors, ("MIM C",), ("off-grid size",)), "",
        control_line(errors, ("MIM C",)).replace("control points", "control plates"), "",
        "## Not compared", "",
        f"The run compared {point_counts} points at corners {' and '.join(CORNERS)} only. The other corners,",
        "nfet biases with VGS below 0.2 V and varactor voltages outside the random set were not compared.",
        "The reader's inversion Table.vgs is compared with the forward lookup in tests/test_tables.py, not here.",
    ]
    if skipped:
        lines += [f"{len(skipped)} points had a reference value that is not positive and were left out, "
                  f"among them {skipped[0]}."]
    else:
        lines.append("Every drawn point had a positive reference value, and none was left out.")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="interpolation error of the device tables")
    parser.add_argument("--out", default="runs/table_accuracy.md", help="report")
    parser.add_argument("--tables", default=tables.FOLDER, help="folder of CORNER.npz")
    args = parser.parse_args(argv)

    try:
        corners = {corner.name: corner for corner in tables.read_corners(tables.LIMITS)}
        missing = [name for name in CORNERS if name not in corners]
        if missing:
            raise TableError(f"{tables.LIMITS} has no corner {', '.join(missing)}")
        groups, voltages = draw_points()

        jobs = {}
        for name in CORNERS:
            for group, points in groups.items():
                jobs[(name, group)] = (nfet_deck(corners[name], points), "nfet")
            jobs[(name, "passive")] = (passive_deck(corners[name], voltages), "passive")
        folders = {key: FOLDER / f"{key[0]}-{key[1].replace(' ', '_')}" for key in jobs}
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(tables.run_ngspice, folders[key], deck, kind)
                       for key, (deck, kind) in jobs.items()]
            for future in futures:
                future.result()

        errors = {}
        for name in CORNERS:
            table = tables.load(Path(args.tables) / f"{name}.npz")
            for group, points in groups.items():
                direct = nfet_direct(folders[(name, group)], len(points))
                compare_nfet(table, name, points, direct, errors, group)
            direct = passive_direct(folders[(name, "passive")], voltages)
            compare_passive(table, name, voltages, direct, errors)
    except TableError as error:
        print(f"table_accuracy: {error}", file=sys.stderr)
        return 1

    text = report(errors, args.tables)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
