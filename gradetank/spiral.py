# ==============================================================================
# spiral.py  closed-form model of the tank spiral and its leads
# ==============================================================================

import math
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gradetank.design import DesignError
from gradetank.tables import SPICEINIT, model_lines

MU0         = 4e-7 * math.pi
EPS0        = 8.854187817e-12
FREQUENCY   = 2.44e9
EPS_SILICON = 11.9

# Mohan et al., 'Simple accurate expressions for planar spiral inductances',
# coefficients of the current-sheet and modified Wheeler expressions
CURRENT_SHEET    = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.0, 0.19)}
MODIFIED_WHEELER = {"square": (2.34, 2.75), "octagon": (2.25, 3.55)}
PERIMETER        = {"square": 4.0, "octagon": 8 * math.tan(math.pi / 8)}

# met5.1 and met5.2 of the kit's design rules
MET5_WIDTH_MIN_UM   = 1.6
MET5_SPACING_MIN_UM = 1.6

# kit parameters behind the met5, met4 and via4 resistors, by ngspice name
KIT_PARAMETERS = {
    "top_sheet": "sw_sky130_fd_pr__res_generic_m5_rs",
    "under_sheet": "sw_sky130_fd_pr__res_generic_m4_rs",
    "via": "rcvia4",
    "top_tc1": "tc1sky130_fd_pr__res_generic_m5", "top_tc2": "tc2sky130_fd_pr__res_generic_m5",
    "under_tc1": "tc1sky130_fd_pr__res_generic_m4", "under_tc2": "tc2sky130_fd_pr__res_generic_m4",
    "via_tc1": "tc1rvia4", "via_tc2": "tc2rvia4",
}
KIT_FILES = ("parameters_res", "models_resistors", "rescap/")


class SpiralError(DesignError):
    pass


# ------------------------------------------------------------------------------
# Stack
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stack:
    """Heights above the silicon surface (um), sheet resistances at tnom."""
    name: str
    top_bottom_um: float
    top_thickness_um: float
    under_bottom_um: float
    under_thickness_um: float
    top_sheet: float
    under_sheet: float
    via: float
    top_tc1: float = 0.0
    top_tc2: float = 0.0
    under_tc1: float = 0.0
    under_tc2: float = 0.0
    via_tc1: float = 0.0
    via_tc2: float = 0.0
    tnom: float = 30.0
    eps_oxide: float = 3.9
    substrate_ohm_cm: float = 10.0

    @property
    def gap_um(self):
        return self.top_bottom_um - self.under_bottom_um - self.under_thickness_um

    def sheet(self, layer, temp):
        prefix = {"top": "top", "under": "under", "via": "via"}[layer]
        base = getattr(self, "via" if layer == "via" else f"{prefix}_sheet")
        delta = temp - self.tnom
        return base * (1 + getattr(self, f"{prefix}_tc1") * delta + getattr(self, f"{prefix}_tc2") * delta ** 2)


# Heights and thicknesses of met4 and met5 are those of the kit's Magic
# technology file. Its stack is taken as SiO2 (3.9) throughout. The kit does
# not state the resistivity of its p-type substrate, so 10 ohm cm is assumed,
# a usual value for a lightly doped CMOS wafer; doc/design.rst section
# "Spiral" shows how far Q moves with it.
SKY130 = dict(top_bottom_um=5.3711, top_thickness_um=1.26, under_bottom_um=4.0211, under_thickness_um=0.845,
              eps_oxide=3.9, substrate_ohm_cm=10.0, tnom=30.0)


