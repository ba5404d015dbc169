# ==============================================================================
# test_tank_layout.py  drawing, extraction and refusals of the tank cell
# ==============================================================================

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import cells

ROOT    = Path(__file__).resolve().parents[1]
DESIGN  = ROOT / "designs" / "vco2g44" / "design.toml"
VARACTOR = tomllib.loads(DESIGN.read_text())["varactor"]
CASES   = ROOT / "tests" / "cases"
PORTS   = "OUTP OUTN VTUNE B0 B1 B2 VDD VSS"

SMALLEST = {"varactor.count": 1, "varactor.w_um": 1, "varactor.l_um": 0.18,
            "bank.mim_w_um": 4, "bank.mim_l_um": 4, "bank.switch_um": 4}
LARGEST  = {"varactor.count": 60, "varactor.w_um": 10, "varactor.l_um": 1.0,
            "bank.mim_w_um": 30, "bank.mim_l_um": 30, "bank.switch_um": 16}


def point_design(folder, values=None, drop=None):
    """The committed design with other values, or without a key or section."""
    text = DESIGN.read_text()
    for key, value in (values or {}).items():
        section, name = key.split(".")
        text, found = re.subn(rf"(\[{section}\][^\[]*?\n{name}\s*=\s*)[^\n#]+", rf"\g<1>{value}", text)
        assert found == 1, f"no {key} in {DESIGN}"
    if drop:
        if "." in drop:
            section, name = drop.split(".")
            text, found = re.subn(rf"(\[{section}\][^\[]*?\n){name}\s*=[^\n]*\n", r"\1", text)
        else:
            text, found = re.subn(rf"\[{drop}\]\n[^\[]*", "", text)
        assert found == 1, f"no {drop} in {DESIGN}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "design.toml"
    path.write_text(text)
    return path


def draw(folder, design):
    return cells.draw(folder, design, "vco2g44_tank")


def netlist(folder, design):
    return cells.netlist(folder, design, "vco2g44_tank")


def extract(folder, layout, netlist_path):
    return cells.extract(folder, layout, netlist_path, "vco2g44_tank", PORTS, "c")


def devices(path):
    """Extracted device lines by model."""
    counts = {}
    for line in path.read_text().splitlines():
        if line.startswith("X"):
            model = next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
            counts[model] = counts.get(model, 0) + 1
    return counts


# ------------------------------------------------------------------------------
# Magic's varactor markers
# ------------------------------------------------------------------------------

# Magic's full rules mark every varactor gate as an uncontacted tap
# (licon.16), a fault of the kit's tech file that signoff/pending lists.
# This check stands in for that rule: it passes only when Magic's markers
# are exactly one varactor gate each, l by w, one for every finger.
VARACTOR_RULE = "All taps must be contacted (licon.16)"

DRC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
units microns print
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "MARK [lmap value $box {{ format %.3f [string trimright $value um] }}] $why" }}
}}
puts "DRC DONE"
quit -noprompt
"""


def magic_markers(text):
    """(x1, y1, x2, y2, rule) of each MARK line of a Magic run; a run that did
    not finish or a line that does not read fails."""
    if "DRC DONE" not in text:
        raise ValueError("the Magic DRC run did not finish")
    markers = []
    for line in text.splitlines():
        if not line.startswith("MARK"):
            continue
        match = re.match(r"MARK (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (.+)$", line)
        if not match:
            raise ValueError(f"cannot read marker line '{line}'")
        markers.append((*(float(value) for value in match.groups()[:4]), match.group(5)))
    return markers


def varactor_marker_problems(markers, count, w, l):
    """What keeps Magic's markers from being exactly the 2 count varactor gates."""
    problems = [f"{rule} at ({x1}, {y1})" for x1, y1, x2, y2, rule in markers if rule != VARACTOR_RULE]
    gates = [(x1, y1, x2, y2) for x1, y1, x2, y2, rule in markers if rule == VARACTOR_RULE]
    for x1, y1, x2, y2 in gates:
        if abs(x2 - x1 - l) > 0.006 or abs(y2 - y1 - w) > 0.006:
            problems.append(f"licon.16 marker of {x2 - x1:.3f} x {y2 - y1:.3f} um at ({x1}, {y1}), "
                            f"not a varactor gate of {l} x {w} um")
    if len(gates) != 2 * count:
        problems.append(f"{len(gates)} licon.16 markers for {2 * count} varactor gates")
    return problems


def magic_drc(folder, gds, cell="vco2g44_tank"):
    script = folder / "drc.tcl"
    script.write_text(DRC_SCRIPT.format(gds=gds, cell=cell))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(cells.MAGICRC), str(script)],
                            cwd=folder, capture_output=True, text=True)
    return magic_markers(result.stdout)


def test_markers_read_from_a_run():
    markers = magic_markers((CASES / "tank_magic_drc.txt").read_text())
    assert len(markers) == 4
    assert markers[0] == (-14.5, 98.07, -14.15, 101.07, VARACTOR_RULE)
    assert varactor_marker_problems(markers[:2], 1, 3, 0.35) == []


def test_garbled_or_unfinished_run_fails():
    with pytest.raises(ValueError, match="cannot read marker line"):
        magic_markers((CASES / "tank_magic_drc_garbled.txt").read_text())
    with pytest.raises(ValueError, match="did not finish"):
        magic_markers("MARK 0 0 1 1 All taps must be contacted (licon.16)\n")


def test_other_rule_or_shape_is_a_problem():
    markers = magic_markers((CASES / "tank_magic_drc.txt").read_text())
    problems = varactor_marker_problems(markers, 1, 3, 0.35)
    assert any("Metal1 minimum area" in problem for problem in problems)
    assert any("not a varactor gate of 0.35 x 3 um" in problem for problem in problems)


