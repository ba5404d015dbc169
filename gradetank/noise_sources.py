# ==============================================================================
# noise_sources.py  trnoise sources sized from noise densities
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

# ngspice's trnoise(NA NT NALPHA NAMP) draws a Gaussian sample of rms NA
# every NT and joins the samples by straight lines. A white sequence of
# variance NA^2 held for NT has the two-sided density NA^2 NT, and the
# triangle of the interpolation shapes it by sinc^4(f NT), so the
# single-sided density is
#
#     S(f) = 2 NA^2 NT sinc^4(f NT).
#
# The 1/f part is a Kasdin filter (1 - z^-1)^(-NALPHA/2) driven by a white
# sequence of rms NAMP, and with NALPHA = 1 its single-sided density is
#
#     S(f) = 2 NAMP^2 NT / |2 sin(pi f NT)| sinc^4(f NT) = NAMP^2 / (pi f)
#
# for f well below 1/NT, whatever NT is.
FLICKER_ALPHA = 1


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def white_amplitude(density, sample_s):
    """NA of a trnoise source whose single-sided density at low frequency is
    density, A^2/Hz or V^2/Hz."""
    if density < 0 or sample_s <= 0:
        raise NoiseError(f"no trnoise source for a density of {density:g} at a sample time of {sample_s:g} s")
    return math.sqrt(density / (2 * sample_s))


def white_density(amplitude, sample_s, frequency=0.0):
    """Single-sided density of the white part at frequency."""
    return 2 * amplitude ** 2 * sample_s * np.sinc(np.asarray(frequency, float) * sample_s) ** 4


def flicker_coefficient(white, low, low_hz):
    """k of S(f) = white + k / f from the density at a white frequency and at
    low_hz; none where the low density is not above the white one."""
    if white < 0 or low < 0 or low_hz <= 0:
        raise NoiseError(f"no 1/f part from densities {white:g} and {low:g} at {low_hz:g} Hz")
    return (low - white) * low_hz if low > white else 0.0


def flicker_amplitude(coefficient):
    """NAMP of a trnoise source with NALPHA = 1 whose single-sided density is
    coefficient / f."""
    if coefficient < 0:
        raise NoiseError(f"no 1/f source for a coefficient of {coefficient:g}")
    return math.sqrt(math.pi * coefficient)


def flicker_density(amplitude, sample_s, frequency):
    """Single-sided density of the 1/f part at frequency, above zero."""
    frequency = np.asarray(frequency, float)
    return (2 * amplitude ** 2 * sample_s / np.abs(2 * np.sin(math.pi * frequency * sample_s))
            * np.sinc(frequency * sample_s) ** 4)


def trnoise(white, sample_s, flicker=0.0):
    """The trnoise() of a source with densities white (A^2/Hz) and flicker / f."""
    amplitude = white_amplitude(white, sample_s)
    if flicker > 0:
        return f"trnoise({amplitude:.6g} {sample_s:.6g} {FLICKER_ALPHA} {flicker_amplitude(flicker):.6g})"
    return f"trnoise({amplitude:.6g} {sample_s:.6g} 0 0)"


def current_source(name, plus, minus, white, sample_s, flicker=0.0):
    return f"{name} {plus} {minus} dc 0 {trnoise(white, sample_s, flicker)}"


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def uniform(time, values, step):
    """values on the grid k step from the first time, by linear interpolation;
    ngspice adds points after every breakpoint, so its own grid is not even."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise NoiseError("time and values must be two rows of equal length")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("time does not increase")
    count = int(math.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def welch(values, step, segment):
    """(frequency, single-sided PSD) of a uniformly sampled record, by Hann
    windows of segment samples at half overlap, each with its mean removed."""
    values = np.asarray(values, float)
    if segment < 8 or values.size < segment:
        raise NoiseError(f"{values.size} samples do not fill a segment of {segment}")
    if not np.all(np.isfinite(values)):
        raise NoiseError("a sample is not finite")
    window = np.hanning(segment)
    starts = range(0, values.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    psd = 2 * power / len(starts) * step / np.sum(window ** 2)
    psd[0] /= 2
    if segment % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(segment, step), psd


def band_mean(frequency, psd, low, high):
    """Mean of the PSD over the bins in [low, high]."""
    inside = (np.asarray(frequency) >= low) & (np.asarray(frequency) <= high)
    if not np.any(inside):
        raise NoiseError(f"no bin between {low:g} and {high:g} Hz")
    return float(np.mean(np.asarray(psd)[inside]))


def error_db(measured, expected):
    if measured <= 0 or expected <= 0:
        raise NoiseError(f"no dB ratio of {measured:g} to {expected:g}")
    return 10 * math.log10(measured / expected)


def within_db(measured, expected, tolerance_db):
    return abs(error_db(measured, expected)) <= tolerance_db


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_columns(path, names):
    """{name: column} of an ngspice wrdata file written with wr_singlescale
    and wr_vecnames; every name must head exactly one column."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two rows")
    header = lines[0].lower().split()
    missing = [name for name in names if header.count(name.lower()) != 1]
    if missing:
        raise NoiseError(f"{path}: the header '{lines[0].strip()}' has no single column {', '.join(missing)}")
    try:
        rows = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: garbled row ({error})") from None
    if rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise NoiseError(f"{path}: rows do not match the header of {len(header)} columns, or hold a non-number")
    return {name: rows[:, header.index(name.lower())] for name in names}


def read_figure(text, name):
    """The number of the one line 'name = number' in an ngspice log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise NoiseError(f"the log has {len(found)} lines '{name} = ...', not one")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not finite")
    return value