def kit_stack(corner):
    """The SKY130 stack with the corner's resistor parameters, read through ngspice."""
    lines = [line for line in model_lines(corner)
             if line.startswith(".param") or any(key in line for key in KIT_FILES)]
    names = list(KIT_PARAMETERS.values())
    deck = ["* kit resistor parameters", *lines]
    for index, name in enumerate(names):
        deck += [f"r{index} n{index} 0 r={{1+{name}}}", f"v{index} n{index} 0 1"]
    deck += [".control", "op"]
    for index, name in enumerate(names):
        deck += [f"let p{index} = -1/i(v{index}) - 1", f"echo {name} = $&p{index}"]
    deck += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        (Path(folder) / "kit.spice").write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", "kit.spice"], cwd=folder, capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0] in names:
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                pass
    missing = [name for name in names if name not in found]
    if result.returncode != 0 or missing:
        raise SpiralError(f"corner {corner.name}: ngspice gave no value for {', '.join(missing) or 'the run'}")
    values = {key: found[name] for key, name in KIT_PARAMETERS.items()}
    return Stack(name=f"sky130 {corner.name}", **SKY130, **values)


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Spiral:
    outer_um: float
    width_um: float
    spacing_um: float
    turns: int
    underpass_width_um: float
    underpass_length_um: float
    via_count: int
    shape: str = "octagon"

    def __post_init__(self):
        for name in ("outer_um", "width_um", "spacing_um", "underpass_width_um", "underpass_length_um"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise SpiralError(f"spiral {name} must be a number, not {value!r}")
            if value <= 0:
                raise SpiralError(f"spiral {name} = {value:g} must be above zero")
        for name in ("turns", "via_count"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise SpiralError(f"spiral {name} must be a whole number of at least 1, not {value!r}")
        if self.shape not in CURRENT_SHEET:
            raise SpiralError(f"spiral shape '{self.shape}' is unknown; it is one of {', '.join(CURRENT_SHEET)}")
        if self.width_um < MET5_WIDTH_MIN_UM:
            raise SpiralError(f"spiral width {self.width_um:g} um is below the met5 width rule "
                              f"(met5.1, {MET5_WIDTH_MIN_UM:g} um)")
        if self.spacing_um < MET5_SPACING_MIN_UM:
            raise SpiralError(f"spiral spacing {self.spacing_um:g} um is below the met5 spacing rule "
                              f"(met5.2, {MET5_SPACING_MIN_UM:g} um)")
        if self.inner_um <= 0:
            raise SpiralError(f"spiral inner diameter is {self.inner_um:g} um, so {self.turns} turns "
                              f"do not fit in {self.outer_um:g} um")
        if self.crossings * self.underpass_length_um >= self.length_um:
            raise SpiralError("the underpasses are longer than the whole trace")

    @property
    def inner_um(self):
        return self.outer_um - 2 * self.turns * self.width_um - 2 * (self.turns - 1) * self.spacing_um

    @property
    def mean_um(self):
        return (self.outer_um + self.inner_um) / 2

    @property
    def fill(self):
        return (self.outer_um - self.inner_um) / (self.outer_um + self.inner_um)

    @property
    def crossings(self):
        return self.turns - 1

    @property
    def length_um(self):
        """Centre-line length of all turns, leads excluded."""
        pitch = self.width_um + self.spacing_um
        return PERIMETER[self.shape] * sum(self.outer_um - self.width_um - 2 * k * pitch
                                           for k in range(self.turns))

    @property
    def top_length_um(self):
        return self.length_um - self.crossings * self.underpass_length_um

    @property
    def area_um2(self):
        return self.outer_um ** 2


# Sizes the sizing engine may choose. Below a fill ratio of 0.1 the
# current-sheet and Wheeler expressions part by more than 5%, so hollow
# spirals are left out.
SIZING_RANGE = {"outer_um": (300.0, 450.0), "width_um": (4.0, 20.0), "spacing_um": (1.6, 4.0),
                "turns": (2, 5), "fill": (0.1, 0.6)}


def in_sizing_range(spiral):
    return all(low <= getattr(spiral, key) <= high for key, (low, high) in SIZING_RANGE.items())


SPIRAL_KEYS = ("outer_um", "width_um", "spacing_um", "turns", "underpass_width_um", "underpass_length_um",
               "via_count")


def from_design(design):
    section = design.get("spiral") if isinstance(design, dict) else None
    if not isinstance(section, dict):
        raise SpiralError("the design has no [spiral] section")
    missing = [key for key in SPIRAL_KEYS if key not in section]
    if missing:
        raise SpiralError(f"[spiral] has no {', '.join(missing)}")
    return Spiral(**{key: section[key] for key in SPIRAL_KEYS}, shape=section.get("shape", "octagon"))


# ------------------------------------------------------------------------------
# Inductance
# ------------------------------------------------------------------------------

def current_sheet_h(spiral):
    c1, c2, c3, c4 = CURRENT_SHEET[spiral.shape]
    fill = spiral.fill
    return (MU0 * spiral.turns ** 2 * spiral.mean_um * 1e-6 * c1 / 2
            * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2))


def wheeler_h(spiral):
    k1, k2 = MODIFIED_WHEELER[spiral.shape]
    return k1 * MU0 * spiral.turns ** 2 * spiral.mean_um * 1e-6 / (1 + k2 * spiral.fill)


# ------------------------------------------------------------------------------
# Lumped elements
# ------------------------------------------------------------------------------

def critical_hz_per_ohm(spiral):
    """Current crowding in the turns after Kuhn and Ibrahim, 'Analysis of
    current crowding effects in multiturn spiral inductors' (IEEE
    Transactions on Microwave Theory and Techniques, 2001), section III:
    R = R_dc (1 + 0.1 (f / f_crit)^2), f_crit proportional to the sheet
    resistance."""
    width = spiral.width_um * 1e-6
    pitch = (spiral.width_um + spiral.spacing_um) * 1e-6
    return 3.1 / (2 * math.pi * MU0) * pitch / width ** 2


def crowding_factor(spiral, sheet_ohm, frequency=FREQUENCY):
    return 1 + 0.1 * (frequency / (critical_hz_per_ohm(spiral) * sheet_ohm)) ** 2


def squares(spiral):
    """Squares of the top metal, the underpass metal, and vias in series."""
    top = spiral.top_length_um / spiral.width_um
    under = spiral.crossings * spiral.underpass_length_um / spiral.underpass_width_um
    vias = spiral.crossings * 2 / spiral.via_count
    return top, under, vias


@dataclass(frozen=True)
class Elements:
    """Values of the whole spiral; the subcircuit splits them between its halves."""
    inductance_h: float
    top_ohm: float
    under_ohm: float
    via_ohm: float
    crowding: float
    oxide_f: float
    underpass_f: float
    substrate_ohm: float
    substrate_f: float

    @property
    def series_ohm(self):
        return self.top_ohm * self.crowding + self.under_ohm + self.via_ohm


def elements(spiral, stack, temp, frequency=FREQUENCY, depth_um=None):
    top, under, vias = squares(spiral)
    oxide = EPS0 * stack.eps_oxide
    top_area = spiral.top_length_um * spiral.width_um * 1e-12
    under_area = spiral.crossings * spiral.underpass_length_um * spiral.underpass_width_um * 1e-12
    overlap = spiral.crossings * spiral.width_um * spiral.underpass_width_um * 1e-12

    # Under each half the substrate current is taken to run through a layer
    # as deep as the spiral's mean radius, an assumption of this model.
    depth = (depth_um if depth_um is not None else spiral.mean_um / 2) * 1e-6
    half = (top_area + under_area) / 2
    return Elements(
        inductance_h=current_sheet_h(spiral),
        top_ohm=stack.sheet("top", temp) * top,
        under_ohm=stack.sheet("under", temp) * under,
        via_ohm=stack.sheet("via", temp) * vias,
        crowding=crowding_factor(spiral, stack.top_sheet, frequency),
        oxide_f=oxide * (top_area / (stack.top_bottom_um * 1e-6) + under_area / (stack.under_bottom_um * 1e-6)),
        underpass_f=oxide * overlap / (stack.gap_um * 1e-6),
        substrate_ohm=stack.substrate_ohm_cm * 1e-2 * depth / half,
        substrate_f=EPS0 * EPS_SILICON * half / depth,
    )


# ------------------------------------------------------------------------------
# Differential impedance of the lumped model
# ------------------------------------------------------------------------------

def differential_admittance(values, frequency, substrate=True):
    """Admittance from A to B with the centre tap and SUB at AC ground."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    half = values.series_ohm / 2 + 1j * omega * values.inductance_h / 2
    shunt = branch_admittance(values, frequency, substrate)
    bridge = 1j * omega * values.underpass_f

    # A is driven with +1 A and B with -1 A, so V_B = -V_A
    return (1 / half + shunt) / 2 + bridge


def differential_impedance(values, frequency, substrate=True):
    """Impedance from A to B with the centre tap and SUB at AC ground."""
    return 1 / differential_admittance(values, frequency, substrate)


def branch_admittance(values, frequency, substrate=True):
    """Admittance from one end to SUB: half the oxide capacitance, then the
    substrate resistance and capacitance in parallel."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    oxide = 1j * omega * values.oxide_f / 2
    if not substrate:
        return oxide
    ground = 1 / values.substrate_ohm + 1j * omega * values.substrate_f
    return oxide * ground / (oxide + ground)


def quality(values, frequency=FREQUENCY, substrate=True):
    impedance = differential_impedance(values, frequency, substrate)
    return impedance.imag / impedance.real


def effective_inductance_h(values, frequency=FREQUENCY, substrate=True):
    return differential_impedance(values, frequency, substrate).imag / (2 * math.pi * frequency)


def self_resonance_hz(values, substrate=True):
    """Lowest frequency at which the differential reactance falls to zero."""
    low, high = 1e8, 1.5e8
    while differential_impedance(values, high, substrate).imag > 0:
        low, high = high, high * 1.5
        if high > 1e12:
            raise SpiralError("no self-resonance below 1 THz")
    for _ in range(60):
        middle = (low + high) / 2
        if differential_impedance(values, middle, substrate).imag > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Leads
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Lead:
    name: str
    layer: str
    length_um: float
    width_um: float

    def __post_init__(self):
        if not re.fullmatch(r"\w+", str(self.name)):
            raise SpiralError(f"lead name {self.name!r} is not a plain word")
        if self.layer not in ("met4", "met5"):
            raise SpiralError(f"lead {self.name}: layer '{self.layer}' is unknown; it is met4 or met5")
        for key in ("length_um", "width_um"):
            value = getattr(self, key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise SpiralError(f"lead {self.name}: {key} must be above zero, not {value!r}")


def grover_h(length_um, width_um, thickness_um):
    """Straight rectangular bar, F. W. Grover, 'Inductance Calculations',
    chapter on straight conductors of rectangular section."""
    length, across = length_um * 1e-6, (width_um + thickness_um) * 1e-6
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / across) + 0.50049 + across / (3 * length))


