# ==============================================================================
# pn_second_simulation.py  L(1 MHz) from phase diffusion under trnoise
# ==============================================================================

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gradetank import benches, design as design_file, isf, noise_sources as noise

ROOT    = Path(__file__).resolve().parents[2]
RUN     = ROOT / "build" / "signoff" / "vco2g44.sim.isf" / "spec" / "isf" / "tt"
BUILD   = ROOT / "build" / "pn_second_simulation"
REPORT  = ROOT / "runs" / "pn_second_simulation.md"
DESIGN  = ROOT / "designs" / "vco2g44" / "design.toml"

OFFSET_HZ     = isf.OFFSET_HZ
STEP_SHARE    = 50
SETTLE_CYCLES = 40
AGREEMENT_DB  = 1.5
FACTORS       = (100, 1000)

# cycles of each run after the settling, the same at both factors; the
# quiet run holds no source and shows the integration's own diffusion
CYCLES       = {"white": 400, "flicker": 1000}
QUIET_CYCLES = 200

# lags in cycles: the white run's structure function is fitted over short
# lags; the 1/f run's Allan variance rises over the first tens of cycles,
# while a slow current moves the amplitude and through it the frequency, and
# is averaged from 20 cycles on
WHITE_LAGS    = tuple(range(1, 9))
FLICKER_LAGS  = (20, 28, 40, 56, 80, 113, 160, 226)
FLICKER_SHARE = 6

# keys of the isf bench's log that size the sources
KEYS = ("tune_v", "period_s", "noise_low_hz", *(f"noise_{probe}_{part}" for probe in isf.RUNS
                                                for part in ("white", "low")))

# the ISF figures of the same run, as its post-processing prints them
ISF_FIGURES = ("pn_1m_dbc", "pn_thermal_dbc", "pn_flicker_dbc", "pn_tail_thermal_dbc", "pn_tail_flicker_dbc")

# how the densities were taken from the probes, for the report
BASIS = {
    "carried": "Each probe's densities are the shares of the cells that its injection carries, as the ISF budget "
               "counts them: every cell for the diff probe, the gm cell for the OUTP-TAIL probe and the bias cell "
               "for the tail probe.",
    "totals":  "The run holds no noise file of each probe, so each probe's densities are its totals.",
}

# nets of the isf deck's injections and noise probes, idle in these runs
IDLE_NETS = re.compile(r"(?i)\b(isf_\w+|p(?:diff|outp|tail))\b")


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# The isf bench's run
# ------------------------------------------------------------------------------

def bench_values(path):
    """The keys of edge 0 of the isf bench's log, every one present and
    above zero."""
    try:
        values = isf.read_log(path).get(0, {})
    except isf.IsfError as error:
        raise StudyError(str(error)) from None
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise StudyError(f"{path}: edge 0 has no {', '.join(missing)}")
    negative = [key for key in KEYS if key != "tune_v" and values[key] <= 0]
    if negative:
        raise StudyError(f"{path}: {', '.join(negative)} must be above zero")
    return {key: values[key] for key in KEYS}


def isf_figures(path):
    """The phase-noise figures that the post-processing printed."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    figures = {}
    for name in ISF_FIGURES:
        try:
            figures[name] = noise.read_figure(text, name)
        except noise.NoiseError as error:
            raise StudyError(f"{path}: {error}") from None
    return figures


def probe_densities(folder, values):
    """({(probe, part): A^2/Hz}, basis) of the white and low densities that
    the sources carry. Where the run holds a noise file of every probe, each
    probe keeps the shares of the cells that its injection carries, as the
    ISF budget counts them; a run without those files gives the probe
    totals."""
    paths = {(probe, part): Path(folder) / f"isf_e0_noise_{probe}_{part}.txt"
             for probe in isf.RUNS for part in ("white", "low")}
    present = [path.is_file() for path in paths.values()]
    if not any(present):
        return {key: values[f"noise_{key[0]}_{key[1]}"] for key in paths}, "totals"
    if not all(present):
        missing = [path.name for path in paths.values() if not path.is_file()]
        raise StudyError(f"{folder}: {', '.join(missing)} missing beside the other noise files")
    densities = {}
    for (probe, part), path in paths.items():
        try:
            shares = isf.noise_shares(path, values[f"noise_{probe}_{part}"])
        except isf.IsfError as error:
            raise StudyError(str(error)) from None
        densities[probe, part] = sum(shares[source] for source in isf.CARRIED[probe])
    return densities, "carried"


def bench_header(path):
    """run.sp up to its control block, without the injections and probes."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise StudyError(f"{path}: {len(starts)} control blocks, not one")
    header = [line for line in lines[:starts[0]] if not IDLE_NETS.search(line)]
    if not any(line.lower().startswith(".include cells.spice") for line in header):
        raise StudyError(f"{path}: the header does not include cells.spice")
    return header


