# ==============================================================================
# gm_admittance.py  gm cell's admittance, reduced netlist against full
# ==============================================================================

import math
import re

from gradetank import tables

LIMIT    = 0.005
TAIL_V   = 0.3
PORTS    = ("OUTP", "OUTN", "TAIL", "VB", "VDD", "VSS")
NETLISTS = ("full", "reduced")
POINTS   = ("f0", "2f0")

# AC parts of the OUTP, OUTN and TAIL sources, and the admittance each drive
# reads from their currents
DRIVES = {
    "diff": ("ac 0.5", "ac 0.5 180", "", "(i(vn_{tag}) - i(vp_{tag})) / 2"),
    "cm":   ("ac 1", "ac 1", "", "-(i(vp_{tag}) + i(vn_{tag}))"),
    "tail": ("", "", "ac 1", "-i(vt_{tag})"),
}

RESULT = re.compile(r"\s*(full|reduced)_(diff|cm|tail)_(f0|2f0)_(re|im)\s*=\s*(\S+)\s*")


class AdmittanceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def conditions(design):
    """f0 in Hz and VB in volts of a design.toml."""
    try:
        f0 = float(design["model"]["tt"]["f0_small_ghz"][0]) * 1e9
        vb = float(design["bias"]["vb_v"])
    except (KeyError, IndexError, TypeError, ValueError):
        raise AdmittanceError("design.toml: no [model.tt] f0_small_ghz or [bias] vb_v") from None
    if not (math.isfinite(f0) and f0 > 0 and math.isfinite(vb)):
        raise AdmittanceError(f"design.toml: f0 {f0:g} Hz and VB {vb:g} V are not usable")
    return f0, vb


def deck(cells, corner, f0, vb):
    """One AC run of both netlists at f0 and 2 f0. cells maps full and reduced
    to (ports, body). The tank nodes sit at VDD and TAIL at TAIL_V, as the op
    bench starts its copy of the gm cell."""
    lines = ["* gm cell admittance, reduced netlist against full", *tables.model_lines(corner),
             f".temp {corner.temp:g}"]
    for netlist in NETLISTS:
        ports, body = cells[netlist]
        if sorted(port.upper() for port in ports) != sorted(PORTS):
            raise AdmittanceError(f"{netlist} gm cell: ports {' '.join(ports)}, not {' '.join(PORTS)}")
        lines += [f".subckt gm_{netlist} {' '.join(ports)}", *body, f".ends gm_{netlist}"]
    lines += [f"vdd vdd 0 dc {corner.vdd:g}", f"vb vb 0 dc {vb:g}"]
    for netlist in NETLISTS:
        ports, _ = cells[netlist]
        for drive, (outp, outn, tail, _) in DRIVES.items():
            tag = f"{netlist}_{drive}"
            nets = {"OUTP": f"p_{tag}", "OUTN": f"n_{tag}", "TAIL": f"t_{tag}", "VB": "vb", "VDD": "vdd", "VSS": "0"}
            lines += [f"x_{tag} {' '.join(nets[port.upper()] for port in ports)} gm_{netlist}",
                      f"vp_{tag} p_{tag} 0 dc {corner.vdd:g} {outp}".rstrip(),
                      f"vn_{tag} n_{tag} 0 dc {corner.vdd:g} {outn}".rstrip(),
                      f"vt_{tag} t_{tag} 0 dc {TAIL_V:g} {tail}".rstrip()]
    lines += [".control", "set numdgt = 12"]
    for point, frequency in zip(POINTS, (f0, 2 * f0)):
        lines.append(f"ac lin 1 {frequency:.9g} {frequency:.9g}")
        for netlist in NETLISTS:
            for drive, (_, _, _, current) in DRIVES.items():
                name = f"{netlist}_{drive}_{point}"
                lines += [f"let y = {current.format(tag=f'{netlist}_{drive}')}",
                          f"let {name}_re = real(y)", f"let {name}_im = imag(y)",
                          f"print {name}_re", f"print {name}_im"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def admittances(log):
    """{(netlist, drive, point): complex siemens} of a run's log. Every value
    must be there once and finite."""
    parts = {}
    for line in log.splitlines():
        match = RESULT.fullmatch(line)
        if not match:
            continue
        key = match.group(1, 2, 3, 4)
        try:
            value = float(match[5])
        except ValueError:
            raise AdmittanceError(f"'{line.strip()}' holds no number") from None
        if not math.isfinite(value) or key in parts:
            raise AdmittanceError(f"'{line.strip()}' is not finite or comes twice")
        parts[key] = value
    found = {}
    for netlist in NETLISTS:
        for drive in DRIVES:
            for point in POINTS:
                missing = [part for part in ("re", "im") if (netlist, drive, point, part) not in parts]
                if missing:
                    raise AdmittanceError(f"the log has no {netlist}_{drive}_{point}_{missing[0]}")
                found[(netlist, drive, point)] = complex(parts[(netlist, drive, point, "re")],
                                                         parts[(netlist, drive, point, "im")])
    return found


def compared(found):
    """One row for each drive and point: both admittances and the errors of
    the real and imaginary parts, each taken of the full netlist's |Y|."""
    rows = []
    for drive in DRIVES:
        for point in POINTS:
            full, reduced = found[("full", drive, point)], found[("reduced", drive, point)]
            if abs(full) == 0:
                raise AdmittanceError(f"the full gm cell's {drive} admittance at {point} is zero")
            rows.append({"drive": drive, "point": point, "full": full, "reduced": reduced,
                         "real_error": abs((reduced - full).real) / abs(full),
                         "imag_error": abs((reduced - full).imag) / abs(full)})
    return rows


def worst(rows):
    return max(rows, key=lambda row: max(row["real_error"], row["imag_error"]))


def judged(rows):
    """The rows, or an error naming the worst past LIMIT."""
    if not rows or not all(math.isfinite(row[part]) for row in rows for part in ("real_error", "imag_error")):
        raise AdmittanceError("the comparison holds no rows, or an error that is no number")
    row = worst(rows)
    error = max(row["real_error"], row["imag_error"])
    if not error <= LIMIT:
        raise AdmittanceError(f"the reduced gm cell's {row['drive']} admittance at {row['point']} is "
                              f"{100 * error:.3f}% off the full one's, more than {100 * LIMIT:g}%")
    return rows


def table(rows):
    lines = [f"  {'drive':5} {'point':5} {'full (mS)':>22} {'reduced (mS)':>22} {'real':>7} {'imag':>7}"]
    for row in rows:
        full, reduced = row["full"] * 1e3, row["reduced"] * 1e3
        lines.append(f"  {row['drive']:5} {row['point']:5} {full.real:10.5f} {full.imag:+10.5f}j "
                     f"{reduced.real:10.5f} {reduced.imag:+10.5f}j {100 * row['real_error']:6.3f}% "
                     f"{100 * row['imag_error']:6.3f}%")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(cells, corner, design, folder):
    """The rows of one run, judged against LIMIT."""
    f0, vb = conditions(design)
    try:
        log = tables.run_ngspice(folder, deck(cells, corner, f0, vb), name="admittance")
    except (tables.TableError, OSError) as error:
        raise AdmittanceError(str(error)) from None
    return judged(compared(admittances(log)))
