# -----------------------------------------------------------------------------------------------------
# check_rules.py: latch-up tie distance and wide-metal spacing
# -----------------------------------------------------------------------------------------------------
#
# python3 layout/check_rules.py LAYOUT.gds [CELL]
# Exit 0: no violation; 1: a violation; 2: the layout could not be read.
# KLayout Python rather than Tcl: tclsh on this machine reads no GDS, and
# Magic's .mag holds its own device layers, not the masks (pSD and the cut
# arrays appear only when the GDS is written), while the rules are stated on
# the masks.

import math
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
#  Kit layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# ----------------------------------------------------------------------------
#  Rules (um)
# ----------------------------------------------------------------------------

TIE_REACH = 20.0

# metal, width above, parallel run above, least space
WIDE_SPACING = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

CIRCLE_POINTS = 64


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius_dbu):
    # vertices on the circle: the disk is slightly smaller than the true reach
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


# ----------------------------------------------------------------------------
#  LU.b: N+ outside NWell within 20 um of a substrate tie
# ----------------------------------------------------------------------------

def check_ties(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell - region(layout, cell, GATPOLY)).interacting(
        region(layout, cell, CONT))
    if nplus.is_empty():
        return [], "no N+ outside NWell"
    if ties.is_empty():
        far = nplus
    else:
        reach = ties.minkowski_sum(disk(TIE_REACH / dbu))
        far = nplus - reach
    findings = []
    for polygon in far.each():
        box = polygon.bbox()
        findings.append(f"LU.b: N+ at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) "
                        f"lies beyond {TIE_REACH:g} um of a substrate tie "
                        f"({polygon.area() * dbu * dbu:.3f} um2)")
    summary = f"{nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties"
    return findings, summary


# ----------------------------------------------------------------------------
#  Space beside a wide line
# ----------------------------------------------------------------------------

def check_wide(layout, cell, metal, width, run, space):
    dbu = layout.dbu
    shapes = region(layout, cell, METALS[metal])
    half = round(width / dbu / 2) + 1
    findings = []
    least = None
    for polygon in shapes.each():
        own = db.Region(polygon)
        wide = own.sized(-half).sized(half) & own
        if wide.is_empty():
            continue
        window = wide.bbox().enlarged(round(space / dbu) + 1, round(space / dbu) + 1)
        others = db.Region([other for other in shapes.each()
                            if other != polygon and other.bbox().overlaps(window)])
        if others.is_empty():
            continue
        pairs = wide.separation_check(others, round(space / dbu), metrics=db.Metrics.Projection,
                                      min_projection=round(run / dbu) + 1)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            where = pair.bbox().center()
            if least is None or distance < least[0]:
                least = (distance, where.x * dbu, where.y * dbu)
            findings.append(f"{metal}: {distance:.3f} um beside a line wider than {width:g} um "
                            f"(run above {run:g} um, least {space:g} um) at "
                            f"({where.x * dbu:.3f}, {where.y * dbu:.3f})")
    return findings, least


# ----------------------------------------------------------------------------
#  Main
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: check_rules.py LAYOUT.gds [CELL]")
        return 2
    layout = db.Layout()
    try:
        layout.read(arguments[0])
    except Exception as error:
        print(f"check_rules.py: cannot read {arguments[0]}: {error}")
        return 2
    if len(arguments) == 2:
        cell = layout.cell(arguments[1])
        if cell is None:
            print(f"check_rules.py: no cell {arguments[1]} in {arguments[0]}")
            return 2
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            print(f"check_rules.py: {arguments[0]} has {len(tops)} top cells; name one")
            return 2
        cell = tops[0]
    if cell.bbox().empty():
        print(f"check_rules.py: cell {cell.name} is empty")
        return 2

    findings, summary = check_ties(layout, cell)
    print(f"{cell.name}: LU.b: {summary}: {len(findings)} beyond reach")
    for metal, width, run, space in WIDE_SPACING:
        found, least = check_wide(layout, cell, metal, width, run, space)
        worst = f", least {least[0]:.3f} um at ({least[1]:.3f}, {least[2]:.3f})" if least else ""
        print(f"{cell.name}: {metal} wider than {width:g} um, run above {run:g} um, "
              f"space {space:g} um: {len(found)} violations{worst}")
        findings.extend(found)
    for finding in findings:
        print(f"{cell.name}: {finding}")
    print(f"{cell.name}: {'FAIL' if findings else 'PASS'}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
