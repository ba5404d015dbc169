# ==============================================================================
# tables.py  device and tank-element tables at every corner
# ==============================================================================

import math
import os
import re
import resource
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FORMAT    = "gradetank-tables 4"
LIMITS    = "signoff/vco2g44.limits.toml"
FOLDER    = "build/tables"
LIBRARY   = "sky130A/libs.tech/combined/sky130.lib.spice"
NFET      = "sky130_fd_pr__nfet_01v8"
PFET      = "sky130_fd_pr__pfet_01v8"
VARACTOR  = "sky130_fd_pr__cap_var_lvt"
MIM       = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY = 2.44e9
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------------

def steps(start, stop, step):
    count = round((stop - start) / step) + 1
    return np.round(start + step * np.arange(count), 9)


# The low-VDS part is stepped finer because ID and gds bend hardest there.
# the nfet is a row of 16 fingers of 5 um, so its junctions per um are those
# of the drawn rows, whose diffusions two fingers share
NFET_FINGERS   = 16
NFET_W_UM      = 5.0 * NFET_FINGERS
NFET_L_UM      = np.array([0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0])
NFET_VGS       = steps(0.0, 1.0, 0.01)
NFET_VDS_PARTS = ((0.05, 0.15, 0.00625), (0.1625, 0.3, 0.0125), (0.325, 1.2, 0.025))
NFET_VDS       = np.concatenate([steps(*part) for part in NFET_VDS_PARTS])
# the auxiliary pair's body sits up to 1 V below its source
NFET_VSB       = np.concatenate([steps(0.0, 0.6, 0.05), steps(0.7, 1.0, 0.1)])

# the pfet only pulls the bank plates up, with its body on its source
PFET_W_UM      = 5.0
PFET_L_UM      = NFET_L_UM
PFET_VSG       = NFET_VGS
PFET_VSD_PARTS = NFET_VDS_PARTS
PFET_VSD       = NFET_VDS

VARACTOR_W_UM = np.array([1.0, 2.0, 3.0, 5.0, 7.0, 10.0])
VARACTOR_L_UM = np.array([0.18, 0.25, 0.35, 0.5, 0.75, 1.0])
VARACTOR_V    = steps(-1.0, 1.6, 0.01)

# three plates fix the area, perimeter and corner terms exactly
MIM_SIZES_UM  = ((2.0, 2.0), (30.0, 30.0), (2.0, 30.0))

# Switch cell: nfet switch between the plates, nfet pull-downs of a quarter of
# its width, and long pfet pull-ups of an eighth, so that the pull-up channel
# loads the floating plate lightly in the off state.
SWITCH_W_UM    = np.array([4.0, 8.0, 16.0, 32.0, 64.0])
SWITCH_L_UM    = 0.15
PULLDOWN_RATIO = 0.25
PULLUP_RATIO   = 0.125
PULLUP_L_UM    = 1.0

# A bank with bits on pulls the tank far below 2.44 GHz, where the switch
# cell is no constant conductance and capacitance, so it is swept in frequency.
SWITCH_F_HZ    = steps(0.5e9, 6.0e9, 0.25e9)
FINGER_MAX_UM  = 4.0

NFET_QUANTITIES = ("id_w", "gm_id", "gds_w", "cgg_w", "cgs_w", "cgd_w", "cgb_w", "cdd_w", "cdg_w", "cjd_w",
                   "cjs_w")
NFET_PARAMETERS = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cgb", "cdd", "cdg", "cgso", "cgdo", "cgbo", "capbd",
                   "capbs")

# diffusion beside each gate, as the kit's xschem symbols draw it
DIFFUSION_UM = 0.29
LOG_QUANTITIES  = ("id_w", "gds_w")


# ------------------------------------------------------------------------------
# Corners and model cards
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def read_corners(path=LIMITS):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise TableError(f"{path}: no [[corner]] entries")
    corners = []
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise TableError(f"{path}: a corner has no usable name")
        if entry.get("process") not in PROCESSES:
            raise TableError(f"{path}: corner {name}: process must be one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            if not isinstance(entry.get(key), (int, float)) or isinstance(entry.get(key), bool):
                raise TableError(f"{path}: corner {name}: {key} must be a number")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if res not in ("typ", "low", "high") or cap not in ("typ", "low", "high"):
            raise TableError(f"{path}: corner {name}: res and cap are typ, low or high")
        if (res == "typ") != (cap == "typ"):
            raise TableError(f"{path}: corner {name}: the kit moves res and cap together")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), res, cap))
    if len({corner.name for corner in corners}) != len(corners):
        raise TableError(f"{path}: two corners share a name")
    return corners


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set; it names the folder that holds sky130A")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise TableError(f"{path} is missing")
    return path


