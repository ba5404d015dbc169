# ==============================================================================
# design.py  reader of a design.toml
# ==============================================================================

import tomllib
from pathlib import Path


class DesignError(Exception):
    pass


REQUIRED = {
    "bias":       ("ibias_ua", "tail_ma", "vb_v"),
    "cross_pair": ("l_um", "finger_um", "fingers"),
    "aux_pair":   ("l_um", "finger_um", "fingers"),
}


def load(path):
    path = Path(path)
    try:
        design = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    for section, keys in REQUIRED.items():
        for key in keys:
            value = design.get(section, {}).get(key)
            if not isinstance(value, (int, float)) or value <= 0:
                raise DesignError(f"{path}: {section}.{key} must be a positive number")
    return design
