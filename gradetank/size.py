# ==============================================================================
# size.py  sizing of a frequency plan into design.toml
# ==============================================================================

import json
import math
import resource
from dataclasses import replace
from pathlib import Path

import numpy as np

from gradetank import core_model, design as design_file, parasitics, plan as plan_module, spiral, tables
from gradetank.core_model import ModelError, Sizes
from gradetank.design import DesignError

SEED          = 1
POPULATION    = 6       # members per variable
GENERATIONS   = 40
STRATEGY      = "best1bin"
RECOMBINATION = 0.9
MUTATION      = (0.5, 1.0)
POLISH        = 600     # new candidates of the compass search, at most
PROCESS_STEPS = (0.25, 0.5, 0.75)
GRID_UM       = 0.005
PENALTY       = 1000.0
SHORTFALL_CAP = 1000.0  # largest scaled shortfall of one constraint
INFEASIBLE    = 100.0   # more than the spread of FOM over all candidates
UNEVALUABLE   = 1.0e12  # above every cost that the penalties can reach

# The tail mirror's ratio is not searched: each candidate takes the largest
# whose core current meets the current margin at every corner.
MIRROR_RATIOS = (24, 60)

VARACTOR_W = tables.VARACTOR_W_UM
VARACTOR_L = tables.VARACTOR_L_UM
SWITCH_UNITS = (4.0, 8.0, 16.0)

# variable: (low, high, kind); "group" is a count of 8 fingers
VARIABLES = (
    ("outer_um", 300.0, 450.0, "grid"),
    ("width_um", 4.0, 20.0, "grid"),
    ("spacing_um", 1.6, 4.0, "grid"),
    ("turns", 2, 5, "integer"),
    ("cross_groups", 2, 12, "integer"),
    ("aux_groups", 1, 4, "integer"),
    ("varactor_w", 0, len(VARACTOR_W) - 1, "integer"),
    ("varactor_l", 0, len(VARACTOR_L) - 1, "integer"),
    ("varactor_count", 1, 60, "integer"),
    ("mim_um", 4.0, 30.0, "grid"),
    ("switch", 0, len(SWITCH_UNITS) - 1, "integer"),
    ("vb_v", 0.0, 0.4, "grid"),
)


class SizingError(DesignError):
    pass


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

# the plan's names of the variables, with the search's own: a size, a count of
# 8 fingers, or the index of a table size
RANGES = {
    "outer_um": ("outer_um", None), "width_um": ("width_um", None), "spacing_um": ("spacing_um", None),
    "turns": ("turns", None), "cross_fingers": ("cross_groups", 8), "aux_fingers": ("aux_groups", 8),
    "varactor_w_um": ("varactor_w", VARACTOR_W), "varactor_l_um": ("varactor_l", VARACTOR_L),
    "varactor_count": ("varactor_count", None), "mim_um": ("mim_um", None), "switch_um": ("switch", SWITCH_UNITS),
    "vb_v": ("vb_v", None),
}


def bounds_of(plan):
    """The search's bounds, narrowed by the plan's [ranges]."""
    bounds = {name: (low, high) for name, low, high, _ in VARIABLES}
    for key, (low, high) in plan.ranges.items():
        if key not in RANGES:
            raise SizingError(f"{plan.path}: ranges.{key} names no variable; there are {', '.join(RANGES)}")
        name, scale = RANGES[key]
        if scale is None:
            narrowed = (low, high)
        elif isinstance(scale, int):
            narrowed = (low / scale, high / scale)
        else:
            inside = [index for index, value in enumerate(scale) if low - 1e-9 <= value <= high + 1e-9]
            if not inside:
                raise SizingError(f"{plan.path}: ranges.{key} holds no table size")
            narrowed = (inside[0], inside[-1])
        widest = bounds[name]
        if narrowed[0] < widest[0] - 1e-9 or narrowed[1] > widest[1] + 1e-9:
            raise SizingError(f"{plan.path}: ranges.{key} reaches outside the search")
        bounds[name] = narrowed
    return [bounds[name] for name, *_ in VARIABLES]


def snap(vector, bounds=None):
    """The vector on the grid and the integers that a design can hold."""
    snapped = []
    bounds = bounds or [(low, high) for _, low, high, _ in VARIABLES]
    for value, (low, high), (_, _, _, kind) in zip(vector, bounds, VARIABLES):
        value = min(max(float(value), low), high)
        snapped.append(int(round(value)) if kind == "integer" else round(round(value / GRID_UM) * GRID_UM, 6))
    return tuple(snapped)


