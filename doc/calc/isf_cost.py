# ==============================================================================
# isf_cost.py  CPU profile and cost levers of one ISF edge
# ==============================================================================

import argparse
import collections
import json
import math
import os
import re
import subprocess
import sys
import tarfile
import io
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
DECK   = ROOT / "build" / "xschem" / "tb_isf.spice"
SPIRAL = ROOT / "build" / "vco2g44" / "spiral.spice"
CORE   = ROOT / "build" / "vco2g44" / "vco2g44_core.composed.spice"
DESIGN = ROOT / "designs" / "vco2g44" / "design.toml"

BEGIN = "**** begin user architecture code"
END   = "**** end user architecture code"

# the profile's transient, cut from the long form's pilot
STEP_TRANSIENT_NS = 12.0

# a lever stays where its figures hold against the long form's
GAMMA_LIMIT = 0.03        # Gamma_rms of each injection, relative
C0_LIMIT    = 0.03        # c0 of each injection, of its own Gamma_rms
PN_LIMIT_DB = 0.3         # L(1 MHz)

VARACTOR = "sky130_fd_pr__cap_var_lvt"
# the kit's varactor holds two 0.15 fF terminal capacitors that vm does not scale
VARACTOR_FIXED_F = 0.15e-15


class CostError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_cpu(path):
    """User plus system seconds that /usr/bin/time -f '%U %S' wrote."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise CostError(f"{path}: {error}") from None
    numbers = [word for word in words if re.fullmatch(r"\d+(\.\d+)?", word)]
    if len(numbers) != 2 or len(words) < 2 or words[-2:] != numbers:
        raise CostError(f"{path}: '{' '.join(words)}' is not 'user system' seconds")
    return float(numbers[0]) + float(numbers[1])


def read_profile(text):
    """[(analysis, seconds)] from the 'cost: KIND' markers that each analysis
    is followed by and ngspice's running total of analysis time after each."""
    found, total = [], None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        match = re.fullmatch(r"cost: (\w+)", line.strip())
        if not match:
            continue
        following = None
        for item in lines[number + 1:number + 4]:
            if item.strip().startswith("cost:"):
                break
            if "Total analysis time" in item:
                following = item
                break
        value = re.search(r"=\s*(\S+)", following or "")
        try:
            seconds = float(value[1])
        except (TypeError, ValueError):
            raise CostError(f"line {number + 1}: '{match[1]}' is not followed by ngspice's analysis time") from None
        if total is not None and seconds < total:
            raise CostError(f"line {number + 1}: the analysis time falls from {total:g} to {seconds:g} s")
        found.append((match[1], seconds - (total or 0.0)))
        total = seconds
    if not found:
        raise CostError("no 'cost:' marker with an analysis time")
    return found