def bench_code(path):
    """The bank code that the deck sets last before its first analysis."""
    text = Path(path).read_text()
    control = text[text.lower().find(".control"):]
    found = re.findall(r"(?m)^let code = (\d+)\s*$", control[:control.find("\nop\n")])
    if ".control" not in text.lower() or "\nop\n" not in control or not found:
        raise StudyError(f"{path}: no 'let code = N' before the operating point of its control block")
    return int(found[-1])


def shown(path):
    """A run folder as the project names it, from its build folder on."""
    parts = Path(path).parts
    return str(Path(*parts[parts.index("build"):])) if "build" in parts else str(path)


def gm_netlist(path):
    """Which gm cell a run's cells hold: the composed core places its
    extracted netlist as vco2g44_gm_in_core."""
    text = Path(path).read_text()
    if re.search(r"(?im)^\.subckt\s+vco2g44_gm_in_core\b", text):
        return "extracted"
    match = re.search(r"(?im)^\*\s*vco2g44_gm\b(.*)$", text)
    return "extracted" if match and "extracted" in match[1].lower() else "schematic"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# the core's own tail net, as the isf bench injects into it
TAIL = benches.INJECTED["tail"][0]


def noise_lines(densities, low_hz, kind, factor, period):
    """trnoise sources with every density scaled by factor. The white ones
    sample at the time step, the 1/f ones once a period, since they matter
    only far below f0."""
    step = period / STEP_SHARE
    if kind == "quiet":
        return []
    if kind == "white":
        return [noise.current_source("indiff", "OUTN", "OUTP", factor * densities["diff", "white"], step),
                noise.current_source("intail", TAIL, "VSS", factor * densities["tail", "white"], step)]
    flicker = {probe: noise.flicker_coefficient(densities[probe, "white"], densities[probe, "low"], low_hz)
               for probe in ("outp", "tail")}
    return [noise.current_source("inoutp", "OUTP", TAIL, 0.0, period, factor * flicker["outp"]),
            noise.current_source("intail", TAIL, "VSS", 0.0, period, factor * flicker["tail"])]


def deck_text(header, sources, design, code, tune, period, cycles):
    step = period / STEP_SHARE
    stop = benches.SETTLE_NS * 1e-9 + (SETTLE_CYCLES + cycles + 1) * period
    return "\n".join([
        *header,
        "* noise sources",
        *sources,
        "",
        ".control",
        "set num_threads = 1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt = 12",
        "option klu",
        "let vdd_v = 0", "let bit = 0", "let bit_v = 0",
        f"let code = {code}",
        "op",
        "let const.vdd_v = v(VDD)",
        *benches.code_bits(design),
        f"alter vtune dc = {tune:g}",
        "save OUTP OUTN",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "let vd = v(OUTP) - v(OUTN)",
        "wrdata tank.data vd",
        ".endc",
        ".end",
    ]) + "\n"


@dataclass
class Run:
    kind: str
    factor: float
    cycles: int
    folder: Path
    cpu_s: float = 0.0


