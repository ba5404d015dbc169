# ==============================================================================
# core_model.py  tank, devices and figures of the core at a corner
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

from gradetank import model, spiral
from gradetank.design import DesignError
from gradetank.tables import TableError, cross_pair_vgs

BITS  = 3
CODES = 2 ** BITS

# the auxiliary device's drain and source are one net; the tables start at
# VDS = 50 mV, where its capacitances differ from VDS = 0 by little
AUX_VDS_V = 0.05

# points of the large-signal average over one cycle
CYCLE_POINTS = 32
THETA        = (np.arange(CYCLE_POINTS) + 0.5) * math.pi / CYCLE_POINTS
CYCLE_WEIGHT = 2 / CYCLE_POINTS * np.sin(THETA) ** 2

TAIL_STEP = 0.02

# iterations of the tail current against V(TAIL), at most; the design's
# settles to 1 nA in four or five
MIRROR_STEPS = 8

# Iterations of the resonance, at most; it stops once the frequency moves by
# less than RESONANCE_SETTLED. The design's tanks settle in four, and a bank
# with most bits on near 1.3 GHz in seven.
RESONANCE_STEPS   = 16
RESONANCE_SETTLED = 1e-7


class ModelError(Exception):
    """A candidate the model cannot evaluate; the constraint names why."""

    def __init__(self, constraint, text):
        super().__init__(text)
        self.constraint = constraint


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    spiral: spiral.Spiral
    cross_fingers: int
    aux_fingers: int
    varactor_w_um: float
    varactor_l_um: float
    varactor_count: int
    mim_w_um: float
    mim_l_um: float
    switch_um: float
    mirror_ratio: int
    vb_v: float