def instrumented(code):
    """The control text with a marker and ngspice's analysis time after each
    analysis."""
    lines = []
    for line in code.splitlines():
        lines.append(line)
        word = line.strip().split(" ")[0].lower()
        if word in ("op", "tran", "noise", "ac") and not line.strip().startswith("*"):
            indent = line[:len(line) - len(line.lstrip())]
            lines += [f"{indent}echo cost: {word}", f"{indent}rusage time"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Netlist variants for the shares within a step
# ------------------------------------------------------------------------------

def joined_varactors(text):
    """The varactors on the same nets and of the same size as one instance of
    vm equal to their count, with the fixed terminal capacitors of the others
    beside it. Electrically exact; sign-off's match refuses it."""
    groups, sizes, lines = collections.OrderedDict(), {}, []
    for line in text.splitlines():
        words = line.split()
        if VARACTOR in (word.lower() for word in words):
            at = [word.lower() for word in words].index(VARACTOR)
            if at != 4 or not words[0][:1].lower() == "x" or any("=" not in word for word in words[5:]):
                raise CostError(f"'{line}' is not 'X gate well body {VARACTOR} w= l='")
            if any(word.lower().startswith(("vm=", "m=")) for word in words[5:]):
                raise CostError(f"'{line}' is already a multiple")
            key = (tuple(words[1:4]), " ".join(sorted(word.lower() for word in words[5:])))
            if key not in groups:
                groups[key] = []
                lines.append(key)
                sizes[key] = " ".join(words[5:])
            groups[key].append(words[0])
        else:
            lines.append(line)
    if not groups:
        raise CostError(f"no {VARACTOR} to join")
    out = []
    for item in lines:
        if isinstance(item, str):
            out.append(item)
            continue
        (gate, well, body), _ = item
        names, count = groups[item], len(groups[item])
        out += [f"{names[0]} {gate} {well} {body} {VARACTOR} {sizes[item]} vm={count}",
                f"C{names[0]}g {gate} {body} {(count - 1) * VARACTOR_FIXED_F:.6g}",
                f"C{names[0]}w {well} {body} {(count - 1) * VARACTOR_FIXED_F:.6g}"]
    return "\n".join(out) + "\n"


def merged_network(text, cell="vco2g44_gm_in_core"):
    """The cell with every resistor's two nodes joined into one: a stand-in
    that sizes what the resistance network costs, not a model."""
    pattern = re.compile(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", re.I | re.M | re.S)
    found = pattern.search(text)
    if not found:
        raise CostError(f"no subcircuit {cell}")
    ports = found[1].split()
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    body = [line for line in found[2].splitlines() if line.strip()]
    for line in body:
        words = line.split()
        if words[0][:1].lower() == "r":
            a, b = root(words[1]), root(words[2])
            if a != b:
                a, b = (b, a) if b in ports else (a, b)
                parent[b] = a
    kept = []
    for line in body:
        words = line.split()
        kind = words[0][:1].lower()
        if kind == "r":
            continue
        if kind == "c":
            a, b = root(words[1]), root(words[2])
            if a != b:
                kept.append(f"{words[0]} {a} {b} {' '.join(words[3:])}")
        elif kind == "x":
            kept.append(" ".join([words[0]] + [word if "=" in word or word.lower().startswith("sky130")
                                               else root(word) for word in words[1:]]))
        else:
            kept.append(line)
    return text[:found.start(2)] + "\n" + "\n".join(kept) + "\n" + text[found.end(2):]


def full_core(build=ROOT / "build"):
    """The composed core with the gm cell's resistance network as extracted,
    from the extractions that 'make core-netlist' left in build/core_netlist."""
    from gradetank import core_netlist
    folder = build / "core_netlist"
    cells = core_netlist.signoff_cells(ROOT / "signoff" / "vco2g44.toml")

    def extraction(cell, setting):
        path = folder / f"{cell}.{setting}.spice"
        if not path.is_file():
            raise CostError(f"{path} is missing; 'make core-netlist' writes it")
        return path.read_text()

    cells_c = {cell: extraction(cell, "c") for cell in core_netlist.CELLS}
    placed = {cell: extraction(cell, cells[cell][1]) for cell in core_netlist.CELLS}
    schematic = (build / "xschem" / f"{core_netlist.CORE}.spice").read_text()
    text, report = core_netlist.compose(schematic, extraction(core_netlist.CORE, "c"), cells_c, placed)
    if report["reduced"] is None:
        raise CostError("the composed core holds no reduced network")
    ports, body = report["reduced"]["full"]
    cell = f"{core_netlist.REDUCED}_in_core"
    pattern = re.compile(rf"^\.subckt {cell} .*?^\.ends {cell}$", re.M | re.S)
    if len(pattern.findall(text)) != 1:
        raise CostError(f"the composed core holds no single {cell}")
    return pattern.sub(lambda _: "\n".join([f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}"]), text)


def without_injections(code):
    return "\n".join(line for line in code.splitlines() if not re.match(r"b(pulses|diff|outp|tail)\b", line))


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def revision_code(revision, folder):
    """The isf bench's code block as the package at revision writes it."""
    package = folder / "package"
    if not (package / "gradetank" / "benches.py").is_file():
        archive = subprocess.run(["git", "archive", revision, "gradetank"], cwd=ROOT, capture_output=True)
        if archive.returncode:
            raise CostError(f"git archive {revision}: {archive.stderr.decode().strip()}")
        package.mkdir(parents=True, exist_ok=True)
        tarfile.open(fileobj=io.BytesIO(archive.stdout)).extractall(package)
    return code_of(package, {})


def code_of(package, patches, bench="isf_text"):
    """The code block of a bench, with module constants of gradetank.benches
    patched, from the package in the folder given."""
    script = ("import sys, json; from gradetank import benches, design; "
              "[setattr(benches, key, value) for key, value in json.loads(sys.argv[1]).items()]; "
              f"print(benches.{bench}(design.load(sys.argv[2])))")
    # run from the package's folder, so that its gradetank is the one imported
    result = subprocess.run([sys.executable, "-c", script, json.dumps(patches), str(DESIGN)],
                            cwd=package, env=dict(os.environ, PYTHONPATH=str(package)), capture_output=True, text=True)
    if result.returncode:
        raise CostError(f"the bench of {package} with {patches}: {result.stderr.strip()[-400:]}")
    return result.stdout


def deck_with(code):
    """tb_isf's netlist with its code block replaced."""
    text = DECK.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise CostError(f"{DECK} holds no single code block")
    start, stop = text.index(BEGIN) + len(BEGIN), text.index(END)
    return text[:start] + "\n" + code + "\n" + text[stop:]


def pilot_transient(code, stop_ns=STEP_TRANSIENT_NS):
    """The code block cut after its first transient, lengthened to stop_ns."""
    lines, cut = [], False
    for line in code.splitlines():
        if line.startswith("let const.pilot ="):
            line = f"let const.pilot = {stop_ns:g}e-9"
        lines.append(line)
        if line.strip().startswith("tran "):
            cut = True
            break
    if not cut:
        raise CostError("the code block holds no transient")
    return "\n".join(lines + ["rusage all", ".endc"])


def run(folder, code, core=CORE, corner_name="tt"):
    """One ngspice run of the deck on the composed core, alone on its core;
    returns its CPU seconds and log."""
    from gradetank import bench_run, tables
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}[corner_name]
    bench = folder / "tb.spice"
    bench.write_text(deck_with(code))
    (folder / ".spiceinit").write_text(tables.SPICEINIT)
    (folder / "bench.spice").write_text(bench_run.deck(bench, corner, [core, SPIRAL]))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", "cpu.txt", "ngspice", "-b", "bench.spice"],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode or re.search(r"^\s*Error", text, re.M):
        raise CostError(f"ngspice failed in {folder}: {text.strip().splitlines()[-1:]}")
    return read_cpu(folder / "cpu.txt"), text


def figures_of(folder, package, patches):
    """The figures of the isf module's analysis of a run folder's edge 0, by
    the package given, with module constants of gradetank.isf patched."""
    script = ("import sys, json; from pathlib import Path; from gradetank import isf; "
              "patches = json.loads(sys.argv[1]); [setattr(isf, key, value) for key, value in patches.items()]; "
              "isf.SETTLED = (isf.SPACING - 2.25, isf.SPACING - 0.25) if 'SPACING' in patches else isf.SETTLED; "
              "isf.LATE = (isf.SETTLED[0] + 4, isf.SETTLED[1] + 4); "
              "folder = Path(sys.argv[2]); path = folder / 'run.log'; "
              "figures, _ = isf.analyse_edge(folder, 0, isf.edge_values(isf.read_log(path), 0, path)); "
              "found = {key: float(value) for key, value in figures.items() if isinstance(value, (int, float))}; "
              "found['pn_1m_dbc'] = isf.dbc(figures['pn_total']); print(json.dumps(found))")
    result = subprocess.run([sys.executable, "-c", script, json.dumps(patches), str(Path(folder).resolve())], cwd=package,
                            env=dict(os.environ, PYTHONPATH=str(package)), capture_output=True, text=True)
    if result.returncode:
        raise CostError(f"isf of {folder}: {result.stderr.strip()[-400:]}")
    try:
        return json.loads(result.stdout.strip().splitlines()[-1])
    except (ValueError, IndexError):
        raise CostError(f"isf of {folder}: '{result.stdout.strip()[-200:]}' is not a set of figures") from None


# ------------------------------------------------------------------------------
# Levers
# ------------------------------------------------------------------------------

# Each lever is this revision's bench with one setting moved from the long
# form's; 'all' moves every one. The settings of gradetank.isf follow SPACING.
LONG_SETTINGS = {"STEP_SHARE": 101, "SPACING": 8, "INJECTION_START": 10, "LATE_CYCLES": 12}
LEVERS = {
    "long":    ("this revision's bench at the long form's settings", {}),
    "longer":  ("the same with 30 cycles before the first injection", {"INJECTION_START": 30}),
    "settle3": ("kick scaled by the pilot, injections from 3 cycles", {"INJECTION_START": 3}),
    "settle":  ("kick scaled by the pilot, injections from 6 cycles", {"INJECTION_START": 6}),
    "step":    ("a step of T/50.5", {"STEP_SHARE": 50.5}),
    "spacing": ("injections 6 cycles apart", {"SPACING": 6, "LATE_CYCLES": 10}),
    "all":     ("settle, step and spacing", {"INJECTION_START": 6, "STEP_SHARE": 50.5, "SPACING": 6, "LATE_CYCLES": 10}),
}


def isf_patches(settings):
    return {"SPACING": settings["SPACING"], "STEPS_PER_PERIOD": min(100, math.floor(settings["STEP_SHARE"]))}


def compare(base, figures):
    """Each figure's change against the long form, and whether all hold."""
    rows, holds = [], True
    for run in ("diff", "outp", "tail"):
        gamma, c0 = f"gamma_rms_{run}", f"c0_{run}"
        change = figures[gamma] / base[gamma] - 1
        rows.append((f"Gamma_rms, {run}", base[gamma], figures[gamma], f"{100 * change:+.2f}%"))
        holds &= abs(change) <= GAMMA_LIMIT
        change = (figures[c0] - base[c0]) / base[gamma]
        rows.append((f"c0, {run}", base[c0], figures[c0], f"{100 * change:+.2f}% of Gamma_rms"))
        holds &= abs(change) <= C0_LIMIT
    change = figures["pn_1m_dbc"] - base["pn_1m_dbc"]
    rows.append(("L(1 MHz), dBc/Hz", base["pn_1m_dbc"], figures["pn_1m_dbc"], f"{change:+.3f} dB"))
    holds &= abs(change) <= PN_LIMIT_DB
    return rows, holds


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="CPU profile and cost levers of one ISF edge at tt")
    parser.add_argument("--base", default="9b3090e", help="revision of the long form")
    parser.add_argument("--build", default=str(ROOT / "build" / "isf_cost"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--report", default=str(ROOT / "runs" / "isf_cost.md"))
    args = parser.parse_args()
    folder = Path(args.build)
    from isf_figure import revision
    start = revision()

    long_code = revision_code(args.base, folder / "base")
    package = ROOT
    (folder / "variants").mkdir(parents=True, exist_ok=True)
    core_text = full_core()
    full = folder / "variants" / "full_core.spice"
    full.write_text(core_text)

    # the long form on the full network, each bench lever on it too, and the
    # long form on the reduced network that the benches now simulate
    jobs = {"base": (instrumented(long_code), full), "netlist": (long_code, CORE)}
    for name, (_, moved) in LEVERS.items():
        jobs[name] = (code_of(package, LONG_SETTINGS | moved), full)
    jobs["final"] = (code_of(package, {}), CORE)

    # shares within a step, on the long form's pilot lengthened
    step_code = pilot_transient(long_code)
    variants = {"step_full": (step_code, core_text), "step_joined": (step_code, joined_varactors(core_text)),
                "step_merged": (step_code, merged_network(core_text)),
                "step_bare": (without_injections(step_code), core_text)}
    for name, (code, text) in variants.items():
        path = folder / "variants" / f"{name}.spice"
        path.write_text(text)
        jobs[name] = (code, path)

    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {name: pool.submit(run, folder / name, code, core) for name, (code, core) in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    base_figures = figures_of(folder / "base", folder / "base" / "package", {})
    profile = read_profile(results["base"][1])
    lever_figures = {}
    for name, (_, moved) in LEVERS.items():
        lever_figures[name] = figures_of(folder / name, package, isf_patches(LONG_SETTINGS | moved))
    lever_figures["netlist"] = figures_of(folder / "netlist", folder / "base" / "package", {})
    lever_figures["final"] = figures_of(folder / "final", package, {})

    steps = {}
    for name in variants:
        text = results[name][1]
        match = re.search(r"Transient analysis time\s*=\s*(\S+)", text)
        points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
        if not match or not points:
            raise CostError(f"{name}: no transient time or timepoints in its log")
        steps[name] = (float(match[1]), int(points[1]))
    write_report(Path(args.report), start, args.base, results, profile, steps, base_figures, lever_figures)
    print(f"isf cost: {args.report}")


def write_report(path, start, base, results, profile, steps, base_figures, lever_figures):
    total = results["base"][0]
    kinds = collections.Counter()
    names = []
    for kind, seconds in profile:
        if kind == "tran":
            label = ["pilot", "reference", "injected, diff", "injected, outp", "injected, tail"][
                sum(1 for item in names if item.startswith(("pilot", "reference", "injected")))]
        else:
            label = {"noise": "noise analyses (six)", "op": "operating point"}[kind]
        names.append(label)
        kinds[label] += seconds
    full, points = steps["step_full"]
    lines = [
        "# Cost of one ISF edge",
        "",
        f"Run of revision {start} by `make isf-cost`, on the drawn core as sign-off simulates it, at tt,",
        f"band centre (Vtune 0.5 V), each deck alone in one ngspice process. The long form is the isf",
        f"bench of revision {base} on this revision's netlist.",
        "",
        "## 1 Profile of the long form",
        "",
        f"The long form took {total:.1f} s of CPU. ngspice's analysis time is split as in the following table.",
        "",
        "| part | CPU, s | share |", "|---|---|---|",
        *(f"| {label} | {seconds:.1f} | {100 * seconds / total:.1f}% |" for label, seconds in kinds.items()),
        "",
        f"Within a step the shares were measured on the long form's pilot lengthened to {STEP_TRANSIENT_NS:g} ns,",
        f"{points} steps taking {full:.2f} s ({1e3 * full / points:.2f} ms a step). Each variant below removes one part.",
        "",
        "| variant | transient, s | share of the step |", "|---|---|---|",
    ]
    for name, label in (("step_joined", "varactors joined as one of vm = 27 a side"),
                        ("step_merged", "the gm cell's resistance network merged"),
                        ("step_bare", "injection sources removed")):
        seconds, _ = steps[name]
        lines.append(f"| {label} | {seconds:.2f} | {100 * (1 - seconds / full):.1f}% |")
    lines += ["", "## 2 Levers", "",
              "Each lever moves one setting of this revision's bench from the long form's; each is held against",
              f"the long form (Gamma_rms within {100 * GAMMA_LIMIT:g}%, c0 within {100 * C0_LIMIT:g}% of Gamma_rms,"
              f" L(1 MHz) within {PN_LIMIT_DB:g} dB).", "",
              "| lever | what moves | CPU, s | ratio to long form | holds |", "|---|---|---|---|---|"]
    rows = [(name, label) for name, (label, _) in LEVERS.items()]
    rows += [("netlist", "the long form on the gm cell's reduced network"),
             ("final", "this revision's isf bench on the reduced network")]
    for name, label in rows:
        _, holds = compare(base_figures, lever_figures[name])
        lines.append(f"| {name} | {label} | {results[name][0]:.1f} | {results[name][0] / total:.3f} | "
                     f"{'yes' if holds else 'no'} |")
    for name, _ in rows:
        rows, _ = compare(base_figures, lever_figures[name])
        lines += ["", f"Figures of lever '{name}' against the long form.", "",
                  "| figure | long form | lever | change |", "|---|---|---|---|",
                  *(f"| {label} | {old:.5g} | {new:.5g} | {change} |" for label, old, new, change in rows)]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except CostError as error:
        print(f"isf cost: {error}")
        sys.exit(1)
