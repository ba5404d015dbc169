# ==============================================================================
# test_pn_second_simulation.py  phase diffusion and inputs of the study
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "calc"))

import pn_second_simulation as study  # noqa: E402
from pn_second_simulation import StudyError  # noqa: E402

from gradetank import isf, noise_sources as noise  # noqa: E402

CASES  = ROOT / "tests" / "cases"
LOG    = CASES / "pn_isf_run_log.txt"
POST   = CASES / "pn_isf_post_log.txt"
DECK   = CASES / "pn_isf_run.sp"
NOISE  = CASES / "pn_noise"

PERIOD = 409.7e-12
C_TRUE = 2.3e-18
H_TRUE = 1.2e-11


def random_walk(cycles, c, seed, jitter=0.0):
    """Rising crossings of a clock whose timing diffuses as c tau, with white
    jitter of rms jitter on top."""
    rng = np.random.default_rng(seed)
    walk = np.cumsum(rng.normal(0, math.sqrt(c * PERIOD), cycles))
    return 3e-9 + PERIOD * np.arange(cycles) + walk + rng.normal(0, jitter, cycles) if jitter else \
        3e-9 + PERIOD * np.arange(cycles) + walk


def flicker_fm(cycles, level, seed):
    """Timing of a clock whose fractional frequency has S_y(f) = level / f."""
    rng = np.random.default_rng(seed)
    frequency = np.fft.rfftfreq(cycles, PERIOD)
    density = np.zeros_like(frequency)
    density[1:] = level / frequency[1:]
    spectrum = np.sqrt(density * cycles / (2 * PERIOD)) * (rng.normal(size=frequency.size)
                                                          + 1j * rng.normal(size=frequency.size)) / math.sqrt(2)
    fractional = np.fft.irfft(spectrum, cycles)
    return PERIOD * np.arange(cycles) + PERIOD * np.cumsum(fractional)


# ------------------------------------------------------------------------------
# Diffusion and flicker level
# ------------------------------------------------------------------------------

def test_diffusion_of_a_random_walk():
    period, x = study.timing_deviation(random_walk(200000, C_TRUE, 1))
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert study.diffusion(x, period)[0] == pytest.approx(C_TRUE, rel=0.03)


def test_diffusion_under_short_term_jitter():
    period, x = study.timing_deviation(random_walk(200000, C_TRUE, 2, jitter=math.sqrt(C_TRUE * PERIOD)))
    c, intercept = study.diffusion(x, period)
    assert c == pytest.approx(C_TRUE, rel=0.03)
    assert intercept == pytest.approx(2 * C_TRUE * PERIOD, rel=0.1)


def test_diffusion_from_the_waveform_crossings():
    # the walk's phase on a sine sampled at a fiftieth of the period
    cycles, step = 20000, PERIOD / 50
    crossings = random_walk(cycles + 1, C_TRUE * 1e4, 3) - 3e-9
    time = np.arange(0, crossings[-1], step)
    cycle = np.interp(time, crossings, np.arange(cycles + 1))
    rising = isf.crossings(time, np.sin(2 * math.pi * cycle))[0]
    period, x = study.timing_deviation(rising)
    assert study.diffusion(x, period)[0] == pytest.approx(C_TRUE * 1e4, rel=0.05)


def test_flicker_level_of_flicker_fm():
    period, x = study.timing_deviation(flicker_fm(2 ** 18, H_TRUE, 4))
    assert study.flicker_level(x, period) == pytest.approx(H_TRUE, rel=0.1)


def test_clock_that_only_dithers_does_not_diffuse():
    cycles = 1000
    period, x = study.timing_deviation(3e-9 + PERIOD * np.arange(cycles) + 1e-15 * (-1.0) ** np.arange(cycles))
    with pytest.raises(StudyError, match="does not diffuse"):
        study.diffusion(x, period)


# ------------------------------------------------------------------------------
# Phase noise against eq 2-18 and eq 2-19
# ------------------------------------------------------------------------------

def test_white_pn_against_eq_2_18():
    # white current S with h = gamma / q diffuses the phase at S h^2 / 2 per second
    white, gamma, charge, frequency = 1.6e-22, 0.77, 2.9e-13, 2.44e9
    c = white * (gamma / charge) ** 2 / 2 / (2 * math.pi * frequency) ** 2
    assert study.white_pn(c, frequency) == pytest.approx(isf.pn_thermal(white, gamma, charge), rel=1e-12)


def test_flicker_pn_against_eq_2_19():
    # a slow current i moves the frequency by c0 i / (2 q w0) of itself
    white, c0, charge, corner, frequency = 1.7e-21, 0.18, 2.9e-13, 1e7, 2.44e9
    level = (c0 / (2 * charge * 2 * math.pi * frequency)) ** 2 * white * corner
    assert study.flicker_pn(level, frequency) == pytest.approx(isf.pn_flicker(white, c0, charge, corner), rel=1e-12)


