# Kimro: the specification's own measurement of two of the kit's rules
#
# The specification asks for two of IHP's rules to be measured by a
# script of the project's own as well as by the kit's deck:
#   LU.b   every part of an N+ area outside a well lies within 20 um of a
#          substrate tie;
#   M*.e, M*.f, TM2.bR  the space beside a wide line: 0.22 um on Metal1
#          (wider than 0.3 um) and 0.24 um on Metal2 to 5 (wider than
#          0.39 um) over a run above 1 um, 0.6 um where width and run pass
#          10 um, and 5 um on TopMetal2 (wider than 5 um, run above 50 um).
#
# Run with: klayout -zz -r layout/rules.py -rd gds=FILE [-rd cell=TOP]
# It prints one line for each rule, a place for each miss, and a last line
# "rules: met" or "rules: N missed". It exits with status 1 on a miss and 2
# when it can't measure (no file, no such cell, no N+ area or no tie).
import math
import sys

try:
    import pya
except ImportError:  # run by a plain Python that has the klayout module
    import klayout.db as pya

# Layers of the kit (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# LU.b: largest distance in um from any part of N+ Activ outside NWell to a tie
LU_B = 20.0
# The circle of the distance is drawn with this many corners, inside the
# circle, so a distance reads at most LU_B (1 - cos(pi / CORNERS)), 1.5 nm,
# long. The printed farthest distance is an upper bound within 0.01 um.
CORNERS = 256

# Wide-line spacing: (rule, layer, wider than, run above, least space), in um
WIDE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _number in range(2, 6):
    WIDE += [("M%d.e" % _number, "Metal%d" % _number, 0.39, 1.0, 0.24),
             ("M%d.f" % _number, "Metal%d" % _number, 10.0, 10.0, 0.6)]
WIDE.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class Unmeasured(Exception):
    pass


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, dbu):
    """Polygon with CORNERS corners inside a circle of the radius (um), in dbu."""
    r = radius / dbu
    points = [pya.Point(round(r * math.cos(2 * math.pi * k / CORNERS)),
                        round(r * math.sin(2 * math.pi * k / CORNERS))) for k in range(CORNERS)]
    return pya.Polygon(points)


def within(ties, distance, dbu):
    grown = pya.Region()
    shape = disc(distance, dbu)
    for polygon in ties.each():
        grown.insert(polygon.minkowski_sum(shape, False))
    return grown.merged()


def latch_up(layout, cell, dbu):
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    outside_wells = activ - nwell - region(layout, cell, PWELL_BLOCK)
    psd = region(layout, cell, PSD)
    n_plus = outside_wells - psd - region(layout, cell, NSD_BLOCK)
    # a substrate tie is P+ Activ outside every well with a contact on it
    ties = (outside_wells & psd).interacting(region(layout, cell, CONT))
    if n_plus.is_empty():
        raise Unmeasured("LU.b: the layout has no N+ Activ outside NWell")
    if ties.is_empty():
        raise Unmeasured("LU.b: the layout has no substrate tie")
    far = n_plus - within(ties, LU_B, dbu)
    places = sorted(far.each(), key=lambda p: (p.bbox().center().y, p.bbox().center().x))

    # farthest distance, by halving the interval in which it lies
    low, high = 0.0, LU_B
    if not far.is_empty():
        high = 2 * LU_B
        while not (n_plus - within(ties, high, dbu)).is_empty():
            low, high = high, 2 * high
            if high > 1e4:
                raise Unmeasured("LU.b: N+ Activ lies farther than 10 mm from a tie")
    while high - low > 0.01:
        middle = (low + high) / 2
        if (n_plus - within(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high, [p.bbox().center() for p in places], [p.area() * dbu * dbu for p in places]


def wide_spacing(layout, cell, dbu, rule):
    name, layer, wider, run, least = rule
    metal = region(layout, cell, METALS[layer])
    if metal.is_empty():
        return None, []
    # parts wider than the width: an opening by just over half of it
    half = int(round(wider / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, []
    pairs = metal.space_check(int(round(least / dbu)), False, pya.Region.Projection, None,
                              int(round(run / dbu)) + 1, None)
    wide_edges = wide.edges()
    misses = []
    for pair in pairs.each():
        along = max((pya.Edges(edge) & wide_edges).length() for edge in (pair.first, pair.second))
        if along * dbu > run:
            misses.append(pair)
    return len(misses), misses


def main(gds, top):
    layout = pya.Layout()
    try:
        layout.read(gds)
    except Exception as error:
        raise Unmeasured("can't read %s: %s" % (gds, error))
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise Unmeasured("%s has no cell %s" % (gds, top))
    dbu = layout.dbu
    print("rules: %s, cell %s" % (gds, cell.name))
    missed = 0

    farthest, places, areas = latch_up(layout, cell, dbu)
    verdict = "met" if not places else "missed"
    print("rules: LU.b %s: farthest N+ Activ outside NWell lies %.2f um from a substrate tie, at most %.1f um"
          % (verdict, farthest, LU_B))
    for centre, area in zip(places, areas):
        print("rules:   LU.b miss: %.3f um2 of N+ Activ beyond %.1f um, centred at (%.2f, %.2f)"
              % (area, LU_B, centre.x * dbu, centre.y * dbu))
    missed += len(places)

    for rule in WIDE:
        count, misses = wide_spacing(layout, cell, dbu, rule)
        name, layer, wider, run, least = rule
        if count is None:
            print("rules: %s met: no %s in the layout" % (name, layer))
            continue
        text = "%s beside lines wider than %g um over a run above %g um, at least %g um" % (layer, wider, run, least)
        print("rules: %s %s: %d places under the space, %s" % (name, "met" if not count else "missed", count, text))
        for pair in misses:
            box = pair.bbox()
            print("rules:   %s miss: space %.3f um at (%.2f, %.2f)" % (
                name, pair.distance() * dbu, box.center().x * dbu, box.center().y * dbu))
        missed += count

    print("rules: met" if not missed else "rules: %d missed" % missed)
    return 1 if missed else 0


gds = globals().get("gds")
top = globals().get("cell")
if gds is None and len(sys.argv) > 1:
    gds = sys.argv[1]
    top = sys.argv[2] if len(sys.argv) > 2 else None
try:
    if not gds:
        raise Unmeasured("no layout given (-rd gds=FILE)")
    status = main(gds, top)
except Unmeasured as error:
    print("rules: can't measure: %s" % error)
    status = 2
sys.exit(status)
