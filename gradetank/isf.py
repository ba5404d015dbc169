# ==============================================================================
# isf.py  ISF and phase noise from the injection transients
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gradetank.model import fom_dbc

INJECTIONS = 16
RUNS       = ("diff", "outp", "tail")
SOURCES    = ("spiral", "gm", "tank", "bias")
OFFSET_HZ  = 1e6
ORDERS     = 7

# windows of the time shifts, in periods after an injection, after the last
# one and before the first; the benches place injections SPACING cycles apart
SPACING  = 6
SETTLED  = (SPACING - 2.25, SPACING - 0.25)
LATE     = (SETTLED[0] + 4, SETTLED[1] + 4)
BASELINE = (-3.0, -0.5)

# limits of a usable set of runs
AMPLITUDE_LIMIT  = 0.01   # relative move of the peak in the cycle after an injection
SPACING_LIMIT    = 0.01   # injection phase off its slot, in cycles
BASELINE_LIMIT   = 0.01   # phase before the first injection, of the rms phase step
SETTLE_LIMIT_DB  = 0.5    # L(1 MHz) with each run's unsettled phase taken as an error of its ISF
SETTLING_LIMIT   = 0.01   # peak before the first injection against the peak before the last
PERIOD_LIMIT     = 0.002  # period_s against the reference's crossings
SHARE_LIMIT      = 0.05   # sum of a probe's per-device noise against its figure
SLIP_LIMIT       = 0.25   # shift of a matched crossing, in periods
SEARCH_LIMIT_HZ  = 1.0e6  # the search's last pilot against its band edge
STEPS_PER_PERIOD = 50     # the fewest time steps in a period

KEYS = ("tune_v", "vdd_v", "period_s", "step_s", "dq_c", "inductance_h", "supply_a", "noise_low_hz",
        *(f"inject_{k}_s" for k in range(INJECTIONS)),
        *(f"noise_{run}_{part}" for run in RUNS for part in ("white", "low")))

# instance path of each source in a probe's noise file
SOURCE_PATHS = {"spiral": "xl", "gm": "xgm", "tank": "xtank", "bias": "xbias"}
SOURCE_OF    = {prefix: source for source, prefix in SOURCE_PATHS.items()}
CORE_PATH    = "xcore"

# the sources whose noise a run's injection carries. The outp probe shorts
# OUTP to TAIL, and the spiral grounds OUTP at 1 MHz, so MN1's noise flows
# through it too; only the gm cell's devices follow M1's drain current, and
# only the bias cell's the tail's.
CARRIED = {"diff": SOURCES, "outp": ("gm",), "tail": ("bias",)}


# a part of a device's noise in ngspice's noise plot, beside its total
NOISE_PART  = re.compile(r".*(\.(id|rs|rd|rg|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb|1overf)|_thermal|_1overf)$")

POSITIVE = ("vdd_v", "period_s", "step_s", "dq_c", "inductance_h", "supply_a", "noise_low_hz",
            *(f"noise_{run}_white" for run in RUNS))

LOG_LINE = re.compile(r"\s*isf:(.*)")