@pytest.mark.parametrize("second, reference, inside", [(-101.52, -103.0, True), (-101.48, -103.0, False),
                                                       (-104.48, -103.0, True), (-104.52, -103.0, False)])
def test_agreement_just_inside_and_past(second, reference, inside):
    difference, agrees = study.agreement(second, reference)
    assert difference == pytest.approx(second - reference)
    assert agrees is inside


# ------------------------------------------------------------------------------
# Records that cannot be used
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stretch, usable", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)])
def test_stray_cycle_just_inside_and_past(stretch, usable):
    rising = 3e-9 + PERIOD * np.arange(200)
    rising[120:] += stretch * PERIOD
    if usable:
        study.timing_deviation(rising)
    else:
        with pytest.raises(StudyError, match="stray"):
            study.timing_deviation(rising)


def test_missed_crossing_is_refused():
    rising = np.delete(3e-9 + PERIOD * np.arange(200), 100)
    with pytest.raises(StudyError, match="stray"):
        study.timing_deviation(rising)


def test_doubled_crossing_is_refused():
    rising = np.sort(np.append(3e-9 + PERIOD * np.arange(200), 3e-9 + 100.5 * PERIOD))
    with pytest.raises(StudyError, match="stray"):
        study.timing_deviation(rising)


def test_too_few_cycles_are_refused():
    with pytest.raises(StudyError, match="too few"):
        study.timing_deviation(3e-9 + PERIOD * np.arange(study.SETTLE_CYCLES + 10))


def test_garbled_waveform_fails(tmp_path):
    run = study.Run("white", 100, 10, tmp_path)
    (tmp_path / "tank.data").write_text(" time vd\n 0 0.1\n 1e-12 x\n 2e-12 0.3\n")
    with pytest.raises(isf.IsfError, match="garbled"):
        study.analyse(run)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(isf.IsfError):
        study.analyse(study.Run("flicker", 100, 10, tmp_path))


# ------------------------------------------------------------------------------
# The isf bench's run
# ------------------------------------------------------------------------------

def test_bench_values():
    values = study.bench_values(LOG)
    assert values["period_s"] == pytest.approx(4.09748e-10)
    assert values["noise_tail_low"] == pytest.approx(1.95691e-20)


def test_missing_log_fails(tmp_path):
    with pytest.raises(StudyError):
        study.bench_values(tmp_path / "run.log")


def test_log_without_a_key_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("".join(line + "\n" for line in LOG.read_text().splitlines() if "noise_outp_low" not in line))
    with pytest.raises(StudyError, match="noise_outp_low"):
        study.bench_values(path)


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.read_text().replace("isf: 0 noise_low_hz 1e+06", "isf: 0 noise_low_hz 1e+0x6"))
    with pytest.raises(StudyError):
        study.bench_values(path)


def test_isf_figures():
    figures = study.isf_figures(POST)
    assert figures["pn_1m_dbc"] == pytest.approx(-103.017)
    assert figures["pn_tail_flicker_dbc"] == pytest.approx(-107.222)


@pytest.mark.parametrize("change", [("pn_1m_dbc = -103.017", "pn_1m_dbc = nan"),
                                    ("pn_1m_dbc = -103.017", "pn_1m_dbc = -103.017\npn_1m_dbc = -99"),
                                    ("pn_flicker_dbc = -107.712\n", "")])
def test_garbled_isf_figures_fail(tmp_path, change):
    path = tmp_path / "post.log"
    path.write_text(POST.read_text().replace(*change))
    with pytest.raises(StudyError):
        study.isf_figures(path)


def test_missing_isf_figures_fail(tmp_path):
    with pytest.raises(StudyError):
        study.isf_figures(tmp_path / "post.log")


def test_header_leaves_out_injections_and_probes():
    header = study.bench_header(DECK)
    assert not any("isf_" in line or "pdiff" in line or "ptail" in line for line in header)
    assert "ikick OUTN OUTP dc 0 pulse(0 17.49m 0 5p 5p 10p)" in header
    assert ".include cells.spice" in header and "vnin nin 0 dc 0 ac 1" in header
    assert not any(line.startswith(".control") for line in header)


def test_header_without_control_block_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(DECK.read_text().replace(".control", "* no control"))
    with pytest.raises(StudyError, match="control"):
        study.bench_header(path)


def test_bench_code_is_the_last_before_the_operating_point():
    assert study.bench_code(DECK) == 7