def sizes_of(vector, ratio=MIRROR_RATIOS[1]):
    (outer, width, spacing, turns, cross_groups, aux_groups, var_w, var_l, var_count, mim, switch,
     vb) = snap(vector)
    coil = spiral.Spiral(outer, width, spacing, turns, width, round(2 * width + spacing, 6), 16)
    return Sizes(spiral=coil, cross_fingers=8 * cross_groups, aux_fingers=8 * aux_groups,
                 varactor_w_um=float(VARACTOR_W[var_w]), varactor_l_um=float(VARACTOR_L[var_l]),
                 varactor_count=var_count, mim_w_um=mim, mim_l_um=mim, switch_um=SWITCH_UNITS[switch],
                 mirror_ratio=ratio, vb_v=vb)


def vector_of(sizes):
    """The search vector of a design's sizes; a size the search cannot hold
    is an error."""
    coil = sizes.spiral
    try:
        vector = (coil.outer_um, coil.width_um, coil.spacing_um, coil.turns, sizes.cross_fingers / 8,
                  sizes.aux_fingers / 8, list(VARACTOR_W).index(sizes.varactor_w_um),
                  list(VARACTOR_L).index(sizes.varactor_l_um), sizes.varactor_count, sizes.mim_w_um,
                  SWITCH_UNITS.index(sizes.switch_um), sizes.vb_v)
    except ValueError as error:
        raise SizingError(f"the start design holds a size that the search does not ({error})") from None
    for value, (name, low, high, kind) in zip(vector, VARIABLES):
        if not low <= value <= high or (kind == "integer" and value != int(value)):
            raise SizingError(f"the start design's {name} = {value:g} is outside the search")
    if sizes.mim_l_um != sizes.mim_w_um or coil.underpass_width_um != coil.width_um:
        raise SizingError("the start design holds a size that the search does not (a MIM or underpass shape)")
    return [float(value) for value in vector]


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def process_points(plan, figures):
    """Coverage margin (MHz) at process points between tt and each extreme
    corner of the same temperature, the tank capacitance taken linearly;
    each point gives the margin at the model's capacitance and the least
    margin under the tolerance."""
    typical = {corner.temp: corner.name for corner in plan.corners if corner.process == "tt"}
    margins = {}
    for corner in plan.corners:
        if corner.process == "tt" or corner.temp not in typical:
            continue
        start, end = figures[typical[corner.temp]], figures[corner.name]
        for step in PROCESS_STEPS:
            low = 1 / np.sqrt((1 - step) / np.array(start["f_low_ghz"]) ** 2 + step / np.array(end["f_low_ghz"]) ** 2)
            high = 1 / np.sqrt((1 - step) / np.array(start["f_high_ghz"]) ** 2
                               + step / np.array(end["f_high_ghz"]) ** 2)
            codes = core_model.covering_codes(plan, low * 1e9, high * 1e9)
            margins[f"{typical[corner.temp]}-{corner.name} at {step:g}"] = (
                codes[1][1] / 1e6, min(codes[0][1], codes[2][1]) / 1e6)
    return margins


def area_um2(plan, sizes):
    """Bounding box of the spiral with the core along one side."""
    outer = sizes.spiral.outer_um
    return outer * (outer + plan.fixed["core_height_um"])


def violations(plan, figures, sizes):
    """Each constraint's shortfall, scaled so that 1 is a large miss; 0 is met."""
    margins = plan.margins
    found = {}
    for name, item in figures.items():
        found[f"coverage at {name}"] = max(0.0, -item["coverage_margin_mhz"]) / 100
        found[f"coverage under the tolerance at {name}"] = max(0.0, -item["tolerance_margin_mhz"]) / 100
        found[f"start-up at {name}"] = max(0.0, margins["startup_ratio"] - item["startup_ratio"]) / margins["startup_ratio"]
        found[f"swing at {name}"] = max(0.0, margins["swing_vpp"] - item["swing_vpp"]) / margins["swing_vpp"]
        found[f"phase noise at {name}"] = max(0.0, item["pn_dbc"] - margins["phase_noise_dbc"]) / 3
        found[f"current at {name}"] = max(0.0, item["core_ma"] - margins["current_ma"]) / margins["current_ma"]
        found[f"tail saturation at {name}"] = max(0.0, margins["tail_saturation_mv"] - item["tail_margin_mv"]) / 50
        limit = plan.conditions["vdd_v"] - margins["vibias_headroom_v"]
        found[f"V(IBIAS) at {name}"] = max(0.0, item["v_ibias_v"] - limit) / 0.1
    for name, (margin, tolerance) in process_points(plan, figures).items():
        found[f"coverage between {name}"] = max(0.0, -margin) / 100
        found[f"coverage under the tolerance between {name}"] = max(0.0, -tolerance) / 100
    found["area"] = max(0.0, area_um2(plan, sizes) - margins["area_um2"]) / margins["area_um2"]
    if not spiral.in_sizing_range(sizes.spiral):
        found["spiral sizing range"] = 1.0
    return found


