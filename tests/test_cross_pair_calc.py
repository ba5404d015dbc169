# ==============================================================================
# test_cross_pair_calc.py  operating-point run of the hand sizing
# ==============================================================================

import importlib.util
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
DESIGN = tomllib.loads((ROOT / "doc" / "calc" / "hand_design.toml").read_text())
TT     = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.0}

spec = importlib.util.spec_from_file_location("cross_pair", ROOT / "doc" / "calc" / "cross_pair.py")
cross_pair = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cross_pair)


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return cross_pair.simulate(TT, DESIGN, tmp_path_factory.mktemp("cross_pair"))


def values(gm, gds):
    return {"full.gm": gm, "full.gds": gds, "full.id": 0.625e-3, "full.vs": 0.3,
            "full.cgs": 140e-15, "full.cgd": 80e-15, "less.gm": gm, "less.gds": gds,
            "half.gm": gm, "half.gds": gds, "aux.c3": 40e-15, "aux.cb3": 50e-15}


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_both_orders(order):
    corners = [{"name": name} for name in order]
    results = {"a": values(9.0e-3, 0.5e-3), "b": values(9.0e-3, 0.8e-3)}
    text = cross_pair.report(corners, results, DESIGN)
    assert "Worst start-up corner: b." in text


def test_ratio_against_hand_calculation():
    text = cross_pair.report([{"name": "a"}], {"a": values(9.0e-3, 0.6e-3)}, DESIGN)
    tank = 1 / (7.0 * 2 * 3.141592653589793 * 2.44e9 * 6.0e-9) + 0.25e-3 + 0.15e-3
    ratio = (9.0e-3 - 0.6e-3) / 2 / tank
    assert abs(ratio - 2.15) < 0.01
    assert f"| {ratio:.2f} |" in text


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def run_deck(folder, deck):
    (folder / ".spiceinit").write_text(cross_pair.SPICEINIT)
    (folder / "check.spice").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "check.spice"], cwd=folder,
                         capture_output=True, text=True).stdout
    found = {}
    for line in out.splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].isidentifier():
            found[words[0]] = float(words[1])
    return found

# A second simulation: gm as the slope of the drain current between two
# operating points with the gate 5 mV either side of VDD, drain and source
# held where the calculation put them.
def test_gm_against_finite_difference(tmp_path, tt):
    result = tt
    vgs = 1.0 - result["full.vs"]
    cross = DESIGN["cross_pair"]
    width = cross["finger_um"] * cross["fingers"]
    library = cross_pair.library_path()
    deck = "\n".join([
        "* gm by finite difference",
        f".lib {library} tt",
        ".option temp=27",
        f"x1 d g s s {cross_pair.DEVICE} L={cross['l_um']} W={width:g} nf={cross['fingers']}",
        "vd d 0 1.0",
        "vg g 0 1.005",
        f"vs s 0 {1.0 - vgs}",
        ".control",
        "set num_threads=1",
        "op",
        "let i1 = -i(vd)",
        "echo first = $&i1",
        "alter vg dc = 0.995",
        "op",
        "let i2 = -i(vd)",
        "echo second = $&i2",
        ".endc",
        ".end",
    ]) + "\n"
    found = run_deck(tmp_path, deck)
    first, second = found["first"], found["second"]
    slope = (first - second) / 0.010
    assert slope == pytest.approx(result["full.gm"], rel=0.02)
    assert (first + second) / 2 == pytest.approx(result["full.id"], rel=0.01)


# A second simulation of the capacitances: a 10 mV ramp over 1 ns on one
# terminal, with the gate held, draws C dV/dt through the gate source.
def test_capacitances_against_transient(tmp_path, tt):
    result = tt
    vs = result["full.vs"]
    cross, aux = DESIGN["cross_pair"], DESIGN["aux_pair"]
    library = cross_pair.library_path()
    ramp = "pwl(0 {v} 0.1n {v} 1.1n {w})"
    deck = "\n".join([
        "* capacitances by transient",
        f".lib {library} tt",
        ".option temp=27",
        f"x1 d1 g1 s1 s1 {cross_pair.DEVICE} L={cross['l_um']} "
        f"W={cross['finger_um'] * cross['fingers']:g} nf={cross['fingers']}",
        "vg1 g1 0 1.0",
        f"vd1 d1 0 {ramp.format(v=1.0, w=1.01)}",
        f"vs1 s1 0 {vs}",
        f"x2 d2 g2 s2 s2 {cross_pair.DEVICE} L={cross['l_um']} "
        f"W={cross['finger_um'] * cross['fingers']:g} nf={cross['fingers']}",
        "vg2 g2 0 1.0",
        "vd2 d2 0 1.0",
        f"vs2 s2 0 {ramp.format(v=vs, w=vs + 0.01)}",
        f"x3 d3 g3 d3 b3 {cross_pair.DEVICE} L={aux['l_um']} "
        f"W={aux['finger_um'] * aux['fingers']:g} nf={aux['fingers']}",
        "vg3 g3 0 1.0",
        f"vd3 d3 0 {ramp.format(v=1.0, w=1.01)}",
        f"vb3 b3 0 {DESIGN['bias']['vb_v']}",
        ".control",
        "set num_threads=1",
        "tran 1p 1.1n",
        "meas tran i1 avg i(vg1) from=0.3n to=1.0n",
        "meas tran i2 avg i(vg2) from=0.3n to=1.0n",
        "meas tran i3 avg i(vg3) from=0.3n to=1.0n",
        "echo cgd = $&i1",
        "echo cgs = $&i2",
        "echo c3 = $&i3",
        ".endc",
        ".end",
    ]) + "\n"
    found = run_deck(tmp_path, deck)
    slope = 0.01 / 1e-9
    cgd, cgs, c3 = (abs(found[name]) / slope for name in ("cgd", "cgs", "c3"))
    assert cgd == pytest.approx(result["full.cgd"], rel=0.02)
    assert cgs == pytest.approx(result["full.cgs"], rel=0.02)
    assert c3 == pytest.approx(result["aux.c3"], rel=0.02)


# The finger, not the whole device, selects the kit's model bin: a device of
# 40 fingers of 5 um draws 40 times the current of one 5 um finger.
def test_bin_follows_the_finger(tmp_path):
    library = cross_pair.library_path()
    deck = "\n".join([
        "* binning of a multi-finger device",
        f".lib {library} tt",
        ".option temp=27",
        f"x1 d d 0 0 {cross_pair.DEVICE} L=0.15 W=200 nf=40",
        f"x2 d d 0 0 {cross_pair.DEVICE} L=0.15 W=5 nf=1",
        "vd d 0 0.7",
        ".control",
        "op",
        f"let wide = @m.x1.m{cross_pair.DEVICE}[id]",
        f"let one = @m.x2.m{cross_pair.DEVICE}[id]",
        "echo wide = $&wide",
        "echo one = $&one",
        ".endc",
        ".end",
    ]) + "\n"
    found = run_deck(tmp_path, deck)
    assert found["wide"] == pytest.approx(40 * found["one"], rel=1e-4)


def test_failed_run_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed at nokit"):
        cross_pair.simulate({"name": "nokit", "process": "nokit", "temp": 27}, DESIGN, tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cross_pair.main(["--design", str(tmp_path / "none.toml"), "--out", str(tmp_path / "r.md")])