class IsfError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_log(path):
    """{edge: {key: value}} of the 'isf: EDGE KEY VALUE' lines of an ngspice log."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise IsfError(f"{path}: {error}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LOG_LINE.match(line)
        if not match:
            continue
        words = match[1].split()
        try:
            edge, key, value = int(words[0]), words[1], float(words[2])
        except (ValueError, IndexError):
            raise IsfError(f"{path}:{number}: '{line.strip()}' is not 'isf: EDGE KEY VALUE'") from None
        if len(words) != 3 or edge < 0 or not re.fullmatch(r"\w+", key):
            raise IsfError(f"{path}:{number}: '{line.strip()}' is not 'isf: EDGE KEY VALUE'")
        if not math.isfinite(value):
            raise IsfError(f"{path}:{number}: {key} of edge {edge} is not finite")
        values = found.setdefault(edge, {})
        if key in values and values[key] != value:
            raise IsfError(f"{path}:{number}: {key} of edge {edge} is given twice, as {values[key]:g} and {value:g}")
        values[key] = value
    return found


def noise_shares(path, white):
    """A^2/Hz of each source in ngspice's noise plot of a probe, whose
    per-device entries are densities in V/sqrt(Hz) across the 1 ohm probe.
    They must add up to the probe's own figure, white."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise IsfError(f"{path}: {error}") from None
    shares = dict.fromkeys(SOURCES, 0.0)
    found = 0
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(onoise\S+)\s*=\s*(\S+)\s*", line)
        if not match or match[1] == "onoise_spectrum" or NOISE_PART.match(match[1]):
            continue
        try:
            density = float(match[2])
        except ValueError:
            raise IsfError(f"{path}: '{line.strip()}' is not a number") from None
        path_names = re.sub(r"^onoise(\.m\.|_r\.|_c\.|\.)", "", match[1]).split(".")
        # a core from its schematic holds the cells as instances of its own
        if path_names[0] == CORE_PATH and len(path_names) > 1 and path_names[1] in SOURCE_OF:
            path_names = path_names[1:]
        instance = path_names[0]
        source = SOURCE_OF.get(instance)
        if source is None:
            raise IsfError(f"{path}: {match[1]} belongs to no source of the budget")
        shares[source] += density * density
        found += 1
    if not found:
        raise IsfError(f"{path}: no device noise")
    total = sum(shares.values())
    if abs(total / white - 1) > SHARE_LIMIT:
        raise IsfError(f"{path}: the shares add up to {total:.4g} A^2/Hz against the probe's "
                       f"{white:.4g}, past {100 * SHARE_LIMIT:g}%")
    return shares


def edge_values(log, edge, path):
    """The keys of one edge, every one present and the physical ones above
    zero."""
    values = log.get(edge)
    if not values:
        raise IsfError(f"{path}: no isf line of edge {edge}")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise IsfError(f"{path}: edge {edge} has no {', '.join(missing)}")
    for key in POSITIVE:
        if values[key] <= 0:
            raise IsfError(f"{path}: {key} of edge {edge} must be above zero, not {values[key]:g}")
    negative = [key for key in KEYS if key.startswith("noise_") and values[key] < 0]
    if negative:
        raise IsfError(f"{path}: edge {edge} has a negative {', '.join(negative)}")
    return values


def read_waveform(path):
    """(time, vd) of an ngspice wrdata file with one time column and vector names."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise IsfError(f"{path}: {error}") from None
    if not lines:
        raise IsfError(f"{path}: empty")
    names = lines[0].lower().split()
    if names[:1] != ["time"] or names.count("vd") != 1 or names.count("time") != 1:
        raise IsfError(f"{path}: the header '{lines[0].strip()}' has no time column followed by vd")
    if len(lines) < 3:
        raise IsfError(f"{path}: fewer than two rows")
    try:
        rows = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise IsfError(f"{path}: garbled row ({error})") from None
    if rows.shape[1] != len(names):
        raise IsfError(f"{path}: {rows.shape[1]} columns under a header of {len(names)}")
    if not np.all(np.isfinite(rows)):
        raise IsfError(f"{path}: a value is not finite")
    time, vd = rows[:, 0], rows[:, names.index("vd")]
    if np.any(np.diff(time) <= 0):
        raise IsfError(f"{path}: time does not increase at row {int(np.argmax(np.diff(time) <= 0)) + 2}")
    return time, vd


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def crossings(time, values):
    """(rising, falling) zero crossings; a sample at exactly zero counts as
    positive. Each is the root of the cubic through the two samples on either
    side, because at a fiftieth of the period a straight line between two
    samples puts a distorted sine's crossing up to 2e-4 rad off, the cubic
    5e-6 rad. A crossing next to the first or last sample is interpolated
    linearly."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    negative = values < 0
    found = []
    for index in (np.flatnonzero(negative[:-1] & ~negative[1:]), np.flatnonzero(~negative[:-1] & negative[1:])):
        before, after = values[index], values[index + 1]
        root = time[index] - before * (time[index + 1] - time[index]) / (after - before)
        inner = (index >= 1) & (index + 2 < time.size)
        if np.any(inner):
            root[inner] = cubic_root(time, values, index[inner], root[inner])
        found.append(root)
    return tuple(found)


