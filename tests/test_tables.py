# ==============================================================================
# test_tables.py  tests of the device tables and their reader
# ==============================================================================

import importlib.util
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gradetank import table_report, tables
from gradetank.tables import TableError

ROOT   = Path(__file__).resolve().parents[1]
BUILT  = ROOT / "build" / "tables"
OMEGA  = 2 * math.pi * 2.44e9
NFET   = "sky130_fd_pr__nfet_01v8"
PFET   = "sky130_fd_pr__pfet_01v8"

# one bias off every grid line of the tables
VGS, VDS, VSB = 0.6537, 0.4163, 0.1237
VARACTOR_V    = 0.4137
VSG, VSD      = 0.8537, 0.4163
SWITCH_HZ     = 1.41e9


def corner(name):
    return {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}[name]


@pytest.fixture(scope="module", params=["tt", "ss_hot"])
def built(request):
    path = BUILT / f"{request.param}.npz"
    assert path.is_file(), f"{path} is missing; 'make tables' builds it before the tests"
    return request.param, tables.load(path)


# ------------------------------------------------------------------------------
# Direct runs, written out here rather than by the module
# ------------------------------------------------------------------------------

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "direct.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "direct.spice"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].isidentifier():
            found[words[0]] = float(words[1])
    return found


# 16 fingers of 5 um: drains 8 x 5 x 0.29 um2, sources 9 x 5 x 0.29 um2
def nfet_line(name, d, g, s, b):
    return (f"{name} {d} {g} {s} {b} {NFET} L=0.15 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 "
            "nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0")


@pytest.fixture(scope="module")
def nfet_direct(built, tmp_path_factory):
    name, _ = built
    item = corner(name)
    lines = ["* nfet at one bias, operating point and four AC copies", *tables.model_lines(item),
             f".temp {item.temp:g}",
             nfet_line("xop", "dop", "gop", "0", "bop"),
             f"vgop gop 0 {VGS}", f"vdop dop 0 {VDS}", f"vbop bop 0 {-VSB}"]
    # one copy a driven terminal; the gate source carries the gate's current
    for copy in "gdsb":
        lines.append(nfet_line(f"xc{copy}", f"d{copy}", f"g{copy}", f"s{copy}", f"b{copy}"))
        for terminal, volts in (("g", VGS), ("d", VDS), ("s", 0.0), ("b", -VSB)):
            drive = " ac 1" if terminal == copy else ""
            lines.append(f"v{terminal}{copy} {terminal}{copy} 0 dc {volts}{drive}")
    probe = f"@m.xop.m{NFET}"
    lines += [".control", "op",
              f"let idv = {probe}[id]", f"let gmv = {probe}[gm]", f"let gdsv = {probe}[gds]",
              f"let cjdv = {probe}[capbd]", f"let cjsv = {probe}[capbs]",
              "echo id = $&idv", "echo gm = $&gmv", "echo gds = $&gdsv", "echo cjd = $&cjdv", "echo cjs = $&cjsv",
              "ac lin 1 1e6 1e6", "let w = 2*pi*1e6",
              "let cggv = -imag(i(vgg))/w", "let cgdv = imag(i(vgd))/w",
              "let cgsv = imag(i(vgs))/w", "let cgbv = imag(i(vgb))/w",
              "let cddv = -imag(i(vdd))/w", "let cdgv = imag(i(vdg))/w",
              "echo cgg = $&cggv", "echo cgd = $&cgdv", "echo cgs = $&cgsv", "echo cgb = $&cgbv",
              "echo cdd = $&cddv", "echo cdg = $&cdgv",
              ".endc", ".end"]
    return run(tmp_path_factory.mktemp(f"nfet_{name}"), lines)


def pfet_line(name, d, g, s, b):
    return (f"{name} {d} {g} {s} {b} {PFET} L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 "
            "nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0")


