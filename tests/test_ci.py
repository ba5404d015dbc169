# ==============================================================================
# test_ci.py  the CI's check of the Python that make uses
# ==============================================================================

import os
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CHECK = ROOT / ".ci" / "check-python"


def fake_python(folder, refused):
    """A python3.11 stand-in that fails on importing the module named."""
    path = folder / "python3.11"
    path.write_text(f'#!/bin/sh\ncase "$2" in *"{refused}"*) exit 1;; esac\nexit 0\n')
    path.chmod(0o755)
    return folder


def check(folder, name="python3.11"):
    environment = dict(os.environ, PATH=f"{folder}:/usr/bin:/bin")
    return subprocess.run([str(CHECK), name], capture_output=True, text=True, env=environment)


def test_python_without_tkinter_stops_the_run(tmp_path):
    result = check(fake_python(tmp_path, "tkinter"))
    assert result.returncode == 1
    assert "cannot import tkinter" in result.stdout


def test_python_without_venv_stops_the_run(tmp_path):
    result = check(fake_python(tmp_path, "venv"))
    assert result.returncode == 1
    assert "cannot make a virtual environment" in result.stdout


def test_missing_python_stops_the_run(tmp_path):
    result = check(tmp_path, "python3.11-nokit")
    assert result.returncode == 1
    assert "is missing" in result.stdout


def test_python_with_both_passes(tmp_path):
    result = check(fake_python(tmp_path, "no-such-module"))
    assert result.returncode == 0, result.stdout
