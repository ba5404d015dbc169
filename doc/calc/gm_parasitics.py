# ==============================================================================
# gm_parasitics.py  where the drawn gm cell adds capacitance and loss
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gradetank import bench_run, parasitics, plan as plan_module, tables

CELL      = "vco2g44_gm"
PORTS     = "OUTP OUTN TAIL VB VDD VSS"
TANK      = ("OUTP", "OUTN")
NETS      = set(PORTS.split())
FREQUENCY = 2.44e9
WORKERS   = 2
LAYOUT    = ("vco2g44_gm.tcl", "devices.tcl", "design.tcl")


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

# The op bench holds xgm2 at the operating point with its tank nodes driven
# in antiphase and its TAIL held by a source. These lines read that cell's
# admittance at one frequency, differential and then with both nodes in phase.
ADMITTANCE = f"""
* gm cell admittance at {FREQUENCY:g} Hz, differential and common mode
alter vtune dc = 0
ac lin 1001 1e9 6e9
let ydiff = (i(vgn) - i(vgp)) / 2
let cdiff = imag(ydiff) / (2 * pi * frequency) * 1e15
let gdiff = -real(ydiff) * 1e3
meas ac cdiffat find cdiff at={FREQUENCY:g}
meas ac gdiffat find gdiff at={FREQUENCY:g}
echo gm_cdiff_ff = $&cdiffat
echo gm_gneg_ms = $&gdiffat
alter @vgn[acphase] = 0
ac lin 1001 1e9 6e9
let ycm = -(i(vgn) + i(vgp))
let ccm = imag(ycm) / (2 * pi * frequency) * 1e15
meas ac ccmat find ccm at={FREQUENCY:g}
echo gm_ccm_ff = $&ccmat
"""

FIGURES = ("end_code", "f0_end0_ghz", "f0_end1_ghz", "gneg_ratio_end0", "gneg_ratio_end1",
           "gm_cdiff_ff", "gm_gneg_ms", "gm_ccm_ff")