@pytest.mark.parametrize("count", [0, 2])
def test_marker_count_off_by_one_is_a_problem(count):
    gate = (0.0, 0.0, 0.35, 3.0, VARACTOR_RULE)
    assert varactor_marker_problems([gate] * (2 * count + 1), count, 3, 0.35) \
        == [f"{2 * count + 1} licon.16 markers for {2 * count} varactor gates"]


def test_no_markers_at_all_is_a_problem():
    assert varactor_marker_problems([], 24, 3, 0.35) == ["0 licon.16 markers for 48 varactor gates"]


# ------------------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tank_design")
    design = point_design(folder)
    drawn = draw(folder, design)
    assert drawn.returncode == 0, drawn.stderr
    return folder, folder / "gds" / "vco2g44_tank.gds", netlist(folder, design)


def test_design_size_extracts(committed):
    folder, layout, netlist_path = committed
    result = extract(folder, layout, netlist_path)
    assert result.returncode == 0, result.stdout + result.stderr
    counts = devices(folder / "build" / "extracted" / "vco2g44_tank.spice")
    # a side's varactors and 1 + 2 + 4 MIM units, on both sides
    assert counts["sky130_fd_pr__cap_var_lvt"] == 2 * VARACTOR["count"]
    assert counts["sky130_fd_pr__cap_mim_m3_1"] == 14
    assert (folder / "mag" / "vco2g44_tank.mag").exists()


def test_magic_marks_only_the_varactor_gates(committed):
    folder, layout, _ = committed
    assert varactor_marker_problems(magic_drc(folder, layout), VARACTOR["count"], VARACTOR["w_um"],
                                    VARACTOR["l_um"]) == []


def test_extract_fails_on_a_mismatch(committed, tmp_path):
    folder, layout, netlist_path = committed
    text = netlist_path.read_text()
    wrong = tmp_path / "vco2g44_tank.spice"
    wrong.write_text(re.sub(r"^XCVN23 .*\n", "", text, flags=re.M))
    assert wrong.read_text() != text
    result = extract(tmp_path, layout, wrong)
    assert result.returncode != 0
    assert "does not match" in result.stdout + result.stderr


@pytest.mark.parametrize("values", [SMALLEST, LARGEST], ids=["smallest", "largest"])
def test_range_end_extracts(tmp_path, values):
    design = point_design(tmp_path, values)
    drawn = draw(tmp_path, design)
    assert drawn.returncode == 0, drawn.stderr
    result = extract(tmp_path, tmp_path / "gds" / "vco2g44_tank.gds", netlist(tmp_path, design))
    assert result.returncode == 0, result.stdout + result.stderr
    counts = devices(tmp_path / "build" / "extracted" / "vco2g44_tank.spice")
    assert counts["sky130_fd_pr__cap_var_lvt"] == 2 * values["varactor.count"]


# ------------------------------------------------------------------------------
# Refused designs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count", [65, 0, "12.5"])
def test_count_the_rows_cannot_hold_is_refused(tmp_path, count):
    drawn = draw(tmp_path, point_design(tmp_path, {"varactor.count": count}))
    assert drawn.returncode == 1
    assert f"varactor count must be a whole number from 1 to 64 for 8 rows of 8, not '{count}'" in drawn.stderr
    assert not (tmp_path / "gds" / "vco2g44_tank.gds").exists()


@pytest.mark.parametrize("drop, message", [
    ("bank", "design.toml: no value for bank.bits"),
    ("varactor.count", "design.toml: no value for varactor.count"),
])
def test_missing_section_or_key_is_refused(tmp_path, drop, message):
    drawn = draw(tmp_path, point_design(tmp_path, drop=drop))
    assert drawn.returncode == 1
    assert message in drawn.stderr
    assert not (tmp_path / "gds" / "vco2g44_tank.gds").exists()


@pytest.mark.parametrize("values, message", [
    ({"bank.bits": 4}, "the bank is drawn for 3 bits, not '4'"),
    ({"bank.mim_w_um": 30.01, "bank.mim_l_um": 4}, "MIM unit 30.01 x 4 lies outside 4 to 30 um"),
    ({"bank.mim_w_um": 4, "bank.mim_l_um": 3.99}, "MIM unit 4 x 3.99 lies outside 4 to 30 um"),
    ({"bank.switch_um": 12}, "switch width must be 4, 8 or 16 um, not '12'"),
    ({"varactor.w_um": 0.5}, "varactor w 0.5 and l 0.35 lie outside 1 to 10 um and 0.18 to 1 um"),
    ({"varactor.l_um": "x"}, "varactor.l_um must be a number, not 'x'"),
])
def test_size_off_the_drawn_ranges_is_refused(tmp_path, values, message):
    drawn = draw(tmp_path, point_design(tmp_path, values))
    assert drawn.returncode == 1
    assert message in drawn.stderr
    assert not (tmp_path / "gds" / "vco2g44_tank.gds").exists()


# MIM units off the generator's 0.01 um grid once left plate gaps of 1.195 um,
# which Magic marks under met3.3c
@pytest.mark.parametrize("mim", [4.425, 7.005])
def test_mim_off_the_grid_marks_only_the_varactor_gates(tmp_path, mim):
    design = point_design(tmp_path, {"bank.mim_w_um": mim, "bank.mim_l_um": mim})
    drawn = draw(tmp_path, design)
    assert drawn.returncode == 0, drawn.stderr
    markers = magic_drc(tmp_path, tmp_path / "gds" / "vco2g44_tank.gds")
    assert varactor_marker_problems(markers, VARACTOR["count"], VARACTOR["w_um"], VARACTOR["l_um"]) == []