def lead_values(lead, stack, temp):
    top = lead.layer == "met5"
    thickness = stack.top_thickness_um if top else stack.under_thickness_um
    height = stack.top_bottom_um if top else stack.under_bottom_um
    sheet = stack.sheet("top" if top else "under", temp)
    return {
        "inductance_h": grover_h(lead.length_um, lead.width_um, thickness),
        "resistance_ohm": sheet * lead.length_um / lead.width_um,
        "capacitance_f": EPS0 * stack.eps_oxide * lead.length_um * lead.width_um * 1e-12 / (height * 1e-6),
    }


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

RESISTOR_MODELS = {
    "met5": ".model gradetank_met5 r tc1={tc1sky130_fd_pr__res_generic_m5} "
            "tc2={tc2sky130_fd_pr__res_generic_m5} tnom=30",
    "met4": ".model gradetank_met4 r tc1={tc1sky130_fd_pr__res_generic_m4} "
            "tc2={tc2sky130_fd_pr__res_generic_m4} tnom=30",
    "via4": ".model gradetank_via4 r tc1={tc1rvia4} tc2={tc2rvia4} tnom=30",
}
SHEET = {"met5": "sw_sky130_fd_pr__res_generic_m5_rs", "met4": "sw_sky130_fd_pr__res_generic_m4_rs"}