def study_deck(bench, folder):
    """The op bench's readings at the Vtune ends of its bank sources' code,
    and the gm cell's admittance in place of the band-edge search, which the
    study does not read and which starts at the deck's first 'option klu'."""
    lines = Path(bench).read_text().splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise StudyError(f"{bench} has no .endc")
    searches = [k for k, line in enumerate(lines) if line.strip().lower() == "option klu"]
    if not searches or searches[0] > ends[-1]:
        raise StudyError(f"{bench} has no band-edge search in its control block")
    lines[searches[0]:ends[-1]] = ADMITTANCE.strip().splitlines()
    path = Path(folder) / "tb_op_study.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(deck, corner, spiral, folder, cell=None):
    figures = bench_run.run(deck, corner, [spiral], folder, cells={CELL: cell} if cell else None)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StudyError(f"{folder}: the bench printed no {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Extracted netlist and its variants
# ------------------------------------------------------------------------------

def net(node):
    name = node.split("__")[0]
    if name not in NETS:
        raise StudyError(f"node {node} is on no port of {CELL}")
    return name


def parse(path):
    lines = Path(path).read_text().splitlines()
    kinds = Counter(line[0] for line in lines if line[:1] in "XRC")
    if not kinds["X"] or not kinds["C"] or not kinds["R"]:
        raise StudyError(f"{path} holds {dict(kinds)}; an rc extraction of {CELL} has devices, C and R")
    return lines


def device_kind(words):
    terminals = [net(node) for node in words[1:5]]
    if terminals[3] not in ("TAIL", "VB"):
        raise StudyError(f"device {words[0]} has its body on {terminals[3]}")
    pair = "cross" if terminals[3] == "TAIL" else "aux"
    dummy = terminals[0] == terminals[1] == terminals[2] and terminals[0] in TANK
    return pair, dummy


def pair_class(a, b):
    tank = [name for name in (a, b) if name in TANK]
    other = ({a, b} - set(TANK)) or {""}
    if len(tank) == 2:
        return "across"
    if not tank:
        return "rest"
    return {"TAIL": "tail", "VB": "vb"}.get(other.pop(), "supply")


def variant(lines, direct, capacitors, dummies):
    """direct: (pair, terminal) tied straight to its port; capacitors: the
    classes of net pairs kept; dummies: tank dummies kept."""
    out = []
    for line in lines:
        words = line.split()
        if line.startswith("X"):
            pair, dummy = device_kind(words)
            if dummy and not dummies:
                continue
            for index, terminal in enumerate(("drain", "gate", "source", "body"), start=1):
                if (pair, terminal) in direct or ("any", "any") in direct:
                    words[index] = net(words[index])
            line = " ".join(words)
        elif line.startswith("C") and pair_class(net(words[1]), net(words[2])) not in capacitors:
            continue
        out.append(line)
    return "\n".join(out) + "\n"


# One step a row, each adding one source to the one before; the last step is
# the extracted netlist itself.
ALL        = {("any", "any")}
TERMINALS  = {(pair, terminal) for pair in ("cross", "aux") for terminal in ("drain", "gate", "source", "body")}
CHAIN = [
    ("devices as extracted, against the schematic",  ALL, set(), False),
    ("auxiliary end dummies on the tank",            ALL, set(), True),
    ("cross-pair gate resistance",                   TERMINALS - {("cross", "gate")}, set(), True),
    ("auxiliary gate resistance",                    TERMINALS - {("cross", "gate"), ("aux", "gate")}, set(), True),
    ("drain, source and body resistance",            set(), set(), True),
    ("wiring OUTP to OUTN",                          set(), {"across"}, True),
    ("wiring tank to TAIL",                          set(), {"across", "tail"}, True),
    ("wiring tank to VB",                            set(), {"across", "tail", "vb"}, True),
    ("wiring tank to VDD and VSS",                   set(), {"across", "tail", "vb", "supply"}, True),
    ("wells and other nets, off the tank",           set(), {"across", "tail", "vb", "supply", "rest"}, True),
]


def wiring_by_pair(lines):
    total = Counter()
    for line in lines:
        if line.startswith("C"):
            words = line.split()
            total[tuple(sorted((net(words[1]), net(words[2]))))] += float(words[3]) * 1e15
    return total


# ------------------------------------------------------------------------------
# Wire classes in Magic's capacitance rules
# ------------------------------------------------------------------------------

def rule_class(words):
    kind, first = words[0], words[1]
    second = words[3] if kind in ("defaultoverlap", "defaultsideoverlap") else None
    layers = {first, second} - {None}
    if first in ("dnwell", "pwell", "nwell"):
        return "well and deep n-well junctions"
    if any("m4" in name or "m5" in name for name in layers):
        return None
    if "allm3" in layers:
        return "metal 3 straps"
    if any("poly" in name for name in layers):
        return "poly beside and under local interconnect and metal"
    if kind == "defaultsidewall":
        return {"allli": "local interconnect side by side", "allm1": "metal 1 side by side",
                "allm2": "metal 2 buses side by side"}[first]
    if second == "nwell,pwell" or kind in ("defaultareacap", "defaultperimeter"):
        return "wires over the p-well and substrate"
    if second in ("allactivenonfet", "allactive"):
        return "wires over diffusion and taps"
    if layers == {"allm2", "allm1"}:
        return "metal 1 under metal 2"
    if layers in ({"allm1", "allli"}, {"allm2", "allli"}):
        return "local interconnect under metal 1 and 2"
    raise StudyError(f"no wire class for the rule '{' '.join(words)}'")


def rule_lines(tech):
    """Line numbers of the nominal capacitance rules, by wire class."""
    start = next((k for k, line in enumerate(tech) if "# Nominal capacitances" in line), None)
    if start is None:
        raise StudyError("the kit's Magic technology file has no nominal capacitance block")
    classes = {}
    for k in range(start + 1, len(tech)):
        words = tech[k].split()
        if words and words[0] == "variants":
            break
        if words and words[0].startswith("default"):
            name = rule_class(words)
            if name:
                classes.setdefault(name, []).append(k)
    if len(classes) < 8:
        raise StudyError(f"found only {sorted(classes)} in the nominal capacitance block")
    return classes


MAGIC_SCRIPT = """tech load {tech}
scalegrid 1 2
drc off
crashbackups stop
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}.spice
quit -noprompt
"""

UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3}


