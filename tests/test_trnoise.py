# ==============================================================================
# test_trnoise.py  trnoise sources sized from a device's .noise
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from gradetank import noise_sources as noise, tables
from gradetank.noise_sources import NoiseError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# nfet of two 2.5 um fingers at VGS 0.8 V and VDS 0.6 V, its drain fed
# through a 1 H choke and shorted at AC through the 1 ohm probe; its drain
# noise is 0.42 dB higher at 1 GHz than at WHITE_HZ, and 0.18 dB lower at
# twice WHITE_HZ
GATE_V    = 0.8
DRAIN_V   = 0.6
WIDTH_UM  = 5.0
LENGTH_UM = 0.15
WHITE_HZ  = tables.FREQUENCY
LOW_HZ    = 1.0e6

# ngspice fills the pool that trnoise draws from at start-up from its
# process id, and neither .option seed nor setseed reaches it. Every run
# draws other samples. In 20 runs over the bands below, the white and 1/f
# sources kept within 0.21 dB of their densities, and the source without
# the factor of two stood 2.76 to 3.21 dB above its own.
TOLERANCE_DB = 0.5
LOAD_OHM     = 1.0e3

# white: 2 us sampled every 10 ps, 100 MHz bins around WHITE_HZ
WHITE_STEP_S   = 10e-12
WHITE_STOP_S   = 2.0e-6
WHITE_SEGMENT  = 1000
WHITE_BAND     = (WHITE_HZ - 0.5e9, WHITE_HZ + 0.5e9)

# 1/f: 160 us sampled every 1 ns, 0.5 MHz bins over a decade
FLICKER_STEP_S  = 1e-9
FLICKER_STOP_S  = 160e-6
FLICKER_SEGMENT = 2000
FLICKER_BAND    = (2e6, 20e6)


def corner(name):
    return {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}[name]


def run(folder, lines):
    return tables.run_ngspice(folder, "\n".join([*lines, ".end"]) + "\n")


@pytest.fixture(scope="module")
def device(tmp_path_factory):
    """Short-circuit drain noise of the nfet at WHITE_HZ, twice it and LOW_HZ,
    A^2/Hz."""
    item = corner("tt")
    lines = ["* nfet drain noise through a 1 ohm probe", *tables.model_lines(item), f".temp {item.temp:g}",
             f"vg g 0 {GATE_V:g}", f"vd feed 0 {DRAIN_V:g}", "lfeed feed d 1",
             tables.device("xn", "d g 0 0", tables.NFET, LENGTH_UM, WIDTH_UM),
             "rprobe d probe 1 noisy=0", "cprobe probe 0 1",
             "vnin nin 0 dc 0 ac 1", "rnin nin 0 1 noisy=0",
             ".control", "set num_threads = 1", "op",
             f"let drain = @m.xn.m{tables.NFET}[id]", "print drain"]
    for name, hz in (("white", WHITE_HZ), ("white_twice", 2 * WHITE_HZ), ("low", LOW_HZ)):
        lines += [f"noise v(d,probe) vnin lin 1 {hz:g} {hz:g}",
                  f"let {name} = onoise_spectrum * onoise_spectrum", f"print {name}", "destroy $curplot"]
    log = run(tmp_path_factory.mktemp("device"), lines + [".endc"])
    return {name: noise.read_figure(log, name) for name in ("drain", "white", "white_twice", "low")}


def transient(folder, sources, step, stop, names):
    """The sources into noiseless loads of LOAD_OHM, one thread."""
    lines = ["* trnoise into noiseless loads"]
    for name, text in sources.items():
        lines += [f"i{name} 0 {name} dc 0 {text}", f"r{name} {name} 0 {LOAD_OHM:g} noisy=0"]
    # ngspice takes steps of 1e-16 s after some breakpoints, which ten digits
    # of time no longer tell apart late in the run
    lines += [".control", "set num_threads = 1", "set wr_singlescale", "set wr_vecnames", "set numdgt = 12",
              f"tran {step:g} {stop:g} 0 {step:g}",
              "wrdata loads.data " + " ".join(f"v({name})" for name in names), ".endc"]
    run(folder, lines)
    return noise.read_columns(folder / "loads.data", ["time", *(f"v({name})" for name in names)])


def band_level(columns, name, step, segment, band):
    _, values = noise.uniform(columns["time"], columns[f"v({name})"], step)
    frequency, psd = noise.welch(values, step, segment)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return frequency[inside], psd[inside]


@pytest.fixture(scope="module")
def white_runs(device, tmp_path_factory):
    """A source sized by white_amplitude and one sized as if S = NA^2 NT."""
    density = device["white"]
    sources = {"right": noise.trnoise(density, WHITE_STEP_S),
               "wrong": f"trnoise({math.sqrt(density / WHITE_STEP_S):.6g} {WHITE_STEP_S:g} 0 0)"}
    columns = transient(tmp_path_factory.mktemp("white"), sources, WHITE_STEP_S, WHITE_STOP_S, sources)
    found = {}
    for name in sources:
        frequency, psd = band_level(columns, name, WHITE_STEP_S, WHITE_SEGMENT, WHITE_BAND)
        shape = np.mean(np.sinc(frequency * WHITE_STEP_S) ** 4)
        found[name] = (float(np.mean(psd)), density * LOAD_OHM ** 2 * shape)
    return found


# ------------------------------------------------------------------------------
# Device case
# ------------------------------------------------------------------------------

def test_device_is_biased_and_white_at_the_probe(device):
    assert 1e-6 < device["drain"] < 1e-3
    assert noise.within_db(device["white_twice"], device["white"], 0.25)
    assert device["low"] > device["white"] > 0