def cubic_root(time, values, index, start):
    """Root between samples index and index + 1 of the Lagrange cubic through
    samples index - 1 to index + 2, by Newton's method from start and kept
    inside the interval."""
    nodes = np.stack([time[index + k] for k in (-1, 0, 1, 2)])
    heights = np.stack([values[index + k] for k in (-1, 0, 1, 2)])
    low, high = time[index], time[index + 1]
    root = start.copy()
    for _ in range(6):
        value, slope = np.zeros_like(root), np.zeros_like(root)
        for j in range(4):
            others = [m for m in range(4) if m != j]
            denominator = np.prod([nodes[j] - nodes[m] for m in others], axis=0)
            terms = [root - nodes[m] for m in others]
            value += heights[j] * terms[0] * terms[1] * terms[2] / denominator
            slope += heights[j] * (terms[1] * terms[2] + terms[0] * terms[2] + terms[0] * terms[1]) / denominator
        step = np.where(slope != 0, value / np.where(slope != 0, slope, 1), 0)
        root = np.clip(root - step, low, high)
    return root


def peak(time, values, start, stop):
    """Largest value in [start, stop], on a parabola through the three samples
    at the largest one where its vertex lies between them."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size == 0:
        raise IsfError(f"no sample between {start:.6g} and {stop:.6g} s")
    k = inside[np.argmax(values[inside])]
    if k == 0 or k == time.size - 1:
        return float(values[k])

    # times taken from the middle sample to keep the squares well scaled
    left, right = time[k - 1] - time[k], time[k + 1] - time[k]
    slope_left = (values[k] - values[k - 1]) / -left
    slope_right = (values[k + 1] - values[k]) / right
    curvature = (slope_right - slope_left) / (right - left)
    if curvature >= 0:
        return float(values[k])
    linear = slope_left - curvature * left
    vertex = -linear / (2 * curvature)
    if not left <= vertex <= right:
        return float(values[k])
    return float(values[k] + linear * vertex + curvature * vertex ** 2)


def time_shift(reference, run, start, stop, period):
    """Mean of run minus reference over the crossings whose reference time
    lies in [start, stop], matched by index and type."""
    shifts = []
    for reference_times, run_times in zip(reference, run):
        index = np.flatnonzero((reference_times >= start) & (reference_times <= stop))
        if index.size and index[-1] >= run_times.size:
            raise IsfError(f"the run ends before the crossings up to {stop:.6g} s")
        shifts.append(run_times[index] - reference_times[index])
    shifts = np.concatenate(shifts)
    if shifts.size == 0:
        raise IsfError(f"no crossing between {start:.6g} and {stop:.6g} s")

    # beyond a quarter period the index pairs a crossing with its neighbour
    if np.max(np.abs(shifts)) > SLIP_LIMIT * period:
        raise IsfError(f"a crossing moved by {np.max(np.abs(shifts)) / period:.3f} of a period "
                       f"between {start:.6g} and {stop:.6g} s, past the {SLIP_LIMIT:g} that index matching allows")
    return float(np.mean(shifts))


def phase_steps(reference, run, injections, period):
    """(steps, baseline): the phase step of each injection, rad, an earlier
    crossing being an advance, and the phase before the first one."""
    shifts = [time_shift(reference, run, injections[0] + BASELINE[0] * period,
                         injections[0] + BASELINE[1] * period, period)]
    for time in injections:
        shifts.append(time_shift(reference, run, time + SETTLED[0] * period, time + SETTLED[1] * period, period))
    shifts = np.array(shifts)
    return -2 * math.pi * np.diff(shifts) / period, -2 * math.pi * shifts[0] / period


def settling(reference, run, injections, period):
    """(drift, late), rad: the move of each injection's phase from the window
    one period ahead of its own to its own, and the move of the last one's
    phase from its window to the LATE window. Both are zero once the phase has
    settled before the window. The windows are two periods long because at a
    step near a 50.5th of the period the grid repeats every second cycle, and
    so does the error of each crossing."""
    drift = []
    for time in injections:
        ahead = time_shift(reference, run, time + (SETTLED[0] - 1) * period, time + (SETTLED[1] - 1) * period,
                           period)
        own = time_shift(reference, run, time + SETTLED[0] * period, time + SETTLED[1] * period, period)
        drift.append(own - ahead)
    last = injections[-1]
    late = time_shift(reference, run, last + LATE[0] * period, last + LATE[1] * period, period)
    return -2 * math.pi * np.array(drift) / period, -2 * math.pi * (late - own) / period


def injection_phases(rising, injections, period):
    """Phase of each injection after the last rising crossing of the reference, rad."""
    phases = []
    for time in injections:
        before = rising[rising < time]
        if before.size == 0:
            raise IsfError(f"no rising crossing of the reference before the injection at {time:.6g} s")
        phases.append(2 * math.pi * (time - before[-1]) / period)
    return np.array(phases)


def check_spacing(phases, count=INJECTIONS):
    """Refuse phases that are not count equally spaced values of a cycle."""
    phases = np.asarray(phases, float)
    if phases.size != count:
        raise IsfError(f"{phases.size} injection phases, not {count}")
    slot = 2 * math.pi / count
    offset = np.angle(np.mean(np.exp(1j * count * phases))) / count
    slots = np.round((phases - offset) / slot)
    errors = (phases - offset - slots * slot) / (2 * math.pi)
    worst = int(np.argmax(np.abs(errors)))
    if abs(errors[worst]) > SPACING_LIMIT:
        raise IsfError(f"injection {worst} lies {abs(errors[worst]):.4f} of a cycle off its slot, "
                       f"past {SPACING_LIMIT:g}; the phases are not equally spaced")
    if len(set(np.mod(slots, count).astype(int))) != count:
        raise IsfError("two injections share a phase slot; the phases are not equally spaced")


def amplitude_change(reference, run, injections, period):
    """Largest relative move of the peak |vd| in the cycle after each injection."""
    changes = []
    for time in injections:
        before = peak(reference[0], np.abs(reference[1]), time, time + period)
        after = peak(run[0], np.abs(run[1]), time, time + period)
        changes.append(abs(after / before - 1))
    return max(changes)


# ------------------------------------------------------------------------------
# ISF
# ------------------------------------------------------------------------------

def true_period(period, step):
    """The period that the trapezoidal rule at a fixed step reads as period:
    it turns w into (2 / h) atan(w h / 2)."""
    if not 0 < step < period / 2:
        raise IsfError(f"a step of {step:.6g} s does not resolve a period of {period:.6g} s")
    return math.pi * step / math.tan(math.pi * step / period)


def tank_charge(period, inductance, peak_v):
    """q_max = C_d V_d, with C_d = 1 / (w0^2 L)."""
    return peak_v * period ** 2 / (4 * math.pi ** 2 * inductance)


def gamma_rms(gamma):
    return float(np.sqrt(np.mean(np.square(gamma))))


def fourier(phases, gamma, orders=ORDERS):
    """(c, theta) of Gamma(x) = c0/2 + sum c_n cos(n x + theta_n), n = 0 .. orders."""
    phases, gamma = np.asarray(phases, float), np.asarray(gamma, float)
    c, theta = [2 * float(np.mean(gamma))], [0.0]
    for n in range(1, orders + 1):
        term = 2 * np.mean(gamma * np.exp(-1j * n * phases))
        c.append(float(abs(term)))
        theta.append(float(np.angle(term)))
    return c, theta


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def flicker_corner(white, low, low_hz):
    """Corner of a white plus 1/f current noise from its PSD at two frequencies."""
    return low_hz * (low / white - 1) if low > white else 0.0


def pn_thermal(white, gamma, charge, offset_hz=OFFSET_HZ):
    """Eq 2-18 as a power ratio, 1/Hz."""
    return white * (gamma / charge) ** 2 / (2 * (2 * math.pi * offset_hz) ** 2)


def pn_flicker(white, c0, charge, corner_hz, offset_hz=OFFSET_HZ):
    """Eq 2-19 as a power ratio, 1/Hz."""
    return white * (c0 / charge) ** 2 / (8 * (2 * math.pi * offset_hz) ** 2) * corner_hz / offset_hz


def dbc(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def worse_edge(pn_by_edge):
    """The edge with the higher phase noise; the first one on a tie."""
    edges = list(pn_by_edge)
    if not edges:
        raise IsfError("no edge to compare")
    return max(edges, key=lambda edge: (pn_by_edge[edge], -edges.index(edge)))


# ------------------------------------------------------------------------------
# One edge
# ------------------------------------------------------------------------------

def injection_times(values):
    period = values["period_s"]
    times = np.array([values[f"inject_{k}_s"] for k in range(INJECTIONS)])
    gaps = np.diff(times)
    if np.any(gaps <= SETTLED[1] * period):
        k = int(np.argmax(gaps <= SETTLED[1] * period))
        raise IsfError(f"injection {k + 1} is not later than the window of injection {k}, "
                       f"{SETTLED[1]:g} periods after it")
    return times


def measure_run(folder, edge, run, reference, reference_crossings, injections, period):
    path = Path(folder) / f"isf_e{edge}_{run}.data"
    waveform = read_waveform(path)
    run_crossings = crossings(*waveform)

    # both runs are the same transient up to the first injection
    before = injections[0] + BASELINE[1] * period
    counts = [sum(int(np.sum(times < before)) for times in found) for found in (reference_crossings, run_crossings)]
    if counts[0] != counts[1]:
        raise IsfError(f"{path}: {counts[1]} crossings before {before:.6g} s against the reference's {counts[0]}")

    change = amplitude_change(reference, waveform, injections, period)
    if change > AMPLITUDE_LIMIT:
        raise IsfError(f"{path}: the amplitude moves by {100 * change:.2f}% after an injection, past "
                       f"{100 * AMPLITUDE_LIMIT:g}%; dq is too large")

    try:
        steps, baseline = phase_steps(reference_crossings, run_crossings, injections, period)
    except IsfError as error:
        raise IsfError(f"{path}: {error}") from None
    spread = float(np.sqrt(np.mean(steps ** 2)))
    if spread == 0:
        raise IsfError(f"{path}: no injection moved the phase")
    if abs(baseline) > BASELINE_LIMIT * spread:
        raise IsfError(f"{path}: the phase before the first injection is {baseline:.3e} rad, past "
                       f"{BASELINE_LIMIT:g} of the rms step of {spread:.3e} rad; the run is not the reference's transient")

    # how far the phase still moves in and after the windows
    try:
        drift, late = settling(reference_crossings, run_crossings, injections, period)
    except IsfError as error:
        raise IsfError(f"{path}: {error}") from None
    moves = {"drift": float(np.sqrt(np.mean(drift ** 2))) / spread, "late": abs(late) / spread}
    return steps, change, moves


def analyse_edge(folder, edge, values):
    """The ISF of the three injection runs of one edge and its phase-noise budget."""
    folder = Path(folder)
    period = values["period_s"]
    injections = injection_times(values)

    # reference
    path = folder / f"isf_e{edge}_ref.data"
    reference = read_waveform(path)
    reference_crossings = crossings(*reference)
    start, stop = injections[0] + BASELINE[0] * period, injections[-1] + LATE[1] * period
    if reference[0][0] > start or reference[0][-1] < stop:
        raise IsfError(f"{path}: runs from {reference[0][0]:.6g} to {reference[0][-1]:.6g} s, "
                       f"not over {start:.6g} to {stop:.6g} s")
    rising = reference_crossings[0][(reference_crossings[0] >= start) & (reference_crossings[0] <= stop)]
    if rising.size < 2:
        raise IsfError(f"{path}: no oscillation between {start:.6g} and {stop:.6g} s")
    measured = (rising[-1] - rising[0]) / (rising.size - 1)
    if abs(measured / period - 1) > PERIOD_LIMIT:
        raise IsfError(f"{path}: the reference's period is {measured:.6g} s against period_s {period:.6g} s, "
                       f"past {100 * PERIOD_LIMIT:g}%")
    try:
        phases = injection_phases(reference_crossings[0], injections, period)
        check_spacing(phases)
    except IsfError as error:
        raise IsfError(f"{path}: {error}") from None
    inside = (reference[0] >= start) & (reference[0] <= stop)
    step = float(np.max(np.diff(reference[0][inside])))
    if step > period / STEPS_PER_PERIOD:
        raise IsfError(f"{path}: steps of up to {step:.6g} s, more than a {STEPS_PER_PERIOD}th of the period "
                       f"{period:.6g} s")

    # the swing must have settled before the first injection
    first = peak(reference[0], np.abs(reference[1]), injections[0] - period, injections[0])
    last = peak(reference[0], np.abs(reference[1]), injections[-1] - period, injections[-1])
    if abs(first / last - 1) > SETTLING_LIMIT:
        raise IsfError(f"{path}: the peak before the first injection is {first:.6g} V against {last:.6g} V before the "
                       f"last, past {100 * SETTLING_LIMIT:g}%; the swing has not settled")

    # q_max and f at the period that the step's warping hides
    settled = true_period(period, values["step_s"])
    charge = tank_charge(settled, values["inductance_h"], peak(*reference, start, stop))

    # injections
    figures = {"q_max_c": charge, "f_ghz": 1e-9 / settled, "amplitude_change": 0.0, "phases": np.asarray(phases),
               "settling": abs(first / last - 1), "drift": 0.0, "late": 0.0}
    coefficients, unsettled = {}, {}
    for run in RUNS:
        steps, change, moves = measure_run(folder, edge, run, reference, reference_crossings, injections, period)
        figures["drift"] = max(figures["drift"], moves["drift"])
        figures["late"] = max(figures["late"], moves["late"])
        unsettled[run] = max(moves.values())
        gamma = charge * steps / values["dq_c"]
        figures[f"gamma_{run}"] = gamma
        coefficients[run] = fourier(phases, gamma)
        figures[f"gamma_rms_{run}"] = gamma_rms(gamma)
        figures[f"c0_{run}"] = coefficients[run][0][0]
        figures["amplitude_change"] = max(figures["amplitude_change"], change)

    # budget, each run weighted by the noise of the sources it carries
    shares = {(run, part): noise_shares(Path(folder) / f"isf_e{edge}_noise_{run}_{part}.txt",
                                        values[f"noise_{run}_{part}"])
              for run in RUNS for part in ("white", "low")}
    carried = {(run, part): sum(found[source] for source in CARRIED[run]) for (run, part), found in shares.items()}
    corners = {run: flicker_corner(carried[run, "white"], carried[run, "low"], values["noise_low_hz"])
               for run in RUNS}
    parts = {
        "thermal":      pn_thermal(carried["diff", "white"], figures["gamma_rms_diff"], charge),
        "flicker":      pn_flicker(carried["outp", "white"], figures["c0_outp"], charge, corners["outp"]),
        "tail_thermal": pn_thermal(carried["tail", "white"], figures["gamma_rms_tail"], charge),
        "tail_flicker": pn_flicker(carried["tail", "white"], figures["c0_tail"], charge, corners["tail"]),
    }
    figures |= {f"pn_{name}": ratio for name, ratio in parts.items()}
    figures["pn_total"] = sum(parts.values())

    # the phase must have settled before each window: a move of x of a run's
    # rms step, in a window or after the last one, may stand for an error of
    # x in each of its ISF values
    runs_of = {"thermal": "diff", "flicker": "outp", "tail_thermal": "tail", "tail_flicker": "tail"}
    moved = sum(ratio * (1 + unsettled[runs_of[name]]) ** 2 for name, ratio in parts.items())
    figures["settle_db"] = dbc(moved) - dbc(figures["pn_total"])
    if figures["settle_db"] > SETTLE_LIMIT_DB:
        worst = max(unsettled, key=unsettled.get)
        raise IsfError(f"{folder / f'isf_e{edge}_{worst}.data'}: the phase still moves by up to "
                       f"{100 * unsettled[worst]:.1f}% of the run's rms step in or after its window, which may move "
                       f"L(1 MHz) by {figures['settle_db']:.2f} dB, past {SETTLE_LIMIT_DB:g} dB; the phase has not "
                       f"settled within the spacing")
    figures |= {f"pn_share_{source}": pn_thermal(share, figures["gamma_rms_diff"], charge)
                for source, share in shares["diff", "white"].items()}
    figures |= {f"corner_{run}_hz": corner for run, corner in corners.items()}
    figures["power_w"] = values["vdd_v"] * values["supply_a"]
    figures["tune_v"] = values["tune_v"]
    return figures, coefficients


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report_lines(figures, suffix=""):
    """The figures of one edge as 'name = number'."""
    printed = [
        ("gamma_rms",           figures["gamma_rms_diff"]),
        ("c0",                  figures["c0_outp"]),
        ("pn_1m_dbc",           dbc(figures["pn_total"])),
        ("pn_thermal_dbc",      dbc(figures["pn_thermal"])),
        ("pn_flicker_dbc",      dbc(figures["pn_flicker"])),
        ("pn_tail_dbc",         dbc(figures["pn_tail_thermal"] + figures["pn_tail_flicker"])),
        ("pn_tail_thermal_dbc", dbc(figures["pn_tail_thermal"])),
        ("pn_tail_flicker_dbc", dbc(figures["pn_tail_flicker"])),
        ("gamma_rms_outp",      figures["gamma_rms_outp"]),
        ("c0_diff",             figures["c0_diff"]),
        ("gamma_rms_tail",      figures["gamma_rms_tail"]),
        ("c0_tail",             figures["c0_tail"]),
        ("f_ghz",               figures["f_ghz"]),
        ("tune_v",              figures["tune_v"]),
        ("amplitude_change",    figures["amplitude_change"]),
        ("settling",            figures["settling"]),
        ("drift",               figures["drift"]),
        ("late",                figures["late"]),
        ("settle_db",           figures["settle_db"]),
        ("corner_outp_mhz",     figures["corner_outp_hz"] * 1e-6),
        ("corner_tail_mhz",     figures["corner_tail_hz"] * 1e-6),
        *((f"pn_share_{source}_dbc", dbc(figures[f"pn_share_{source}"])) for source in SOURCES),
    ]
    return [f"{name}{suffix} = {value:.6g}" for name, value in printed]


def coefficient_lines(coefficients, edge):
    """Fourier coefficients of the three runs, as a table without '='."""
    lines = [f"isf coefficients of edge {edge}, c_n and theta_n (rad)",
             "  n" + "".join(f"  {run + ' c_n':>12}  {run + ' theta_n':>12}" for run in RUNS)]
    for n in range(ORDERS + 1):
        lines.append(f"{n:3d}" + "".join(f"  {coefficients[run][0][n]:12.5g}  {coefficients[run][1][n]:12.4f}"
                                          for run in RUNS))
    return lines


def isf_command(folder):
    path = Path(folder) / "run.log"
    log = read_log(path)
    figures, coefficients = analyse_edge(folder, 0, edge_values(log, 0, path))
    return report_lines(figures) + coefficient_lines(coefficients, 0)


def band_edge(values, edge, path):
    """The search's last pilot must run at its band edge."""
    missing = [key for key in ("target_hz", "search_hz") if key not in values]
    if missing:
        raise IsfError(f"{path}: edge {edge} has no {', '.join(missing)}; the search did not reach the band")
    off = values["search_hz"] - values["target_hz"]
    if not abs(off) <= SEARCH_LIMIT_HZ:
        raise IsfError(f"{path}: edge {edge} runs at {values['search_hz']:.6g} Hz against its band edge "
                       f"{values['target_hz']:.6g} Hz, past {SEARCH_LIMIT_HZ:g} Hz")
    return values


