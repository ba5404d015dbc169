# ==============================================================================
# guard_ring.py  deep n-well and guard-ring rule
# ==============================================================================

import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and kit rules
# ------------------------------------------------------------------------------

DNWELL = (64, 18)
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)

# The kit gives no distance for an NMOS inside deep n-well (dnwell.6 only says
# it must be enclosed). The device sits in the n-well hole, so nwell.6 is the
# nearest rule that bounds its distance to the deep n-well edge.
DEVICE_ENCLOSURE = 1.03    # um, nwell.6
NWELL_OUTSIDE    = 0.40    # um, nwell.5, n-well enclosure of deep n-well
NWELL_INSIDE     = 1.03    # um, nwell.6, deep n-well enclosure of n-well hole

GDS_HEADER = b"\x00\x06\x00\x02"


class GuardRingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise GuardRingError(f"no such file {gds_path}")
    # GDS header record
    with open(gds_path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise GuardRingError(f"{gds_path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise GuardRingError(f"cannot read {gds_path}: {error}") from None

    if cell_name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise GuardRingError(f"{gds_path} has {len(tops)} top cells, name one with --cell")
        return layout, layout.cell(tops[0])
    cell = layout.cell(cell_name)
    if cell is None:
        raise GuardRingError(f"no cell {cell_name} in {gds_path}")
    return layout, cell


def shapes(cell, layer):
    index = cell.layout().layer(*layer)
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def enclosure(inner, outer):
    """Least distance in dbu from inner to the edges of outer, inner inside."""
    inner_edges = [edge.to_dtype(1.0) for edge in inner.each_edge()]
    outer_edges = [edge.to_dtype(1.0) for edge in outer.each_edge()]
    least = float("inf")
    for a in inner_edges:
        for b in outer_edges:
            least = min(least,
                        b.euclidian_distance(a.p1), b.euclidian_distance(a.p2),
                        a.euclidian_distance(b.p1), a.euclidian_distance(b.p2))
    return least


def where(shape, dbu):
    center = shape.bbox().center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def ring_faults(pocket, gates, ring, name, dbu):
    """Faults for the gates of a pocket that no closed ring surrounds."""
    holes = ring.holes()
    if holes.is_empty():
        return [f"{pocket}: no closed {name} around its NMOS gates"]
    return [f"{pocket}: NMOS gate at {where(gate, dbu)} is outside the {name}"
            for gate in gates.not_inside(holes).each()]


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def check(gds_path, cell=None):
    layout, top = load(gds_path, cell)
    dbu = layout.dbu
    dnwell = shapes(top, DNWELL)
    nwell  = shapes(top, NWELL)
    tap    = shapes(top, TAP)
    nsdm   = shapes(top, NSDM)
    psdm   = shapes(top, PSDM)
    gates  = (shapes(top, POLY) & shapes(top, DIFF)).inside(nsdm)
    if gates.is_empty():
        raise GuardRingError(f"cell {top.name} has no NMOS device")

    faults = [f"NMOS gate at {where(gate, dbu)} is not inside deep n-well"
              for gate in gates.not_inside(dnwell).each()]

    for polygon in dnwell.each():
        pocket = db.Region(polygon)
        inside = gates.inside(pocket)
        if inside.is_empty():
            continue
        name = f"deep n-well at {where(polygon, dbu)}"

        # device enclosure
        gate = min(inside.each(), key=lambda each: enclosure(each, polygon))
        least = enclosure(gate, polygon)
        if least < round(DEVICE_ENCLOSURE / dbu):
            faults.append(f"{name}: encloses NMOS gate at {where(gate, dbu)} by {least * dbu:.3f} um, "
                          f"less than {DEVICE_ENCLOSURE:.3f} um (nwell.6)")

        # p+ ring in the pocket
        # Taps are clipped to the pocket so that the substrate ring outside the
        # deep n-well can never stand in for a pocket ring.
        faults += ring_faults(name, inside, tap & psdm & pocket, "p+ guard ring", dbu)

        # n-well ring at the edge
        # The band is checked only on a closed ring, because an open ring
        # already explains the missing band at its gap.
        ring = nwell.interacting(pocket)
        ring_open = ring_faults(name, inside, ring, "n-well ring", dbu)
        faults += ring_open
        if not ring_open:
            band = pocket.sized(round(NWELL_OUTSIDE / dbu)) - pocket.sized(-round(NWELL_INSIDE / dbu))
            for piece in (band - nwell).each():
                box = piece.bbox().to_dtype(dbu)
                faults.append(f"{name}: n-well misses the edge band in "
                              f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}), "
                              f"needs {NWELL_OUTSIDE:.3f} um outside (nwell.5) "
                              f"and {NWELL_INSIDE:.3f} um inside (nwell.6)")

        # n+ tap ties the whole ring
        faults += ring_faults(name, inside, (tap & nsdm).interacting(ring), "n+ tap ring", dbu)

    return faults


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    parser.set_defaults(run=run)


def run(args):
    try:
        faults = check(args.gds, args.cell)
    except GuardRingError as error:
        print(f"guard-ring: ERROR {error}")
        return 2
    for fault in faults:
        print(fault)
    if faults:
        print(f"guard-ring: FAIL ({len(faults)} faults)")
        return 1
    print("guard-ring: PASS")
    return 0