def magic_wiring(gds, tech_lines, folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sky130A.tech").write_text("\n".join(tech_lines) + "\n")
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(tech=folder / "sky130A.tech",
                                                            gds=Path(gds).resolve(), cell=CELL))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", "/dev/null", "extract.tcl"],
                            cwd=folder, capture_output=True, text=True)
    netlist = folder / f"{CELL}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise StudyError(f"Magic failed in {folder}:\n{result.stdout[-800:]}{result.stderr[-800:]}")
    total = Counter()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if line.startswith("C"):
            value = words[3]
            total[tuple(sorted(words[1:3]))] += float(value[:-1]) * UNITS[value[-1]]
    return total


def tank_figures(pairs):
    """Capacitance across the tank, per tank node to everything else, and
    the differential capacitance that both give."""
    across = pairs[("OUTN", "OUTP")]
    node = sum(value for (a, b), value in pairs.items()
               if (a in TANK) != (b in TANK)) / 2
    return across, node, across + node / 2


def leave_one_out(gds, folder):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    tech = kit.read_text().splitlines()
    classes = rule_lines(tech)
    full = magic_wiring(gds, tech, folder / "all")
    rows = {}
    for name, numbers in classes.items():
        reduced = [("# " + line if k in numbers else line) for k, line in enumerate(tech)]
        slug = re.sub(r"\W+", "_", name)
        without = magic_wiring(gds, reduced, folder / slug)
        rows[name] = [x - y for x, y in zip(tank_figures(full), tank_figures(without))]
    return full, rows


# ------------------------------------------------------------------------------
# Layouts of given revisions
# ------------------------------------------------------------------------------