def test_trnoise_matches_noise_analysis(white_runs):
    measured, expected = white_runs["right"]
    assert noise.within_db(measured, expected, TOLERANCE_DB), noise.error_db(measured, expected)


def test_source_sized_without_the_factor_two_misses(white_runs):
    measured, expected = white_runs["wrong"]
    assert noise.error_db(measured, expected) > TOLERANCE_DB


def test_flicker_source_matches_noise_analysis(device, tmp_path):
    coefficient = noise.flicker_coefficient(device["white"], device["low"], LOW_HZ)
    sources = {"flicker": noise.trnoise(0.0, FLICKER_STEP_S, coefficient)}
    columns = transient(tmp_path, sources, FLICKER_STEP_S, FLICKER_STOP_S, sources)
    frequency, psd = band_level(columns, "flicker", FLICKER_STEP_S, FLICKER_SEGMENT, FLICKER_BAND)
    measured = float(np.mean(frequency * psd))
    assert noise.within_db(measured, coefficient * LOAD_OHM ** 2, TOLERANCE_DB), \
        noise.error_db(measured, coefficient * LOAD_OHM ** 2)


# ------------------------------------------------------------------------------
# Sizing and spectra
# ------------------------------------------------------------------------------

def test_white_amplitude_round_trip():
    amplitude = noise.white_amplitude(4e-24, 5e-12)
    assert amplitude == pytest.approx(math.sqrt(4e-24 / 1e-11))
    assert noise.white_density(amplitude, 5e-12) == pytest.approx(4e-24)
    assert noise.white_density(amplitude, 5e-12, 1 / 5e-12) == pytest.approx(0, abs=1e-40)


def test_flicker_density_at_low_frequency():
    amplitude = noise.flicker_amplitude(2e-14)
    assert noise.flicker_density(amplitude, 1e-9, 1e6) * 1e6 == pytest.approx(2e-14, rel=1e-4)


@pytest.mark.parametrize("white, low, expected", [(1e-22, 3e-22, 2e-16), (3e-22, 1e-22, 0.0), (2e-22, 2e-22, 0.0)])
def test_flicker_coefficient(white, low, expected):
    assert noise.flicker_coefficient(white, low, 1e6) == pytest.approx(expected)


def test_source_line():
    line = noise.current_source("indiff", "OUTN", "OUTP", 2e-22, 1e-11, 3e-14)
    assert line == (f"indiff OUTN OUTP dc 0 trnoise({math.sqrt(1e-11):.6g} 1e-11 1 "
                    f"{math.sqrt(math.pi * 3e-14):.6g})")
    assert noise.current_source("intail", "TAIL", "VSS", 2e-22, 1e-11).endswith(" 0 0)")


@pytest.mark.parametrize("density, sample", [(-1e-22, 1e-11), (1e-22, 0.0)])
def test_unusable_sizing_fails(density, sample):
    with pytest.raises(NoiseError):
        noise.white_amplitude(density, sample)


def test_welch_of_a_known_white_sequence():
    step, sigma = 1e-11, 0.3
    values = np.random.default_rng(5).normal(0, sigma, 400000)
    frequency, psd = noise.welch(values, step, 512)
    level = noise.band_mean(frequency, psd, 1e9, 40e9)
    assert level == pytest.approx(2 * sigma ** 2 * step, rel=0.02)


def test_uniform_grid_takes_the_breakpoint_points():
    time = np.array([0.0, 1e-13, 3e-13, 1e-12, 1.5e-12, 2e-12])
    grid, values = noise.uniform(time, 2 * time / 1e-12, 1e-12)
    assert grid == pytest.approx([0.0, 1e-12, 2e-12])
    assert values == pytest.approx([0.0, 2.0, 4.0])


@pytest.mark.parametrize("measured, inside", [(10 ** 0.049, True), (10 ** 0.051, False),
                                              (10 ** -0.049, True), (10 ** -0.051, False)])
def test_tolerance_just_inside_and_past(measured, inside):
    assert noise.within_db(measured, 1.0, TOLERANCE_DB) is inside


def test_band_without_bins_fails():
    with pytest.raises(NoiseError, match="no bin"):
        noise.band_mean(np.array([0.0, 1e8]), np.array([1.0, 1.0]), 2e8, 3e8)


# ------------------------------------------------------------------------------
# ngspice output that cannot be read
# ------------------------------------------------------------------------------

def test_missing_output_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_columns(tmp_path / "loads.data", ["time", "v(right)"])


def test_garbled_output_fails():
    with pytest.raises(NoiseError, match="garbled"):
        noise.read_columns(CASES / "trnoise_garbled.data", ["time", "v(right)"])


def test_output_without_the_column_fails():
    with pytest.raises(NoiseError, match="no single column"):
        noise.read_columns(CASES / "trnoise_garbled.data", ["time", "v(flicker)"])


@pytest.mark.parametrize("log", ["white = 1e-22\nwhite = 2e-22\n", "low = 1e-22\n", "white = nan\n",
                                 "white = x\n"])
def test_noise_figure_missing_twice_or_garbled_fails(log):
    with pytest.raises(NoiseError):
        noise.read_figure(log, "white")


def test_failed_noise_run_fails(tmp_path):
    with pytest.raises(tables.TableError):
        run(tmp_path, ["* a noise analysis of a source that is not there", "r1 a 0 1", ".control",
                       "noise v(a) vnothing lin 1 1e9 1e9", ".endc"])
