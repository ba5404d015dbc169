# ==============================================================================
# model.py  oscillator equations of the sizing model
# ==============================================================================

import math

BOLTZMANN = 1.380649e-23


# ------------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------------

def swing_vpp(tail_a, rp_ohm):
    """Differential peak-to-peak swing of an NMOS-only pair, current-limited.

    The difference of the two drain currents is a square wave of +-I, whose
    fundamental has a peak of (4/pi) I. Each half of the tank (R_p / 2)
    turns it into a differential peak of (2/pi) I R_p (design review,
    finding R2), and the peak-to-peak swing is twice that."""
    return 4 / math.pi * tail_a * rp_ohm


# ------------------------------------------------------------------------------
# Figure of merit
# ------------------------------------------------------------------------------

def fom_dbc(pn_dbc, power_w, f0_hz, offset_hz):
    """Eq 4-9 of the thesis, section 4.4."""
    return pn_dbc + 10 * math.log10(power_w / 1e-3) - 20 * math.log10(f0_hz / offset_hz)