@pytest.fixture(scope="module")
def pfet_direct(built, tmp_path_factory):
    name, _ = built
    item = corner(name)
    lines = ["* pfet at one bias, body on source, operating point and four AC copies",
             *tables.model_lines(item), f".temp {item.temp:g}",
             pfet_line("xop", "dop", "gop", "0", "0"), f"vgop gop 0 {-VSG}", f"vdop dop 0 {-VSD}"]
    for copy in "gdsb":
        lines.append(pfet_line(f"xc{copy}", f"d{copy}", f"g{copy}", f"s{copy}", f"b{copy}"))
        for terminal, volts in (("g", -VSG), ("d", -VSD), ("s", 0.0), ("b", 0.0)):
            drive = " ac 1" if terminal == copy else ""
            lines.append(f"v{terminal}{copy} {terminal}{copy} 0 dc {volts}{drive}")
    # Each op makes a new plot, so the currents are echoed and differenced
    # here. echo gives six digits, so gds is taken over 10 mV of VSD.
    lines += [".control", "op", "let idv = i(vdop)", "echo id = $&idv"]
    for label, source, volts in (("vg_up", "vgop", -VSG - 0.001), ("vg_down", "vgop", -VSG + 0.001),
                                 ("vd_up", "vdop", -VSD - 0.01), ("vd_down", "vdop", -VSD + 0.01)):
        rest = -VSG if source == "vgop" else -VSD
        lines += [f"alter {source} dc = {volts}", "op", f"let {label} = i(vdop)", f"echo {label} = $&{label}",
                  f"alter {source} dc = {rest}"]
    lines += ["ac lin 1 1e6 1e6", "let w = 2*pi*1e6",
              "let cggv = -imag(i(vgg))/w", "let cgdv = imag(i(vgd))/w",
              "let cgsv = imag(i(vgs))/w", "let cgbv = imag(i(vgb))/w",
              "echo cgg = $&cggv", "echo cgd = $&cgdv", "echo cgs = $&cgsv", "echo cgb = $&cgbv",
              ".endc", ".end"]
    found = run(tmp_path_factory.mktemp(f"pfet_{name}"), lines)
    found["gm"] = (found["vg_up"] - found["vg_down"]) / 0.002
    found["gds"] = (found["vd_up"] - found["vd_down"]) / 0.02
    return found


def switch_lines(tag, on):
    gate = 1.0 if on else 0.0
    plate_a, plate_b = (0.002, 0.001) if on else (0.999, 0.998)
    return [
        f"xs{tag} a{tag} g{tag} b{tag} 0 {NFET} L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 "
        "nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0",
        f"xda{tag} a{tag} g{tag} 0 0 {NFET} L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0",
        f"xdb{tag} b{tag} g{tag} 0 0 {NFET} L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
        "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0",
        f"xua{tag} a{tag} g{tag} vdd vdd {PFET} L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0",
        f"xub{tag} b{tag} g{tag} vdd vdd {PFET} L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
        "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0",
        f"vg{tag} g{tag} 0 {gate}",
        f"va{tag} a{tag} 0 dc {plate_a} ac 0.5",
        f"vb{tag} b{tag} 0 dc {plate_b} ac 0.5 180",
    ]


@pytest.fixture(scope="module")
def passive_direct(built, tmp_path_factory):
    name, _ = built
    item = corner(name)
    lines = ["* varactor, MIM plate and 16 um bank switch at 2.44 GHz", *tables.model_lines(item),
             f".temp {item.temp:g}", "vdd vdd 0 1",
             "xv gv 0 0 sky130_fd_pr__cap_var_lvt w=5 l=0.5", f"vv gv 0 dc {VARACTOR_V} ac 1",
             "xm cm 0 sky130_fd_pr__cap_mim_m3_1 w=7.3 l=13.1", "vm cm 0 dc 0 ac 1",
             *switch_lines("on", True), *switch_lines("off", False),
             ".control", "ac lin 1 2.44e9 2.44e9", "let w = 2*pi*frequency",
             "let cv = -imag(i(vv))/w", "let gv = -real(i(vv))", "let cm = -imag(i(vm))/w",
             "let gon = -real(i(vaon))", "let con = -imag(i(vaon))/w",
             "let goff = -real(i(vaoff))", "let coff = -imag(i(vaoff))/w"]
    for vector in ("cv", "gv", "cm", "gon", "con", "goff", "coff"):
        lines.append(f"echo {vector} = $&{vector}")
    # the switch again between the points of the tables' frequency sweep
    lines += [f"ac lin 1 {SWITCH_HZ:g} {SWITCH_HZ:g}", "let w = 2*pi*frequency",
              "let gons = -real(i(vaon))", "let cons = -imag(i(vaon))/w",
              "let goffs = -real(i(vaoff))", "let coffs = -imag(i(vaoff))/w"]
    for vector in ("gons", "cons", "goffs", "coffs"):
        lines.append(f"echo {vector} = $&{vector}")
    lines += [".endc", ".end"]
    return run(tmp_path_factory.mktemp(f"passive_{name}"), lines)


