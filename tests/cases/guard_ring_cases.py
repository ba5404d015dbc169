# ==============================================================================
# guard_ring_cases.py  GDS cases for the guard-ring rule
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

# the rule's own layer map; the test on the built cell holds it to Magic's GDS
from gradetank.guard_ring import DIFF, DNWELL, NSDM, NWELL, POLY, PSDM, TAP

DBU    = 0.001
WIDTH  = 12.0    # deep n-well pocket, um
HEIGHT = 10.0
STEP   = 0.005   # grid

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def grown(distance):
    """Pocket box grown by distance in um, shrunk when negative."""
    return db.DBox(-distance, -distance, WIDTH + distance, HEIGHT + distance)


def region(box):
    return db.Region(box.to_itype(DBU))


def draw(cell, layer, shape):
    cell.shapes(cell.layout().layer(*layer)).insert(shape)


def ring(cell, layer, outer, inner, gap=None):
    shape = region(outer) - region(inner)
    if gap is not None:
        shape -= region(gap)
    draw(cell, layer, shape)


def device(cell, x, y, implant=NSDM):
    """Transistor with a 2 x 2 um diffusion at (x, y), gate 0.2 um long."""
    draw(cell, DIFF, region(db.DBox(x, y, x + 2.0, y + 2.0)))
    draw(cell, POLY, region(db.DBox(x + 0.9, y - 0.13, x + 1.1, y + 2.13)))
    draw(cell, implant, region(db.DBox(x - 0.125, y - 0.125, x + 2.125, y + 2.125)))


def pocket(cell, devices=((3.0, 4.0), (7.0, 4.0)), implant=NSDM, deep=True,
           nwell_outside=0.6, nwell_inside=1.5, gaps=None):
    gaps = gaps or {}
    if deep:
        draw(cell, DNWELL, region(grown(0)))

    # n-well ring and n+ tap at the edge
    ring(cell, NWELL, grown(nwell_outside), grown(-nwell_inside), gaps.get("nwell"))
    ring(cell, TAP, grown(0.35), grown(0.05), gaps.get("ntap"))
    ring(cell, NSDM, grown(0.475), grown(-0.075))

    # p+ ring inside
    ring(cell, TAP, grown(-nwell_inside - 0.1), grown(-nwell_inside - 0.4), gaps.get("ptap"))
    ring(cell, PSDM, grown(-nwell_inside - 0.05), grown(-nwell_inside - 0.45))

    for x, y in devices:
        device(cell, x, y, implant)


def substrate_ring(cell, outer, inner):
    ring(cell, TAP, outer, inner)
    ring(cell, PSDM, outer.enlarged(0.125, 0.125), inner.enlarged(-0.125, -0.125))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

P_GAP     = db.DBox(6.0, 7.9, 6.0 + STEP, 8.6)
NWELL_GAP = db.DBox(10.4, 5.0, 12.7, 5.0 + STEP)
N_GAP     = db.DBox(-0.4, 5.0, 0.0, 5.0 + STEP)

# The n-well hole must reach to within 1.03 um of the edge before a device can,
# so the enclosure cases pull the n-well ring and p+ ring out to the edge.
SHORT = dict(nwell_inside=0.45)

CASES = {
    "clean":                  dict(),
    "p_ring_gap":             dict(gaps={"ptap": P_GAP}),
    "nwell_ring_gap":         dict(gaps={"nwell": NWELL_GAP}),
    "n_tap_gap":              dict(gaps={"ntap": N_GAP}),
    "nwell_outside_short":    dict(nwell_outside=0.4 - STEP),
    "enclosure_short_first":  dict(devices=((3.0, 1.03 - STEP), (7.0, HEIGHT - 3.5)), **SHORT),
    "enclosure_short_second": dict(devices=((3.0, 1.5), (7.0, HEIGHT - 3.03 + STEP)), **SHORT),
    "enclosure_at_rule":      dict(devices=((3.0, 1.03), (7.0, HEIGHT - 3.5)), **SHORT),
    "no_dnwell":              dict(deep=False),
    "no_nmos":                dict(implant=PSDM),
}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    for name, options in CASES.items():
        layout = db.Layout()
        layout.dbu = DBU
        pocket(layout.create_cell("gm"), **options)
        layout.write(str(folder / f"{name}.gds"))

    # two pockets as placed instances inside a substrate p+ ring
    for name, second in (("two_pockets", {}), ("two_pockets_gap", {"ptap": P_GAP})):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell("gm")
        for x, gaps in ((0.0, {}), (20.0, second)):
            child = layout.create_cell(f"pocket_{int(x)}")
            pocket(child, gaps=gaps)
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0.0)))
        substrate_ring(top, db.DBox(-3.0, -3.0, 35.0, 13.0), db.DBox(-2.5, -2.5, 34.5, 12.5))
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    write(sys.argv[1])