def test_deck_without_code_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(DECK.read_text().replace("let code = ", "let other = "))
    with pytest.raises(StudyError, match="code"):
        study.bench_code(path)


def test_densities_are_the_carried_shares():
    densities, basis = study.probe_densities(NOISE, study.bench_values(LOG))
    assert basis == "carried"
    assert densities["diff", "white"] == pytest.approx(1.878e-23 + 1.418e-22 + 1.766e-24 + 7.152e-30, rel=1e-6)
    assert densities["outp", "low"] == pytest.approx(1.673e-20, rel=1e-6)
    assert densities["tail", "white"] == pytest.approx(6.863e-22, rel=1e-6)


def test_densities_without_noise_files_are_the_totals():
    densities, basis = study.probe_densities(CASES, study.bench_values(LOG))
    assert basis == "totals"
    assert densities["tail", "low"] == pytest.approx(1.95691e-20)


def test_one_noise_file_missing_fails(tmp_path):
    for path in NOISE.glob("*.txt"):
        if "outp_low" not in path.name:
            shutil.copy(path, tmp_path / path.name)
    with pytest.raises(StudyError, match="isf_e0_noise_outp_low.txt missing"):
        study.probe_densities(tmp_path, study.bench_values(LOG))


def test_garbled_noise_file_fails(tmp_path):
    for path in NOISE.glob("*.txt"):
        shutil.copy(path, tmp_path / path.name)
    path = tmp_path / "isf_e0_noise_tail_white.txt"
    path.write_text(path.read_text().replace("onoise_r.xl.r1 = ", "onoise_r.xl.r1 = x"))
    with pytest.raises(StudyError):
        study.probe_densities(tmp_path, study.bench_values(LOG))


def test_sources_sized_from_the_densities():
    densities, _ = study.probe_densities(NOISE, study.bench_values(LOG))
    period, factor = 4.09748e-10, 100
    white = study.noise_lines(densities, 1e6, "white", factor, period)
    assert white[0] == noise.current_source("indiff", "OUTN", "OUTP", factor * densities["diff", "white"], period / 50)
    amplitude = float(white[1].split("trnoise(")[1].split()[0])
    assert 2 * amplitude ** 2 * period / 50 == pytest.approx(factor * 6.863e-22, rel=1e-5)
    flicker = study.noise_lines(densities, 1e6, "flicker", factor, period)
    expected = math.sqrt(math.pi * factor * (2.659e-21 - 6.863e-22) * 1e6)
    assert flicker[1].startswith("intail XCORE.TAIL VSS dc 0 trnoise(0 ")
    assert float(flicker[1].split("trnoise(")[1].split()[3].rstrip(")")) == pytest.approx(expected, rel=1e-5)
    assert study.noise_lines(densities, 1e6, "quiet", factor, period) == []


def test_snapshot_of_a_run_folder_without_post_log_fails(tmp_path, monkeypatch):
    folder = tmp_path / "spec" / "isf" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    for source, name in ((DECK, "run.sp"), (LOG, "run.log"), (CASES / "ideal_core.spice", "cells.spice")):
        shutil.copy(source, folder / name)
    monkeypatch.setattr(sys, "argv", ["pn_second_simulation.py", "--run", str(folder), "--build", str(tmp_path / "b"),
                                      "--report", str(tmp_path / "report.md")])
    with pytest.raises(StudyError, match="post.log is missing"):
        study.main()
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("quiet, expected", [([0, 3.0, 1.0] + [0] * 400, 0.3), ([0, 1.0, 4.0] + [0] * 400, 0.2)])
def test_floor_share_takes_the_larger_ratio(quiet, expected):
    noisy = [0, 10.0, 20.0] + [0] * 400
    share = study.floor_share(np.array(quiet), np.array(noisy), lambda x, lag: x[lag], (1, 2))
    assert share == pytest.approx(expected)


def test_floor_share_of_a_short_quiet_run_fails():
    with pytest.raises(StudyError, match="too short"):
        study.floor_share(np.zeros(10), np.ones(400), lambda x, lag: 1.0, (20,))


def test_halves_of_a_record():
    assert study.halves(np.arange(10.0), np.mean) == [2.0, 7.0]


@pytest.mark.parametrize("text, netlist", [
    (".subckt vco2g44_core A B\nXGM A B vco2g44_gm_in_core\n.ends\n.subckt vco2g44_gm_in_core A B\n.ends\n",
     "extracted"),
    ("* vco2g44_gm, extracted by signoff\n.subckt vco2g44_gm A B\n.ends\n", "extracted"),
    (".subckt vco2g44_gm A B\nXM1 A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "schematic"),
])
def test_gm_netlist_of_the_run(tmp_path, text, netlist):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    assert study.gm_netlist(path) == netlist
