# ==============================================================================
# model.py  model half of the import-cycle case
# ==============================================================================

def gain(current_ma):
    return 2.0 * current_ma


def command(current_ma):
    from import_cycle import report
    return report.line(current_ma)