def model_lines(corner):
    library = kit_library()
    match = re.search(rf"^\.lib {corner.process}[ \t]*\n(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise TableError(f"{library} has no section {corner.process}")
    lines = []
    for line in match[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            lines.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise TableError(f"{library}, section {corner.process}: unexpected card '{line.strip()}'")

    # The kit pairs its passive corners with typical transistors only, so the
    # section's nominal res and cap files are swapped for the corner's.
    if corner.res != "typ":
        swaps = (("parameters_res_nom", f"parameters_res_{corner.res}"),
                 ("parameters_cap_nom", f"parameters_cap_{corner.cap}"),
                 ("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}"))
        for old, new in swaps:
            if not any(old in line for line in lines):
                raise TableError(f"section {corner.process} names no {old} to swap for corner {corner.name}")
            lines = [line.replace(old, new) for line in lines]
    for line in lines:
        if line.startswith(".include") and not Path(line.split(None, 1)[1]).is_file():
            raise TableError(f"corner {corner.name}: {line.split(None, 1)[1]} is missing")
    return lines


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def diffusion(width, fingers):
    """Source and drain geometry as the kit's xschem symbols write it."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={drains * finger * DIFFUSION_UM:.6g} as={sources * finger * DIFFUSION_UM:.6g} "
            f"pd={2 * drains * (finger + DIFFUSION_UM):.6g} ps={2 * sources * (finger + DIFFUSION_UM):.6g} "
            f"nrd={DIFFUSION_UM / width:.6g} nrs={DIFFUSION_UM / width:.6g}")


def device(name, nets, model, length, width):
    fingers = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
    return (f"{name} {nets} {model} L={length:g} W={width:g} nf={fingers} "
            f"{diffusion(width, fingers)} sa=0 sb=0 sd=0")


def probe(index, parameter, kind="nfet"):
    if kind == "pfet":
        return f"@m.xp{index}.m{PFET}[{parameter}]"
    return f"@m.xn{index}.m{NFET}[{parameter}]"


def nfet_deck(corner):
    lines = [f"* nfet_01v8 tables, corner {corner.name}", *model_lines(corner),
             f".temp {corner.temp:g}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index, length in enumerate(NFET_L_UM):
        lines.append(f"xn{index} d g 0 b {NFET} L={length:g} W={NFET_W_UM:g} nf={NFET_FINGERS} "
                     f"{diffusion(NFET_W_UM, NFET_FINGERS)} sa=0 sb=0 sd=0")
    lines.append(".save v(g) v(d) v(b)")
    for index in range(len(NFET_L_UM)):
        lines.append(".save " + " ".join(probe(index, parameter) for parameter in NFET_PARAMETERS))

    lines += [".control", "set filetype=binary"]
    for row, vsb in enumerate(NFET_VSB):
        lines.append(f"alter vb dc = {-vsb:g}")
        for part, (start, stop, step) in enumerate(NFET_VDS_PARTS):
            lines.append(f"dc vg {NFET_VGS[0]:g} {NFET_VGS[-1]:g} {NFET_VGS[1] - NFET_VGS[0]:g} "
                         f"vd {start:g} {stop:g} {step:g}")
            lines.append(f"write nfet_{row}_{part}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfet_deck(corner):
    lines = [f"* pfet_01v8 tables, corner {corner.name}", *model_lines(corner),
             f".temp {corner.temp:g}",
             "vg g 0 0", "vd d 0 0"]
    for index, length in enumerate(PFET_L_UM):
        lines.append(f"xp{index} d g 0 0 {PFET} L={length:g} W={PFET_W_UM:g} nf=1 "
                     f"{diffusion(PFET_W_UM, 1)} sa=0 sb=0 sd=0")
    lines.append(".save v(g) v(d)")
    for index in range(len(PFET_L_UM)):
        lines.append(".save " + " ".join(probe(index, parameter, "pfet") for parameter in NFET_PARAMETERS))

    # source and body at ground, gate and drain swept below it
    lines += [".control", "set filetype=binary"]
    for part, (start, stop, step) in enumerate(PFET_VSD_PARTS):
        lines.append(f"dc vg {-PFET_VSG[0]:g} {-PFET_VSG[-1]:g} {-(PFET_VSG[1] - PFET_VSG[0]):g} "
                     f"vd {-start:g} {-stop:g} {-step:g}")
        lines.append(f"write pfet_{part}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# BSIM4 takes a device's source to be the lower of its two channel terminals
# (the higher for a pfet), and with the kit's 40/60 charge partition (xpart =
# 0) its capacitances are not symmetric at VDS = 0. With both plates at one
# rail, which terminal is the source was left to round-off, and the off-state
# C of one cell moved by 16% with the other cells in the deck. The plates sit
# 1 and 2 mV inside the rail, so that every device sees its drawn drain as
# the drain.
PLATE_OFFSET_V = 0.001


def switch_cell(index, width, on, vdd):
    """One bank switch with its pull-downs and pull-ups, plates driven in antiphase."""
    tag = f"{index}{'n' if on else 'f'}"
    if on:
        plate_a, plate_b = 2 * PLATE_OFFSET_V, PLATE_OFFSET_V
    else:
        plate_a, plate_b = vdd - PLATE_OFFSET_V, vdd - 2 * PLATE_OFFSET_V
    a, b, gate = f"a{tag}", f"b{tag}", f"g{tag}"
    return [
        device(f"xs{tag}", f"{a} {gate} {b} 0", NFET, SWITCH_L_UM, width),
        device(f"xda{tag}", f"{a} {gate} 0 0", NFET, SWITCH_L_UM, width * PULLDOWN_RATIO),
        device(f"xdb{tag}", f"{b} {gate} 0 0", NFET, SWITCH_L_UM, width * PULLDOWN_RATIO),
        device(f"xua{tag}", f"{a} {gate} vdd vdd", PFET, PULLUP_L_UM, width * PULLUP_RATIO),
        device(f"xub{tag}", f"{b} {gate} vdd vdd", PFET, PULLUP_L_UM, width * PULLUP_RATIO),
        f"vg{tag} {gate} 0 {vdd if on else 0:g}",
        f"va{tag} {a} 0 dc {plate_a:.6g} ac 0.5",
        f"vb{tag} {b} 0 dc {plate_b:.6g} ac 0.5 180",
    ]


def varactor_count():
    return len(VARACTOR_W_UM) * len(VARACTOR_L_UM)


def passive_deck(corner):
    lines = [f"* tank-element tables, corner {corner.name}", *model_lines(corner),
             f".temp {corner.temp:g}", f"vdd vdd 0 {corner.vdd:g}",
             "* varactors: gate through an ammeter from one bias, well and substrate grounded",
             "vvar gbus 0 dc 0 ac 1"]
    index = 0
    for width in VARACTOR_W_UM:
        for length in VARACTOR_L_UM:
            lines += [f"vv{index} gbus gv{index} 0",
                      f"xv{index} gv{index} 0 0 {VARACTOR} w={width:g} l={length:g}"]
            index += 1
    lines += ["* MIM plates", "vmim mbus 0 dc 0 ac 1"]
    for index, (width, length) in enumerate(MIM_SIZES_UM):
        lines += [f"vm{index} mbus cm{index} 0", f"xm{index} cm{index} 0 {MIM} w={width:g} l={length:g}"]
    lines.append("* bank switches, on and off")
    for index, width in enumerate(SWITCH_W_UM):
        lines += switch_cell(index, width, True, corner.vdd)
        lines += switch_cell(index, width, False, corner.vdd)

    fixed = [f"i(vm{index})" for index in range(len(MIM_SIZES_UM))]
    fixed += [f"i(va{index}{state})" for index in range(len(SWITCH_W_UM)) for state in "nf"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "wrdata fixed.txt " + " ".join(fixed),
              f"ac lin {len(SWITCH_F_HZ)} {SWITCH_F_HZ[0]:g} {SWITCH_F_HZ[-1]:g}",
              "wrdata switch.txt " + " ".join(fixed[len(MIM_SIZES_UM):]),
              "set appendwrite"]
    currents = " ".join(f"i(vv{index})" for index in range(varactor_count()))
    for voltage in VARACTOR_V:
        lines += [f"alter vvar dc = {voltage:g}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"wrdata varactor.txt {currents}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_ngspice(folder, deck, name="deck"):
    """One ngspice run in its own folder; returns the log, raises on failure."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.spice").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|.*\berror:)", line, re.I)]
    if result.returncode != 0 or errors:
        tail = "\n".join(log.splitlines()[-12:])
        raise TableError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")
    return log


