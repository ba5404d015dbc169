# ==============================================================================
# test_thesis_fom.py  tests of the thesis figure of merit
# ==============================================================================

import argparse

import pytest

from gradetank import thesis_fom

# -112.24 + 10 log10(1 mW / 1 mW) - 20 log10(3.3e9 / 1e6)
#   = -112.24 + 0 - 20 x 3.51851 = -112.24 - 70.37 = -182.61
HAND_DBC = -182.61

REPORTED = {"pn_dbc": thesis_fom.PHASE_NOISE_DBC, "power_w": thesis_fom.POWER_W,
            "f0_hz": thesis_fom.FREQUENCY_HZ, "offset_hz": thesis_fom.OFFSET_HZ}


def fom(**changes):
    return thesis_fom.figure_of_merit(**{**REPORTED, **changes})


def run_command():
    parser = argparse.ArgumentParser()
    thesis_fom.add_arguments(parser)
    args = parser.parse_args([])
    return args.run(args)


# ------------------------------------------------------------------------------
# Value
# ------------------------------------------------------------------------------

def test_recomputed_fom_by_hand():
    assert fom() == pytest.approx(HAND_DBC, abs=0.01)


@pytest.mark.parametrize("shifted", [HAND_DBC - 0.02, HAND_DBC + 0.02])
def test_value_just_past_hand_fails(shifted):
    assert fom() != pytest.approx(shifted, abs=0.01)


def test_sense_of_power_and_frequency():
    base = fom()
    assert fom(power_w=2e-3) > base
    assert fom(f0_hz=6.6e9) < base
    assert fom(offset_hz=0.5e6) < base


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("inputs", [{"power_w": 0.0}, {"power_w": -1e-3}, {"f0_hz": 0.0},
                                    {"f0_hz": -3.3e9}, {"offset_hz": 0.0}, {"power_w": float("nan")}])
def test_garbled_input_raises(inputs):
    with pytest.raises(ValueError, match="thesis FOM: .* must be a number above zero"):
        fom(**inputs)


def test_garbled_constant_is_an_error_of_the_command(monkeypatch, capsys):
    monkeypatch.setattr(thesis_fom, "POWER_W", 0.0)
    assert run_command() == 2
    assert "thesis-fom: ERROR" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_command_prints_name_value_lines(capsys):
    assert run_command() == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines if " = " in line)
    assert set(values) == {"thesis_fom.recomputed_dbc", "thesis_fom.claimed_dbc", "thesis_fom.difference_db"}
    assert float(values["thesis_fom.recomputed_dbc"]) == pytest.approx(HAND_DBC, abs=0.01)
    assert float(values["thesis_fom.claimed_dbc"]) == -192
    assert float(values["thesis_fom.difference_db"]) == pytest.approx(HAND_DBC + 192, abs=0.01)
    assert len(lines) == 4 and lines[-1].endswith(".")