def sizes_from_design(design):
    """The Sizes of a design.toml that the sizing wrote."""
    try:
        bias, varactor, bank = design["bias"], design["varactor"], design["bank"]
        return Sizes(spiral=spiral.from_design(design), cross_fingers=int(design["cross_pair"]["fingers"]),
                     aux_fingers=int(design["aux_pair"]["fingers"]), varactor_w_um=float(varactor["w_um"]),
                     varactor_l_um=float(varactor["l_um"]), varactor_count=int(varactor["count"]),
                     mim_w_um=float(bank["mim_w_um"]), mim_l_um=float(bank["mim_l_um"]),
                     switch_um=float(bank["switch_um"]), mirror_ratio=int(bias["mirror_ratio"]),
                     vb_v=float(bias["vb_v"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError("design", f"the design lacks a size the model needs ({error})") from None


@dataclass
class Context:
    """What a corner's evaluation needs, loaded once."""
    plan: object
    corner: object
    table: object
    stack: object
    parasitics: object
    cache: dict = field(default_factory=dict)


def cached(function):
    """Results of a device or element by its own sizes, kept per corner."""
    def wrapper(sizes, context, *arguments):
        key = (function.__name__, *KEYS[function.__name__](sizes), *arguments)
        if key not in context.cache:
            context.cache[key] = function(sizes, context, *arguments)
        return context.cache[key]
    wrapper.__name__ = function.__name__
    wrapper.__doc__ = function.__doc__
    return wrapper


KEYS = {
    "operating_point": lambda sizes: (sizes.cross_fingers,),
    "tail_current": lambda sizes: (sizes.cross_fingers, sizes.mirror_ratio),
    "aux_pair": lambda sizes: (sizes.aux_fingers, sizes.vb_v),
    "varactor_curve": lambda sizes: (sizes.varactor_w_um, sizes.varactor_l_um),
    "bank_elements": lambda sizes: (sizes.mim_w_um, sizes.mim_l_um, sizes.switch_um),
    "spiral_values": lambda sizes: (sizes.spiral,),
    "lead_values": lambda sizes: (sizes.spiral.width_um,),
    "gm_terms": lambda sizes: (sizes.cross_fingers, sizes.aux_fingers),
    "tank_terms": lambda sizes: (sizes.varactor_count, sizes.mim_w_um, sizes.mim_l_um, sizes.varactor_w_um,
                                 sizes.varactor_l_um, sizes.switch_um),
}


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

@cached
def operating_point(sizes, context, tail_a, cross_fingers=None):
    plan, table = context.plan, context.table
    fixed, vdd = plan.fixed, plan.conditions["vdd_v"]
    width = (cross_fingers or sizes.cross_fingers) * fixed["finger_um"]
    length = fixed["cross_l_um"]
    try:
        vgs = cross_pair_vgs(table, tail_a / 2 / width, length)
    except TableError as error:
        raise ModelError("operating point", f"cross pair: {error}") from None
    v_tail = vdd - vgs

    gm_id, gds, cgs, cgd, cgb, cgg, cdd, cdg, cdb = table.nfet_many(
        ("gm_id", "gds_w", "cgs_w", "cgd_w", "cgb_w", "cgg_w", "cdd_w", "cdg_w", "cjd_w"), length, vgs, vgs, 0.0)
    gm = gm_id * tail_a / 2
    gds, cgs, cgd, cgb, cgg, cdd, cdg, cdb = (value * width for value in (gds, cgs, cgd, cgb, cgg, cdd, cdg, cdb))

    # tail mirror: MN0 is a diode carrying IBIAS, MN1 repeats its fingers
    tail_length = fixed["tail_l_um"]
    try:
        v_ibias = mirror_vgs(context)
        tail_gm_id = float(table.nfet("gm_id", tail_length, v_ibias, v_tail, 0.0))
    except TableError as error:
        raise ModelError("operating point", f"tail mirror: {error}") from None
    return {
        "tail_a": tail_a, "cross_fingers": cross_fingers or sizes.cross_fingers, "vgs": vgs, "v_tail": v_tail,
        "gm": gm, "gds": gds,
        "g_neg": (gm - gds) / 2, "cgs": cgs, "cgd": cgd, "cgb": cgb, "cdb": cdb,
        # Each tank node holds one drain and one gate, driven in antiphase:
        # (C_dd - C_dg + C_gg - C_gd) / 2 of the devices' capacitance matrix.
        "c_pair": (cdd + cdb + cdg + cgg + cgd) / 2,
        "v_ibias": v_ibias, "tail_gm": tail_gm_id * tail_a,
        # saturation voltage of MN1 taken as 2 / (gm/ID), right in weak and strong inversion
        "tail_margin_v": v_tail - 2 / tail_gm_id,
    }


@cached
def tail_current(sizes, context, cross_fingers=None):
    """The current of MN1, whose drain sits at V(TAIL) while MN0's sits at
    V(IBIAS): IBIAS times the mirror ratio, scaled by the drain current per
    um of the two at their own drain voltages. V(TAIL) is that of the pair
    carrying this current, so the two are iterated."""
    plan, table = context.plan, context.table
    length = plan.fixed["tail_l_um"]
    nominal = sizes.mirror_ratio * plan.conditions["ibias_ua"] * 1e-6
    try:
        v_ibias = mirror_vgs(context)
        diode = float(table.nfet("id_w", length, v_ibias, v_ibias, 0.0))
        current = nominal
        for _ in range(MIRROR_STEPS):
            v_tail = operating_point(sizes, context, current, cross_fingers)["v_tail"]
            following = nominal * float(table.nfet("id_w", length, v_ibias, v_tail, 0.0)) / diode
            if abs(following - current) < 1e-9:
                return following
            current = following
    except TableError as error:
        raise ModelError("operating point", f"tail mirror: {error}") from None
    raise ModelError("operating point", f"the tail current did not settle in {MIRROR_STEPS} steps")


def mirror_vgs(context):
    """V(IBIAS) of the diode MN0, the same for every candidate of a corner."""
    if "mirror_vgs" not in context.cache:
        fixed = context.plan.fixed
        density = context.plan.conditions["ibias_ua"] * 1e-6 / (fixed["tail_unit_fingers"] * fixed["finger_um"])
        context.cache["mirror_vgs"] = cross_pair_vgs(context.table, density, fixed["tail_l_um"])
    return context.cache["mirror_vgs"]


@cached
def aux_pair(sizes, context, common_mode=None):
    plan, table = context.plan, context.table
    vdd = plan.conditions["vdd_v"] if common_mode is None else common_mode
    width = sizes.aux_fingers * plan.fixed["finger_um"]
    length = plan.fixed["aux_l_um"]
    vsb = vdd - sizes.vb_v
    names = ("cgg_w", "cgs_w", "cgd_w", "cgb_w", "cdd_w", "cdg_w", "cjd_w", "cjs_w")
    try:
        found = table.nfet_many(names, length, 0.0, AUX_VDS_V, vsb)
        values = {name: value * width for name, value in zip(names, found)}
    except TableError as error:
        raise ModelError("operating point", f"auxiliary pair: {error}") from None
    across = values["cgs_w"] + values["cgd_w"]
    side = values["cgb_w"] + values["cjd_w"] + values["cjs_w"]

    # Each tank node holds M3's gate and M4's drain and source. At VDS = 0
    # the device is symmetric, so the source row is taken equal to the drain
    # row of the tables.
    gate = (values["cgg_w"] + across) / 2
    channel = (2 * values["cdd_w"] + values["cjd_w"] + values["cjs_w"] + 2 * values["cdg_w"]) / 2
    return {"c3": across, "cgb3": values["cgb_w"], "c_side": side, "c_aux": gate + channel}


@cached
def gm_terms(sizes, context, cross_fingers=None):
    """What the drawn gm cell adds to its schematic, from its fit."""
    try:
        return context.parasitics.gm(cross_fingers or sizes.cross_fingers, sizes.aux_fingers)
    except DesignError as error:
        raise ModelError("parasitics", f"gm cell: {error}") from None


@cached
def tank_terms(sizes, context):
    """What the drawn tank cell adds to its schematic at each code, and the
    core's own routing, as differential capacitance in farads."""
    if sizes.mim_w_um != sizes.mim_l_um:
        raise ModelError("parasitics", "tank cell: the drawn MIM units are square")
    held = {"varactor_w_um": sizes.varactor_w_um, "varactor_l_um": sizes.varactor_l_um, "switch_um": sizes.switch_um}
    try:
        added = context.parasitics.tank.added(sizes.varactor_count, sizes.mim_w_um, held)
    except DesignError as error:
        raise ModelError("parasitics", f"tank cell: {error}") from None
    # a code closes as many unit switches as its value
    share = np.arange(CODES) / (CODES - 1)
    by_code = added["c_open_f"] + (added["c_closed_f"] - added["c_open_f"]) * share
    return by_code + context.parasitics.core_c_diff_ff * 1e-15


# ------------------------------------------------------------------------------
# Tank elements
# ------------------------------------------------------------------------------

@cached
def varactor_curve(sizes, context):
    table = context.table
    volts = table.data["varactor_v"]
    w_index = table.size_index("varactor_w_um", sizes.varactor_w_um, "varactor W")
    l_index = table.size_index("varactor_l_um", sizes.varactor_l_um, "varactor L")
    c = table.data["varactor_c"][w_index, l_index].astype(float)
    g = table.data["varactor_g"][w_index, l_index].astype(float)
    return volts, c, g


def varactor_admittance(curve, volts, amplitude, count):
    """Differential C and G of the varactors at gate-to-well voltage volts,
    averaged over a swing of the given single-ended peak. The fundamental
    charge of C(V0 + a cos t) gives the weight (2/pi) sin^2 t."""
    grid, c, g = curve
    volts = np.asarray(volts, dtype=float)[..., None] + np.asarray(amplitude, dtype=float)[..., None] * np.cos(THETA)
    # Swing beyond the tables is read at their ends, where the capacitance is flat.
    volts = np.clip(volts, grid[0], grid[-1])
    c_eff = np.sum(np.interp(volts, grid, c) * CYCLE_WEIGHT, axis=-1)
    g_eff = np.sum(np.interp(volts, grid, g) * CYCLE_WEIGHT, axis=-1)
    return count * c_eff / 2, count * g_eff / 2


@cached
def bank_elements(sizes, context):
    """The MIM of one side per bit, and per code and bit the switch cell's
    plate-to-plate admittance over the tables' frequency sweep."""
    table = context.table
    try:
        unit = table.mim(sizes.mim_w_um, sizes.mim_l_um)
        widths = [table.size_index("switch_w_um", sizes.switch_um * 2 ** bit, "switch W") for bit in range(BITS)]
    except TableError as error:
        raise ModelError("bank", str(error)) from None
    mim = np.array([unit * 2 ** bit for bit in range(BITS)])
    data = table.data
    axis = data["switch_f_hz"].astype(float)
    scale = data["switch_w_um"][widths][:, None]
    omega = 2 * math.pi * axis
    plates = {state: (data[f"switch_g_{state}_wf"][widths] + 1j * omega * data[f"switch_c_{state}_wf"][widths])
              * scale for state in ("on", "off")}
    on = np.array([[code >> bit & 1 for bit in range(BITS)] for code in range(CODES)], dtype=bool)
    grid = np.where(on[:, :, None], plates["on"][None], plates["off"][None])
    return mim, axis, grid


@cached
def spiral_values(sizes, context):
    frequency = context.plan.conditions["frequency_ghz"] * 1e9
    return spiral.elements(sizes.spiral, context.stack, context.corner.temp, frequency)


def spiral_admittance(values, omega):
    return spiral.differential_admittance(values, omega / (2 * math.pi))


@cached
def lead_values(sizes, context):
    """One lead from the spiral to the core, met5 at the spiral's width."""
    lead = spiral.Lead("core", "met5", context.plan.allowances["lead_um"], sizes.spiral.width_um)
    return spiral.lead_values(lead, context.stack, context.corner.temp)


def coil(sizes, context, allowances):
    """The spiral's differential admittance against w, with the series
    impedance of both leads where the allowances hold, and the inductance
    that starts the resonance."""
    values = spiral_values(sizes, context)
    if not allowances:
        return (lambda omega: spiral_admittance(values, omega)), values.inductance_h
    lead = lead_values(sizes, context)

    def admittance(omega):
        series = 2 * (lead["resistance_ohm"] + 1j * omega * lead["inductance_h"])
        return 1 / (1 / spiral_admittance(values, omega) + series)
    return admittance, values.inductance_h + 2 * lead["inductance_h"]


def resonance(coil_admittance, inductance, other, iterations=RESONANCE_STEPS):
    """Frequency where the coil's susceptance cancels that of the rest of
    the tank, other(w); returns the frequency, the tank conductance and the
    rest's capacitance there. The first step is w = 1 / sqrt(L_e(w) C(w)),
    and the secant of the total susceptance takes it on, because the plain
    iteration crawls where the bank's capacitance moves with frequency."""

    def susceptance(omega):
        coil_part = coil_admittance(omega).imag
        rest = other(omega).imag
        if (coil_part >= 0).any() or (rest <= 0).any():
            raise ModelError("resonance", "the tank is above the spiral's self-resonance")
        return coil_part, rest

    before = 1 / np.sqrt(inductance * other(None))
    coil_part, rest = susceptance(before)
    omega = before * np.sqrt(-coil_part / rest)
    total_before = coil_part + rest
    for _ in range(iterations):
        coil_part, rest = susceptance(omega)
        total = coil_part + rest
        slope = total - total_before
        flat = slope == 0
        following = np.where(flat, omega, omega - total * (omega - before) / np.where(flat, 1.0, slope))
        following = np.where(following > 0, following, omega * np.sqrt(-coil_part / rest))
        before, total_before, omega = omega, total, following
        if (np.abs(omega / before - 1) < RESONANCE_SETTLED).all():
            break
    else:
        raise ModelError("resonance", f"the frequency did not settle in {iterations} steps")
    rest = other(omega)
    return omega / (2 * math.pi), coil_admittance(omega).real + rest.real, rest.imag / omega


# ------------------------------------------------------------------------------
# Corner figures
# ------------------------------------------------------------------------------

def allowance(sizes, context):
    """Differential capacitance and conductance of what is not drawn yet or
    not extracted: the pin routes, the leads and the tank's wiring loss."""
    values = context.plan.allowances
    lead = lead_values(sizes, context)["capacitance_f"]
    return values["pin_ff_per_side"] / 2 * 1e-15 + lead / 2, values["tank_us"] * 1e-6


def fixed_capacitance(sizes, context, point, allowances=True):
    """Devices with the drawn gm cell's added capacitance, the load, and
    the allowances; with no operating point, the load alone."""
    load = context.plan.conditions["load_ff"] * 1e-15 / 2
    if point is None:
        return load
    fixed = point["c_pair"] + aux_pair(sizes, context)["c_aux"] + load
    fixed += gm_terms(sizes, context, point["cross_fingers"])["c_diff_f"]
    if allowances:
        fixed += allowance(sizes, context)[0]
    return fixed


def tank_elements(sizes, context, point, amplitude, allowances=True):
    """The tank beside the spiral at every code and both Vtune ends;
    amplitude is the single-ended peak, 0 for small signal. The varactor is
    a charge in series with a resistance in the kit's model, so its table
    admittance is turned into series R and C once."""
    conditions = context.plan.conditions
    vdd = conditions["vdd_v"]
    tune = np.array([conditions["vtune_min_v"], conditions["vtune_max_v"]])
    volts = np.broadcast_to(vdd - tune, (CODES, 2))
    curve = varactor_curve(sizes, context)
    c_var, g_var = varactor_admittance(curve, volts, np.broadcast_to(amplitude, (CODES, 2)),
                                       sizes.varactor_count)
    table_omega = 2 * math.pi * float(context.table.data["frequency_hz"])
    series = 1 / (g_var + 1j * table_omega * c_var)
    conductance = allowance(sizes, context)[1] if allowances and point is not None else 0.0
    drawn = tank_terms(sizes, context) if point is not None else np.zeros(CODES)
    return {"series_r": series.real, "series_c": -1 / (table_omega * series.imag),
            "fixed": fixed_capacitance(sizes, context, point, allowances) + drawn[:, None] * np.ones((CODES, 2)),
            "conductance": np.full((CODES, 2), conductance)}


CODE_INDEX = np.arange(CODES)[:, None, None]
BIT_INDEX  = np.arange(BITS)[None, None, :]


def bank_codes(bank, omega):
    """Differential admittance of each code's bank at w of shape (..., CODES, 2):
    every bit is its MIM, the switch cell and the other side's MIM in series.
    The plate admittance is interpolated on the sweep's even steps."""
    mim, axis, grid = bank
    omega = np.asarray(omega)
    position = (omega / (2 * math.pi) - axis[0]) / (axis[1] - axis[0])
    if np.any(position < 0) or np.any(position > len(axis) - 1):
        raise ModelError("bank", f"the tank leaves the switch cell's sweep of {axis[0] / 1e9:g} to "
                                 f"{axis[-1] / 1e9:g} GHz")
    lower = np.minimum(position.astype(int), len(axis) - 2)[..., None]
    fraction = position[..., None] - lower
    plate = (grid[CODE_INDEX, BIT_INDEX, lower] * (1 - fraction)
             + grid[CODE_INDEX, BIT_INDEX, lower + 1] * fraction)
    return (1 / (2 / (1j * omega[..., None] * mim) + 1 / plate)).sum(axis=-1)


def tanks(sizes, context, elements, allowances=True):
    """Frequency and tank conductance of several tanks in one resonance run."""
    series_r = np.stack([element["series_r"] for element in elements])
    series_c = np.stack([element["series_c"] for element in elements])
    fixed = np.stack([element["fixed"] for element in elements])
    conductance = np.stack([element["conductance"] for element in elements])
    bank = bank_elements(sizes, context)
    table_omega = 2 * math.pi * float(context.table.data["frequency_hz"])

    def other(omega):
        if omega is None:
            start = np.full(series_c.shape, table_omega)
            return series_c + fixed + bank_codes(bank, start).imag / table_omega
        return (1 / (series_r + 1 / (1j * omega * series_c)) + conductance + 1j * omega * fixed
                + bank_codes(bank, omega))

    frequency, g_tank, c_other = resonance(*coil(sizes, context, allowances), other)
    return [{"frequency": frequency[index], "g_tank": g_tank[index], "c_other": c_other[index]}
            for index in range(len(elements))]


def tank(sizes, context, point, amplitude, allowances=True):
    return tanks(sizes, context, [tank_elements(sizes, context, point, amplitude, allowances)], allowances)[0]


def swing(point, g_tank):
    """Current-limited swing. A transient of the kit's pair on an ideal tank
    follows it up to 2.6 Vpp (tests/test_amplitude_model.py), well above the
    swing of any sized design, so no voltage limit is applied; the tail
    source's compliance is held by the tail-saturation constraint."""
    return model.swing_vpp(point["tail_a"], 1 / g_tank)


def oscillation(sizes, context, points):
    """Small-signal tanks of the given operating points, then their tanks
    with the varactors averaged over the swing that the small-signal
    conductance predicts."""
    small = tanks(sizes, context, [tank_elements(sizes, context, point, 0.0) for point in points])
    swings = [swing(point, item["g_tank"]) for point, item in zip(points, small)]
    large = tanks(sizes, context, [tank_elements(sizes, context, point, vpp / 4)
                                   for point, vpp in zip(points, swings)])
    return small, large, swings


def covering_code(plan, frequency_low, frequency_high):
    """The code with the most margin on both band edges, with that margin (Hz)."""
    edge = plan.margins["band_edge_mhz"] * 1e6
    low = plan.band_low_ghz * 1e9 - edge - frequency_low
    high = frequency_high - plan.band_high_ghz * 1e9 - edge
    margin = np.minimum(low, high)
    code = int(np.argmax(margin))
    return code, float(margin[code])


def tolerance_scales(plan):
    """Frequency factors with the tank's whole capacitance at the low end of
    the tolerance, at the model and at the high end."""
    tolerance = plan.margins["capacitance_tolerance"]
    return tuple(1 / math.sqrt(1 + change) for change in (-tolerance, 0.0, tolerance))


def covering_codes(plan, frequency_low, frequency_high):
    """The covering code and its margin at each capacitance of the tolerance."""
    return [covering_code(plan, np.asarray(frequency_low) * scale, np.asarray(frequency_high) * scale)
            for scale in tolerance_scales(plan)]


def phase_noise(plan, point, frequency, g_tank, c_other, vpp, tail_sensitivity):
    """Leeson (2-14), the ISF estimate (2-18) and the tail-current term, dBc/Hz."""
    kt = model.BOLTZMANN * 300.0
    gamma = plan.fixed["noise_gamma"]
    offset = plan.conditions["offset_hz"]
    omega = 2 * math.pi * frequency
    rp = 1 / g_tank
    amplitude = vpp / 2

    # The switching pair adds gamma times the tank's noise, whatever its gm
    # (Rael and Abidi, 'Physical processes of phase noise in differential LC
    # oscillators', Custom Integrated Circuits Conference, 2000); their term
    # for the tail's noise near 2 f0 is left out.
    noise_factor = 1 + gamma
    tank_noise = 4 * kt / rp

    quality = rp * omega * c_other
    power = amplitude ** 2 / (2 * rp)
    leeson = 10 * np.log10(2 * noise_factor * kt / power * (1 + (omega / (2 * quality * 2 * math.pi * offset)) ** 2))

    charge = c_other * amplitude
    isf = 10 * np.log10(noise_factor * tank_noise / (2 * charge ** 2) * 0.5 / (2 * math.pi * offset) ** 2)

    # MN1's own noise, and the gate noise of MN1 from MN0 and the filter
    # resistor, low-passed by the resistor and XD1
    ratio = point["tail_a"] / (plan.conditions["ibias_ua"] * 1e-6)
    mn0_gm = point["tail_gm"] / ratio
    resistance = plan.fixed["bias_filter_mohm"] * 1e6
    pole = 1 / (2 * math.pi * (resistance + 1 / mn0_gm) * plan.fixed["bias_decap_pf"] * 1e-12)
    gate_noise = (4 * kt * gamma / mn0_gm + 4 * kt * resistance) / (1 + (offset / pole) ** 2)
    tail_noise = 4 * kt * gamma * point["tail_gm"] + point["tail_gm"] ** 2 * gate_noise
    tail = 10 * np.log10(tail_sensitivity ** 2 * tail_noise / (2 * offset ** 2))
    return leeson, isf, tail


def corner_figures(sizes, context, report=False):
    """The figures of one corner. With report, also the op bench's view of
    the design (the gm cell's fit, no allowances) and the halved cross pair,
    which only predict and constrain nothing."""
    plan = context.plan
    conditions = plan.conditions
    tail_a = tail_current(sizes, context)
    point = operating_point(sizes, context, tail_a)
    stepped_point = operating_point(sizes, context, tail_a * (1 + TAIL_STEP))
    (small, stepped_small), (large, stepped), (vpp, _) = oscillation(sizes, context, [point, stepped_point])
    codes = covering_codes(plan, large["frequency"][:, 0], large["frequency"][:, 1])
    code, margin = codes[1]

    # frequency against tail current, for the tail-noise term
    sensitivity = (stepped["frequency"][code] - large["frequency"][code]) / (tail_a * TAIL_STEP)

    terms = gm_terms(sizes, context)
    g_neg = point["g_neg"] * terms["gneg_ratio"]
    ratio = g_neg / small["g_tank"][code]
    leeson, isf, tail = phase_noise(plan, point, large["frequency"][code], small["g_tank"][code],
                                    large["c_other"][code], vpp[code], sensitivity)
    noise = np.maximum(np.maximum(leeson, isf), tail)
    power = conditions["vdd_v"] * (tail_a + conditions["ibias_ua"] * 1e-6)
    fom = [model.fom_dbc(float(noise[edge]), power, float(large["frequency"][code][edge]), conditions["offset_hz"])
           for edge in range(2)]

    aux = aux_pair(sizes, context)
    omega = 2 * math.pi * small["frequency"][code][0]
    gn = 2 * omega ** 2 * point["cgs"] * (aux["c3"] + point["cgd"]) / point["gm"]
    kv1, kv2 = common_mode_slopes(sizes, context)
    worst = int(np.argmax(noise))
    figures = {
        "code": code,
        "codes": [item[0] for item in codes],
        "coverage_margin_mhz": margin / 1e6,
        "tolerance_margin_mhz": min(codes[0][1], codes[2][1]) / 1e6,
        "f_low_ghz": [float(value) / 1e9 for value in large["frequency"][:, 0]],
        "f_high_ghz": [float(value) / 1e9 for value in large["frequency"][:, 1]],
        "startup_ratio": float(np.min(ratio)),
        "g_neg_ms": g_neg * 1e3,
        "g_tank_ms": float(np.max(small["g_tank"][code])) * 1e3,
        "swing_vpp": float(np.min(vpp[code])),
        "pn_dbc": float(noise[worst]),
        "pn_leeson_dbc": float(leeson[worst]),
        "pn_isf_dbc": float(isf[worst]),
        "pn_tail_dbc": float(tail[worst]),
        "fom_dbc": max(fom),
        "core_ma": (tail_a + conditions["ibias_ua"] * 1e-6) * 1e3,
        "tail_margin_mv": point["tail_margin_v"] * 1e3,
        "v_ibias_v": point["v_ibias"],
        "v_tail_v": point["v_tail"],
        "gn_ms": gn * 1e3,
        "kv1_ff_per_v": kv1 * 1e15,
        "kv2_ff_per_v": kv2 * 1e15,
        "kv_mismatch_ff_per_v": abs(kv1 - kv2) * 1e15,
        "gm_c_diff_ff": terms["c_diff_f"] * 1e15,
        "gm_gneg_ratio": terms["gneg_ratio"],
        "c_total": large["c_other"],
    }
    if report:
        figures.update(bench_view(sizes, context, point, code))
    return figures


def bench_view(sizes, context, point, code):
    """Small-signal f0 and start-up ratio as the op bench sees the design,
    whole and with the cross pair halved on the same mirror (review finding
    R6), and the code that covers the band without the allowances, where the
    transient benches start. An error in the halved pair is reported, never
    raised."""
    bench = tank(sizes, context, point, 0.0, allowances=False)
    g_neg = point["g_neg"] * gm_terms(sizes, context)["gneg_ratio"]
    large = large_bench_view(sizes, context, point)["f_ghz"] * 1e9
    found = {"f0_small_ghz": [float(value) / 1e9 for value in bench["frequency"][code]],
             "c_core_ff": [float(value) * 1e15 for value in bench["c_other"][code]],
             "startup_ratio_bench": float(np.min(g_neg / bench["g_tank"][code])),
             "bench_code": covering_code(context.plan, large[:, 0], large[:, 1])[0]}
    try:
        halved_fingers = sizes.cross_fingers // 2
        halved = operating_point(sizes, context, tail_current(sizes, context, halved_fingers), halved_fingers)
        halved_tank = tank(sizes, context, halved, 0.0, allowances=False)
        halved_neg = halved["g_neg"] * gm_terms(sizes, context, halved["cross_fingers"])["gneg_ratio"]
        found["startup_ratio_halved"] = float(np.min(halved_neg / halved_tank["g_tank"][code]))
    except ModelError as error:
        found["startup_ratio_halved"] = math.nan
        found["halved_error"] = str(error)
    return found


def large_bench_view(sizes, context, point):
    """Frequency and swing at every code and both Vtune ends as the
    transient benches see the design: large signal, no allowances."""
    small = tank(sizes, context, point, 0.0, allowances=False)
    vpp = swing(point, small["g_tank"])
    large = tank(sizes, context, point, vpp / 4, allowances=False)
    return {"f_ghz": large["frequency"] / 1e9, "swing_vpp": vpp,
            "core_ma": (point["tail_a"] + context.plan.conditions["ibias_ua"] * 1e-6) * 1e3}


def common_mode_slopes(sizes, context, step=0.02):
    """kv1 and kv2 of eqs 4-5 per side, at mid-tune: C_N = C0 + kv1 Vncm for
    the auxiliary pair and C_V = C0 - kv2 Vncm for the varactors."""
    vdd = context.plan.conditions["vdd_v"]
    up, down = aux_pair(sizes, context, vdd + step), aux_pair(sizes, context, vdd - step)
    kv1 = (up["c_side"] - down["c_side"]) / (2 * step)
    curve = varactor_curve(sizes, context)
    middle = vdd - (context.plan.conditions["vtune_min_v"] + context.plan.conditions["vtune_max_v"]) / 2
    c_up, _ = varactor_admittance(curve, middle + step, 0.0, sizes.varactor_count)
    c_down, _ = varactor_admittance(curve, middle - step, 0.0, sizes.varactor_count)
    # varactor_admittance gives the differential C, half of one side's
    kv2 = -2 * (float(c_up) - float(c_down)) / (2 * step)
    return kv1, kv2
