# ==============================================================================
# isf_figure.py  ISF over phase and noise budget at tt
# ==============================================================================

import argparse
import math
import re
import resource
import subprocess
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gradetank import bench_run, isf, tables  # noqa: E402

ROOT    = Path(__file__).resolve().parents[2]
DECK    = ROOT / "build" / "xschem" / "tb_isf.spice"
SPIRAL  = ROOT / "build" / "vco2g44" / "spiral.spice"
CORE    = ROOT / "build" / "vco2g44" / "vco2g44_core.composed.spice"
FIGURE  = ROOT / "doc" / "figures" / "isf.png"
REPORT  = ROOT / "runs" / "isf.md"
LABELS  = {"diff": "across the tank", "outp": "OUTP to TAIL", "tail": "TAIL to VSS"}


def revision():
    """The revision that the run starts from, and whether the tree differs."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (result.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="ISF over phase and noise budget at tt")
    parser.add_argument("--build", default=str(ROOT / "build" / "isf_figure"))
    args = parser.parse_args()

    folder = Path(args.build)
    start = revision()
    corner = {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}["tt"]
    bench_run.run(DECK, corner, [CORE, SPIRAL], folder, printed=False)
    (folder / "run.log").write_text((folder / "bench.log").read_text())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = isf.isf_command(folder)
    figures = {match[1]: float(match[2]) for match in (re.fullmatch(r"(\w+) = (\S+)", line) for line in lines)
               if match}
    values = isf.edge_values(isf.read_log(folder / "run.log"), 0, folder / "run.log")
    measured, _ = isf.analyse_edge(folder, 0, values)
    phases, charge = measured["phases"], measured["q_max_c"]
    found = {run: measured[f"gamma_{run}"] for run in isf.RUNS}

    # figure
    figure, axes = plt.subplots(figsize=(6, 4))
    order = np.argsort(phases)
    dense = np.linspace(0, 2 * math.pi, 400)
    for run, gamma in found.items():
        c, theta = isf.fourier(phases, gamma)
        curve = c[0] / 2 + sum(c[n] * np.cos(n * dense + theta[n]) for n in range(1, len(c)))
        line, = axes.plot(dense / (2 * math.pi), curve, linewidth=0.8)
        axes.plot(phases[order] / (2 * math.pi), gamma[order], "o", markersize=3, color=line.get_color(),
                  label=f"{LABELS[run]}, rms {isf.gamma_rms(gamma):.3f}")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("phase of the injection after the rising zero crossing of OUTP - OUTN (cycles)")
    axes.set_ylabel("Gamma")
    axes.set_title(f"vco2g44 ISF at tt, {figures['f_ghz']:.3f} GHz, drawn core, run of {start}",
                   fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE, dpi=120)

    # report
    rows = ["| phase (cycles) | " + " | ".join(LABELS[run] for run in isf.RUNS) + " |", "|---|---|---|---|"]
    rows += [f"| {phases[k] / (2 * math.pi):.4f} | " + " | ".join(f"{found[run][k]:+.4f}" for run in isf.RUNS) + " |"
             for k in order]
    budget = [("thermal noise of the core and spiral, through the ISF across the tank", "pn_thermal_dbc"),
              ("device flicker noise, through C0 of the ISF from OUTP to TAIL", "pn_flicker_dbc"),
              ("tail source, thermal", "pn_tail_thermal_dbc"),
              ("tail source, flicker", "pn_tail_flicker_dbc"),
              ("spiral, part of the thermal line", "pn_share_spiral_dbc"),
              ("gm cell, part of the thermal line", "pn_share_gm_dbc"),
              ("tank cell, part of the thermal line", "pn_share_tank_dbc"),
              ("bias cell, part of the thermal line", "pn_share_bias_dbc"),
              ("total", "pn_1m_dbc")]
    REPORT.write_text("\n".join([
        "# ISF and phase-noise budget at tt",
        "",
        f"Run of revision {start} by `make isf-figure`: the isf bench's deck at tt, band centre",
        f"(Vtune {values['tune_v']:g} V), on the drawn core as sign-off simulates it, post-processed by",
        f"gradetank.isf. The oscillation is at {figures['f_ghz']:.4f} GHz, and",
        f"q_max is {charge * 1e15:.1f} fC. CPU time {usage.ru_utime:.0f} s user, {usage.ru_stime:.0f} s system.",
        "",
        f"Gamma_rms across the tank is {figures['gamma_rms']:.4f}, C0 of the ISF from OUTP to TAIL is",
        f"{figures['c0']:.4f}, and the largest move of the amplitude after an injection is",
        f"{100 * figures['amplitude_change']:.2f}%.",
        "",
        "The noise budget at 1 MHz offset, in dBc/Hz, is given in the following table.",
        "",
        "| source | L(1 MHz) |", "|---|---|",
        *(f"| {text} | {figures[key]:.1f} |" for text, key in budget),
        "",
        "The ISF of each injection is given in the following table.",
        "",
        *rows, ""]))
    print(f"isf figure: {FIGURE} and {REPORT}, {usage.ru_utime:.0f} s user")


if __name__ == "__main__":
    main()
