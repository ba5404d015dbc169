# ==============================================================================
# table_report.py  plots and summary of the device tables
# ==============================================================================

from pathlib import Path

import numpy as np

from gradetank import design as design_file
from gradetank import tables
from gradetank.tables import cross_pair_vgs

PLOT_L_UM     = 0.15
PLOT_VDS      = 0.6
VARACTOR_W_UM = 5.0
VARACTOR_L_UM = 0.5
TUNE_WINDOW   = (0.0, 1.0)
SWITCH_W_UM   = 16.0


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def plot(loaded, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    metadata = {"Software": None}

    # gm/ID against ID/W
    figure, axis = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, table in loaded.items():
        vgs = table.data["nfet_vgs"][25:]
        axis.semilogx(table.nfet("id_w", PLOT_L_UM, vgs, PLOT_VDS, 0.0) * 1e6,
                      table.nfet("gm_id", PLOT_L_UM, vgs, PLOT_VDS, 0.0), label=name, linewidth=1)
    axis.set_xlabel("ID/W (uA/um)")
    axis.set_ylabel("gm/ID (1/V)")
    axis.set_title(f"nfet_01v8, L {PLOT_L_UM:g} um, VDS {PLOT_VDS:g} V, VSB 0", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "gm_id.png", metadata=metadata)
    pyplot.close(figure)

    # varactor C and Q against voltage
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5.5, 5.0), dpi=100, sharex=True)
    for name, table in loaded.items():
        volts = table.data["varactor_v"]
        top.plot(volts, table.varactor("c", VARACTOR_W_UM, VARACTOR_L_UM, volts) * 1e15, label=name, linewidth=1)
        bottom.semilogy(volts, table.varactor("q", VARACTOR_W_UM, VARACTOR_L_UM, volts), label=name, linewidth=1)
    top.set_ylabel("C (fF)")
    bottom.set_ylabel("Q at 2.44 GHz")
    bottom.set_xlabel("gate-to-well voltage (V)")
    top.set_title(f"cap_var_lvt, W {VARACTOR_W_UM:g} um, L {VARACTOR_L_UM:g} um", fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
        axis.axvspan(*TUNE_WINDOW, color="0.9", zorder=0)
    top.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "varactor.png", metadata=metadata)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def least_q(table, w_um, l_um, window=TUNE_WINDOW):
    """Smallest varactor Q over the tuning window, with its voltage."""
    volts = table.data["varactor_v"]
    volts = volts[(volts >= window[0] - 1e-9) & (volts <= window[1] + 1e-9)]
    if len(volts) == 0:
        raise tables.TableError(f"{table.path}: no varactor voltage in the tuning window")
    q = np.array([table.varactor("q", w_um, l_um, v) for v in volts])
    index = int(np.argmin(q))
    return float(volts[index]), float(q[index])


def summary(loaded, design, build_line=None):
    cross = design["cross_pair"]
    width = cross["finger_um"] * cross["fingers"]
    current = design["bias"]["tail_ma"] * 1e-3 / 2 / width
    lines = [
        "# Run device_tables",
        "",
        "Made by `gradetank tables` (the tables in build/tables) and `gradetank tables --plot`",
        "(this summary and the figures doc/figures/gm_id.png and doc/figures/varactor.png),",
        "from the corners of signoff/vco2g44.limits.toml.",
    ]
    if build_line:
        lines += [f"The build printed: {build_line}"]
    lines += [
        "",
        f"The cross-pair device carries {current * 1e6:.3f} uA/um at L {cross['l_um']:g} um with VDS = VGS and",
        f"VSB = 0 (design.toml). The varactor is one {VARACTOR_W_UM:g} x {VARACTOR_L_UM:g} um finger over",
        f"the tuning window of {TUNE_WINDOW[0]:g} to {TUNE_WINDOW[1]:g} V gate to well, and the switch is {SWITCH_W_UM:g} um wide.",
        "",
        "| corner | VGS V | gm/ID 1/V | Cgg fF/um | var C 0 V fF | var C 1 V fF | least var Q | at V |"
        " MIM fF/um2 | MIM fF/um | switch on mS | switch off fF |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    least = {}
    for name, table in loaded.items():
        vgs = cross_pair_vgs(table, current, cross["l_um"])
        gm_id = table.nfet("gm_id", cross["l_um"], vgs, vgs, 0.0)
        cgg = table.nfet("cgg_w", cross["l_um"], vgs, vgs, 0.0)
        c_low = table.varactor("c", VARACTOR_W_UM, VARACTOR_L_UM, TUNE_WINDOW[0])
        c_high = table.varactor("c", VARACTOR_W_UM, VARACTOR_L_UM, TUNE_WINDOW[1])
        volts, q = least_q(table, VARACTOR_W_UM, VARACTOR_L_UM)
        least[name] = q
        lines.append(
            f"| {name} | {vgs:.3f} | {gm_id:.2f} | {cgg * 1e15:.3f} | {c_low * 1e15:.2f} | {c_high * 1e15:.2f} | "
            f"{q:.2f} | {volts:.2f} | {float(table.data['mim_area_f_um2']) * 1e15:.3f} | "
            f"{float(table.data['mim_perimeter_f_um']) * 1e15:.4f} | {table.switch('g_on', SWITCH_W_UM) * 1e3:.2f} | "
            f"{table.switch('c_off', SWITCH_W_UM) * 1e15:.2f} |")
    corner, q = tables.least(least)
    lines += ["", f"Least varactor Q over the tuning window: {q:.2f} at corner {corner}.", ""]
    return "\n".join(lines)


def write(corners, folder, figures, report, design_path="designs/vco2g44/design.toml"):
    loaded = {corner.name: tables.table(corner.name, folder) for corner in corners}
    design = design_file.load(design_path)
    stamp = Path(folder) / "build.txt"
    build_line = stamp.read_text().strip() if stamp.is_file() else None
    text = summary(loaded, design, build_line)
    plot(loaded, figures)
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text(text)