# ------------------------------------------------------------------------------
# Reader against the direct runs, within 1%
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("quantity, direct", [
    ("id_w", lambda d: d["id"] / 80), ("gm_id", lambda d: d["gm"] / d["id"]),
    ("gds_w", lambda d: d["gds"] / 80), ("cgg_w", lambda d: d["cgg"] / 80),
    ("cgs_w", lambda d: d["cgs"] / 80), ("cgd_w", lambda d: d["cgd"] / 80), ("cgb_w", lambda d: d["cgb"] / 80),
    ("cdg_w", lambda d: d["cdg"] / 80), ("cjd_w", lambda d: d["cjd"] / 80), ("cjs_w", lambda d: d["cjs"] / 80),
])
def test_nfet_against_direct(built, nfet_direct, quantity, direct):
    _, table = built
    assert table.nfet(quantity, 0.15, VGS, VDS, VSB) == pytest.approx(direct(nfet_direct), rel=0.01)


def test_nfet_drain_self_capacitance_against_ac(built, nfet_direct):
    # the drain's AC current holds the junction as well
    _, table = built
    found = table.nfet("cdd_w", 0.15, VGS, VDS, VSB) + table.nfet("cjd_w", 0.15, VGS, VDS, VSB)
    assert found == pytest.approx(nfet_direct["cdd"] / 80, rel=0.01)


# the pfet's current, gm and gds come from its terminal currents, not from
# the device's own operating-point values that the tables read
@pytest.mark.parametrize("quantity, direct", [
    ("id_w", lambda d: d["id"] / 5), ("gm_id", lambda d: d["gm"] / d["id"]),
    ("gds_w", lambda d: d["gds"] / 5), ("cgg_w", lambda d: d["cgg"] / 5),
    ("cgs_w", lambda d: d["cgs"] / 5), ("cgd_w", lambda d: d["cgd"] / 5), ("cgb_w", lambda d: d["cgb"] / 5),
])
def test_pfet_against_direct(built, pfet_direct, quantity, direct):
    _, table = built
    assert table.pfet(quantity, 1.0, VSG, VSD) == pytest.approx(direct(pfet_direct), rel=0.01)


def test_pfet_current_flows_out_of_its_drain(pfet_direct):
    assert pfet_direct["id"] > 0 and pfet_direct["gm"] > 0 and pfet_direct["gds"] > 0


def test_nfet_capacitances_are_positive(nfet_direct):
    for name in ("cgg", "cgs", "cgd", "cgb"):
        assert nfet_direct[name] > 0


@pytest.mark.parametrize("quantity, key", [("c", "cv"), ("g", "gv")])
def test_varactor_against_direct(built, passive_direct, quantity, key):
    _, table = built
    assert table.varactor(quantity, 5, 0.5, VARACTOR_V) == pytest.approx(passive_direct[key], rel=0.01)


def test_varactor_q_against_direct(built, passive_direct):
    _, table = built
    q = OMEGA * passive_direct["cv"] / passive_direct["gv"]
    assert table.varactor("q", 5, 0.5, VARACTOR_V) == pytest.approx(q, rel=0.01)


@pytest.mark.parametrize("quantity, key", [("g_on", "gon"), ("c_on", "con"), ("g_off", "goff"), ("c_off", "coff")])
def test_switch_against_direct(built, passive_direct, quantity, key):
    _, table = built
    assert table.switch(quantity, 16) == pytest.approx(passive_direct[key], rel=0.01)


@pytest.mark.parametrize("quantity, key", [("g_on", "gons"), ("c_on", "cons"), ("g_off", "goffs"),
                                           ("c_off", "coffs")])
def test_switch_over_frequency_against_direct(built, passive_direct, quantity, key):
    _, table = built
    assert table.switch(quantity, 16, SWITCH_HZ) == pytest.approx(passive_direct[key], rel=0.01)


def test_switch_frequency_outside_the_sweep_fails(built):
    _, table = built
    with pytest.raises(TableError, match="switch frequency"):
        table.switch("g_on", 16, 0.4e9)


