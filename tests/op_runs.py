# ==============================================================================
# op_runs.py  runs of the op bench that several test files share
# ==============================================================================

from pathlib import Path

from gradetank import bench_run, tables

ROOT   = Path(__file__).resolve().parents[1]
BUILD  = ROOT / "build"
OP     = BUILD / "xschem" / "tb_op.spice"
SPIRAL = BUILD / "vco2g44" / "spiral.spice"
CORE   = BUILD / "vco2g44" / "vco2g44_core.composed.spice"
GM     = BUILD / "vco2g44" / "vco2g44_gm.extracted.spice"


def corner(name):
    return {item.name: item for item in tables.read_corners(ROOT / tables.LIMITS)}[name]


def run_drawn(corner_name, folder, deck=OP, **options):
    """A bench, the op bench unless another deck is given, on the core and the
    gm cell as sign-off simulates them; options go to bench_run.run. The
    composed netlist comes first, so the bench's own core is ignored."""
    for path in (deck, SPIRAL):
        assert path.is_file(), f"{path} is missing; 'make netlist' builds it before the tests"
    assert CORE.is_file(), f"{CORE} is missing; 'make core-netlist' writes it before the tests"
    assert GM.is_file(), f"{GM} is missing; 'make extracted' writes it before the tests"
    return bench_run.run(deck, corner(corner_name), [CORE, SPIRAL], folder, cells={"vco2g44_gm": GM}, **options)


def ends_only(deck, folder):
    """The op bench cut before its band-edge search, which starts at its first
    'option klu': the operating point and the readings at the Vtune ends of
    the bank sources' code, for the tests that read no band edge."""
    lines = Path(deck).read_text().splitlines()
    assert "option klu" in lines, f"{deck} has no band-edge search"
    closing = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert closing, f"{deck} has no .endc"
    path = Path(folder) / "tb_op_ends.spice"
    path.write_text("\n".join(lines[:lines.index("option klu")] + lines[closing[-1]:]) + "\n")
    return path
