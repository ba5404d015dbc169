# ==============================================================================
# report.py  report half of the import-cycle case
# ==============================================================================

from import_cycle.model import gain


def line(current_ma):
    return f"gain {gain(current_ma):g}"