def test_mim_against_direct(built, passive_direct):
    _, table = built
    assert table.mim(7.3, 13.1) == pytest.approx(passive_direct["cm"], rel=0.01)


# Hand calculation from the kit's parameter files (continuous/parameters_cap_
# nom.spice and parameters_cap_high.spice): C = ca (w + dw) (l + dw), with ca
# 2.00 fF/um2 and dw 0.150 um nominal, 2.23 fF/um2 and 0.245 um high.
@pytest.mark.parametrize("name, ca, dw", [("tt", 2.00e-15, 0.150), ("ss_hot", 2.23e-15, 0.245)])
def test_mim_against_hand_calculation(name, ca, dw):
    table = tables.load(BUILT / f"{name}.npz")
    assert table.mim(7.3, 13.1) == pytest.approx(ca * (7.3 + dw) * (13.1 + dw), rel=1e-3)
    assert float(table.data["mim_area_f_um2"]) == pytest.approx(ca, rel=1e-3)


def test_switch_off_cell_alone_and_in_the_deck(tmp_path):
    """The off cell reads the same alone as among the others (plates inside the rail)."""
    item = corner("tt")
    lines = ["* one off cell", *tables.model_lines(item), f".temp {item.temp:g}", "vdd vdd 0 1",
             *switch_lines("off", False), ".control", "ac lin 1 2.44e9 2.44e9",
             "let coff = -imag(i(vaoff))/(2*pi*frequency)", "echo coff = $&coff", ".endc", ".end"]
    alone = run(tmp_path / "alone", lines)["coff"]
    assert tables.load(BUILT / "tt.npz").switch("c_off", 16) == pytest.approx(alone, rel=1e-3)


# ------------------------------------------------------------------------------
# Inverse and second simulation of the cross-pair bias
# ------------------------------------------------------------------------------

def test_inverse_against_forward(built):
    _, table = built
    current = table.nfet("id_w", 0.15, VGS, VDS, VSB)
    assert table.vgs(current, 0.15, VDS, VSB) == pytest.approx(VGS, abs=5e-4)
    vgs = table.vgs(3.125e-6, 0.5, VDS, VSB)
    assert table.nfet("id_w", 0.5, vgs, VDS, VSB) == pytest.approx(3.125e-6, rel=1e-3)


def test_inverse_outside_the_range_fails(built):
    _, table = built
    top = table.nfet("id_w", 0.15, 1.0, VDS, VSB)
    with pytest.raises(TableError, match="outside the table"):
        table.vgs(top * 1.01, 0.15, VDS, VSB)


def test_cross_pair_vgs_against_second_simulation(tmp_path):
    spec = importlib.util.spec_from_file_location("cross_pair", ROOT / "doc" / "calc" / "cross_pair.py")
    cross_pair = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cross_pair)
    import tomllib
    design = tomllib.loads((ROOT / "designs" / "vco2g44" / "design.toml").read_text())
    result = cross_pair.simulate({"name": "tt", "process": "tt", "temp": 27}, design, tmp_path)
    width = design["cross_pair"]["finger_um"] * design["cross_pair"]["fingers"]
    current = design["bias"]["tail_ma"] * 1e-3 / 2 / width
    vgs = table_report.cross_pair_vgs(tables.load(BUILT / "tt.npz"), current, design["cross_pair"]["l_um"])
    assert vgs == pytest.approx(1.0 - result["full.vs"], abs=1e-3)


# ------------------------------------------------------------------------------
# Queries one grid step outside, and sizes the tables do not hold
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("l, vgs, vds, vsb, word", [
    (0.15, 1.01, VDS, VSB, "VGS"), (0.15, -0.01, VDS, VSB, "VGS"),
    (0.15, VGS, 0.04375, VSB, "VDS"), (0.15, VGS, 1.225, VSB, "VDS"),
    (0.15, VGS, VDS, -0.05, "VSB"), (0.15, VGS, VDS, 1.1, "VSB"),
    (0.12, VGS, VDS, VSB, "L = 0.12"), (1.25, VGS, VDS, VSB, "L = 1.25"), (0.2, VGS, VDS, VSB, "L = 0.2"),
])
def test_nfet_outside_fails(built, l, vgs, vds, vsb, word):
    _, table = built
    with pytest.raises(TableError, match=word):
        table.nfet("gm_id", l, vgs, vds, vsb)