def read_raw(path):
    """Vectors of an ngspice binary raw file, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
        start = data.index(b"Binary:\n")
        header = data[:start].decode().splitlines()
        fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = header.index("Variables:") + 1
        names = [header[first + k].split("\t")[2] for k in range(count)]
        width = 2 if "complex" in fields["Flags"] else 1
        values = np.frombuffer(data[start + 8:], dtype="<f8")
        if values.size != points * count * width:
            raise ValueError(f"{values.size} numbers for {points} points of {count} vectors")
    except (OSError, ValueError, KeyError, IndexError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: unreadable raw file ({error})") from None
    values = values.reshape(points, count, width)
    if width == 2:
        values = values[..., 0] + 1j * values[..., 1]
    else:
        values = values[..., 0]
    return dict(zip(names, values.T))


def read_wrdata(path, columns, rows, frequencies=None):
    """Complex columns of a wrdata file written with one scale; header rows skipped."""
    path = Path(path)
    try:
        data = [line.split() for line in path.read_text().splitlines()]
        data = [[float(word) for word in words] for words in data if words and words[0] != "frequency"]
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: unreadable ({error})") from None
    if len(data) != rows or any(len(row) != 1 + 2 * columns for row in data):
        raise TableError(f"{path}: expected {rows} rows of {1 + 2 * columns} numbers")
    values = np.array(data)
    expected = FREQUENCY if frequencies is None else np.asarray(frequencies)
    if not np.allclose(values[:, 0], expected, rtol=1e-9):
        raise TableError(f"{path}: rows are not at the expected frequencies")
    return values[:, 1::2] + 1j * values[:, 2::2]


def nfet_arrays(folder):
    shape = (len(NFET_L_UM), len(NFET_VSB), len(NFET_VDS), len(NFET_VGS))
    raw = {parameter: np.empty(shape) for parameter in NFET_PARAMETERS}
    for row, vsb in enumerate(NFET_VSB):
        offset = 0
        for part, (start, stop, step) in enumerate(NFET_VDS_PARTS):
            vds = steps(start, stop, step)
            vectors = read_raw(Path(folder) / f"nfet_{row}_{part}.raw")
            size = (len(vds), len(NFET_VGS))
            try:
                grid_vgs = vectors["v(g)"].reshape(size)
                grid_vds = vectors["v(d)"].reshape(size)
                bulk = vectors["v(b)"]
            except (KeyError, ValueError):
                raise TableError(f"{folder}: nfet_{row}_{part}.raw does not hold the expected sweep") from None
            if (np.abs(grid_vgs - NFET_VGS[None, :]).max() > 1e-6 or np.abs(grid_vds - vds[:, None]).max() > 1e-6
                    or np.abs(bulk + vsb).max() > 1e-6):
                raise TableError(f"{folder}: nfet_{row}_{part}.raw is not on the table's grid")
            for index in range(len(NFET_L_UM)):
                for parameter in NFET_PARAMETERS:
                    name = probe(index, parameter)
                    vector = vectors.get(name, vectors.get(f"i({name})"))
                    if vector is None:
                        raise TableError(f"{folder}: {name} is missing from nfet_{row}_{part}.raw")
                    raw[parameter][index, row, offset:offset + len(vds)] = vector.reshape(size)
            offset += len(vds)
    return transistor_quantities(raw, NFET_W_UM)


def pfet_arrays(folder):
    shape = (len(PFET_L_UM), len(PFET_VSD), len(PFET_VSG))
    raw = {parameter: np.empty(shape) for parameter in NFET_PARAMETERS}
    offset = 0
    for part, (start, stop, step) in enumerate(PFET_VSD_PARTS):
        vsd = steps(start, stop, step)
        vectors = read_raw(Path(folder) / f"pfet_{part}.raw")
        size = (len(vsd), len(PFET_VSG))
        try:
            grid_vsg = -vectors["v(g)"].reshape(size)
            grid_vsd = -vectors["v(d)"].reshape(size)
        except (KeyError, ValueError):
            raise TableError(f"{folder}: pfet_{part}.raw does not hold the expected sweep") from None
        if np.abs(grid_vsg - PFET_VSG[None, :]).max() > 1e-6 or np.abs(grid_vsd - vsd[:, None]).max() > 1e-6:
            raise TableError(f"{folder}: pfet_{part}.raw is not on the table's grid")
        for index in range(len(PFET_L_UM)):
            for parameter in NFET_PARAMETERS:
                name = probe(index, parameter, "pfet")
                vector = vectors.get(name, vectors.get(f"i({name})"))
                if vector is None:
                    raise TableError(f"{folder}: {name} is missing from pfet_{part}.raw")
                raw[parameter][index, offset:offset + len(vsd)] = vector.reshape(size)
        offset += len(vsd)
    return {f"pfet_{key}": value for key, value in transistor_quantities(raw, PFET_W_UM).items()}


def transistor_quantities(raw, width):
    # ngspice reports BSIM4's cgg, cgs, cgd and cgb as dQg/dVx of the intrinsic
    # gate charge, so cgs, cgd and cgb are negative, and the overlap terms
    # (cgso, cgdo, cgbo) are reported apart. Tables hold positive capacitances
    # with overlaps included. The drain row, cdd = dQd/dVd and cdg = dQd/dVg,
    # is kept too, because the charge partition makes dQd/dVg differ from
    # dQg/dVd in saturation; cdd_w holds cdd and the drain overlap, cdg_w
    # minus cdg and the overlap. For the pfet ngspice gives id, gm and gds as
    # positive magnitudes too, so one conversion serves both.
    # stored in single precision, which keeps a corner near 17 MB
    arrays = {
        "id_w":  raw["id"] / width,
        "gm_id": raw["gm"] / raw["id"],
        "gds_w": raw["gds"] / width,
        "cgg_w": (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / width,
        "cgs_w": (raw["cgso"] - raw["cgs"]) / width,
        "cgd_w": (raw["cgdo"] - raw["cgd"]) / width,
        "cgb_w": (raw["cgbo"] - raw["cgb"]) / width,
        "cdd_w": (raw["cdd"] + raw["cgdo"]) / width,
        "cdg_w": (raw["cgdo"] - raw["cdg"]) / width,
        "cjd_w": raw["capbd"] / width,
        "cjs_w": raw["capbs"] / width,
    }
    return {key: value.astype(np.float32) for key, value in arrays.items()}


def passive_arrays(folder, corner):
    omega = 2 * math.pi * FREQUENCY
    count = varactor_count()
    varactor = read_wrdata(Path(folder) / "varactor.txt", count, len(VARACTOR_V))
    varactor = varactor.T.reshape(len(VARACTOR_W_UM), len(VARACTOR_L_UM), len(VARACTOR_V))
    fixed = read_wrdata(Path(folder) / "fixed.txt", len(MIM_SIZES_UM) + 2 * len(SWITCH_W_UM), 1)[0]

    # MIM: C = area term * w l + perimeter term * 2 (w + l) + fixed term
    plates = np.array([[w * l, 2 * (w + l), 1.0] for w, l in MIM_SIZES_UM])
    mim = np.linalg.solve(plates, fixed[:len(MIM_SIZES_UM)].imag / omega)

    # a source's current is positive into its + node, so the plate current is -i(va)
    switch = -fixed[len(MIM_SIZES_UM):].reshape(len(SWITCH_W_UM), 2)
    sweep = -read_wrdata(Path(folder) / "switch.txt", 2 * len(SWITCH_W_UM), len(SWITCH_F_HZ), SWITCH_F_HZ)
    sweep = sweep.T.reshape(len(SWITCH_W_UM), 2, len(SWITCH_F_HZ))
    sweep_omega = 2 * math.pi * SWITCH_F_HZ
    widths = SWITCH_W_UM[:, None]
    return {
        "varactor_c": varactor.imag / omega,
        "varactor_g": varactor.real,
        "mim_area_f_um2": mim[0],
        "mim_perimeter_f_um": mim[1],
        "mim_fixed_f": mim[2],
        "switch_g_on_w": switch[:, 0].real / SWITCH_W_UM,
        "switch_c_on_w": switch[:, 0].imag / omega / SWITCH_W_UM,
        "switch_g_off_w": switch[:, 1].real / SWITCH_W_UM,
        "switch_c_off_w": switch[:, 1].imag / omega / SWITCH_W_UM,
        "switch_g_on_wf": sweep[:, 0].real / widths,
        "switch_c_on_wf": sweep[:, 0].imag / sweep_omega / widths,
        "switch_g_off_wf": sweep[:, 1].real / widths,
        "switch_c_off_wf": sweep[:, 1].imag / sweep_omega / widths,
    }


def grid_arrays():
    return {
        "nfet_w_um": NFET_W_UM, "nfet_l_um": NFET_L_UM, "nfet_vgs": NFET_VGS,
        "nfet_vds": NFET_VDS, "nfet_vsb": NFET_VSB,
        "pfet_w_um": PFET_W_UM, "pfet_l_um": PFET_L_UM, "pfet_vsg": PFET_VSG, "pfet_vsd": PFET_VSD,
        "varactor_w_um": VARACTOR_W_UM, "varactor_l_um": VARACTOR_L_UM, "varactor_v": VARACTOR_V,
        "mim_sizes_um": np.array(MIM_SIZES_UM),
        "switch_w_um": SWITCH_W_UM, "switch_f_hz": SWITCH_F_HZ,
        "switch_cell": np.array(f"nfet L {SWITCH_L_UM:g} um between the plates; nfet pull-downs "
                                f"{PULLDOWN_RATIO:g} W; pfet pull-ups {PULLUP_RATIO:g} W, L {PULLUP_L_UM:g} um; "
                                f"fingers at most {FINGER_MAX_UM:g} um"),
    }


def write_table(path, corner, arrays):
    header = {
        "format": np.array(FORMAT), "corner": np.array(corner.name), "process": np.array(corner.process),
        "temp": np.array(corner.temp), "vdd": np.array(corner.vdd), "res": np.array(corner.res),
        "cap": np.array(corner.cap), "frequency_hz": np.array(FREQUENCY),
        "model_lines": np.array(model_lines(corner)),
    }
    path = Path(path)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, **header, **grid_arrays(), **arrays)
    partial.replace(path)


def workers_available():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def build(corners, folder=FOLDER, workers=None):
    """Runs every corner's two decks and writes CORNER.npz; returns a line of CPU time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # the stamp says that a whole build finished; a failed build leaves none
    (folder / "build.txt").unlink(missing_ok=True)
    jobs = [(corner, kind) for corner in corners for kind in ("nfet", "pfet", "passive")]
    workers = max(1, min(workers or workers_available(), len(jobs)))

    def job(item):
        corner, kind = item
        deck = {"nfet": nfet_deck, "pfet": pfet_deck, "passive": passive_deck}[kind](corner)
        run_ngspice(folder / "runs" / f"{corner.name}-{kind}", deck, kind)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for item, future in [(item, pool.submit(job, item)) for item in jobs]:
            try:
                future.result()
            except TableError as error:
                failures.setdefault(item[0].name, []).append(str(error))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in corners:
        target = folder / f"{corner.name}.npz"
        if corner.name not in failures:
            try:
                arrays = nfet_arrays(folder / "runs" / f"{corner.name}-nfet")
                arrays.update(pfet_arrays(folder / "runs" / f"{corner.name}-pfet"))
                arrays.update(passive_arrays(folder / "runs" / f"{corner.name}-passive", corner))
                write_table(target, corner, arrays)
                load(target)
            except TableError as error:
                failures.setdefault(corner.name, []).append(str(error))
        if corner.name in failures:
            target.unlink(missing_ok=True)
        for kind in ("nfet", "pfet"):
            for raw in (folder / "runs" / f"{corner.name}-{kind}").glob("*.raw"):
                raw.unlink()
    if failures:
        raise TableError("\n".join(f"corner {name}: {text}" for name, texts in failures.items() for text in texts))
    line = (f"tables: {len(jobs)} ngspice runs on {workers} workers, "
            f"{after.ru_utime - before.ru_utime:.1f} s user + {after.ru_stime - before.ru_stime:.1f} s system")
    (folder / "build.txt").write_text(line + "\n")
    return line


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def interpolate(axes, values, point, names):
    """Multilinear interpolation on a regular grid; a point off the grid fails."""
    if all(isinstance(value, (float, int, np.floating, np.integer)) for value in point):
        return interpolate_scalar(axes, values, point, names)
    point = [np.asarray(value, dtype=float) for value in point]
    point = np.broadcast_arrays(*point)
    lower, fraction = [], []
    for axis, value, name in zip(axes, point, names):
        span = axis[-1] - axis[0]
        if np.any(value < axis[0] - 1e-9 * span) or np.any(value > axis[-1] + 1e-9 * span) or np.any(np.isnan(value)):
            bad = value[(value < axis[0] - 1e-9 * span) | (value > axis[-1] + 1e-9 * span) | np.isnan(value)].flat[0]
            raise TableError(f"{name} = {bad:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
        index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)
        lower.append(index)
        fraction.append(np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
    result = np.zeros(point[0].shape)
    for corner in range(2 ** len(axes)):
        weight = np.ones(point[0].shape)
        index = []
        for dimension in range(len(axes)):
            upper = (corner >> dimension) & 1
            weight = weight * (fraction[dimension] if upper else 1 - fraction[dimension])
            index.append(lower[dimension] + upper)
        result = result + weight * values[tuple(index)]
    return result if result.ndim else float(result)


def scalar_weights(axes, point, names):
    """Lower grid indices of one point and the weights of the cube of grid
    points above them, in the order of values[i:i+2, j:j+2, ...]."""
    lower, weight = [], np.ones(())
    for axis, value, name in zip(axes, point, names):
        value = float(value)
        first, last = float(axis[0]), float(axis[-1])
        span = last - first
        if not (first - 1e-9 * span <= value <= last + 1e-9 * span):
            raise TableError(f"{name} = {value:g} is outside the table ({first:g} to {last:g})")
        index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
        low, high = float(axis[index]), float(axis[index + 1])
        fraction = min(max((value - low) / (high - low), 0.0), 1.0)
        lower.append(index)
        weight = np.multiply.outer(weight, (1 - fraction, fraction))
    return tuple(slice(index, index + 2) for index in lower), weight


def interpolate_scalar(axes, values, point, names):
    """The same for one point, without array overhead; the sizing calls it often."""
    cube, weight = scalar_weights(axes, point, names)
    return float(np.sum(values[cube] * weight))


REQUIRED_KEYS = (
    "format", "corner", "model_lines", "frequency_hz", "nfet_l_um", "nfet_vgs", "nfet_vds", "nfet_vsb",
    *NFET_QUANTITIES, "pfet_l_um", "pfet_vsg", "pfet_vsd", *(f"pfet_{key}" for key in NFET_QUANTITIES),
    "varactor_w_um", "varactor_l_um", "varactor_v", "varactor_c", "varactor_g",
    "mim_area_f_um2", "mim_perimeter_f_um", "mim_fixed_f", "mim_sizes_um",
    "switch_w_um", "switch_g_on_w", "switch_c_on_w", "switch_g_off_w", "switch_c_off_w",
    "switch_f_hz", "switch_g_on_wf", "switch_c_on_wf", "switch_g_off_wf", "switch_c_off_wf",
)


class Table:
    """The tables of one corner."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path, allow_pickle=False) as data:
                missing = [key for key in REQUIRED_KEYS if key not in data.files]
                if missing:
                    raise TableError(f"{self.path}: not a complete table (no {', '.join(missing)})")
                self.data = {key: data[key] for key in data.files}
        except TableError:
            raise
        except Exception as error:
            raise TableError(f"{self.path}: unreadable table ({type(error).__name__}: {error})") from None
        if str(self.data["format"]) != FORMAT:
            raise TableError(f"{self.path}: format is '{self.data['format']}', not '{FORMAT}'")
        self.corner = str(self.data["corner"])
        self._check()

        # Biases are interpolated; a device size must be one of the table's
        # own. Between table sizes the kit's bins and the finger geometry
        # bend the curves too far for linear interpolation (run
        # table_accuracy: up to 28% in ID/W between L 0.18 and 0.25 um).
        d = self.data
        self.nfet_axes = (d["nfet_vsb"], d["nfet_vds"], d["nfet_vgs"])
        self.pfet_axes = (d["pfet_vsd"], d["pfet_vsg"])
        self.nfet_values, self.pfet_values = {}, {}
        for quantity in NFET_QUANTITIES:
            for values, key in ((self.nfet_values, quantity), (self.pfet_values, f"pfet_{quantity}")):
                table = d[key].astype(float)
                values[quantity] = np.log(table) if quantity in LOG_QUANTITIES else table

    def _check(self):
        d = self.data
        nfet_shape = tuple(len(d[axis]) for axis in ("nfet_l_um", "nfet_vsb", "nfet_vds", "nfet_vgs"))
        varactor_shape = tuple(len(d[axis]) for axis in ("varactor_w_um", "varactor_l_um", "varactor_v"))
        pfet_shape = tuple(len(d[axis]) for axis in ("pfet_l_um", "pfet_vsd", "pfet_vsg"))
        shapes = {**{quantity: nfet_shape for quantity in NFET_QUANTITIES},
                  **{f"pfet_{quantity}": pfet_shape for quantity in NFET_QUANTITIES},
                  "varactor_c": varactor_shape, "varactor_g": varactor_shape,
                  **{key: (len(d["switch_w_um"]),) for key in ("switch_g_on_w", "switch_c_on_w",
                                                               "switch_g_off_w", "switch_c_off_w")},
                  **{key: (len(d["switch_w_um"]), len(d["switch_f_hz"]))
                     for key in ("switch_g_on_wf", "switch_c_on_wf", "switch_g_off_wf", "switch_c_off_wf")}}
        for key, shape in shapes.items():
            if d[key].shape != shape:
                raise TableError(f"{self.path}: {key} has shape {d[key].shape}, not {shape}")
        for key in REQUIRED_KEYS:
            if d[key].dtype.kind in "fc" and not np.all(np.isfinite(d[key])):
                raise TableError(f"{self.path}: {key} holds a value that is not finite")
        for axis in ("nfet_l_um", "nfet_vgs", "nfet_vds", "nfet_vsb", "pfet_l_um", "pfet_vsg", "pfet_vsd",
                     "varactor_w_um", "varactor_l_um",
                     "varactor_v", "switch_w_um", "switch_f_hz"):
            if d[axis].ndim != 1 or len(d[axis]) < 2 or np.any(np.diff(d[axis]) <= 0):
                raise TableError(f"{self.path}: axis {axis} is not increasing")
        for key in ("id_w", "gds_w", "pfet_id_w", "pfet_gds_w", "varactor_c", "varactor_g", "mim_area_f_um2", "switch_g_on_w", "switch_c_off_w"):
            if np.any(d[key] <= 0):
                raise TableError(f"{self.path}: {key} holds a value that is not positive")

    def size_index(self, axis, value, name):
        """Index of a device size that the table holds; any other size fails."""
        sizes = self.data[axis]
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise TableError(f"{name} must be one number, not {value!r}") from None
        found = np.flatnonzero(np.abs(sizes - value) <= 1e-6 * sizes)
        if len(found) != 1:
            listed = ", ".join(f"{size:g}" for size in sizes)
            raise TableError(f"{name} = {value:g} um is not a table size (the table holds {listed} um)")
        return int(found[0])

    # transistor
    def nfet(self, quantity, l_um, vgs, vds, vsb):
        if quantity not in NFET_QUANTITIES:
            raise TableError(f"no nfet quantity {quantity}; there are {', '.join(NFET_QUANTITIES)}")
        length = self.size_index("nfet_l_um", l_um, "L")
        names = ("VSB (V)", "VDS (V)", "VGS (V)")
        value = interpolate(self.nfet_axes, self.nfet_values[quantity][length], (vsb, vds, vgs), names)
        return np.exp(value) if quantity in LOG_QUANTITIES else value

    def nfet_many(self, quantities, l_um, vgs, vds, vsb):
        """Several quantities at one bias, the weights found once."""
        length = self.size_index("nfet_l_um", l_um, "L")
        cube, weight = scalar_weights(self.nfet_axes, (vsb, vds, vgs), ("VSB (V)", "VDS (V)", "VGS (V)"))
        found = []
        for quantity in quantities:
            if quantity not in NFET_QUANTITIES:
                raise TableError(f"no nfet quantity {quantity}; there are {', '.join(NFET_QUANTITIES)}")
            value = float(np.sum(self.nfet_values[quantity][length][cube] * weight))
            found.append(math.exp(value) if quantity in LOG_QUANTITIES else value)
        return found

    def pfet(self, quantity, l_um, vsg, vsd):
        """A pfet with its body on its source; currents and gains as magnitudes."""
        if quantity not in NFET_QUANTITIES:
            raise TableError(f"no pfet quantity {quantity}; there are {', '.join(NFET_QUANTITIES)}")
        length = self.size_index("pfet_l_um", l_um, "pfet L")
        names = ("VSD (V)", "VSG (V)")
        value = interpolate(self.pfet_axes, self.pfet_values[quantity][length], (vsd, vsg), names)
        return np.exp(value) if quantity in LOG_QUANTITIES else value

    def vgs(self, id_w, l_um, vds, vsb):
        """Gate-source voltage that gives a drain current per um of width."""
        grid = self.data["nfet_vgs"]
        log_curve = self.vgs_curve(l_um, vds, vsb)
        curve = np.exp(log_curve)
        if np.any(np.diff(log_curve) <= 0):
            raise TableError(f"{self.path}: ID is not monotonic in VGS at L {l_um:g} um, VDS {vds:g} V")
        if not curve[0] <= id_w <= curve[-1]:
            raise TableError(f"ID/W = {id_w:g} A/um is outside the table ({curve[0]:g} to {curve[-1]:g} A/um "
                             f"at L {l_um:g} um, VDS {vds:g} V, VSB {vsb:g} V)")
        return float(np.interp(math.log(id_w), log_curve, grid))

    def vgs_curve(self, l_um, vds, vsb):
        """log(ID/W) over the whole VGS axis, by bilinear weights in VSB and VDS."""
        length = self.size_index("nfet_l_um", l_um, "L")
        values = self.nfet_values["id_w"][length]
        weights = []
        for axis, value, name in ((self.data["nfet_vsb"], vsb, "VSB (V)"), (self.data["nfet_vds"], vds, "VDS (V)")):
            value = float(value)
            span = axis[-1] - axis[0]
            if not (axis[0] - 1e-9 * span <= value <= axis[-1] + 1e-9 * span):
                raise TableError(f"{name} = {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
            index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
            fraction = min(max((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0), 1.0)
            weights.append((index, fraction))
        (i, a), (j, b) = weights
        return ((1 - a) * ((1 - b) * values[i, j] + b * values[i, j + 1])
                + a * ((1 - b) * values[i + 1, j] + b * values[i + 1, j + 1]))

    # tank elements
    def varactor(self, quantity, w_um, l_um, volts):
        if quantity == "q":
            c = self.varactor("c", w_um, l_um, volts)
            return 2 * math.pi * float(self.data["frequency_hz"]) * c / self.varactor("g", w_um, l_um, volts)
        if quantity not in ("c", "g"):
            raise TableError(f"no varactor quantity {quantity}; there are c, g and q")
        width = self.size_index("varactor_w_um", w_um, "varactor W")
        length = self.size_index("varactor_l_um", l_um, "varactor L")
        return interpolate((self.data["varactor_v"],), self.data[f"varactor_{quantity}"][width, length],
                           (volts,), ("gate-to-well voltage (V)",))

    def mim(self, w_um, l_um):
        sizes = self.data["mim_sizes_um"]
        for value, name in ((w_um, "MIM width"), (l_um, "MIM length")):
            if not sizes.min() <= value <= sizes.max():
                raise TableError(f"{name} = {value:g} um is outside the fitted plates "
                                 f"({sizes.min():g} to {sizes.max():g} um)")
        d = self.data
        return float(d["mim_area_f_um2"] * w_um * l_um + d["mim_perimeter_f_um"] * 2 * (w_um + l_um)
                     + d["mim_fixed_f"])

    def switch(self, quantity, w_um, frequency=None):
        """At the tables' frequency, or interpolated in frequency on the sweep."""
        key = f"switch_{quantity}_w"
        if key not in self.data:
            raise TableError(f"no switch quantity {quantity}; there are g_on, c_on, g_off and c_off")
        width = self.size_index("switch_w_um", w_um, "switch W")
        scale = float(self.data["switch_w_um"][width])
        if frequency is None:
            return float(self.data[key][width] * scale)
        return interpolate((self.data["switch_f_hz"],), self.data[f"{key}f"][width] * scale, (frequency,),
                           ("switch frequency (Hz)",))


# ------------------------------------------------------------------------------
# Lookup by corner
# ------------------------------------------------------------------------------

SETTLE_STEPS = 30

_loaded = {}


def load(path):
    path = Path(path)
    try:
        stamp = path.stat().st_mtime_ns
    except OSError:
        raise TableError(f"{path} is missing; run 'gradetank tables'") from None
    if _loaded.get(path, (None,))[0] != stamp:
        _loaded[path] = (stamp, Table(path))
    return _loaded[path][1]


def table(corner, folder=FOLDER):
    return load(Path(folder) / f"{corner}.npz")


def id_w(l_um, vgs, vds, vsb, corner, folder=FOLDER):
    return table(corner, folder).nfet("id_w", l_um, vgs, vds, vsb)


def gm_id(l_um, vgs, vds, vsb, corner, folder=FOLDER):
    return table(corner, folder).nfet("gm_id", l_um, vgs, vds, vsb)


def gds_w(l_um, vgs, vds, vsb, corner, folder=FOLDER):
    return table(corner, folder).nfet("gds_w", l_um, vgs, vds, vsb)


def vgs_for(id_per_um, l_um, vds, vsb, corner, folder=FOLDER):
    return table(corner, folder).vgs(id_per_um, l_um, vds, vsb)


def cross_pair_vgs(table, current_per_um, l_um):
    """VGS of a cross-pair device with gate and drain at VDD, so VDS = VGS."""
    vgs = 0.7
    for _ in range(SETTLE_STEPS):
        following = table.vgs(current_per_um, l_um, vgs, 0.0)
        if abs(following - vgs) < 1e-7:
            return following
        vgs = following
    raise TableError(f"{table.path}: cross-pair VGS did not settle in {SETTLE_STEPS} steps")


def least(values):
    """The (key, value) with the smallest value; the first key wins a tie."""
    if not values:
        raise TableError("nothing to pick from")
    key = min(values, key=lambda name: values[name])
    return key, values[key]
