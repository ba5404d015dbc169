# ==============================================================================
# tuning_curve.py  tuning curve of every bank code at tt
# ==============================================================================

import argparse
import resource
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gradetank import bench_run, benches, design as design_file, tables  # noqa: E402

ROOT     = Path(__file__).resolve().parents[2]
TUNE     = ROOT / "build" / "xschem" / "tb_tune.spice"
SPIRAL   = ROOT / "build" / "vco2g44" / "spiral.spice"
CORE     = ROOT / "build" / "vco2g44" / "vco2g44_core.composed.spice"
DESIGN   = ROOT / "designs" / "vco2g44" / "design.toml"
FIGURE   = ROOT / "doc" / "figures" / "tuning_curve.png"
REPORT   = ROOT / "runs" / "tuning_curve.md"
CONFIG   = ROOT / "signoff" / "vco2g44.toml"
STEPS    = 11


def curve_deck(design, code, corner, folder):
    """The tune bench with its search replaced by a Vtune sweep at one code."""
    text = TUNE.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    lines = [".control", "option klu", "set num_threads = 1", "let f = 0", "let bit = 0", "let bit_v = 0",
             f"let vdd_v = {corner.vdd:g}", f"let code = {code}"]
    lines += benches.code_bits(design)
    for step in range(STEPS):
        tune = step / (STEPS - 1)
        lines += [f"alter vtune dc = {tune:g}", benches.transient(benches.STEADY_NS),
                  *benches.steady_measures(benches.SETTLE_NS), f"echo f_{step}_ghz = $&const.f"]
    path = folder / f"curve_code{code}.spice"
    path.write_text(text.replace(control, "\n".join(lines + [".endc"])))
    return path


def run_code(design, code, corner, folder):
    deck = curve_deck(design, code, corner, folder)
    benches_of = {item["name"]: item for item in tomllib.loads(CONFIG.read_text())["bench"]}
    found = bench_run.run(deck, corner, [CORE, SPIRAL], folder / f"code{code}",
                          may_fail=benches_of["tune"]["may_fail"])
    return [found[f"f_{step}_ghz"] for step in range(STEPS)]


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main():
    parser = argparse.ArgumentParser(description="tuning curve of every bank code at tt")
    parser.add_argument("--build", default=str(ROOT / "build" / "tuning_curve"))
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()

    design = design_file.load(DESIGN)
    codes = range(2 ** int(design["bank"]["bits"]))
    corner = {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}["tt"]
    folder = Path(args.build)
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(args.workers) as pool:
        curves = list(pool.map(lambda code: run_code(design, code, corner, folder), codes))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    tunes = [step / (STEPS - 1) for step in range(STEPS)]

    # figure
    figure, axes = plt.subplots(figsize=(6, 4))
    for code, curve in zip(codes, curves):
        axes.plot(tunes, curve, marker=".", label=f"code {code}")
    for edge in benches.band(design):
        axes.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco2g44 at tt, drawn core, run of {revision()}")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    FIGURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(FIGURE, dpi=120)

    # report
    header = "| code | " + " | ".join(f"{tune:.1f} V" for tune in tunes) + " |"
    rows = [header, "|" + "---|" * (STEPS + 1)]
    rows += [f"| {code} | " + " | ".join(f"{value:.4f}" for value in curve) + " |"
             for code, curve in zip(codes, curves)]
    REPORT.write_text("\n".join([
        "# Tuning curves at tt",
        "",
        f"Run of revision {revision()} by `make tuning-curve`: the tune bench's deck with its search",
        f"replaced by a Vtune sweep at each code, on the drawn core as sign-off simulates it, at tt.",
        f"Frequency in GHz from {benches.CYCLES} cycles after {benches.SETTLE_NS:g} ns.",
        f"CPU time {usage.ru_utime:.0f} s user, {usage.ru_stime:.0f} s system.",
        "",
        "The frequencies are listed in the following table.",
        "",
        *rows, ""]))
    print(f"tuning curve: {FIGURE} and {REPORT}, {usage.ru_utime:.0f} s user")


if __name__ == "__main__":
    main()