@pytest.mark.parametrize("l, vsg, vsd, word", [
    (1.0, 1.01, VSD, "VSG"), (1.0, -0.01, VSD, "VSG"), (1.0, VSG, 0.04375, "VSD"), (1.0, VSG, 1.225, "VSD"),
    (0.9, VSG, VSD, "pfet L = 0.9"),
])
def test_pfet_outside_fails(built, l, vsg, vsd, word):
    _, table = built
    with pytest.raises(TableError, match=word):
        table.pfet("id_w", l, vsg, vsd)


def test_nfet_at_the_edges_passes(built):
    _, table = built
    assert table.nfet("gm_id", 1.0, 1.0, 1.2, 1.0) > 0
    assert table.nfet("gm_id", 0.15, 0.0, 0.05, 0.0) > 0


@pytest.mark.parametrize("w, l, volts, word", [
    (5, 0.5, -1.01, "gate-to-well"), (5, 0.5, 1.61, "gate-to-well"),
    (13, 0.5, 0.4, "varactor W = 13"), (0.5, 0.5, 0.4, "varactor W = 0.5"),
    (5, 0.11, 0.4, "varactor L = 0.11"), (5, 1.25, 0.4, "varactor L = 1.25"), (4, 0.5, 0.4, "varactor W = 4"),
])
def test_varactor_outside_fails(built, w, l, volts, word):
    _, table = built
    with pytest.raises(TableError, match=word):
        table.varactor("c", w, l, volts)


@pytest.mark.parametrize("w, l", [(1.9, 10), (31, 10), (10, 1.9), (10, 31)])
def test_mim_outside_fails(built, w, l):
    _, table = built
    with pytest.raises(TableError, match="outside the fitted plates"):
        table.mim(w, l)


@pytest.mark.parametrize("width", [2, 12, 96])
def test_switch_size_not_held_fails(built, width):
    _, table = built
    with pytest.raises(TableError, match=f"switch W = {width:g}"):
        table.switch("g_on", width)


def test_unknown_quantity_fails(built):
    _, table = built
    for call in (lambda: table.nfet("ft", 0.15, VGS, VDS, VSB), lambda: table.pfet("ft", 1.0, VSG, VSD), lambda: table.varactor("r", 5, 0.5, 0.4),
                 lambda: table.switch("r_on", 16)):
        with pytest.raises(TableError, match="no .* quantity"):
            call()


# ------------------------------------------------------------------------------
# Picks of the least value, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_in_both_orders(order):
    values = {"a": 3.0, "b": 2.0}
    assert tables.least({key: values[key] for key in order}) == ("b", 2.0)


def test_least_of_nothing_fails():
    with pytest.raises(TableError):
        tables.least({})


# ------------------------------------------------------------------------------
# A small table written here, for the reader's checks
# ------------------------------------------------------------------------------

