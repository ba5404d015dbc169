# ==============================================================================
# test_isf.py  ISF post-processing on synthetic injection runs
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from gradetank import isf
from gradetank.isf import IsfError
from gradetank.model import fom_dbc

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOG   = CASES / "isf_run_log.txt"

# Known ISFs as (c0, (c1, theta1), (c2, theta2)); the tail's is mostly its
# second harmonic, as a common-mode node sees it
SHAPES = {
    "diff": (0.10, (0.70, -math.pi / 2), (0.08, 0.4)),
    "outp": (0.30, (0.50, 1.0), (0.10, -0.5)),
    "tail": (0.04, (0.02, 0.3), (0.05, 1.2)),
}
AMPLITUDE = {0: 1.2, 1: 1.1}

# Samples a period. Not a whole number, so that the crossings fall at every
# place between two samples, as in an ngspice run; on a commensurate grid
# every crossing sits at the same place and linear interpolation reads each
# phase step up to (2 pi / 100)^2 / 6 = 0.07% long.
SAMPLES = 101.3

# the kicked injection of the amplitude cases
KICKED = 5


def gamma_of(run, phase):
    c0, (c1, theta1), (c2, theta2) = SHAPES[run]
    return c0 / 2 + c1 * np.cos(phase + theta1) + c2 * np.cos(2 * phase + theta2)


def rms_of(run):
    c0, (c1, _), (c2, _) = SHAPES[run]
    return math.sqrt(c0 ** 2 / 4 + c1 ** 2 / 2 + c2 ** 2 / 2)


def raised(u):
    """0 before 0, 1 after 1, a raised cosine between."""
    return (1 - np.cos(math.pi * np.clip(u, 0, 1))) / 2


def charge_of(values, edge):
    """q_max as the module takes it, at the period that the step hides."""
    settled = isf.true_period(values["period_s"], values["step_s"])
    return isf.tank_charge(settled, values["inductance_h"], AMPLITUDE[edge])


def waveform(values, edge, run, kick=0.0, offset=0.0, creep=0.0, late=0.0, sag=0.0):
    """(time, vd): a sine whose phase steps by Gamma(phi_K) dq / q_max over a
    quarter period at each injection. kick raises the amplitude in the two
    cycles after injection KICKED; offset shifts the phase of the whole run.
    creep adds, from a period ahead of each injection's window to its end, a
    phase ramp of that share of its own step a period; late adds a ramp of late rad a period after the
    last injection's window; sag lowers the swing by that share up to the
    first injection, in every run alike."""
    period = values["period_s"]
    injections = np.array([values[f"inject_{k}_s"] for k in range(isf.INJECTIONS)])
    time = np.arange(injections[0] - 5 * period, injections[-1] + (isf.LATE[1] + 1.5) * period, period / SAMPLES)
    phase = np.full_like(time, offset)
    amplitude = AMPLITUDE[edge] * (1 - sag * (1 - raised((time - injections[0]) / period)))
    if run != "ref":
        charge = charge_of(values, edge)
        for k, start in enumerate(injections):
            step = gamma_of(run, 2 * math.pi * ((start / period) % 1)) * values["dq_c"] / charge
            phase += step * raised((time - start) / (0.25 * period) + 0.5)
            window = np.clip((time - start) / period, isf.SETTLED[0] - 1, isf.SETTLED[1]) - isf.SETTLED[0] + 1
            phase += creep * step * window
            if k == KICKED:
                bump = raised((time - start) / (0.1 * period)) - raised((time - start - 2 * period) / period)
                amplitude = amplitude * (1 + kick * bump)
        phase += late * np.clip((time - injections[-1]) / period - isf.SETTLED[1], 0, None)
    return time, amplitude * np.sin(2 * math.pi * time / period + phase)


def write_waveform(path, time, vd):
    np.savetxt(path, np.column_stack([time, vd]), fmt="%.8e", header=" time            vd", comments="")


def write_noise(path, shares):
    """A noise plot as ngspice prints it: one device of each source, its
    density in V/sqrt(Hz) across the 1 ohm probe, and a part beside it."""
    names = {"spiral": "onoise_r.xl.ra1", "gm": "onoise.m.xgm.x0.msky130_fd_pr__nfet_01v8",
             "tank": "onoise.m.xtank.xms0.msky130_fd_pr__nfet_01v8", "bias": "onoise_r.xbias.xrf.x0.rend1"}
    lines = ["frequency = 2.5000000000e+09", f"onoise_spectrum = {math.sqrt(sum(shares.values())):.10e}"]
    for source, share in shares.items():
        lines += [f"{names[source]} = {math.sqrt(share):.10e}", f"{names[source]}.id = {math.sqrt(share):.10e}"]
    path.write_text("\n".join(lines) + "\n")