def draw_revision(revision, design, schematic, plan, folder):
    """Draws the cell from the layout scripts of a revision, or of the work
    tree for None, and extracts it. Returns the GDS and the netlist."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    scripts = folder / "layout"
    scripts.mkdir(exist_ok=True)
    for name in LAYOUT:
        if revision is None:
            text = Path("layout", name).read_text()
        else:
            shown = subprocess.run(["git", "show", f"{revision}:layout/{name}"], capture_output=True, text=True)
            if shown.returncode != 0:
                raise StudyError(f"git has no layout/{name} at {revision}: {shown.stderr.strip()}")
            text = shown.stdout
        (scripts / name).write_text(text)
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, DESIGN=str(Path(design).resolve()), BUILD=str(folder))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(scripts / LAYOUT[0])],
                            cwd=folder, env=environment, capture_output=True, text=True)
    gds = folder / "gds" / f"{CELL}.gds"
    if result.returncode != 0 or not gds.is_file():
        raise StudyError(f"the layout of {revision or 'the work tree'} was not drawn:\n{result.stderr[-800:]}")
    try:
        return gds, parasitics.extract(plan, folder, gds, schematic)
    except parasitics.ParasiticsError as error:
        raise StudyError(str(error)) from None


def revision_name(revision=None):
    arguments = ["git", "describe", "--always", "--dirty"] if revision is None else \
        ["git", "rev-parse", "--short", revision]
    return subprocess.run(arguments, capture_output=True, text=True, check=True).stdout.strip()


def subject(revision):
    return subprocess.run(["git", "log", "-1", "--format=%s", revision],
                          capture_output=True, text=True, check=True).stdout.strip()


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def op_row(name, figures):
    return (f"| {name} | {figures['f0_end0_ghz']:.4f} | {figures['f0_end1_ghz']:.4f} | "
            f"{figures['gneg_ratio_end0']:.3f} | {figures['gneg_ratio_end1']:.3f} | "
            f"{figures['gm_cdiff_ff']:.1f} | {figures['gm_ccm_ff']:.1f} | {figures['gm_gneg_ms']:.3f} |")


def breakdown(schematic, chain):
    """Added differential C, CM C per node and share of G_neg lost, a row a step."""
    rows, before = [], schematic
    reference = schematic["gm_gneg_ms"]
    for name, figures in chain + [("total", chain[-1][1])]:
        base = schematic if name == "total" else before
        rows.append((name, figures["gm_cdiff_ff"] - base["gm_cdiff_ff"], figures["gm_ccm_ff"] - base["gm_ccm_ff"],
                     100 * (base["gm_gneg_ms"] - figures["gm_gneg_ms"]) / reference))
        before = figures
    return rows


def report(tree, schematic, cells, steps):
    """cells: (title, chain, wiring by pair, leave-one-out rows, all-rules run) for the
    first revision and the work tree."""
    first, last = cells
    code = schematic["end_code"]
    lines = [
        "# Run gm_parasitics", "",
        f"Made by `make gm-parasitics` (doc/calc/gm_parasitics.py) at revision {tree}, from the op",
        f"bench at tt, code {code:g}. The gm cell was drawn from the layout scripts of each revision and of",
        "the work tree, extracted by `signoff extract` with parasitics \"rc\" and included ahead of",
        "the deck's own cells, since ngspice keeps the first definition of a subcircuit. The gm",
        f"cell's admittance is read from xgm2 at {FREQUENCY / 1e9:g} GHz with its TAIL held. The",
        "differential C is the imaginary part of the differential admittance over omega, and the",
        "common-mode C per node that of one node with both nodes driven in phase.", "",
        "## Op bench", "",
        "The figures of the schematic cell and of the extracted cells are listed in the following table.", "",
        "| cell | f0 Vtune 0 GHz | f0 Vtune 1 GHz | ratio Vtune 0 | ratio Vtune 1 | differential C fF "
        "| CM C per node fF | G_neg mS |",
        "|---|---|---|---|---|---|---|---|",
        op_row("schematic", schematic),
        op_row(f"extracted, {first[0]}", first[1][-1][1]),
        op_row(f"extracted, {last[0]}", last[1][-1][1]),
        "", "## Breakdown", "",
        "Each row adds one source to the netlist of the row above, from the schematic cell to the",
        "extracted one, so the rows add up to the total. Resistance is taken out by tying the device",
        "terminals straight to their ports. A negative share of G_neg is a gain. The breakdown of both",
        "layouts is listed in the following table.", "",
        f"| source | {first[0]}: differential C fF | CM C per node fF | G_neg lost % "
        f"| {last[0]}: differential C fF | CM C per node fF | G_neg lost % |",
        "|---|---|---|---|---|---|---|",
    ]
    for a, b in zip(breakdown(schematic, first[1]), breakdown(schematic, last[1])):
        lines.append(f"| {a[0]} | {a[1]:+.1f} | {a[2]:+.1f} | {a[3]:+.2f} | {b[1]:+.1f} | {b[2]:+.1f} | {b[3]:+.2f} |")
    lines += ["", "The wiring capacitance of the extracted netlists by net pair is listed in the following table.", "",
              f"| nets | {first[0]}: C fF | {last[0]}: C fF |", "|---|---|---|"]
    for key in sorted(set(first[2]) | set(last[2])):
        lines.append(f"| {key[0]} to {key[1]} | {first[2].get(key, 0):.2f} | {last[2].get(key, 0):.2f} |")
    lines += [
        "", "## Wire classes", "",
        "Magic's extraction of each GDS was repeated with the kit's nominal capacitance rules of one",
        "class of wire left out each time. Magic shares the fringe of each edge among its neighbours,",
        "so the classes overlap and their rows do not add up to the total. A negative figure is",
        "capacitance that the class took from another pair of nets. The following table lists the",
        "runs with all rules first and then what each class adds.", "",
        f"| class left out | {first[0]}: C across fF | C per node fF | differential C fF "
        f"| {last[0]}: C across fF | C per node fF | differential C fF |",
        "|---|---|---|---|---|---|---|",
        "| none (all rules) | " + " | ".join(f"{x:.2f}" for x in tank_figures(first[4]) + tank_figures(last[4])) + " |",
    ]
    for name in sorted(last[3], key=lambda name: -last[3][name][2]):
        lines.append(f"| {name} | " + " | ".join(f"{x:.2f}" for x in first[3][name] + last[3][name]) + " |")
    lines += [
        "", "## Layout revisions", "",
        "The layout scripts of each revision were drawn from the same design.toml, extracted and run",
        "on the op bench. The results are listed in the following table.", "",
        "| revision | change | f0 Vtune 0 GHz | f0 Vtune 1 GHz | ratio Vtune 0 | ratio Vtune 1 "
        "| differential C fF | G_neg mS |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for revision, change, figures in steps:
        lines.append(f"| {revision} | {change} | {figures['f0_end0_ghz']:.4f} | {figures['f0_end1_ghz']:.4f} | "
                     f"{figures['gneg_ratio_end0']:.3f} | {figures['gneg_ratio_end1']:.3f} | "
                     f"{figures['gm_cdiff_ff']:.1f} | {figures['gm_gneg_ms']:.3f} |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def chain_variants(extracted, folder):
    lines = parse(extracted)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for index, (name, direct, capacitors, dummies) in enumerate(CHAIN):
        path = folder / f"step{index}.spice"
        path.write_text(variant(lines, direct, capacitors, dummies))
        paths.append((name, path))
    if paths[-1][1].read_text() != "\n".join(lines) + "\n":
        raise StudyError("the last step of the chain is not the extracted netlist")
    return lines, paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="added capacitance and loss of the drawn gm cell")
    parser.add_argument("--design", default="designs/vco2g44/design.toml")
    parser.add_argument("--plan", default="plans/vco2g44.toml")
    parser.add_argument("--bench", default="build/xschem/tb_op.spice")
    parser.add_argument("--schematic", default="build/xschem/vco2g44_gm.spice")
    parser.add_argument("--spiral", default="build/vco2g44/spiral.spice")
    parser.add_argument("--build", default="build/gm_parasitics")
    parser.add_argument("--out", default="runs/gm_parasitics.md")
    parser.add_argument("--revisions", nargs="+", required=True,
                        help="layout revisions, oldest first; the first is broken down beside the work tree")
    args = parser.parse_args(argv)

    build = Path(args.build)
    try:
        for path in (args.bench, args.schematic, args.spiral):
            if not Path(path).is_file():
                raise StudyError(f"{path} is missing; 'make netlist spiral' builds it")
        plan = plan_module.load(args.plan)
        corner = {item.name: item for item in plan.corners}["tt"]
        build.mkdir(parents=True, exist_ok=True)
        deck = study_deck(args.bench, build)

        drawn = []
        for revision in args.revisions:
            folder = build / "revisions" / revision_name(revision)
            drawn.append((revision, *draw_revision(revision, args.design, args.schematic, plan, folder)))
        tree = (revision_name(), *draw_revision(None, args.design, args.schematic, plan, build / "worktree"))
        broken = [(revision_name(drawn[0][0]), drawn[0][1], drawn[0][2]), tree]
        variants = [chain_variants(extracted, build / "variants" / name) for name, _, extracted in broken]

        def run(name, cell=None):
            return pool.submit(measure, deck, corner, args.spiral, build / "runs" / name, cell)

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            schematic = run("schematic")
            chains = [[(step, run(f"{name}_{path.stem}", path)) for step, path in paths]
                      for (name, _, _), (_, paths) in zip(broken, variants)]
            steps = [(revision, run(f"revision_{revision_name(revision)}", extracted))
                     for revision, _, extracted in drawn]
            magic = [leave_one_out(gds, build / "magic" / name) for name, gds, _ in broken]
            schematic = schematic.result()
            chains = [[(step, future.result()) for step, future in chain] for chain in chains]
            steps = [(revision_name(revision), subject(revision), future.result()) for revision, future in steps]

        cells = []
        for (name, _, _), (lines, _), chain, (full, rows) in zip(broken, variants, chains, magic):
            pairs = wiring_by_pair(lines)
            for key in pairs:
                if not math.isclose(pairs[key], full[key], rel_tol=0.01, abs_tol=0.01):
                    raise StudyError(f"{name}: Magic gives {full[key]:.2f} fF for {key}, signoff {pairs[key]:.2f} fF")
            cells.append((name, chain, pairs, rows, full))
        text = report(revision_name(), schematic, cells, steps)
    except (StudyError, plan_module.PlanError, bench_run.BenchError, tables.TableError, OSError) as error:
        print(f"gm_parasitics: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