def small_table(folder, name="small", drop=(), **changes):
    l, vsb, vds, vgs = np.array([0.15, 0.5]), np.array([0.0, 0.6]), np.array([0.05, 1.2]), np.linspace(0, 1, 5)
    shape = (2, 2, 2, 5)
    ramp = np.broadcast_to(np.exp(10 * vgs), shape)
    volts = np.linspace(-1, 1.2, 12)
    data = {
        "format": np.array(tables.FORMAT), "corner": np.array(name), "model_lines": np.array(["* none"]),
        "frequency_hz": np.array(2.44e9), "nfet_l_um": l, "nfet_vgs": vgs, "nfet_vds": vds, "nfet_vsb": vsb,
        "id_w": 1e-9 * ramp, "gm_id": np.full(shape, 10.0), "gds_w": 1e-10 * ramp,
        **{key: np.full(shape, 1e-15) for key in ("cgg_w", "cgs_w", "cgd_w", "cgb_w", "cdd_w", "cdg_w", "cjd_w",
                                                  "cjs_w")},
        "pfet_l_um": l, "pfet_vsg": vgs, "pfet_vsd": vds,
        "pfet_id_w": 1e-9 * ramp[0], "pfet_gm_id": np.full(shape[1:], 10.0), "pfet_gds_w": 1e-10 * ramp[0],
        **{f"pfet_{key}": np.full(shape[1:], 1e-15)
           for key in ("cgg_w", "cgs_w", "cgd_w", "cgb_w", "cdd_w", "cdg_w", "cjd_w", "cjs_w")},
        "varactor_w_um": np.array([1.0, 5.0]), "varactor_l_um": np.array([0.18, 0.5]), "varactor_v": volts,
        "varactor_c": np.full((2, 2, 12), 1e-14), "varactor_g": np.full((2, 2, 12), 1e-5),
        "mim_area_f_um2": np.array(2e-15), "mim_perimeter_f_um": np.array(1.5e-16), "mim_fixed_f": np.array(0.0),
        "mim_sizes_um": np.array([[2.0, 2.0], [30.0, 30.0], [2.0, 30.0]]),
        "switch_w_um": np.array([4.0, 16.0]), "switch_g_on_w": np.array([5e-4, 5e-4]),
        "switch_c_on_w": np.array([1e-15, 1e-15]), "switch_g_off_w": np.array([1e-7, 1e-7]),
        "switch_c_off_w": np.array([5e-16, 5e-16]), "switch_f_hz": np.array([1e9, 3e9]),
        **{f"switch_{key}_wf": np.full((2, 2), value) for key, value in
           (("g_on", 5e-4), ("c_on", 1e-15), ("g_off", 1e-7), ("c_off", 5e-16))},
    }
    data.update(changes)
    for key in drop:
        del data[key]
    path = Path(folder) / f"{name}.npz"
    np.savez(path, **data)
    return path


def test_small_table_reads(tmp_path):
    table = tables.load(small_table(tmp_path))
    assert table.nfet("id_w", 0.5, 0.5, 0.6, 0.3) == pytest.approx(1e-9 * math.exp(5), rel=1e-9)
    assert table.vgs(1e-9 * math.exp(3), 0.15, 0.6, 0.3) == pytest.approx(0.3, abs=1e-9)
    assert table.pfet("id_w", 0.15, 0.5, 0.6) == pytest.approx(1e-9 * math.exp(5), rel=1e-9)