def core_ma(plan, contexts, sizes):
    """The largest core current over the corners, IBIAS counted."""
    ibias = plan.conditions["ibias_ua"] * 1e-6
    return max(core_model.tail_current(sizes, context) + ibias for context in contexts) * 1e3


def mirror_ratio(plan, contexts, sizes):
    """The largest ratio whose core current meets the current margin at
    every corner, or the smallest of the range where none does. The current
    grows with the ratio, so the ratios are halved."""
    low, high = MIRROR_RATIOS
    if core_ma(plan, contexts, replace(sizes, mirror_ratio=low)) > plan.margins["current_ma"]:
        return low
    while low < high:
        middle = (low + high + 1) // 2
        if core_ma(plan, contexts, replace(sizes, mirror_ratio=middle)) <= plan.margins["current_ma"]:
            low = middle
        else:
            high = middle - 1
    return low


def evaluate(plan, contexts, vector, report=False):
    """Worst-corner FOM, the constraint shortfalls, and the figures."""
    try:
        sizes = sizes_of(vector)
        sizes = replace(sizes, mirror_ratio=mirror_ratio(plan, contexts, sizes))
        figures = {context.corner.name: core_model.corner_figures(sizes, context, report) for context in contexts}
    except spiral.SpiralError:
        return math.inf, {"spiral geometry": 1.0}, None
    except ModelError as error:
        return math.inf, {error.constraint: 1.0}, None
    shortfalls = violations(plan, figures, sizes)
    return worst_fom(figures), shortfalls, figures


def worst_fom(figures):
    """The highest, so worst, figure of merit over the corners."""
    return max(item["fom_dbc"] for item in figures.values())


def cost(plan, contexts, vector, memo):
    """The worst FOM plus the penalties. Any miss costs more than the FOM
    can gain, so a candidate that meets every constraint beats every one that
    does not. A candidate that the model cannot evaluate costs more than any
    that it can, however far that one misses, so each scaled shortfall is
    capped and the cap lies far below that cost."""
    key = snap(vector)
    if key not in memo:
        fom, shortfalls, _ = evaluate(plan, contexts, key)
        missed = sum(min(value, SHORTFALL_CAP) for value in shortfalls.values())
        if math.isinf(fom):
            value = UNEVALUABLE
        else:
            value = fom + (INFEASIBLE + PENALTY * missed if missed > 0 else 0.0)
        # Rounded, so that the last-bit differences between numpy builds
        # cannot steer the search.
        memo[key] = round(value, 6)
    return memo[key]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def contexts_of(plan, tables_folder):
    fits = parasitics.load(plan.parasitics_path)
    contexts = []
    for corner in plan.corners:
        table = tables.load(Path(tables_folder) / f"{corner.name}.npz")
        contexts.append(core_model.Context(plan, corner, table, spiral.kit_stack(corner), fits))
    return contexts