def simulate(run, deck, source):
    """One ngspice run in its own folder, with the isf bench's cells and
    start-up file; returns its CPU time."""
    shutil.rmtree(run.folder, ignore_errors=True)
    run.folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", run.folder / "cells.spice")
    shutil.copy(source / "spiceinit", run.folder / ".spiceinit")
    (run.folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(run.folder))
    with open(run.folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run.folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    text = (run.folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|.*\berror\b)", line, re.I)]
    if os.waitstatus_to_exitcode(status) != 0 or errors:
        tail = "\n".join(text.splitlines()[-12:])
        raise StudyError(f"ngspice failed in {run.folder}:\n{tail}")
    return run.cpu_s


# ------------------------------------------------------------------------------
# Phase diffusion
# ------------------------------------------------------------------------------

def timing_deviation(rising, settle=SETTLE_CYCLES):
    """(period, x): the rising crossings after the settling less an ideal
    clock fitted to them. A record whose cycles stray by a tenth from the
    median period is refused, because a crossing would then be missed or
    doubled."""
    rising = np.asarray(rising, float)[settle:]
    if rising.size < 2 * WHITE_LAGS[-1] + 2:
        raise StudyError(f"{rising.size} cycles after the settling are too few")
    cycles = np.diff(rising)
    median = float(np.median(cycles))
    if np.any(np.abs(cycles / median - 1) > 0.1):
        raise StudyError("the cycles stray by more than a tenth from the median period")
    index = np.arange(rising.size)
    slope, offset = np.polyfit(index, rising, 1)
    return float(slope), rising - (offset + slope * index)


def structure(x, lag):
    """Mean square of the timing change over lag cycles."""
    x = np.asarray(x, float)
    return float(np.mean((x[lag:] - x[:-lag]) ** 2))


def allan(x, period, lag):
    """Overlapping Allan variance of the fractional frequency over lag cycles."""
    x = np.asarray(x, float)
    second = x[2 * lag:] - 2 * x[lag:-lag] + x[:-2 * lag]
    return float(np.mean(second ** 2) / (2 * (lag * period) ** 2))


def diffusion(x, period, lags=WHITE_LAGS):
    """(c, jitter): the slope in s^2/s of a line through the structure
    function over lags, whose intercept is twice the short-term jitter."""
    taus = np.array(lags, float) * period
    values = np.array([structure(x, lag) for lag in lags])
    slope, intercept = np.polyfit(taus, values, 1)
    if slope <= 0:
        raise StudyError("the timing does not diffuse")
    return float(slope), float(intercept)


def flicker_level(x, period, lags=FLICKER_LAGS):
    """h of the flicker FM, S_y(f) = h / f, from the Allan variance 2 ln2 h
    averaged over the lags that fit FLICKER_SHARE times in the record."""
    usable = [lag for lag in lags if FLICKER_SHARE * lag <= len(x)]
    if not usable:
        raise StudyError(f"{len(x)} cycles hold no lag of the flicker plateau")
    return float(np.mean([allan(x, period, lag) for lag in usable]) / (2 * math.log(2)))


def white_pn(c, frequency, offset=OFFSET_HZ):
    """L(offset) of a timing that diffuses as c tau."""
    return c * frequency ** 2 / offset ** 2


def flicker_pn(level, frequency, offset=OFFSET_HZ):
    """L(offset) of flicker FM of level h."""
    return level * frequency ** 2 / (2 * offset ** 3)


def halves(x, estimate):
    """An estimate on each half of the record, which shows its scatter."""
    return [estimate(part) for part in np.array_split(np.asarray(x, float), 2)]


def agreement(second_db, isf_db, limit=AGREEMENT_DB):
    """(difference in dB, whether it is within limit)."""
    difference = second_db - isf_db
    return difference, abs(difference) <= limit


def floor_share(quiet, noisy, measure, lags):
    """Largest share of a noisy run's measure that the quiet run reaches at
    the same lag, over the lags that fit FLICKER_SHARE times in both."""
    usable = [lag for lag in lags if FLICKER_SHARE * lag <= min(len(quiet), len(noisy))]
    if not usable:
        raise StudyError("the quiet run is too short for every lag")
    return max(measure(quiet, lag) / measure(noisy, lag) for lag in usable)


def analyse(run):
    """Figures of one run, divided by its factor."""
    time_s, vd = isf.read_waveform(run.folder / "tank.data")
    period, x = timing_deviation(isf.crossings(time_s, vd)[0])
    frequency = 1 / period
    found = {"period_s": period, "cycles": len(x), "x": x}
    if run.kind == "quiet":
        return found
    if run.kind == "white":
        c = diffusion(x, period)[0]
        found |= {"c": c / run.factor, "pn": white_pn(c / run.factor, frequency),
                  "halves": [value / run.factor for value in halves(x, lambda part: diffusion(part, period)[0])],
                  "rate": {lag: structure(x, lag) / (lag * period) / run.factor for lag in WHITE_LAGS}}
    else:
        level = flicker_level(x, period)
        found |= {"h": level / run.factor, "pn": flicker_pn(level / run.factor, frequency),
                  "halves": [value / run.factor for value in halves(x, lambda part: flicker_level(part, period))],
                  "allan": {lag: allan(x, period, lag) / run.factor for lag in FLICKER_LAGS
                            if FLICKER_SHARE * lag <= len(x)}}
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (result.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def dbc(ratio):
    return 10 * math.log10(ratio)


def power_sum_dbc(*figures):
    return dbc(sum(10 ** (figure / 10) for figure in figures))


def combined(by, frequency):
    """(white, flicker) L(offset) from c and h averaged over the factors."""
    c = float(np.mean([by[("white", factor)]["c"] for factor in FACTORS]))
    level = float(np.mean([by[("flicker", factor)]["h"] for factor in FACTORS]))
    return white_pn(c, frequency), flicker_pn(level, frequency)


def report_text(context, runs, results, isf_values):
    by = {(run.kind, run.factor): result for run, result in zip(runs, results)}
    frequency = 1 / float(np.mean([by[(kind, factor)]["period_s"] for kind in CYCLES for factor in FACTORS]))
    white, flicker = combined(by, frequency)
    second_db = dbc(white + flicker)
    isf_white = power_sum_dbc(isf_values["pn_thermal_dbc"], isf_values["pn_tail_thermal_dbc"])
    isf_flicker = power_sum_dbc(isf_values["pn_flicker_dbc"], isf_values["pn_tail_flicker_dbc"])
    difference, agrees = agreement(second_db, isf_values["pn_1m_dbc"])
    per_factor = {factor: dbc(by[("white", factor)]["pn"] + by[("flicker", factor)]["pn"]) for factor in FACTORS}
    quiet = by[("quiet", 1)]["x"]
    floors = [floor_share(quiet, by[("white", FACTORS[0])]["x"], structure, WHITE_LAGS),
              floor_share(quiet, by[("flicker", FACTORS[0])]["x"],
                          lambda x, lag: allan(x, by[("quiet", 1)]["period_s"], lag), FLICKER_LAGS)]
    cpu = sum(run.cpu_s for run in runs)
    first, second = FACTORS

    runs_rows = ["| run | K | cycles | figure / K | halves / K | L(1 MHz), dBc/Hz | CPU, s |",
                 "|---|---|---|---|---|---|---|"]
    for run, result in zip(runs, results):
        if run.kind == "quiet":
            runs_rows.append(f"| quiet | - | {result['cycles']} | - | - | - | {run.cpu_s:.0f} |")
            continue
        name, value = ("c", result["c"]) if run.kind == "white" else ("h", result["h"])
        unit = " s" if run.kind == "white" else ""
        parts = ", ".join(f"{part:.3g}" for part in result["halves"])
        runs_rows.append(f"| {run.kind} | {run.factor:g} | {result['cycles']} | {name} = {value:.4g}{unit} | {parts} | "
                         f"{dbc(result['pn']):.2f} | {run.cpu_s:.0f} |")
    rate_rows = ["| lag, cycles | " + " | ".join(f"K = {factor:g}" for factor in FACTORS) + " |",
                 "|---|" + "---|" * len(FACTORS)]
    for lag in WHITE_LAGS:
        rate_rows.append(f"| {lag} | " + " | ".join(f"{by[('white', factor)]['rate'][lag]:.3e}" for factor in FACTORS)
                         + " |")
    allan_rows = ["| lag, cycles | " + " | ".join(f"K = {factor:g}" for factor in FACTORS) + " |",
                  "|---|" + "---|" * len(FACTORS)]
    for lag in FLICKER_LAGS:
        cells = [by[("flicker", factor)]["allan"].get(lag) for factor in FACTORS]
        if any(cell is not None for cell in cells):
            allan_rows.append(f"| {lag} | " + " | ".join("-" if cell is None else f"{cell:.3e}" for cell in cells)
                              + " |")
    compare_rows = ["| part | second simulation, dBc/Hz | ISF, dBc/Hz |", "|---|---|---|",
                    f"| white, tank and tail | {dbc(white):.2f} | {isf_white:.2f} |",
                    f"| 1/f, OUTP-TAIL and tail | {dbc(flicker):.2f} | {isf_flicker:.2f} |",
                    f"| total | {second_db:.2f} | {isf_values['pn_1m_dbc']:.2f} |"]
    scatter = max(abs(dbc(result["halves"][0] / result["halves"][1])) for run, result in zip(runs, results)
                  if run.kind != "quiet")

    return "\n".join([
        "# Second simulation of L(1 MHz)",
        "",
        f"The core runs as the isf bench ran it at tt ({context['run']}, run.sp sha256 {context['hash']}),",
        f"with that run's header, models and cells, the {context['netlist']} gm cell among them, at code",
        f"{context['code']} and Vtune {context['tune']:g} V. The bench's injection sources and noise probes carry no",
        "current in a transient without injections and are left out. Each run starts from the operating point",
        f"with the bench's charge kick and steps at a fixed {STEP_SHARE}th of the bench's period.",
        "",
        "## 1. Noise sources",
        "",
        "trnoise current sources are sized from the bench's .noise figures, with every density scaled by a",
        "factor K. The white run holds the diff probe's white level across the tank (OUTN to OUTP) and the tail",
        "probe's white level from TAIL to VSS, sampled at the time step. The 1/f run holds the 1/f parts of the",
        "OUTP-TAIL and tail probes, each k = f_low (S_low - S_white), sampled once a period. The two parts add,",
        "as the parts of the ISF budget do.",
        BASIS[context["basis"]],
        "",
        f"A step of a {STEP_SHARE}th of the period suffices, because the error of a fixed step repeats every",
        "cycle and does not diffuse, and the white samples, joined by straight lines, lose",
        f"{-dbc(float(np.sinc(1 / STEP_SHARE) ** 4)):.3f} dB at f0 and "
        f"{-dbc(float(np.sinc(3 / STEP_SHARE) ** 4)):.2f} dB at 3 f0. The quiet run, without sources, reaches at",
        f"most {floors[0]:.1e} of the timing change of the white run at K = {first:g}, and {floors[1]:.1e} of the",
        "Allan variance of the 1/f run, over the same lags.",
        "",
        "## 2. Phase diffusion",
        "",
        f"The rising zero crossings after {SETTLE_CYCLES} cycles, less an ideal clock fitted to them, give the",
        "timing deviation x. In the white run a line through the mean square of x(n + m) - x(n) over",
        f"m = {WHITE_LAGS[0]} to {WHITE_LAGS[-1]} cycles gives the slope c, and L = c f0^2 / df^2. In the 1/f run",
        "the Allan variance of the fractional frequency stands on a plateau of 2 ln2 h, averaged over lags",
        f"from {FLICKER_LAGS[0]} cycles to a {FLICKER_SHARE}th of the record, and L = h f0^2 / (2 df^3).",
        "K is divided out of c and h, and each is averaged over the two factors. The figures of the two halves",
        "of a record show its statistical scatter.",
        "",
        "ngspice fills the pool that trnoise draws from at start-up from its process id, and neither",
        ".option seed nor setseed reaches it. A rerun therefore draws other samples, and its figures move",
        "by about the scatter of the halves.",
        "",
        "## 3. Runs",
        "",
        f"The runs of revision {context['revision']} were made by `make pn-second-simulation`",
        f"(`{context['command']}`), with at most two ngspice processes at once. They are listed in the",
        f"following table, at a period of {1e12 / frequency:.2f} ps. The CPU time is {cpu:.0f} s in all.",
        "",
        *runs_rows,
        "",
        "The mean square timing change of the white runs over m cycles, divided by m T and by K, is listed in",
        "the following table. It equals c where the timing diffuses.",
        "",
        *rate_rows,
        "",
        "The Allan variance of the 1/f runs, divided by K, is listed in the following table.",
        "",
        *allan_rows,
        "",
        "## 4. Comparison",
        "",
        "The second simulation and the ISF figures of the same run folder are compared in the following table.",
        "",
        *compare_rows,
        "",
        f"The total is {per_factor[first]:.2f} dBc/Hz at K = {first:g} and {per_factor[second]:.2f} dBc/Hz at",
        f"K = {second:g}, {per_factor[second] - per_factor[first]:+.2f} dB apart, while the halves of one record "
        f"differ by up to {scatter:.1f} dB.",
        f"The second simulation lies {difference:+.2f} dB from the ISF figure, so the two "
        f"{'agree' if agrees else 'do not agree'} within {AGREEMENT_DB:g} dB.",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="L(1 MHz) from phase diffusion under trnoise sources")
    parser.add_argument("--run", default=str(RUN), help="the isf bench's run folder at tt")
    parser.add_argument("--spiceinit", help="ngspice start-up file of that run, by default its spice folder's")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--scale", type=float, default=1.0, help="share of the cycles of every run")
    args = parser.parse_args()
    started = time.process_time()

    # snapshot of the isf run
    source = Path(args.run).resolve()
    spiceinit = Path(args.spiceinit) if args.spiceinit else source.parents[2] / "spice" / ".spiceinit"
    build = Path(args.build)
    snapshot = build / "isf_run"
    shutil.rmtree(snapshot, ignore_errors=True)
    snapshot.mkdir(parents=True)
    for name, path in (("run.sp", source / "run.sp"), ("run.log", source / "run.log"),
                       ("post.log", source / "post.log"), ("cells.spice", source / "cells.spice"),
                       ("spiceinit", spiceinit)):
        if not path.is_file():
            raise StudyError(f"{path} is missing; 'signoff sim signoff/vco2g44.toml isf --corner tt' makes it")
        shutil.copy(path, snapshot / name)
    for path in source.glob("isf_e0_noise_*.txt"):
        shutil.copy(path, snapshot / path.name)

    values = bench_values(snapshot / "run.log")
    densities, basis = probe_densities(snapshot, values)
    isf_values = isf_figures(snapshot / "post.log")
    header = bench_header(snapshot / "run.sp")
    code = bench_code(snapshot / "run.sp")
    design = design_file.load(DESIGN)
    context = {"run": shown(source), "netlist": gm_netlist(snapshot / "cells.spice"),
               "hash": hashlib.sha256((snapshot / "run.sp").read_bytes()).hexdigest()[:12], "code": code,
               "tune": values["tune_v"], "revision": revision(), "basis": basis,
               "command": "doc/calc/pn_second_simulation.py"
                          + ("" if source == RUN else f" --run {shown(source)}")
                          + ("" if args.scale == 1 else f" --scale {args.scale:g}")}

    # runs, the longest first
    runs = [Run(kind, factor, round(args.scale * CYCLES[kind]), build / f"{kind}_k{factor:g}")
            for factor in FACTORS for kind in CYCLES]
    runs.append(Run("quiet", 1, round(args.scale * QUIET_CYCLES), build / "quiet"))
    cost = {"white": 4, "flicker": 1, "quiet": 1}
    runs.sort(key=lambda run: -run.cycles * cost[run.kind])
    decks = {run.folder: deck_text(header, noise_lines(densities, values["noise_low_hz"], run.kind, run.factor,
                                                       values["period_s"]),
                                   design, code, values["tune_v"], values["period_s"], run.cycles) for run in runs}
    with ThreadPoolExecutor(args.workers) as pool:
        list(pool.map(lambda run: simulate(run, decks[run.folder], snapshot), runs))
    order = ("white", "flicker", "quiet")
    runs.sort(key=lambda run: (order.index(run.kind), run.factor))
    results = [analyse(run) for run in runs]

    Path(args.report).write_text(report_text(context, runs, results, isf_values))
    cpu = sum(run.cpu_s for run in runs) + time.process_time() - started
    print(f"pn second simulation: {args.report}, {cpu:.0f} s CPU")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, isf.IsfError, noise.NoiseError, design_file.DesignError) as error:
        raise SystemExit(f"pn second simulation: {error}")