# Q of 2 and 3 at 0.2 and 0.6 V in either order; the 1 at -0.8 V lies
# outside the tuning window and must not be picked.
@pytest.mark.parametrize("first, second, where", [(2.0, 3.0, 0.2), (3.0, 2.0, 0.6)])
def test_least_q_in_both_orders(tmp_path, first, second, where):
    volts = np.linspace(-1, 1.2, 12)
    q = np.full(12, 10.0)
    q[1], q[6], q[8] = 1.0, first, second
    g = OMEGA * 1e-14 / q
    path = small_table(tmp_path, varactor_g=np.broadcast_to(g, (2, 2, 12)).copy())
    found, least = table_report.least_q(tables.load(path), 5, 0.5)
    assert least == pytest.approx(2.0)
    assert found == pytest.approx(where)
    assert volts[6] == pytest.approx(0.2) and volts[8] == pytest.approx(0.6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="is missing"):
        tables.load(tmp_path / "tt.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(b"PK\x03\x04 this is not a table" * 40)
    with pytest.raises(TableError, match="unreadable"):
        tables.load(path)


def test_truncated_table_fails(tmp_path):
    source = small_table(tmp_path, name="whole").read_bytes()
    path = tmp_path / "cut.npz"
    path.write_bytes(source[: len(source) // 2])
    with pytest.raises(TableError, match="unreadable"):
        tables.load(path)


def test_truncated_built_table_fails(tmp_path):
    path = tmp_path / "tt.npz"
    with open(BUILT / "tt.npz", "rb") as source:
        path.write_bytes(source.read(1 << 20))
    with pytest.raises(TableError, match="unreadable"):
        tables.load(path)


@pytest.mark.parametrize("key", ["id_w", "pfet_cgd_w", "switch_c_off_w", "model_lines", "format"])
def test_table_without_a_key_fails(tmp_path, key):
    with pytest.raises(TableError, match="not a complete table"):
        tables.load(small_table(tmp_path, drop=(key,)))


@pytest.mark.parametrize("change, word", [
    ({"format": np.array("gradetank-tables 0")}, "format"),
    ({"gm_id": np.full((2, 2, 2, 5), np.nan)}, "not finite"),
    ({"id_w": -np.ones((2, 2, 2, 5))}, "not positive"),
    ({"pfet_id_w": -np.ones((2, 2, 5))}, "not positive"),
    ({"pfet_gm_id": np.ones((2, 2, 4))}, "shape"),
    ({"varactor_g": np.zeros((2, 2, 12))}, "not positive"),
    ({"nfet_vgs": np.linspace(1, 0, 5)}, "not increasing"),
    ({"varactor_c": np.ones((2, 2, 11))}, "shape"),
])
def test_bad_table_fails(tmp_path, change, word):
    with pytest.raises(TableError, match=word):
        tables.load(small_table(tmp_path, **change))


def test_built_table_records_its_corner(built):
    name, table = built
    item = corner(name)
    assert str(table.data["corner"]) == name
    assert float(table.data["temp"]) == item.temp
    assert list(table.data["model_lines"]) == tables.model_lines(item)


# ------------------------------------------------------------------------------
# Corners and model lines
# ------------------------------------------------------------------------------

GOOD = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.0\ntemp = 27\n'


@pytest.mark.parametrize("text, word", [
    (None, "No such file"),
    ("[[corner]\nname = ", "Expected"),
    ("title = 'none'\n", "no \\[\\[corner\\]\\]"),
    (GOOD.replace('"tt"\nvdd', '"nokit"\nvdd'), "process must be one of"),
    (GOOD + 'res = "high"\n', "res and cap together"),
    (GOOD.replace("vdd = 1.0", 'vdd = "1.0"'), "vdd must be a number"),
    (GOOD + GOOD, "share a name"),
])
def test_bad_corners_fail(tmp_path, text, word):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(TableError, match=word):
        tables.read_corners(path)


def test_corners_come_from_the_limits():
    names = [item.name for item in tables.read_corners(ROOT / tables.LIMITS)]
    assert names == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


@pytest.mark.parametrize("name, present, absent", [
    ("tt", "parameters_cap_nom", "parameters_cap_high"),
    ("ss_hot", "parameters_cap_high", "parameters_cap_nom"),
    ("ff_cold", "parameters_res_low", "parameters_res_nom"),
])
def test_model_lines_select_the_passive_corner(name, present, absent):
    text = "\n".join(tables.model_lines(corner(name)))
    assert present in text and absent not in text


def test_model_lines_without_pdk_root_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match="PDK_ROOT is not set"):
        tables.model_lines(corner("tt"))


def test_model_lines_of_a_missing_kit_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TableError, match="is missing"):
        tables.model_lines(corner("tt"))


# ------------------------------------------------------------------------------
# Runs and files
# ------------------------------------------------------------------------------

def test_broken_deck_fails_with_its_log(tmp_path):
    with pytest.raises(TableError, match="ngspice failed") as caught:
        tables.run_ngspice(tmp_path / "run", "* broken\nxq a b nodevice\n.end\n")
    assert "nodevice" in str(caught.value).lower() or "error" in str(caught.value).lower()


def test_failed_corner_writes_nothing(tmp_path, monkeypatch):
    stale = tmp_path / "tt.npz"
    stale.write_bytes(b"stale")
    stamp = tmp_path / "build.txt"
    stamp.write_text("tables: an earlier build\n")
    monkeypatch.setattr(tables, "nfet_deck", lambda item: "* broken\nxq a b nodevice\n.end\n")
    with pytest.raises(TableError, match="corner tt"):
        tables.build([corner("tt")], tmp_path, workers=2)
    assert not stale.exists()
    assert not stamp.exists()


def test_run_without_results_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "nfet_deck", lambda item: "* no sweep\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(TableError, match="unreadable raw file"):
        tables.build([corner("tt")], tmp_path, workers=2)
    assert not (tmp_path / "tt.npz").exists()


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "x.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nFlags: real\nVariables:\n"
                     b"\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n" + b"\0" * 20)
    with pytest.raises(TableError, match="unreadable raw file"):
        tables.read_raw(path)


@pytest.mark.parametrize("text", ["frequency i(v1) i(v1)\n2.44e9 1 2\n2.44e9 1\n",
                                  "2.44e9 1 x\n", "1e9 1 2\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "x.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        tables.read_wrdata(path, 1, 1 if "x" in text or "1e9" in text else 2)
