# ==============================================================================
# test_cace.py  CACE pass of the op bench against plain ngspice
# ==============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

from gradetank import bench_run, benches, tables

ROOT      = Path(__file__).resolve().parents[1]
BUILD     = ROOT / "build"
RECORD    = BUILD / "cace" / "startup.toml"
OP        = BUILD / "xschem" / "tb_op.spice"
SPIRAL    = BUILD / "vco2g44" / "spiral.spice"
DATASHEET = ROOT / "cace" / "vco2g44.yaml"
DESIGN    = "designs/vco2g44/design.toml"


def corner(name):
    return {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}[name]


@pytest.fixture(scope="module")
def record():
    assert RECORD.is_file(), f"{RECORD} is missing; 'make cace' writes it before the tests"
    return tomllib.loads(RECORD.read_text())


def test_committed_views_are_current(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    written = [path for path in benches.write(DESIGN, tmp_path) if benches.CACE_FOLDER in path.parts]
    assert written
    for path in written:
        committed = ROOT / "xschem" / path.relative_to(tmp_path)
        assert committed.read_text() == path.read_text(), f"'gradetank schematic {DESIGN}' rewrites {committed}"


def test_pass_at_tt(record):
    assert record["result"] == "pass"
    conditions = record["conditions"]
    assert (conditions["corner"], conditions["temperature"], conditions["vdd"]) == ("tt", 27, 1.0)


def test_ratio_against_plain_ngspice(record, tmp_path):
    for path in (OP, SPIRAL):
        assert path.is_file(), f"{path} is missing; 'make netlist' builds it before the tests"
    plain = bench_run.run(OP, corner("tt"), [SPIRAL], tmp_path)
    assert record["values"]["gneg_ratio"] == pytest.approx(plain["gneg_ratio"], rel=0.01)


def test_raised_limit_fails(record, tmp_path):
    # a copy with the root made absolute and CACE's output kept in tmp_path
    sheet = yaml.safe_load(DATASHEET.read_text())
    sheet["paths"].update(root=str(ROOT), netlist=str(tmp_path / "netlist"),
                          documentation=str(tmp_path / "doc"), runs=str(tmp_path / "runs"))
    raised = round(record["values"]["gneg_ratio"] * 1.2, 3)
    sheet["parameters"]["startup"]["spec"]["gneg_ratio"]["minimum"]["value"] = raised
    copy = tmp_path / "vco2g44.yaml"
    copy.write_text(yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True))

    out = tmp_path / "startup.toml"
    result = subprocess.run([sys.executable, "-m", "gradetank.cace_run", str(copy), "startup",
                             "--runs", str(tmp_path / "runs"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    failed = tomllib.loads(out.read_text())
    assert result.returncode != 0, result.stdout[-2000:]
    assert failed["result"] == "fail"
    assert failed["limits"]["gneg_ratio_minimum"] == raised
    assert failed["values"]["gneg_ratio"] == pytest.approx(record["values"]["gneg_ratio"], rel=1e-6)