def geometry_stack():
    """The SKY130 stack for values that do not depend on sheet resistance."""
    return Stack(name="sky130", **SKY130, top_sheet=1.0, under_sheet=1.0, via=1.0)


def spiral_subcircuit(spiral, name="vco2g44_spiral", frequency=FREQUENCY):
    """Subcircuit A B CT SUB. The resistors take the kit's corner parameters
    and temperature coefficients, so the bench's corner acts on them, and the
    met5 resistor carries the current crowding at the design frequency."""
    values = elements(spiral, geometry_stack(), SKY130["tnom"], frequency)
    top, under, vias = squares(spiral)
    sheet = SHEET["met5"]
    crowding = f"(1+0.1*({frequency:.6g}/({critical_hz_per_ohm(spiral):.6g}*{sheet}))**2)"
    lines = [
        f"* {name}: {spiral.shape} spiral, {spiral.outer_um:g} um across, {spiral.turns} turns of "
        f"{spiral.width_um:g} um at {spiral.spacing_um:g} um spacing",
        f"* written by gradetank/spiral.py; L {values.inductance_h * 1e9:.4g} nH from the current-sheet "
        f"expression, current crowding at {frequency / 1e9:g} GHz",
        f".subckt {name} a b ct sub",
    ]
    for side in "ab":
        lines += [
            f"r{side}5 {side} {side}1 gradetank_met5 r={{{sheet}*{top / 2:.6g}*{crowding}}}",
            f"r{side}4 {side}1 {side}2 gradetank_met4 r={{{SHEET['met4']}*{under / 2:.6g}}}",
            f"r{side}v {side}2 {side}3 gradetank_via4 r={{rcvia4*{vias / 2:.6g}}}",
            f"l{side} {side}3 ct {values.inductance_h / 2:.6g}",
            f"c{side}ox {side} {side}s {values.oxide_f / 2:.6g}",
            f"r{side}sub {side}s sub {values.substrate_ohm:.6g}",
            f"c{side}sub {side}s sub {values.substrate_f:.6g}",
        ]
    lines += [f"cunder a b {values.underpass_f:.6g}", *RESISTOR_MODELS.values(), f".ends {name}"]
    return "\n".join(lines) + "\n"


def lead_subcircuit(lead):
    """Subcircuit P N SUB of one straight lead, half its capacitance at each end."""
    values = lead_values(lead, geometry_stack(), SKY130["tnom"])
    return "\n".join([
        f"* lead {lead.name}: {lead.layer}, {lead.length_um:g} um by {lead.width_um:g} um, "
        "written by gradetank/spiral.py",
        f".subckt gradetank_lead_{lead.name} p n sub",
        f"r1 p m gradetank_{lead.layer} r={{{SHEET[lead.layer]}*{lead.length_um / lead.width_um:.6g}}}",
        f"l1 m n {values['inductance_h']:.6g}",
        f"c1 p sub {values['capacitance_f'] / 2:.6g}",
        f"c2 n sub {values['capacitance_f'] / 2:.6g}",
        RESISTOR_MODELS[lead.layer],
        f".ends gradetank_lead_{lead.name}",
    ]) + "\n"
