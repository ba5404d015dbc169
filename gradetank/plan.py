# ==============================================================================
# plan.py  reader of a frequency plan and its limits
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gradetank.design import DesignError
from gradetank.tables import TableError, read_corners


class PlanError(DesignError):
    pass


# limits rows that the sizing reads, by name, with the bound it takes
ROWS = {
    "coverage_low": "max", "coverage_high": "min", "core_current": "max", "phase_noise": "max",
    "startup": "min", "swing": "min", "area": "max",
}
SECTIONS = {
    "conditions": ("vdd_v", "load_ff", "ibias_ua", "vb_min_v", "vb_max_v", "offset_hz", "vtune_min_v",
                   "vtune_max_v", "frequency_ghz"),
    "margins": ("startup_ratio", "band_edge_mhz", "current_ma", "phase_noise_dbc", "swing_vpp", "area_um2",
                "tail_saturation_mv", "vibias_headroom_v", "capacitance_tolerance"),
    "fixed": ("cross_l_um", "aux_l_um", "finger_um", "tail_l_um", "tail_unit_fingers", "bias_filter_mohm",
              "bias_decap_pf",
              "core_height_um", "noise_gamma"),
    "allowances": ("tank_us", "pin_ff_per_side", "lead_um"),
}


@dataclass(frozen=True)
class Plan:
    name: str
    path: Path
    limits_path: Path
    design_path: Path
    parasitics_path: Path
    corners: tuple
    limits: dict
    conditions: dict
    margins: dict
    fixed: dict
    allowances: dict
    ranges: dict

    @property
    def band_low_ghz(self):
        return self.limits["coverage_low"]

    @property
    def band_high_ghz(self):
        return self.limits["coverage_high"]


def read_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PlanError(f"{path}: {error}") from None
    found = {}
    for row in data.get("spec", []):
        name = row.get("name") if isinstance(row, dict) else None
        if name in ROWS and "samples" not in row:
            bound = row.get(ROWS[name])
            if not isinstance(bound, (int, float)) or isinstance(bound, bool):
                raise PlanError(f"{path}: row {name} has no {ROWS[name]} bound")
            found[name] = float(bound)
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise PlanError(f"{path}: no row {', '.join(missing)}")
    return found


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PlanError(f"{path}: {error}") from None
    for key in ("name", "limits", "design", "parasitics"):
        if not isinstance(data.get(key), str):
            raise PlanError(f"{path}: '{key}' must name a string")
    values = {}
    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise PlanError(f"{path}: no [{section}] section")
        for key in keys:
            value = table.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise PlanError(f"{path}: {section}.{key} must be a number")
        values[section] = {key: float(table[key]) for key in keys}
    # optional narrower ranges of the search, such as a spiral already drawn
    ranges = data.get("ranges", {})
    if not isinstance(ranges, dict):
        raise PlanError(f"{path}: [ranges] must be a table")
    for key, value in ranges.items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item)
                           for item in value) or value[0] > value[1]):
            raise PlanError(f"{path}: ranges.{key} must be [low, high] with low at most high")
    values["ranges"] = {key: (float(value[0]), float(value[1])) for key, value in ranges.items()}

    negative = [f"allowances.{key}" for key, value in values["allowances"].items() if value < 0]
    if negative:
        raise PlanError(f"{path}: {', '.join(negative)} must not be negative")

    limits_path = (path.parent / data["limits"]).resolve()
    limits = read_limits(limits_path)
    try:
        corners = tuple(read_corners(limits_path))
    except TableError as error:
        raise PlanError(str(error)) from None
    vdd = values["conditions"]["vdd_v"]
    for corner in corners:
        if corner.vdd != vdd:
            raise PlanError(f"{path}: corner {corner.name} runs at {corner.vdd:g} V, the plan at {vdd:g} V")
    # a model margin may only tighten its row of the limits
    margins = values["margins"]
    loose = [name for name, ok in (
        ("startup_ratio", margins["startup_ratio"] >= limits["startup"]),
        ("current_ma", margins["current_ma"] <= limits["core_current"]),
        ("phase_noise_dbc", margins["phase_noise_dbc"] <= limits["phase_noise"]),
        ("swing_vpp", margins["swing_vpp"] >= limits["swing"]),
        ("area_um2", margins["area_um2"] <= limits["area"]),
        ("band_edge_mhz", margins["band_edge_mhz"] >= 0),
        ("capacitance_tolerance", margins["capacitance_tolerance"] >= 0),
    ) if not ok]
    if loose:
        raise PlanError(f"{path}: the margins {', '.join(loose)} are looser than the limits")
    if margins["capacitance_tolerance"] >= 0.5:
        raise PlanError(f"{path}: margins.capacitance_tolerance is a fraction of the tank's capacitance, below 0.5")
    if not limits["coverage_low"] < limits["coverage_high"]:
        raise PlanError(f"{limits_path}: the band edges are out of order")
    return Plan(name=data["name"], path=path, limits_path=limits_path,
                design_path=(path.parent / data["design"]).resolve(),
                parasitics_path=(path.parent / data["parasitics"]).resolve(), corners=corners, limits=limits,
                **values)
