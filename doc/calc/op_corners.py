# ==============================================================================
# op_corners.py  op bench on the drawn core at every corner
# ==============================================================================

import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gradetank import bench_run, parasitics, plan as plan_module, tables

ROOT = Path(__file__).resolve().parents[2]


def with_code(bench, code, folder):
    """The op bench with the bank code set, as the benches of a corner's own
    covering code will set it."""
    text = Path(bench).read_text()
    for bit in range(3):
        value = "{vdd}" if code >> bit & 1 else "0"
        text, count = re.subn(rf"(?m)^VB{bit} B{bit} 0 .*$", f"VB{bit} B{bit} 0 {value}", text)
        if count != 1:
            sys.exit(f"op_corners: {bench} has no single source VB{bit}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tb_op.spice"
    path.write_text(text)
    return path


def core_with(cell_path, core, folder):
    """The composed core with its gm cell's subcircuit taken from an
    extracted netlist of the gm cell."""
    cell = Path(cell_path).read_text()
    found = re.search(r"^\.subckt\s+vco2g44_gm\s+(.*?)$(.*?)^\.ends", cell, re.M | re.S | re.I)
    text = Path(core).read_text()
    pattern = re.compile(r"^\.subckt vco2g44_gm_in_core .*?^\.ends vco2g44_gm_in_core$", re.M | re.S)
    if not found or len(pattern.findall(text)) != 1:
        sys.exit(f"op_corners: no gm cell in {cell_path} or no single one in {core}")
    body = f".subckt vco2g44_gm_in_core {found[1].strip()}{found[2]}.ends vco2g44_gm_in_core"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "core.spice"
    path.write_text(pattern.sub(lambda _: body, text))
    return path


def halved_cell(plan, design, build):
    """The gm cell drawn and extracted with the cross pair halved."""
    cross = int(design["cross_pair"]["fingers"]) // 2
    aux = int(design["aux_pair"]["fingers"])
    conditions = parasitics.conditions_of(plan)
    folder = parasitics.write_point(plan, cross, aux, conditions, build)
    gds = parasitics.draw(folder)
    netlist = parasitics.netlist(folder)
    return cross, parasitics.extract(plan, folder, gds, netlist)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plan", default="plans/vco2g44.toml")
    parser.add_argument("--build", default="build/calc/op_corners")
    parser.add_argument("--report", default="runs/op_corners.md")
    parser.add_argument("--revision", required=True)
    args = parser.parse_args()

    plan = plan_module.load(ROOT / args.plan)
    design = tomllib.loads(plan.design_path.read_text())
    build = ROOT / args.build
    bench = ROOT / "build" / "xschem" / "tb_op.spice"
    spiral = ROOT / "build" / "vco2g44" / "spiral.spice"
    whole = ROOT / "build" / "vco2g44" / "vco2g44_gm.extracted.spice"
    core = ROOT / "build" / "vco2g44" / "vco2g44_core.composed.spice"
    for path in (bench, spiral, whole, core):
        if not path.is_file():
            sys.exit(f"op_corners: {path} is missing; 'make netlist spiral extracted core-netlist' writes it")
    try:
        cross, halved = halved_cell(plan, design, build / "halved")
    except parasitics.ParasiticsError as error:
        sys.exit(f"op_corners: {error}")
    cores = {"whole": core, "halved": core_with(halved, core, build / "halved-core")}
    cells = {"whole": whole, "halved": halved}

    jobs = []
    for corner in plan.corners:
        code = int(design["model"][corner.name]["code"])
        jobs.append((corner, "whole", with_code(bench, code, build / corner.name), whole))
        if corner.process == "ss":
            jobs.append((corner, "halved", with_code(bench, code, build / f"{corner.name}-halved"), halved))

    # the composed core comes first, so that the deck's own core is ignored;
    # the op bench's separate gm instance takes the gm cell's rc extraction
    entry = next(item for item in tomllib.loads((ROOT / "signoff" / "vco2g44.toml").read_text())["bench"]
                 if item["name"] == "op")

    def run(job):
        corner, kind, deck, _ = job
        folder = build / f"{corner.name}-{kind}-run"
        return bench_run.run(deck, corner, [cores[kind], spiral], folder, cells={"vco2g44_gm": cells[kind]},
                             may_fail=entry.get("may_fail", ()))

    try:
        with ThreadPoolExecutor(2) as pool:
            found = list(pool.map(run, jobs))
    except (bench_run.BenchError, tables.TableError) as error:
        sys.exit(f"op_corners: {error}")

    lines = ["# Run op_corners", "",
             f"Made by `make op-corners` (doc/calc/op_corners.py) at revision {args.revision}. The op bench runs",
             "at every corner on the drawn core as sign-off simulates it (`make core-netlist`), its separate",
             "gm instance as `signoff extract` gives the gm cell (parasitics \"rc\"). Its bank sources hold the",
             "corner's code from designs/vco2g44/design.toml, where it reads the small-signal resonance and",
             "the start-up ratio at the Vtune ends, beside that file's f0_small_ghz and startup_ratio_bench.",
             "Its search then finds the covering code and the Vtune where that code oscillates at each band",
             "edge, where it reads the start-up ratio that sign-off judges (the worse edge, in bold). At ss",
             f"the cross pair is also drawn, extracted and run with {cross} fingers, half of the design's,",
             "its rc extraction standing unreduced in the core.", "",
             "| corner | code | cell | f0 Vtune 0 GHz, bench / model | f0 Vtune 1.0 V GHz, bench / model | "
             "ratio at the Vtune ends, bench / model | covering code | ratio at 2.400 GHz (Vtune) | "
             "ratio at 2.4835 GHz (Vtune) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (corner, kind, _, _), figures in zip(jobs, found):
        model = design["model"][corner.name]
        if kind == "whole":
            ratio, low, high = (model["startup_ratio_bench"], *(f"{value:.4f}" for value in model["f0_small_ghz"]))
        else:
            # the model gives the halved pair's start-up ratio only
            ratio, low, high = model["startup_ratio_halved"], "-", "-"
        ends = min(figures["gneg_ratio_end0"], figures["gneg_ratio_end1"])
        row = (f"| {corner.name} | {model['code']} | {kind} | {figures['f0_end0_ghz']:.4f} / {low} | "
               f"{figures['f0_end1_ghz']:.4f} / {high} | {ends:.3f} / {ratio:.3f} |")
        if "gneg_ratio" in figures:
            edges = [f"{figures[f'gneg_ratio_edge{edge}']:.3f} ({figures[f'tune_edge{edge}_v']:.3f} V)"
                     for edge in (0, 1)]
            worse = 0 if figures["gneg_ratio_edge0"] <= figures["gneg_ratio_edge1"] else 1
            edges[worse] = f"**{edges[worse]}**"
            row += f" {figures['code']:g} | {edges[0]} | {edges[1]} |"
        else:
            row += " none | - | - |"
        lines.append(row)
    report = ROOT / args.report
    report.write_text("\n".join(lines) + "\n")
    print(f"op_corners: {report}")


if __name__ == "__main__":
    main()
