# ==============================================================================
# test_cace.py  CACE passes against plain ngspice
# ==============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import yaml

import op_runs
from gradetank import benches, cace_run, datasheet, schematic
from gradetank.cace_run import CaceError

ROOT      = Path(__file__).resolve().parents[1]
BUILD     = ROOT / "build"
RECORD    = BUILD / "cace" / "startup.toml"
TUNE      = BUILD / "cace" / "tune.toml"
TUNE_DECK = BUILD / "xschem" / "tb_tune.spice"
DATASHEET = ROOT / "cace" / "vco2g44.yaml"
DESIGN    = "designs/vco2g44/design.toml"
TEMPLATES = ROOT / "xschem" / "cace" / "templates"
CONFIG    = tomllib.loads((ROOT / "signoff" / "vco2g44.toml").read_text())
GHZ       = 1e9


def sheet_copy(folder):
    """The datasheet with the root made absolute and CACE's output kept in folder."""
    sheet = yaml.safe_load(DATASHEET.read_text())
    sheet["paths"].update(root=str(ROOT), netlist=str(folder / "netlist"),
                          documentation=str(folder / "doc"), runs=str(folder / "runs"))
    return sheet


def write_sheet(sheet, folder):
    path = folder / "vco2g44.yaml"
    path.write_text(yaml.safe_dump(sheet, sort_keys=False, allow_unicode=True))
    return path


@pytest.fixture(scope="module")
def record():
    assert RECORD.is_file(), f"{RECORD} is missing; 'make cace' writes it before the tests"
    return tomllib.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def tune():
    assert TUNE.is_file(), f"{TUNE} is missing; 'make cace' writes it before the tests"
    return tomllib.loads(TUNE.read_text())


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


def test_templates_include_the_drawn_core_ahead_of_the_block():
    for bench in benches.CACE_BENCHES:
        text = (TEMPLATES / f"{bench}.sch").read_text()
        drawn = [text.index(f"CACE\\{{root\\}}/build/vco2g44/{netlist}") for netlist in benches.DRAWN]
        assert max(drawn) < text.index("CACE\\{DUT_path\\}"), bench


def test_ratio_against_plain_ngspice(record, op_drawn_tt):
    # the plain run is the op bench on the drawn core at tt (tests/conftest.py)
    assert record["values"]["gneg_ratio"] == pytest.approx(op_drawn_tt["gneg_ratio"], rel=0.01)
    assert record["values"]["f0_ghz"] == pytest.approx(op_drawn_tt["f0_ghz"], abs=1e-3)