# the share of a probe's noise that its injection carries, outp and tail
CARRIED_SHARE = {"outp": 0.8, "tail": 0.9}


def split(values, run, total):
    """Shares of a probe's noise by source: the diff probe's as the case log
    gives them at f0, scaled to total; the others part carried, part not."""
    if run == "diff":
        given = {source: values[f"share_{source}"] for source in isf.SOURCES}
        return {source: share * total / sum(given.values()) for source, share in given.items()}
    own = isf.CARRIED[run][0]
    other = "bias" if own == "gm" else "gm"
    return {own: CARRIED_SHARE[run] * total, other: (1 - CARRIED_SHARE[run]) * total}


def write_case(folder, edges=(0, 1), **runs):
    """The case log and the data files of edges; runs maps 'eEDGE_RUN' to
    the keywords of waveform."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(LOG, folder / "run.log")
    log = isf.read_log(LOG)
    for edge in log:
        for run in isf.RUNS:
            for part in ("white", "low"):
                write_noise(folder / f"isf_e{edge}_noise_{run}_{part}.txt",
                            split(log[edge], run, log[edge][f"noise_{run}_{part}"]))
    for edge in edges:
        for run in ("ref", *isf.RUNS):
            write_waveform(folder / f"isf_e{edge}_{run}.data",
                           *waveform(log[edge], edge, run, **runs.get(f"e{edge}_{run}", {})))
    return folder


def set_key(folder, edge, key, value):
    path = folder / "run.log"
    lines = path.read_text().splitlines()
    prefix = f"isf: {edge} {key} "
    index = next(k for k, line in enumerate(lines) if line.startswith(prefix))
    if value is None:
        del lines[index]
    else:
        lines[index] = prefix + format(value, ".9e")
    path.write_text("\n".join(lines) + "\n")


def printed(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def refused(capsys, mode, match):
    assert isf.main([mode]) == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert match in captured.err
    return captured.err


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return write_case(tmp_path_factory.mktemp("isf") / "run")


@pytest.fixture
def case(written, tmp_path, monkeypatch):
    folder = tmp_path / "run"
    shutil.copytree(written, folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


@pytest.fixture(scope="module")
def edge0(written):
    log = isf.read_log(written / "run.log")
    return isf.analyse_edge(written, 0, isf.edge_values(log, 0, written / "run.log"))


# ------------------------------------------------------------------------------
# Synthetic ISF
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("run", isf.RUNS)
def test_known_isf_is_recovered(edge0, run):
    figures, coefficients = edge0
    c, theta = coefficients[run]
    c0, (c1, theta1), (c2, theta2) = SHAPES[run]
    assert figures[f"c0_{run}"] == pytest.approx(c0, rel=1e-3)
    assert figures[f"gamma_rms_{run}"] == pytest.approx(rms_of(run), rel=1e-3)
    assert c[1] == pytest.approx(c1, rel=1e-3) and c[2] == pytest.approx(c2, rel=1e-3)
    assert theta[1] == pytest.approx(theta1, abs=1e-2) and theta[2] == pytest.approx(theta2, abs=1e-2)
    assert max(c[3:]) < 1e-3 * max(c)


def test_fourier_of_exact_samples():
    phases = 0.3 + 2 * math.pi * np.arange(16) / 16
    c, theta = isf.fourier(phases, gamma_of("outp", phases))
    assert c[:3] == pytest.approx([0.30, 0.50, 0.10], abs=1e-12)
    assert theta[1:3] == pytest.approx([1.0, -0.5], abs=1e-12)
    assert isf.gamma_rms(gamma_of("outp", phases)) == pytest.approx(rms_of("outp"), rel=1e-12)


def test_isf_mode_prints_the_budget(case, capsys):
    assert isf.main(["isf"]) == 0
    figures = printed(capsys.readouterr().out)
    assert set(figures) == {"gamma_rms", "c0", "pn_1m_dbc", "pn_thermal_dbc", "pn_flicker_dbc", "pn_tail_dbc",
                            "pn_tail_thermal_dbc", "pn_tail_flicker_dbc", "gamma_rms_outp", "c0_diff",
                            "gamma_rms_tail", "c0_tail", "f_ghz", "tune_v", "amplitude_change", "settling", "drift",
                            "late", "settle_db", "corner_outp_mhz", "corner_tail_mhz", "pn_share_spiral_dbc",
                            "pn_share_gm_dbc", "pn_share_tank_dbc", "pn_share_bias_dbc"}

    # gamma_rms from the diff injection, c0 from outp
    assert figures["gamma_rms"] == pytest.approx(rms_of("diff"), rel=1e-3)
    assert figures["c0"] == pytest.approx(SHAPES["outp"][0], rel=1e-3)
    assert figures["c0_tail"] == pytest.approx(SHAPES["tail"][0], rel=1e-3)
    # a period of 0.4 ns read at the case's step of 3.948667 ps is, by hand,
    # tan(pi h / T) / (pi h) = 2.5 (1 + x^2 / 3) with x = 0.0310126
    assert figures["f_ghz"] == pytest.approx(2.500802, rel=1e-6)
    assert figures["amplitude_change"] < 1e-4
    assert figures["settling"] < 1e-4 and figures["drift"] < 1e-3 and figures["late"] < 1e-3

    def power(name):
        return 10 ** (figures[name] / 10)

    parts = power("pn_thermal_dbc") + power("pn_flicker_dbc") + power("pn_tail_dbc")
    assert figures["pn_1m_dbc"] == pytest.approx(10 * math.log10(parts), abs=2e-3)
    tail = power("pn_tail_thermal_dbc") + power("pn_tail_flicker_dbc")
    assert figures["pn_tail_dbc"] == pytest.approx(10 * math.log10(tail), abs=2e-3)
    shares = sum(power(f"pn_share_{source}_dbc") for source in isf.SOURCES)
    assert 10 * math.log10(shares) == pytest.approx(figures["pn_thermal_dbc"], abs=2e-3)


def test_pn_mode_takes_the_worse_edge(case, capsys):
    assert isf.main(["pn"]) == 0
    figures = printed(capsys.readouterr().out)
    edges = [figures["pn_1m_dbc_edge0"], figures["pn_1m_dbc_edge1"]]
    assert edges[0] != edges[1]
    assert figures["pn_1m_dbc"] == max(edges)

    # the case log's edge 1 draws 1.52 mA from 1.0 V at 1 / 0.42 ns
    worse = edges.index(max(edges))
    power = {0: 1.45e-3, 1: 1.52e-3}[worse]
    step = isf.read_log(LOG)[1]["step_s"]
    assert figures["f_ghz_edge1"] == pytest.approx(math.tan(math.pi * step / 0.42e-9) / (math.pi * step) / 1e9,
                                                   rel=1e-5)
    assert figures["fom_dbc"] == pytest.approx(
        fom_dbc(figures["pn_1m_dbc"], power, figures[f"f_ghz_edge{worse}"] * 1e9, 1e6), abs=2e-3)
    assert "gamma_rms_edge0" in figures and "c0_tail_edge1" in figures and "gamma_rms" not in figures


def test_white_outp_noise_prints_no_flicker(case, capsys):
    log = isf.read_log(case / "run.log")[0]
    set_key(case, 0, "noise_outp_low", log["noise_outp_white"])
    write_noise(case / "isf_e0_noise_outp_low.txt", split(log, "outp", log["noise_outp_white"]))
    assert isf.main(["isf"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pn_flicker_dbc"] == -math.inf
    assert math.isfinite(figures["pn_1m_dbc"])


# ------------------------------------------------------------------------------
# Phase noise by hand
# ------------------------------------------------------------------------------

def test_thermal_term_by_hand():
    # 1e-22 A^2/Hz, Gamma_rms 0.5, q_max 1 pC: 1e-22 (5e11)^2 / (2 (2 pi 1e6)^2)
    # = 25 / 7.8957e13 = 3.1663e-13, -124.994 dBc/Hz
    ratio = isf.pn_thermal(1e-22, 0.5, 1e-12, 1e6)
    assert ratio == pytest.approx(3.1663e-13, rel=1e-4)
    assert isf.dbc(ratio) == pytest.approx(-124.994, abs=0.01)


def test_flicker_term_by_hand():
    # c0 0.2, corner 100 kHz: 1e-22 (2e11)^2 / (8 (2 pi 1e6)^2) 0.1
    # = 4 / 3.1583e14 * 0.1 = 1.2665e-15, -148.974 dBc/Hz
    ratio = isf.pn_flicker(1e-22, 0.2, 1e-12, 1e5, 1e6)
    assert ratio == pytest.approx(1.2665e-15, rel=1e-4)
    assert isf.dbc(ratio) == pytest.approx(-148.974, abs=0.01)


def test_flicker_corner():
    # ten times the white level at 10 kHz is a corner of 90 kHz
    assert isf.flicker_corner(1e-22, 1e-21, 1e4) == pytest.approx(9e4)
    assert isf.flicker_corner(1e-22, 1e-22, 1e4) == 0.0
    assert isf.flicker_corner(1e-22, 0.9e-22, 1e4) == 0.0
    assert isf.pn_flicker(1e-22, 0.2, 1e-12, 0.0) == 0.0


def test_tank_charge():
    # 2 nH at 2.5 GHz is 2.0264 pF, 2.4317 pC at 1.2 V
    assert isf.tank_charge(0.4e-9, 2e-9, 1.2) == pytest.approx(2.4317e-12, rel=1e-4)


# ------------------------------------------------------------------------------
# Worse edge
# ------------------------------------------------------------------------------

def test_worse_edge_in_both_orders():
    assert isf.worse_edge({0: -110.0, 1: -112.5}) == 0
    assert isf.worse_edge({0: -112.5, 1: -110.0}) == 1
    assert isf.worse_edge({0: -111.0, 1: -111.0}) == 0


def test_worse_edge_of_nothing_fails():
    with pytest.raises(IsfError):
        isf.worse_edge({})


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_log_fails(case, capsys):
    (case / "run.log").unlink()
    refused(capsys, "isf", "run.log")


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    refused(capsys, "isf", "SIGNOFF_DIR")


def test_missing_data_file_fails(case, capsys):
    (case / "isf_e0_outp.data").unlink()
    refused(capsys, "isf", "isf_e0_outp.data")


def test_missing_edge_file_fails_in_pn_mode(case, capsys):
    (case / "isf_e1_ref.data").unlink()
    refused(capsys, "pn", "isf_e1_ref.data")


def test_garbled_data_file_fails(case, capsys):
    path = case / "isf_e0_diff.data"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0] + " 1.2e-01x"
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, "isf", "garbled")


def test_short_row_fails(case, capsys):
    path = case / "isf_e0_diff.data"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].split()[0]
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, "isf", "isf_e0_diff.data")


def test_empty_data_file_fails(case, capsys):
    (case / "isf_e0_tail.data").write_text("")
    refused(capsys, "isf", "empty")


def test_header_without_vd_fails(case, capsys):
    path = case / "isf_e0_ref.data"
    path.write_text(path.read_text().replace(" vd", " v(outp)", 1))
    refused(capsys, "isf", "no time column")


def test_time_going_back_fails(case, capsys):
    path = case / "isf_e0_ref.data"
    lines = path.read_text().splitlines()
    lines[700], lines[701] = lines[701], lines[700]
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, "isf", "does not increase")


def test_not_finite_sample_fails(case, capsys):
    path = case / "isf_e0_ref.data"
    lines = path.read_text().splitlines()
    lines[700] = lines[700].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, "isf", "not finite")


def test_log_without_a_key_fails(case, capsys):
    set_key(case, 0, "noise_outp_low", None)
    refused(capsys, "isf", "noise_outp_low")


def test_log_without_an_injection_fails(case, capsys):
    set_key(case, 1, "inject_9_s", None)
    refused(capsys, "pn", "inject_9_s")


def test_garbled_log_line_fails(case, capsys):
    with open(case / "run.log", "a") as log:
        log.write("isf: 0 period_s 4.0e-10s\n")
    refused(capsys, "isf", "is not 'isf: EDGE KEY VALUE'")


def test_log_key_given_twice_fails(case, capsys):
    with open(case / "run.log", "a") as log:
        log.write("isf: 0 dq_c 2.4e-14\n")
    refused(capsys, "isf", "given twice")


def test_negative_inductance_fails(case, capsys):
    set_key(case, 0, "inductance_h", -2e-9)
    refused(capsys, "isf", "inductance_h")


def test_other_lines_of_the_log_are_ignored(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("period = 4.0e-10\n  isf: 3 dq_c 1e-14\nnote: isf: 0 dq_c x\nisf: 3 dq_c 1e-14\n")
    assert isf.read_log(path) == {3: {"dq_c": 1e-14}}


# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

def test_extra_crossing_before_the_first_injection_fails(case, capsys):
    # one sample of the diff run pulled below zero at a peak, 2 periods before the first injection
    time, vd = isf.read_waveform(case / "isf_e0_diff.data")
    inside = (time > time[0] + 3 * 0.4e-9) & (time < time[0] + 4 * 0.4e-9)
    k = int(np.argmax(np.where(inside, vd, -np.inf)))
    vd[k] = -0.01
    write_waveform(case / "isf_e0_diff.data", time, vd)
    refused(capsys, "isf", "crossings before")


def test_run_without_phase_steps_fails(case, capsys):
    shutil.copy(case / "isf_e0_ref.data", case / "isf_e0_tail.data")
    refused(capsys, "isf", "no injection moved the phase")


@pytest.mark.parametrize("kick, passes", [(0.0099, True), (0.0101, False)])
def test_amplitude_limit(tmp_path, monkeypatch, capsys, kick, passes):
    folder = write_case(tmp_path / "run", edges=(0,), e0_outp={"kick": kick})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if passes:
        assert isf.main(["isf"]) == 0
        assert printed(capsys.readouterr().out)["amplitude_change"] == pytest.approx(kick, rel=1e-3)
    else:
        message = refused(capsys, "isf", "dq is too large")
        assert "1.01%" in message


@pytest.mark.parametrize("factor, passes", [(0.97, True), (1.03, False)])
def test_phase_before_the_first_injection(tmp_path, monkeypatch, capsys, factor, passes):
    # the whole diff run shifted by a phase near the limit, 1% of its rms step
    values = isf.read_log(LOG)[0]
    charge = charge_of(values, 0)
    offset = factor * isf.BASELINE_LIMIT * rms_of("diff") * values["dq_c"] / charge
    folder = write_case(tmp_path / "run", edges=(0,), e0_diff={"offset": offset})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if passes:
        assert isf.main(["isf"]) == 0
    else:
        refused(capsys, "isf", "before the first injection")


@pytest.mark.parametrize("change, passes", [(0.0019, True), (0.0021, False)])
def test_period_against_the_reference(case, capsys, change, passes):
    set_key(case, 0, "period_s", 4e-10 * (1 + change))
    if passes:
        assert isf.main(["isf"]) == 0
    else:
        refused(capsys, "isf", "against period_s")


@pytest.mark.parametrize("change, passes", [(0.049, True), (0.051, False)])
def test_shares_against_the_diff_noise(case, capsys, change, passes):
    log = isf.read_log(LOG)[0]
    shares = {source: log[f"share_{source}"] for source in isf.SOURCES}
    shares["spiral"] += change * 8e-23
    write_noise(case / "isf_e0_noise_diff_white.txt", shares)
    if passes:
        assert isf.main(["isf"]) == 0
    else:
        refused(capsys, "isf", "shares")


@pytest.mark.parametrize("off, passes", [(0.009, True), (0.011, False)])
def test_injection_off_its_phase_in_the_log(case, capsys, off, passes):
    set_key(case, 0, "inject_6_s", isf.read_log(LOG)[0]["inject_6_s"] + off * 4e-10)
    if passes:
        assert isf.main(["isf"]) == 0
    else:
        refused(capsys, "isf", "not equally spaced")


@pytest.mark.parametrize("off, passes", [(0.009, True), (0.011, False)])
def test_spacing_limit(off, passes):
    phases = 0.2 + 2 * math.pi * np.arange(16) / 16
    phases[3] += 2 * math.pi * off
    if passes:
        isf.check_spacing(phases)
    else:
        with pytest.raises(IsfError, match="not equally spaced"):
            isf.check_spacing(phases)


def test_spacing_across_the_wrap():
    # slot 0 on either side of the rising crossing
    phases = np.mod(-0.001 + 2 * math.pi * np.arange(16) / 16, 2 * math.pi)
    isf.check_spacing(phases)


def test_two_injections_in_one_slot_fail():
    phases = 2 * math.pi * np.arange(16) / 16
    phases[4] = phases[3]
    with pytest.raises(IsfError):
        isf.check_spacing(phases)


@pytest.mark.parametrize("gap, passes", [(5.76, True), (5.74, False)])
def test_injections_clear_of_the_previous_window(gap, passes):
    values = {"period_s": 1.0, **{f"inject_{k}_s": 10.0 + 6.0625 * k for k in range(16)}}
    values["inject_8_s"] = values["inject_7_s"] + gap
    if passes:
        isf.injection_times(values)
    else:
        with pytest.raises(IsfError, match="injection 8"):
            isf.injection_times(values)


@pytest.mark.parametrize("shift, passes", [(0.24, True), (0.26, False)])
def test_slip_limit(shift, passes):
    reference = (np.arange(20.0), np.arange(20.0) + 0.5)
    run = tuple(times + shift for times in reference)
    if passes:
        assert isf.time_shift(reference, run, 5, 15, 1.0) == pytest.approx(shift)
    else:
        with pytest.raises(IsfError, match="moved by"):
            isf.time_shift(reference, run, 5, 15, 1.0)


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def test_crossings_of_a_sine():
    time = np.linspace(0, 3, 3 * 97 + 1) + 0.01
    rising, falling = isf.crossings(time, np.sin(2 * math.pi * time))
    assert rising == pytest.approx([1, 2, 3], abs=1e-5)
    assert falling == pytest.approx([0.5, 1.5, 2.5], abs=1e-5)


def test_peak_between_samples():
    # the nearest of 40 samples a period is 2 cos(0.02 pi) = 1.9961
    time = np.linspace(0, 1, 41)
    assert isf.peak(time, 2 * np.cos(2 * math.pi * (time - 0.51)), 0, 1) == pytest.approx(2, rel=1e-4)


def test_peak_outside_the_file_fails():
    with pytest.raises(IsfError, match="no sample"):
        isf.peak(np.linspace(0, 1, 11), np.zeros(11), 2, 3)


# ------------------------------------------------------------------------------
# Noise budget by source
# ------------------------------------------------------------------------------

SHARES = {"spiral": 3e-23, "gm": 4e-23, "tank": 1e-23, "bias": 2e-24}


def test_shares_by_source(tmp_path):
    path = tmp_path / "noise.txt"
    write_noise(path, SHARES)
    shares = isf.noise_shares(path, sum(SHARES.values()))
    assert shares == pytest.approx(SHARES, rel=1e-9)


def test_noise_file_missing_garbled_or_foreign_fails(tmp_path):
    with pytest.raises(IsfError):
        isf.noise_shares(tmp_path / "none.txt", 1e-22)
    path = tmp_path / "noise.txt"
    path.write_text("onoise_r.xl.ra1 = twelve\n")
    with pytest.raises(IsfError, match="not a number"):
        isf.noise_shares(path, 1e-22)
    path.write_text("onoise_r.xother.r1 = 1e-11\n")
    with pytest.raises(IsfError, match="no source"):
        isf.noise_shares(path, 1e-22)
    path.write_text("frequency = 2.5e9\n")
    with pytest.raises(IsfError, match="no device noise"):
        isf.noise_shares(path, 1e-22)


@pytest.mark.parametrize("samples, passes", [(50.4, True), (49.6, False)])
def test_step_of_a_fiftieth_of_the_period(tmp_path, monkeypatch, capsys, samples, passes):
    monkeypatch.setitem(globals(), "SAMPLES", samples)
    folder = write_case(tmp_path / "run", edges=(0,))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if passes:
        assert isf.main(["isf"]) == 0
    else:
        refused(capsys, "isf", "more than a 50th of the period")


def test_runs_carry_only_their_own_sources(case, capsys):
    # the outp flicker part by hand from the gm cell's share alone
    log = isf.read_log(case / "run.log")[0]
    assert isf.main(["isf"]) == 0
    figures = printed(capsys.readouterr().out)
    white, low = (CARRIED_SHARE["outp"] * log[f"noise_outp_{part}"] for part in ("white", "low"))
    corner = log["noise_low_hz"] * (low / white - 1)
    assert figures["corner_outp_mhz"] == pytest.approx(corner * 1e-6, rel=1e-9)
    values = isf.edge_values(isf.read_log(case / "run.log"), 0, case / "run.log")
    reference = isf.read_waveform(case / "isf_e0_ref.data")
    start = isf.injection_times(values)[0] + isf.BASELINE[0] * values["period_s"]
    stop = isf.injection_times(values)[-1] + isf.LATE[1] * values["period_s"]
    settled = isf.true_period(values["period_s"], values["step_s"])
    charge = isf.tank_charge(settled, values["inductance_h"], isf.peak(*reference, start, stop))
    expected = white * (figures["c0"] / charge) ** 2 / (8 * (2 * math.pi * 1e6) ** 2) * corner / 1e6
    assert figures["pn_flicker_dbc"] == pytest.approx(10 * math.log10(expected), abs=0.01)


# ------------------------------------------------------------------------------
# Settling, step and band edge
# ------------------------------------------------------------------------------

def test_true_period_by_hand():
    # x = pi / 50: the trapezoidal rule reads 1 / (1 - x^2 / 3 ...) of the period
    assert isf.true_period(1.0, 0.02) == pytest.approx(math.pi * 0.02 / math.tan(math.pi * 0.02), rel=1e-12)
    assert isf.true_period(1.0, 0.02) == pytest.approx(0.998684, rel=1e-6)
    assert isf.true_period(1.0, 1e-9) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("step", [0.0, 0.5, -0.01])
def test_true_period_of_an_unusable_step_fails(step):
    with pytest.raises(IsfError, match="does not resolve"):
        isf.true_period(1.0, step)


def test_settling_of_ramps_by_hand(tmp_path, monkeypatch):
    # creep 0.1 of each step a period moves each step's phase by 0.1 of it
    # from the window a period ahead of its own to its own; late 2e-5 rad
    # a period after the last window moves the last one's phase by that rate
    # times the LATE window's mean crossing time after the window's end. The
    # crossings of a sine sampled 400 times a period carry up to 1e-6 rad of
    # interpolation error.
    monkeypatch.setitem(globals(), "SAMPLES", 400.3)
    folder = write_case(tmp_path / "run", edges=(0,), e0_diff={"creep": 0.1, "late": 2e-5})
    values = isf.edge_values(isf.read_log(folder / "run.log"), 0, folder / "run.log")
    injections, period = isf.injection_times(values), values["period_s"]
    reference = isf.crossings(*isf.read_waveform(folder / "isf_e0_ref.data"))
    run = isf.crossings(*isf.read_waveform(folder / "isf_e0_diff.data"))
    drift, late = isf.settling(reference, run, injections, period)
    phases = 2 * math.pi * ((injections / period) % 1)
    steps = gamma_of("diff", phases) * values["dq_c"] / charge_of(values, 0)
    assert drift == pytest.approx(0.1 * steps, rel=0.01, abs=1e-6)
    # the last window holds two thirds of its creep, the LATE window all of it
    assert late == pytest.approx(2e-5 * late_lever(folder) + 0.1 * steps[-1], rel=0.01)


def late_lever(folder):
    """Mean time of the reference's crossings in the last injection's LATE
    window after the end of its window, in periods."""
    values = isf.edge_values(isf.read_log(folder / "run.log"), 0, folder / "run.log")
    period, last = values["period_s"], isf.injection_times(values)[-1]
    times = np.concatenate(isf.crossings(*isf.read_waveform(folder / "isf_e0_ref.data")))
    inside = times[(times >= last + isf.LATE[0] * period) & (times <= last + isf.LATE[1] * period)]
    return float(np.mean(inside) - last) / period - isf.SETTLED[1]


def parts_of(figures):
    """The four parts of L(1 MHz) as power ratios, and the run of each."""
    names = {"pn_thermal_dbc": "diff", "pn_flicker_dbc": "outp", "pn_tail_thermal_dbc": "tail",
             "pn_tail_flicker_dbc": "tail"}
    return {name: (10 ** (figures[name] / 10), run) for name, run in names.items()}


def test_settle_bound_by_hand(tmp_path, monkeypatch, capsys):
    # only the outp run moves after its last window, by x of its rms step,
    # so only the flicker part grows, by (1 + x)^2
    monkeypatch.setitem(globals(), "SAMPLES", 400.3)
    values = isf.read_log(LOG)[0]
    spread = rms_of("outp") * values["dq_c"] / charge_of(values, 0)
    lever = late_lever(write_case(tmp_path / "plain", edges=(0,)))
    folder = write_case(tmp_path / "run", edges=(0,), e0_outp={"late": 0.05 * spread / lever})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert isf.main(["isf"]) == 0
    figures = printed(capsys.readouterr().out)
    parts = parts_of(figures)
    total = sum(ratio for ratio, _ in parts.values())
    flicker = parts["pn_flicker_dbc"][0]
    assert figures["late"] == pytest.approx(0.05, rel=0.01)
    expected = 10 * math.log10((total + flicker * ((1 + figures["late"]) ** 2 - 1)) / total)
    # the other runs' phases move by about 1e-3 of their steps through the
    # interpolation's error, 0.002 dB
    assert figures["settle_db"] == pytest.approx(expected, abs=3e-3)


@pytest.mark.parametrize("factor, passes", [(0.97, True), (1.03, False)])
def test_settle_limit(tmp_path, monkeypatch, capsys, factor, passes):
    # the move of the outp run after its last window that lifts L(1 MHz) by
    # factor times the limit through the flicker part alone
    monkeypatch.setitem(globals(), "SAMPLES", 400.3)
    plain = write_case(tmp_path / "plain", edges=(0,))
    monkeypatch.setenv("SIGNOFF_DIR", str(plain))
    assert isf.main(["isf"]) == 0
    parts = parts_of(printed(capsys.readouterr().out))
    total = sum(ratio for ratio, _ in parts.values())
    grown = (10 ** (factor * isf.SETTLE_LIMIT_DB / 10) - 1) * total / parts["pn_flicker_dbc"][0]
    share = math.sqrt(1 + grown) - 1
    values = isf.read_log(LOG)[0]
    spread = rms_of("outp") * values["dq_c"] / charge_of(values, 0)
    folder = write_case(tmp_path / "run", edges=(0,), e0_outp={"late": share * spread / late_lever(plain)})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if passes:
        assert isf.main(["isf"]) == 0
        figures = printed(capsys.readouterr().out)
        assert figures["settle_db"] == pytest.approx(factor * isf.SETTLE_LIMIT_DB, rel=5e-3)
    else:
        refused(capsys, "isf", "has not settled within the spacing")


def test_drift_in_the_window_counts(tmp_path, monkeypatch, capsys):
    # creep 0.02 of each diff step a period over its window: the drift read
    # is 0.02 of the steps over the steps with the creep they carry
    monkeypatch.setitem(globals(), "SAMPLES", 400.3)
    folder = write_case(tmp_path / "run", edges=(0,), e0_diff={"creep": 0.02})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert isf.main(["isf"]) == 0
    figures = printed(capsys.readouterr().out)
    values = isf.read_log(LOG)[0]
    injections = np.array([values[f"inject_{k}_s"] for k in range(isf.INJECTIONS)])
    steps = gamma_of("diff", 2 * math.pi * ((injections / values["period_s"]) % 1))
    read = steps + 0.02 * (2 * steps + np.concatenate([[0.0], steps[:-1]]))
    assert figures["drift"] == pytest.approx(0.02 * math.sqrt(np.mean(steps ** 2) / np.mean(read ** 2)), rel=0.02)
    assert figures["settle_db"] > 0


@pytest.mark.parametrize("sag, passes", [(0.0099, True), (0.0101, False)])
def test_swing_settled_before_the_first_injection(tmp_path, monkeypatch, capsys, sag, passes):
    runs = {f"e0_{run}": {"sag": sag} for run in ("ref", *isf.RUNS)}
    folder = write_case(tmp_path / "run", edges=(0,), **runs)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if passes:
        assert isf.main(["isf"]) == 0
        assert printed(capsys.readouterr().out)["settling"] == pytest.approx(sag, rel=1e-3)
    else:
        refused(capsys, "isf", "the swing has not settled")


@pytest.mark.parametrize("off, passes", [(0.99e6, True), (-0.99e6, True), (1.01e6, False), (-1.01e6, False)])
def test_band_edge_limit(case, capsys, off, passes):
    set_key(case, 1, "search_hz", 2.4835e9 + off)
    if passes:
        assert isf.main(["pn"]) == 0
    else:
        refused(capsys, "pn", "against its band edge")


@pytest.mark.parametrize("key", ["target_hz", "search_hz"])
def test_band_edge_not_reached_fails(case, capsys, key):
    set_key(case, 0, key, None)
    refused(capsys, "pn", "did not reach the band")


def test_band_edge_garbled_fails(case, capsys):
    path = case / "run.log"
    path.write_text(path.read_text().replace("isf: 1 search_hz 2.483300e+09", "isf: 1 search_hz 2.48e+09GHz"))
    refused(capsys, "pn", "is not 'isf: EDGE KEY VALUE'")
