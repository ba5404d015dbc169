# ==============================================================================
# test_table_accuracy.py  checks of the table interpolation study
# ==============================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from gradetank import tables
from gradetank.tables import TableError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("table_accuracy", ROOT / "doc" / "calc" / "table_accuracy.py")
table_accuracy = importlib.util.module_from_spec(spec)
sys.modules["table_accuracy"] = table_accuracy
spec.loader.exec_module(table_accuracy)


# ------------------------------------------------------------------------------
# Largest error, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_error_in_both_orders(order):
    points = [(1.00, 1.0, "small"), (1.03, 1.0, "large")]
    errors = table_accuracy.Errors()
    for index in order:
        value, truth, place = points[index]
        errors.add(value, truth, 1.0, place)
    row = errors.row("id_w, table L")
    assert "| 3 % | large |" in row


def test_error_is_relative_to_the_reference():
    errors = table_accuracy.Errors()
    errors.add(1.1e-15, 1.0e-15, 2.0e-15, "cgd")
    assert errors.values[0] == pytest.approx(0.05)


def test_point_without_a_reference_is_listed_not_counted():
    errors = table_accuracy.Errors()
    errors.add(1.0, 0.0, 0.0, "zero")
    assert errors.values == [] and errors.skipped == ["zero"]
    assert "not compared" in errors.row("g_off, on-grid")


# ------------------------------------------------------------------------------
# Missing and garbled direct runs
# ------------------------------------------------------------------------------

def test_missing_direct_run_fails(tmp_path):
    with pytest.raises(TableError, match="unreadable raw file"):
        table_accuracy.nfet_direct(tmp_path, 3)


def test_direct_value_that_is_not_finite_fails():
    with pytest.raises(TableError, match="not a finite number"):
        table_accuracy.finite([1.0, float("nan")], "op.raw id")


def test_garbled_varactor_run_fails(tmp_path):
    (tmp_path / "varactor.txt").write_text("2.44e9 1 x\n")
    with pytest.raises(TableError):
        table_accuracy.passive_direct(tmp_path, np.zeros(3))


# ------------------------------------------------------------------------------
# Interpolation between table lengths, against a hand value
# ------------------------------------------------------------------------------

def test_between_lengths_is_linear_in_one_over_length(tmp_path):
    from test_tables import small_table
    table = tables.load(small_table(tmp_path, id_w=np.stack([np.full((2, 2, 5), 4e-6), np.full((2, 2, 5), 1e-6)])))
    # between L 0.15 and 0.5 um, 1/L of 0.25 um lies 4/7 of the way
    fraction = (1 / 0.15 - 1 / 0.25) / (1 / 0.15 - 1 / 0.5)
    expected = np.exp(np.log(4e-6) + fraction * (np.log(1e-6) - np.log(4e-6)))
    assert table_accuracy.nfet_between_lengths(table, "id_w", 0.25, 0.5, 0.6, 0.3) == pytest.approx(expected)
    assert fraction == pytest.approx(4 / 7)