def test_raised_limit_fails(record, tmp_path):
    sheet = sheet_copy(tmp_path)
    raised = round(record["values"]["gneg_ratio"] * 1.2, 3)
    sheet["parameters"]["startup"]["spec"]["gneg_ratio"]["minimum"]["value"] = raised
    copy = write_sheet(sheet, tmp_path)

    out = tmp_path / "startup.toml"
    result = subprocess.run([sys.executable, "-m", "gradetank.cace_run", str(copy), "startup",
                             "--runs", str(tmp_path / "runs"), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    failed = tomllib.loads(out.read_text())
    assert result.returncode != 0, result.stdout[-2000:]
    assert failed["result"] == "fail"
    assert failed["limits"]["gneg_ratio_minimum"] == raised
    assert failed["values"]["gneg_ratio"] == pytest.approx(record["values"]["gneg_ratio"], rel=1e-6)


# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

def test_templates_place_the_stand_in():
    for bench in benches.CACE_BENCHES:
        text = (TEMPLATES / f"{bench}.sch").read_text()
        assert f"C {{vco2g44.sym}} 0 0 0 0 {{name={benches.CACE_INSTANCE}}}" in text, bench
        assert not any(f"{cell}.sym" in text for cell in ("vco2g44_core", "vco2g44_gm", "vco2g44_tank",
                                                          "vco2g44_bias")), bench


def test_every_run_parameter_has_its_template():
    sheet = yaml.safe_load(DATASHEET.read_text())
    for name, parameter in sheet["parameters"].items():
        if parameter.get("status") != "skip" and "ngspice" in parameter["tool"]:
            template = parameter["tool"]["ngspice"]["template"]
            assert (TEMPLATES / template).is_file(), name
            assert Path(template).stem in benches.CACE_BENCHES, name


def test_new_templates_are_rebuilt_by_signoff():
    rebuilt = {entry["committed"]: entry["built"] for entry in CONFIG["rebuilt"]}
    for bench in benches.CACE_BENCHES:
        committed = f"xschem/cace/templates/{bench}.sch"
        assert rebuilt.get(committed) == f"build/xschem/sch/cace/templates/{bench}.sch", committed


def test_rows_hold_limited_figures_in_base_units():
    scales = benches.cace_scales(tomllib.loads((ROOT / DESIGN).read_text()))
    assert scales["tune.f_low_ghz"] == scales["tune.f_high_ghz"] == GHZ
    assert scales["amp.core_ma"] == 1e-3 and scales["push.mhz_per_v"] == 1e6
    assert scales["amp.swing_vpp"] == scales["op.gneg_ratio"] == 1
    tune = (TEMPLATES / "tb_tune.sch").read_text()
    assert "let cace_f_low_ghz = f_low * 1e+09" in tune
    assert "echo $&cace_f_low_ghz $&cace_f_high_ghz $&best $&kvco $&overlap_mhz > " in tune


def test_tuning_curve_steps():
    text = (TEMPLATES / "tb_tune_curve.sch").read_text()
    assert (benches.CURVE_STEP_V, benches.CURVE_STOP_V) == (0.1, 1.0)
    assert "let code = CACE\\{code\\}" in text
    assert "while const.step < 11" in text and "let const.tune_v = const.step * 0.1" in text


# ------------------------------------------------------------------------------
# Tune pass
# ------------------------------------------------------------------------------

def test_tune_pass_ran_at_tt(tune):
    assert tune["parameter"] == "coverage_low"
    assert tune["result"] in ("pass", "fail")
    conditions = tune["conditions"]
    assert (conditions["corner"], conditions["temperature"], conditions["vdd"]) == ("tt", 27, 1.0)
    assert list(tune["values"]) == list(datasheet.BENCHES["tune"].results)
    assert tune["limits"]["f_low_ghz_maximum"] == pytest.approx(2.4 * GHZ)


def test_tune_pass_at_tt(tune):
    assert tune["result"] == "pass"


def test_tune_against_plain_ngspice(tune, tmp_path):
    entry = next(item for item in CONFIG["bench"] if item["name"] == "tune")
    # plain ngspice on the drawn core and gm cell, which the CACE templates include
    found = op_runs.run_drawn("tt", tmp_path, deck=TUNE_DECK, may_fail=entry["may_fail"],
                              required=datasheet.BENCHES["tune"].results)
    values = tune["values"]
    assert values["f_low_ghz"] / GHZ == pytest.approx(found["f_low_ghz"], rel=1e-3)
    assert values["f_high_ghz"] / GHZ == pytest.approx(found["f_high_ghz"], rel=1e-3)
    assert values["code"] == found["code"]
    assert values["kvco_mhz_per_v"] == pytest.approx(found["kvco_mhz_per_v"], rel=1e-3, abs=1e-3)
    assert values["overlap_mhz"] == pytest.approx(found["overlap_mhz"], rel=1e-3)


# ------------------------------------------------------------------------------
# Data rows that fail the pass
# ------------------------------------------------------------------------------

# coverage_low reads f_low_ghz, f_high_ghz, code, kvco_mhz_per_v and
# overlap_mhz; its limit is f_low_ghz below 2.4 GHz
GOOD_ROW = "2.39e9 2.49e9 3 120 15"


def row_sheet(folder, rows):
    """The datasheet with coverage_low run by a deck that only writes rows."""
    lines = ["* a deck that writes the rows under test", "v1 a 0 1", "r1 a 0 1", ".control", "op"]
    lines += [f"echo {row} >> {benches.CACE_DATA}" for row in rows]
    lines += [".endc"]
    templates = folder / "templates"
    templates.mkdir()
    (templates / "tb_tune.sch").write_text(schematic.HEADER + "\n".join(benches.code_block("bench", "\n".join(lines))) + "\n")
    sheet = sheet_copy(folder)
    sheet["paths"]["templates"] = str(templates)
    return write_sheet(sheet, folder)


def test_whole_row_passes(tmp_path):
    found = cace_run.run(row_sheet(tmp_path, [GOOD_ROW]), "coverage_low", tmp_path / "runs")
    assert found["result"] == "pass"
    assert found["values"] == {"f_low_ghz": 2.39e9, "f_high_ghz": 2.49e9, "code": 3, "kvco_mhz_per_v": 120,
                               "overlap_mhz": 15}


@pytest.mark.parametrize("rows, message", [
    ([], "the deck wrote no"),
    (["2.39e9 2.49e9 three 120 15"], "cannot read the rows"),
    (["2.39e9 2.49e9 3 120 15 7"], "cannot read the rows"),
    (["2.39e9"], "differ in their rows"),
    (["2.39e9 2.49e9 3 120"], "differ in their rows"),
    (["nan 2.49e9 3 120 15"], "not finite"),
    (["2.39e9 2.49e9 3 inf 15"], "not finite"),
    ([GOOD_ROW, GOOD_ROW], "2 data rows from 1 runs"),
])
def test_broken_rows_fail(tmp_path, rows, message):
    with pytest.raises(CaceError, match=message):
        cace_run.run(row_sheet(tmp_path, rows), "coverage_low", tmp_path / "runs")


@pytest.mark.parametrize("rows, code, result", [
    (["2.5e9 2.6e9 3 100 15"], 0, "fail"),
    (["2.39e9 2.49e9 3"], 1, None),
])
def test_record_fail_stops_on_errors(tmp_path, rows, code, result):
    out = tmp_path / "tune.toml"
    done = subprocess.run([sys.executable, "-m", "gradetank.cace_run", str(row_sheet(tmp_path, rows)),
                           "coverage_low", "--record-fail", "--runs", str(tmp_path / "runs"), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == code, done.stdout[-2000:]
    if result:
        assert tomllib.loads(out.read_text())["result"] == result
    else:
        assert not out.exists()
        assert "cace: ERROR" in done.stdout
