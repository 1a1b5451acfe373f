#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py : latch-up and wide-metal spacing checks on a GDS
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ==============================================================================
# Kit layers and rule values
# ==============================================================================

# Layer and datatype, as in the kit's KLayout layer properties
ACTIV        = (1, 0)
NSD_BLOCK    = (7, 21)
PSD          = (14, 0)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH     = 20.0      # um, LU.b
CIRCLE_POINTS = 256       # at most 1.5 nm inside the true circle
SHOWN         = 5         # violations located per rule

# Rule, layer, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.0,  50.0, 5.00),
]

GDS_HEADER      = b"\x00\x06\x00\x02"   # HEADER record opening a GDSII stream
EXIT_CLEAN      = 0
EXIT_VIOLATIONS = 1
EXIT_ERROR      = 2


class LayoutError(Exception):
    pass


def figure_name(rule):
    return rule.lower().replace(".", "_") + "_violations"


# ==============================================================================
# Reading the layout
# ==============================================================================

def load(path, top):
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise LayoutError(f"{path} is not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        names = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise LayoutError(f"no cell {top} in {path} (top cells: {names})")
    return layout, cell


def confirm_netlist(path, top):
    # A sign-off bench hands over the netlist of the cells that it names. The
    # checked cell must be among them, which stops a bench that names one cell
    # and checks another.
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LayoutError(f"cannot read netlist {path}: {error}") from None
    subcircuits = set()
    for line in text.splitlines():
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt":
            subcircuits.add(words[1])
    if top.lower() not in subcircuits:
        raise LayoutError(f"netlist {path} has no subcircuit {top}")


def flat(layout, cell, source):
    index = layout.find_layer(*source)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ==============================================================================
# LU.b
# ==============================================================================

def circle(radius):
    # Vertices are truncated toward the centre to keep the polygon inside the
    # circle. A point beyond reach is then never taken as covered.
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)),
                               int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell):
    # N+ is Activ without pSD or nSD.block, and a substrate tie is Activ under
    # pSD, both taken outside NWell and PWell.block, following the kit's deck
    # (nact_fet and ptap). The ties are grown by a 20 um disc (Minkowski sum),
    # and every piece of N+ left outside is a violation. The kit's own LU.b
    # passes an N+ area that merely touches the grown ties, which is looser.
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    wells = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)

    nplus = activ - psd - flat(layout, cell, NSD_BLOCK) - wells
    ties = (activ & psd) - wells
    reach = ties.minkowski_sum(circle(TIE_REACH / layout.dbu))
    return (nplus - reach).merged()


# ==============================================================================
# Wide-metal spacing
# ==============================================================================

def wide_spacing(layout, metal, width, run, space):
    # The wide part is the layer opened by half the width limit, as in the
    # kit's deck, and a line exactly at the limit drops out. Each edge of the
    # layer is measured against the wide part with projection metrics, so a
    # pair reports only the stretch where the two edges run side by side.
    # Shielding is off because the wide part's own edges lie on the layer's
    # edges and would hide a wide neighbour.
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(
        wide, round(space / layout.dbu), False, db.Region.Projection, None,
        None, None, False,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)

    # The run is taken over collinear pieces joined end to end, on either
    # side of the pair. The kit's deck limits the projection of each pair
    # alone and so misses a close neighbour beside a line whose edge has a
    # small step in it.
    least = round(run / layout.dbu) + 1
    runs = (pairs.first_edges().merged().with_length(least, None, False)
            + pairs.second_edges().merged().with_length(least, None, False))
    return pairs.polygons().merged().interacting(runs)


# ==============================================================================
# Checking one cell
# ==============================================================================

def locate(layout, rule, markers, shown):
    boxes = sorted((polygon.bbox() for polygon in markers.each()),
                   key=lambda box: (box.left, box.bottom))
    for box in boxes[:shown]:
        box = box.to_dtype(layout.dbu)
        print(f"{rule}: ({box.left:.3f}, {box.bottom:.3f}) to "
              f"({box.right:.3f}, {box.top:.3f}) um", file=sys.stderr)
    if len(boxes) > shown:
        print(f"{rule}: {len(boxes) - shown} more", file=sys.stderr)


def check(path, top, netlist):
    layout, cell = load(path, top)
    if netlist is not None:
        confirm_netlist(netlist, top)

    # A cell with no N+ or no metal layer is checked as it is. A cell with
    # neither Activ nor any checked metal is refused, because it is most
    # likely the wrong cell or drawn on other layer numbers.
    metals = {name: flat(layout, cell, source)
              for name, source in METALS.items()}
    if flat(layout, cell, ACTIV).is_empty() and all(
            region.is_empty() for region in metals.values()):
        raise LayoutError(f"cell {top} holds no Activ and no metal of the "
                          f"kit, and neither check would measure anything")

    results = [("LU.b", "lub_violations", latchup(layout, cell))]
    for rule, layer, width, run, space in WIDE_RULES:
        markers = wide_spacing(layout, metals[layer], width, run, space)
        results.append((rule, figure_name(rule), markers))
    return layout, results


def check_all(pairs, shown, netlist):
    # Every cell is read and measured before anything is printed, so a cell
    # that cannot be checked leaves no partial figures behind.
    checked = [(top, *check(path, top, netlist)) for path, top in pairs]

    totals = {}
    for _, _, results in checked:
        for _, name, markers in results:
            totals[name] = totals.get(name, 0) + markers.count()
    violations = sum(totals.values())
    totals["wide_metal_violations"] = violations - totals["lub_violations"]
    for name, count in totals.items():
        print(f"{name} = {count}")

    for top, layout, results in checked:
        for rule, _, markers in results:
            label = f"{top} {rule}" if len(pairs) > 1 else rule
            locate(layout, label, markers, shown)
    return violations


# ==============================================================================
# Command line
# ==============================================================================

def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-metal spacing rules of IHP "
                    "SG13G2 on cells of GDS files, each flattened. Figures "
                    "are summed over the cells and go to standard output, "
                    "violation places to standard error.")
    parser.add_argument("cells", nargs="+", metavar="GDS TOP",
                        help="GDS file and the cell in it to check, "
                             "repeated for more cells")
    parser.add_argument("--show", type=int, default=SHOWN,
                        help="violations located per rule")
    parser.add_argument("--netlist", type=Path,
                        help="SPICE netlist that must define every "
                             "checked cell")
    parser.add_argument("--counts-only", action="store_true",
                        help="exit 0 on violations too, for a caller that "
                             "judges the printed counts")
    options = parser.parse_args(argv)
    if len(options.cells) % 2:
        parser.error("cells are given as pairs of GDS file and cell name")
    options.cells = [(Path(path), top) for path, top in
                     zip(options.cells[::2], options.cells[1::2])]
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        violations = check_all(options.cells, options.show, options.netlist)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return EXIT_ERROR
    if violations and not options.counts_only:
        return EXIT_VIOLATIONS
    return EXIT_CLEAN


if __name__ == "__main__":
    sys.exit(main())