def pn_command(folder):
    path = Path(folder) / "run.log"
    log = read_log(path)
    results = {edge: analyse_edge(folder, edge, band_edge(edge_values(log, edge, path), edge, path)) for edge in (0, 1)}
    lines = []
    for edge, (figures, _) in results.items():
        lines += report_lines(figures, f"_edge{edge}")
    worse = worse_edge({edge: dbc(figures["pn_total"]) for edge, (figures, _) in results.items()})
    figures = results[worse][0]
    noise = dbc(figures["pn_total"])
    lines += [f"pn_1m_dbc = {noise:.6g}",
              f"fom_dbc = {fom_dbc(noise, figures['power_w'], figures['f_ghz'] * 1e9, OFFSET_HZ):.6g}"]
    for edge, (_, coefficients) in results.items():
        lines += coefficient_lines(coefficients, edge)
    return lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gradetank.isf",
                                     description="ISF and phase noise of the injection transients in $SIGNOFF_DIR")
    parser.add_argument("mode", choices=("isf", "pn"), help="isf: edge 0; pn: edges 0 and 1 and the worse")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise IsfError("SIGNOFF_DIR is not set")
        lines = isf_command(folder) if args.mode == "isf" else pn_command(folder)
    except IsfError as error:
        print(f"isf: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
