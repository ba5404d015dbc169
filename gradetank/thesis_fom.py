# ==============================================================================
# thesis_fom.py  figure of merit of the reference thesis
# ==============================================================================

import math

from gradetank.model import fom_dbc

# ------------------------------------------------------------------------------
# Reported figures
# ------------------------------------------------------------------------------

# 'A Fully Integrated Low-Voltage Low-Power CMOS Voltage-Controlled Oscillator',
# measured results of section 4.5 and its Table 4.2. The phase noise is the
# -112.24 dBc/Hz of the text, which the table rounds to -112.2. The power is the
# 1 mW of the table, although the text gives 1.05 mW with the output buffers,
# which would add 0.21 dB.
PHASE_NOISE_DBC = -112.24
OFFSET_HZ       = 1e6
FREQUENCY_HZ    = 3.3e9
POWER_W         = 1e-3

# same thesis, section 4.4
CLAIMED_DBC = -192


# ------------------------------------------------------------------------------
# Figure of merit
# ------------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def figure_of_merit(pn_dbc, power_w, f0_hz, offset_hz):
    """Eq 4-9 of the thesis in dBc/Hz."""
    if not is_number(pn_dbc):
        raise ValueError(f"thesis FOM: phase noise must be a finite number of dBc/Hz, not {pn_dbc!r}")
    for name, value in (("power", power_w), ("frequency", f0_hz), ("offset", offset_hz)):
        if not is_number(value) or value <= 0:
            raise ValueError(f"thesis FOM: {name} must be a number above zero, not {value!r}")
    return fom_dbc(pn_dbc, power_w, f0_hz, offset_hz)


def summary_lines():
    recomputed = figure_of_merit(PHASE_NOISE_DBC, POWER_W, FREQUENCY_HZ, OFFSET_HZ)
    difference = recomputed - CLAIMED_DBC
    # larger FOM is worse
    if abs(difference) < 0.005:
        verdict = "matches the claim of section 4.4"
    else:
        verdict = f"is {abs(difference):.2f} dB {'worse' if difference > 0 else 'better'} than the claim of section 4.4"
    return [f"thesis_fom.recomputed_dbc = {recomputed:.2f}",
            f"thesis_fom.claimed_dbc = {CLAIMED_DBC:g}",
            f"thesis_fom.difference_db = {difference:.2f}",
            f"The FOM recomputed from the measured figures of section 4.5 {verdict}, "
            f"and this comparison gates nothing."]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.set_defaults(run=command)


def command(args):
    try:
        lines = summary_lines()
    except ValueError as error:
        print(f"thesis-fom: ERROR {error}")
        return 2
    for line in lines:
        print(line)
    return 0
