# ==============================================================================
# test_guard_ring.py  tests of the guard-ring rule
# ==============================================================================

import argparse
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from gradetank import guard_ring
from gradetank.guard_ring import GuardRingError, check

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "guard_ring_cases.py"
BUILT = ROOT / "build" / "gds" / "vco2g44_gm.gds"

POCKET = "deep n-well at (6.000, 5.000)"
BAND   = ("n-well misses the edge band in {}, "
          "needs 0.400 um outside (nwell.5) and 1.030 um inside (nwell.6)")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(CASES), str(folder)], check=True, env=environment)
    return folder


def faults(cases, name):
    return check(str(cases / f"{name}.gds"), "gm")


# ------------------------------------------------------------------------------
# Passing layouts
# ------------------------------------------------------------------------------

def test_clean_pocket_passes(cases):
    assert faults(cases, "clean") == []


def test_two_pockets_in_substrate_ring_pass(cases):
    assert faults(cases, "two_pockets") == []


def test_default_cell_is_the_top_cell(cases):
    assert check(str(cases / "two_pockets.gds"), None) == []


# ------------------------------------------------------------------------------
# Open rings
# ------------------------------------------------------------------------------

def test_p_ring_gap(cases):
    assert faults(cases, "p_ring_gap") == [
        f"{POCKET}: no closed p+ guard ring around its NMOS gates"]


def test_p_ring_gap_in_second_pocket(cases):
    assert faults(cases, "two_pockets_gap") == [
        "deep n-well at (26.000, 5.000): no closed p+ guard ring around its NMOS gates"]


def test_nwell_ring_gap(cases):
    assert faults(cases, "nwell_ring_gap") == [
        f"{POCKET}: no closed n-well ring around its NMOS gates"]


def test_n_tap_gap(cases):
    assert faults(cases, "n_tap_gap") == [
        f"{POCKET}: no closed n+ tap ring around its NMOS gates"]


def test_nwell_outside_short(cases):
    assert faults(cases, "nwell_outside_short") == [
        f"{POCKET}: " + BAND.format("(-0.400, -0.400)-(12.400, 10.400)")]


# ------------------------------------------------------------------------------
# Deep n-well enclosure
# ------------------------------------------------------------------------------

# A gate nearer than 1.03 um to the edge cannot sit in an n-well hole that
# meets nwell.6, so the short cases also carry the n-well band fault.
@pytest.mark.parametrize("name, gate", [
    ("enclosure_short_first",  "(4.000, 2.025)"),
    ("enclosure_short_second", "(8.000, 7.975)"),
])
def test_enclosure_short(cases, name, gate):
    assert faults(cases, name) == [
        f"{POCKET}: encloses NMOS gate at {gate} by 1.025 um, less than 1.030 um (nwell.6)",
        f"{POCKET}: " + BAND.format("(0.450, 0.450)-(11.550, 9.550)")]


def test_enclosure_at_rule(cases):
    assert faults(cases, "enclosure_at_rule") == [
        f"{POCKET}: " + BAND.format("(0.450, 0.450)-(11.550, 9.550)")]


def test_no_dnwell(cases):
    assert faults(cases, "no_dnwell") == [
        "NMOS gate at (4.000, 5.000) is not inside deep n-well",
        "NMOS gate at (8.000, 5.000) is not inside deep n-well"]


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def test_no_nmos(cases):
    with pytest.raises(GuardRingError, match="has no NMOS device"):
        faults(cases, "no_nmos")


def test_missing_file(tmp_path):
    with pytest.raises(GuardRingError, match="no such file"):
        check(str(tmp_path / "absent.gds"), "gm")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(GuardRingError, match="not a GDS stream"):
        check(str(path), "gm")


def test_truncated_file(cases, tmp_path):
    data = (cases / "clean.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(GuardRingError, match="cannot read"):
        check(str(path), "gm")


def test_unknown_cell(cases):
    with pytest.raises(GuardRingError, match="no cell nocell"):
        check(str(cases / "clean.gds"), "nocell")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, code, last", [
    ("clean",      0, "guard-ring: PASS"),
    ("no_dnwell",  1, "guard-ring: FAIL (2 faults)"),
    ("no_nmos",    2, "guard-ring: ERROR cell gm has no NMOS device"),
])
def test_run(cases, capsys, name, code, last):
    parser = argparse.ArgumentParser()
    guard_ring.add_arguments(parser)
    args = parser.parse_args([str(cases / f"{name}.gds"), "--cell", "gm"])
    assert args.run(args) == code
    assert capsys.readouterr().out.splitlines()[-1] == last


# ------------------------------------------------------------------------------
# Built cell
# ------------------------------------------------------------------------------

def test_built_gm_cell():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing, run `make layout` first")
    assert check(str(BUILT), "vco2g44_gm") == []