def polish(plan, contexts, vector, memo, budget=None):
    """Compass search over the grid from the best of the evolution: each
    variable is stepped either way and a step that lowers the cost is kept.
    When no step helps, the steps are halved, down to one grid step or one
    count; the search stops there or after budget new candidates."""
    budget = POLISH if budget is None else budget
    limit = len(memo) + budget
    bounds = bounds_of(plan)
    best = snap(vector, bounds)
    best_cost = cost(plan, contexts, best, memo)
    steps = [max(1, (high - low) // 4) if kind == "integer" else max(GRID_UM, round((high - low) / 8, 6))
             for _, low, high, kind in VARIABLES]
    while len(memo) < limit:
        moved = False
        for index in range(len(VARIABLES)):
            for sign in (-1, 1):
                trial = list(best)
                trial[index] = best[index] + sign * steps[index]
                trial = snap(trial, bounds)
                trial_cost = cost(plan, contexts, trial, memo)
                if trial_cost < best_cost:
                    best, best_cost, moved = trial, trial_cost, True
                if len(memo) >= limit:
                    return best
        if moved:
            continue
        finest = all(step == (1 if kind == "integer" else GRID_UM)
                     for step, (_, _, _, kind) in zip(steps, VARIABLES))
        if finest:
            break
        steps = [max(1, step // 2) if kind == "integer" else max(GRID_UM, round(step / 2 / GRID_UM) * GRID_UM)
                 for step, (_, _, _, kind) in zip(steps, VARIABLES)]
    return best


def bound_checks(plan):
    """Constraints that no candidate inside the variable bounds can meet."""
    found = []
    ibias = plan.conditions["ibias_ua"] * 1e-3
    lowest = MIRROR_RATIOS[0] * ibias + ibias
    if lowest > plan.margins["current_ma"]:
        found.append(f"current: the smallest tail of the search draws {lowest:.3g} mA with IBIAS, "
                     f"above {plan.margins['current_ma']:g} mA")
    smallest = spiral.SIZING_RANGE["outer_um"][0]
    area = smallest * (smallest + plan.fixed["core_height_um"])
    if area > plan.margins["area_um2"]:
        found.append(f"area: the smallest spiral gives {area:.0f} um2, above {plan.margins['area_um2']:g} um2")
    return found


def binding(missed):
    """The constraint with the largest shortfall; ties go to the first name."""
    return max(sorted(missed), key=lambda name: missed[name])


def size(plan, tables_folder, generations=GENERATIONS, population=POPULATION, start=None):
    """Sizes the plan; start is a design to place in the first population,
    for example the plan's own design of an earlier sizing."""
    from scipy.optimize import differential_evolution

    unreachable = bound_checks(plan)
    if unreachable:
        raise SizingError(f"the plan cannot be met; the binding constraint is {unreachable[0]}")
    contexts = contexts_of(plan, tables_folder)
    memo = {}
    bounds = bounds_of(plan)
    result = differential_evolution(
        lambda vector: cost(plan, contexts, vector, memo), bounds, seed=SEED, workers=1,
        popsize=population, maxiter=generations, tol=0.0, atol=0.0, polish=False, init="latinhypercube",
        updating="immediate", strategy=STRATEGY, recombination=RECOMBINATION, mutation=MUTATION,
        x0=None if start is None else list(snap(vector_of(start), bounds)))
    best = polish(plan, contexts, result.x, memo)
    fom, shortfalls, figures = evaluate(plan, contexts, best, report=True)
    missed = {name: value for name, value in shortfalls.items() if value > 0}
    if missed:
        name = binding(missed)
        others = sorted((item for item in missed if item != name), key=lambda item: -missed[item])[:4]
        also = "; also " + ", ".join(f"{item} ({missed[item]:.3g})" for item in others) if others else ""
        raise SizingError(f"the plan cannot be met; the binding constraint is {name} "
                          f"(shortfall {missed[name]:.3g} of its scale), {len(missed)} constraints missed{also}")
    sizes = sizes_of(best)
    return replace(sizes, mirror_ratio=mirror_ratio(plan, contexts, sizes)), figures, fom, len(memo)


# ------------------------------------------------------------------------------
# design.toml
# ------------------------------------------------------------------------------

def number(value):
    """A model figure, to four digits."""
    if isinstance(value, float) and math.isnan(value):
        return "nan"
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def exact(value):
    """A size, exactly as the grid holds it."""
    return f"{round(value, 6):g}" if isinstance(value, float) else str(value)


def design_text(plan, sizes, figures, command):
    conditions, fixed = plan.conditions, plan.fixed
    tail_ma = sizes.mirror_ratio * conditions["ibias_ua"] * 1e-3
    coil = sizes.spiral
    lines = [
        "# " + "=" * 78,
        f"# design.toml  device sizes of {plan.name}",
        "# " + "=" * 78,
        f"# Generated by '{command}' from {plan.path.name}; do not edit.",
        "",
        f'name = "{plan.name}"',
        "",
        "[bias]",
        f"ibias_ua     = {exact(conditions['ibias_ua'])}",
        f"tail_ma      = {exact(tail_ma):<8} # mirror ratio times IBIAS; the model's core_ma holds MN1's own",
        f"mirror_ratio = {sizes.mirror_ratio}",
        f"vb_v         = {exact(sizes.vb_v)}",
        f"tail_l_um    = {exact(fixed['tail_l_um'])}",
        f"mn0_fingers  = {int(fixed['tail_unit_fingers'])}",
        f"filter_mohm  = {exact(fixed['bias_filter_mohm'])}",
        f"decap_pf     = {exact(fixed['bias_decap_pf'])}",
        "",
        "[load]",
        f"ff_per_side = {exact(conditions['load_ff'])}",
        "",
        "[cross_pair]",
        f"l_um      = {exact(fixed['cross_l_um'])}",
        f"finger_um = {exact(fixed['finger_um'])}",
        f"fingers   = {sizes.cross_fingers}",
        "",
        "[aux_pair]",
        f"l_um      = {exact(fixed['aux_l_um'])}",
        f"finger_um = {exact(fixed['finger_um'])}",
        f"fingers   = {sizes.aux_fingers}",
        "",
        "[varactor]",
        f"w_um  = {exact(sizes.varactor_w_um)}",
        f"l_um  = {exact(sizes.varactor_l_um)}",
        f"count = {sizes.varactor_count}",
        "",
        "[bank]",
        f"bits      = {core_model.BITS}",
        f"mim_w_um  = {exact(sizes.mim_w_um)}",
        f"mim_l_um  = {exact(sizes.mim_l_um)}",
        f"switch_um = {exact(sizes.switch_um)}",
        "",
        "[spiral]",
        f"outer_um            = {exact(coil.outer_um)}",
        f"width_um            = {exact(coil.width_um)}",
        f"spacing_um          = {exact(coil.spacing_um)}",
        f"turns               = {coil.turns}",
        f"underpass_width_um  = {exact(coil.underpass_width_um)}",
        f"underpass_length_um = {exact(coil.underpass_length_um)}",
        f"via_count           = {coil.via_count}",
    ]
    keys = ("code", "bench_code", "coverage_margin_mhz", "tolerance_margin_mhz", "startup_ratio", "startup_ratio_bench",
            "startup_ratio_halved", "g_neg_ms", "g_tank_ms", "swing_vpp", "pn_dbc", "pn_leeson_dbc", "pn_isf_dbc",
            "pn_tail_dbc", "fom_dbc", "core_ma", "tail_margin_mv", "v_ibias_v", "v_tail_v", "gn_ms",
            "kv1_ff_per_v", "kv2_ff_per_v", "kv_mismatch_ff_per_v", "gm_c_diff_ff", "gm_gneg_ratio")
    for name, item in figures.items():
        lines += ["", f"[model.{name}]"]
        lines += [f"{key} = {number(int(item[key]) if key.endswith('code') else float(item[key]))}" for key in keys]
        if "halved_error" in item:
            lines.append(f"halved_error = {json.dumps(item['halved_error'])}")
        lines.append("codes        = [" + ", ".join(str(code) for code in item["codes"]) + "]")
        lines.append("f0_small_ghz = [" + ", ".join(f"{value:.4f}" for value in item["f0_small_ghz"]) + "]")
        lines.append("f_low_ghz    = [" + ", ".join(f"{value:.4f}" for value in item["f_low_ghz"]) + "]")
        lines.append("f_high_ghz   = [" + ", ".join(f"{value:.4f}" for value in item["f_high_ghz"]) + "]")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("plan", help="plan file, for example plans/vco2g44.toml")
    parser.add_argument("--out", help="design.toml to write (default: the plan's design)")
    parser.add_argument("--tables", default=tables.FOLDER, help="folder of CORNER.npz")
    parser.add_argument("--cold", action="store_true", help="do not start from the plan's own design")
    parser.set_defaults(run=command)


def start_design(plan, cold):
    """The plan's design of an earlier sizing, where one exists."""
    if cold or not plan.design_path.is_file():
        return None
    return core_model.sizes_from_design(design_file.load(plan.design_path))


def command(args):
    before = resource.getrusage(resource.RUSAGE_SELF)
    try:
        plan = plan_module.load(args.plan)
        start = start_design(plan, args.cold)
        if start is not None:
            print(f"size: the search starts from {plan.design_path}")
        sizes, figures, fom, count = size(plan, args.tables, start=start)
    except (DesignError, ModelError, tables.TableError) as error:
        print(f"size: {error}")
        return 1
    out = Path(args.out) if args.out else plan.design_path
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design_text(plan, sizes, figures, f"gradetank size {args.plan}"))
    after = resource.getrusage(resource.RUSAGE_SELF)
    print(f"size: {out}, worst-corner FOM {fom:.2f} dBc/Hz, {count} candidates, "
          f"{after.ru_utime - before.ru_utime:.1f} s user")
    return 0
