# ==============================================================================
# test_amplitude_model.py  NMOS-pair swing against an ideal-tank transient
# ==============================================================================

import math
import os
import resource
import subprocess
from pathlib import Path

import pytest

from gradetank import tables
from gradetank.model import swing_vpp

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

TAIL_A       = 1.0e-3
RP_OHM       = 500.0
VDD_V        = 1.0
FREQUENCY_HZ = 2.44e9
L_SIDE_H     = 1.0e-9
LENGTH_UM    = 0.15
WIDTH_UM     = 200.0
FINGERS      = 40
STEP_S       = 2e-12
STOP_S       = 100e-9
WINDOW_S     = 10e-9
TOLERANCE    = 0.10

# The two inductors share no flux, so the differential inductance is their sum
# and the capacitor across OUTP and OUTN tunes the bare tank to 2.44 GHz.
C_DIFF_F = 1 / ((2 * math.pi * FREQUENCY_HZ) ** 2 * 2 * L_SIDE_H)

MEASURES = ("swing", "early_swing", "frequency", "tail_v")


class SimulationError(Exception):
    pass


def tt_corner():
    corners = tables.read_corners(ROOT / "signoff" / "vco2g44.limits.toml")
    return next(corner for corner in corners if corner.name == "tt")


def pair_device(name, nets, width_um=WIDTH_UM, fingers=FINGERS):
    # tables.device caps fingers at 4 um, so the 5 um fingers are written here
    return (f"{name} {nets} {tables.NFET} L={LENGTH_UM:g} W={width_um:g} nf={fingers} "
            f"{tables.diffusion(width_um, fingers)} sa=0 sb=0 sd=0")


def oscillator_deck(tail_a, corner, models=True, rp_ohm=RP_OHM, width_um=WIDTH_UM, fingers=FINGERS):
    late, early = STOP_S - WINDOW_S, STOP_S - 2 * WINDOW_S
    lines = [
        f"* NMOS cross pair on an ideal tank, tail {tail_a * 1e3:g} mA, corner {corner.name}",
        *(tables.model_lines(corner) if models else []),
        f".temp {corner.temp:g}",

        "* supply and tail",
        f"vdd vdd 0 {VDD_V:g}",
        f"itail tail 0 dc {tail_a:g}",

        "* cross pair",
        pair_device("xm1", "outp outn tail tail", width_um, fingers),
        pair_device("xm2", "outn outp tail tail", width_um, fingers),

        "* tank",
        f"l1 vdd outp {L_SIDE_H:g}",
        f"l2 vdd outn {L_SIDE_H:g}",
        f"ctank outp outn {C_DIFF_F:.6g}",
        f"rtank outp outn {rp_ohm:g}",

        "* start-up kick",
        "ikick outp outn pulse(0 50u 0.1n 20p 20p 100p 1)",

        ".control",
        f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
        "let vd = v(outp) - v(outn)",
        f"meas tran late_max max vd from={late:g} to={STOP_S:g}",
        f"meas tran late_min min vd from={late:g} to={STOP_S:g}",
        f"meas tran early_max max vd from={early:g} to={late:g}",
        f"meas tran early_min min vd from={early:g} to={late:g}",
        f"meas tran tail_mean avg v(tail) from={late:g} to={STOP_S:g}",
        f"meas tran cycles trig vd val=0 td={late:g} rise=1 targ vd val=0 td={late:g} rise=11",
        "let swing = late_max - late_min",
        "let early_swing = early_max - early_min",
        "let frequency = 10 / cycles",
        "let tail_v = tail_mean",
        *(f"echo {name} = $&{name}" for name in MEASURES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def run_oscillator(folder, deck):
    """Measured figures of one ngspice run and its CPU seconds; raises on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(tables.SPICEINIT)
    (folder / "oscillator.spice").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "oscillator.spice"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    log = result.stdout + result.stderr
    (folder / "oscillator.out").write_text(log)

    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        tail = "\n".join(log.splitlines()[-12:])
        raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode}):\n{tail}")

    found = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0] in MEASURES:
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise SimulationError(f"{folder}: {line.strip()} is not a number") from None
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise SimulationError(f"{folder}: ngspice printed no {', '.join(missing)}")
    bad = [name for name in MEASURES if not math.isfinite(found[name])]
    if bad:
        raise SimulationError(f"{folder}: {', '.join(bad)} is not finite")
    return found, seconds


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    corner = tt_corner()
    results = {}
    for tail_a in (TAIL_A, 2 * TAIL_A):
        folder = tmp_path_factory.mktemp(f"tail_{tail_a * 1e3:g}ma")
        measured, seconds = run_oscillator(folder, oscillator_deck(tail_a, corner))
        results[tail_a] = measured
        print(f"tail {tail_a * 1e3:g} mA: swing {measured['swing']:.4f} Vpp, "
              f"model {swing_vpp(tail_a, RP_OHM):.4f} Vpp, "
              f"ratio {measured['swing'] / swing_vpp(tail_a, RP_OHM):.3f}, "
              f"{measured['frequency'] / 1e9:.3f} GHz, tail {measured['tail_v']:.3f} V, "
              f"{seconds:.1f} CPU s")
    return results


# ------------------------------------------------------------------------------
# Swing against the model
# ------------------------------------------------------------------------------

def test_oscillation_has_settled(runs):
    for measured in runs.values():
        assert measured["early_swing"] == pytest.approx(measured["swing"], rel=0.01)


def test_oscillates_near_the_tank_frequency(runs):
    assert runs[TAIL_A]["frequency"] == pytest.approx(FREQUENCY_HZ, rel=0.10)


def test_swing_matches_model(runs):
    assert runs[TAIL_A]["swing"] == pytest.approx(swing_vpp(TAIL_A, RP_OHM), rel=TOLERANCE)


def test_swing_doubles_with_tail_current(runs):
    assert runs[2 * TAIL_A]["swing"] == pytest.approx(2 * runs[TAIL_A]["swing"], rel=TOLERANCE)


# ------------------------------------------------------------------------------
# Broken deck
# ------------------------------------------------------------------------------

# A narrow pair on a 2 kohm tank puts the drains far below the tail node's
# 0.35 V; the swing stays current-limited, which is why the sizing model
# applies no voltage limit.
def test_large_swing_stays_current_limited(tmp_path):
    measured, _ = run_oscillator(tmp_path, oscillator_deck(TAIL_A, tt_corner(), rp_ohm=2000.0, width_um=40.0,
                                                           fingers=8))
    assert measured["swing"] == pytest.approx(swing_vpp(TAIL_A, 2000.0), rel=TOLERANCE)
    assert measured["swing"] > 4 * measured["tail_v"]


def test_deck_without_models_raises(tmp_path):
    deck = oscillator_deck(TAIL_A, tt_corner(), models=False)
    with pytest.raises(SimulationError, match="unknown subckt"):
        run_oscillator(tmp_path, deck)
