# ==============================================================================
# cross_pair.py  operating point of the hand-sized pairs
# ==============================================================================

import argparse
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# ------------------------------------------------------------------------------
# Assumed tank at 85 C, differential (doc/design.rst, section "Cross pair")
# ------------------------------------------------------------------------------

F0_HZ        = 2.44e9
L_TANK_H     = 6.0e-9
Q_SPIRAL     = 7.0       # metal loss with a substrate allowance
G_VARACTOR_S = 0.25e-3
G_BANK_S     = 0.15e-3
RATIO_TARGET = 2.2
VDD          = 1.0

LIBRARY = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
DEVICE  = "sky130_fd_pr__nfet_01v8"

# The kit's ngspice initialisation (libs.tech/combined/spinit). Without
# ngbehavior=hsa ngspice bins a multi-finger device by its total width, not
# by the finger's, and a W=200 nf=40 device takes the model of a wide one.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def library_path():
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set; it names the folder that holds sky130A")
    return LIBRARY.format(pdk=os.environ["PDK_ROOT"])


def tank_conductance():
    omega = 2 * math.pi * F0_HZ
    return 1 / (Q_SPIRAL * omega * L_TANK_H) + G_VARACTOR_S + G_BANK_S


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# One circuit finds the tail voltage with the device fed by its share of the
# tail current; a second copy held at that voltage gives the capacitances from
# the AC terminal currents, so the overlap terms are included (the BSIM4
# operating-point values cgs and cgd leave them out).
def deck(corner, design):
    cross = design["cross_pair"]
    aux = design["aux_pair"]
    width = cross["finger_um"] * cross["fingers"]
    aux_width = aux["finger_um"] * aux["fingers"]
    current = design["bias"]["tail_ma"] * 1e-3 / 2
    library = library_path()
    lines = [
        f"* cross pair operating point, {corner['name']}",
        f".lib {library} {corner['process']}",
        f".option temp={corner['temp']}",
        f"vdd vdd 0 {VDD}",
        "* full and halved width, each fed by its share of the tail current",
    ]
    for name, w, fingers in (("full", width, cross["fingers"]),
                             ("less", width * 0.8, cross["fingers"] * 4 // 5),
                             ("half", width / 2, cross["fingers"] // 2)):
        lines += [
            f"x{name} vdd vdd s{name} s{name} {DEVICE} L={cross['l_um']} W={w:g} nf={fingers}",
            f"i{name} s{name} 0 {current:g}",
            f"xac{name} d{name} g{name} a{name} a{name} {DEVICE} L={cross['l_um']} W={w:g} nf={fingers}",
            f"vd{name} d{name} 0 {VDD}",
            f"vg{name} g{name} 0 {VDD} ac 1",
            f"vs{name} a{name} 0 0",
        ]
    lines += [
        "* auxiliary device: gate and drain-source at VDD, body at VB",
        f"xaux dx gx dx bx {DEVICE} L={aux['l_um']} W={aux_width:g} nf={aux['fingers']}",
        f"vdx dx 0 {VDD}",
        f"vgx gx 0 {VDD} ac 1",
        f"vbx bx 0 {design['bias']['vb_v']}",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for name in ("full", "less", "half"):
        probe = f"@m.x{name}.m{DEVICE}"
        lines += [
            f"let gm_{name} = {probe}[gm]",
            f"let gds_{name} = {probe}[gds]",
            f"let id_{name} = {probe}[id]",
            f"let vs_{name} = v(s{name})",
            f"echo op {name} gm=$&gm_{name} gds=$&gds_{name} id=$&id_{name} vs=$&vs_{name}",
            f"alter vs{name} dc = vs_{name}",
        ]
    lines += [f"ac lin 1 {F0_HZ:g} {F0_HZ:g}", "let w = 2*pi*frequency"]
    for name in ("full", "less", "half"):
        lines += [
            f"let cgd_{name} = imag(i(vd{name}))/w",
            f"let cgs_{name} = imag(i(vs{name}))/w",
            f"echo ac {name} cgs=$&cgs_{name} cgd=$&cgd_{name}",
        ]
    lines += [
        "let c3 = imag(i(vdx))/w",
        "let cb3 = imag(i(vbx))/w",
        "echo ac aux c3=$&c3 cb3=$&cb3",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, design, folder):
    folder = folder / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "op.spice").write_text(deck(corner, design))
    result = subprocess.run(["ngspice", "-b", "op.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "op.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) > 2 and words[0] in ("op", "ac"):
            for pair in words[2:]:
                key, value = pair.split("=")
                values[f"{words[1]}.{key}"] = float(value)
    needed = {"full.gm", "full.gds", "full.id", "full.vs", "full.cgs", "full.cgd",
              "less.gm", "less.gds", "half.gm", "half.gds", "aux.c3", "aux.cb3"}
    if result.returncode != 0 or not needed <= values.keys():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise RuntimeError(f"ngspice failed at {corner['name']}:\n{tail}")
    return values


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(corners, results, design):
    omega = 2 * math.pi * F0_HZ
    tank = tank_conductance()
    lines = [
        "# Run cross_pair_op",
        "",
        "Made by `make cross-pair-calc` (doc/calc/cross_pair.py) from",
        "doc/calc/hand_design.toml, one ngspice run a corner. The tank is the",
        f"assumed one of doc/design.rst, G_tank = {tank * 1e3:.3f} mS differential.",
        "",
        "| corner | VGS V | gm mS | gds mS | gm/ID 1/V | G_neg mS | ratio | ratio, 0.8 W | ratio, half W | Cgs1 fF | Cgd1 fF | C3 fF | Cgb3 fF | G_N mS |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        v = results[corner["name"]]
        g_neg = (v["full.gm"] - v["full.gds"]) / 2
        g_less = (v["less.gm"] - v["less.gds"]) / 2
        g_half = (v["half.gm"] - v["half.gds"]) / 2
        g_n = omega ** 2 * v["full.cgs"] * (v["aux.c3"] + v["full.cgd"]) / v["full.gm"]
        lines.append(
            f"| {corner['name']} | {VDD - v['full.vs']:.3f} | {v['full.gm'] * 1e3:.2f} | "
            f"{v['full.gds'] * 1e3:.3f} | {v['full.gm'] / v['full.id']:.1f} | "
            f"{g_neg * 1e3:.2f} | {g_neg / tank:.2f} | {g_less / tank:.2f} | {g_half / tank:.2f} | "
            f"{v['full.cgs'] * 1e15:.1f} | {v['full.cgd'] * 1e15:.1f} | "
            f"{v['aux.c3'] * 1e15:.1f} | {v['aux.cb3'] * 1e15:.1f} | {g_n * 1e3:.3f} |")
    worst = min(corners, key=lambda c: results[c["name"]]["full.gm"] - results[c["name"]]["full.gds"])
    lines += ["", f"Worst start-up corner: {worst['name']}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="operating point of the hand-sized pairs")
    parser.add_argument("--design", default="doc/calc/hand_design.toml")
    parser.add_argument("--limits", default="signoff/vco2g44.limits.toml")
    parser.add_argument("--build", default="build/calc/cross_pair")
    parser.add_argument("--out", default="runs/cross_pair_op.md")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    design = tomllib.loads(Path(args.design).read_text())
    corners = tomllib.loads(Path(args.limits).read_text())["corner"]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        runs = {c["name"]: pool.submit(simulate, c, design, Path(args.build)) for c in corners}
        results = {name: run.result() for name, run in runs.items()}
    text = report(corners, results, design)
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
