# =============================================================================
# layout_rules.py  Substrate tie distance and wide-line spacing
# =============================================================================
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------
# Names, thresholds and derivations follow the kit's KLayout rule deck,
# sections 5.16, 5.17, 5.25 and 7.2. TM2.bR is one of its recommended rules.
CIRCLE_POINTS = 256       # tie distance reads high by under 0.01 %
SEARCH_REACH  = 2.0       # um beyond each required space

# name, layer, width above (um), run above (um), space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.00, 10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.00, 10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.00, 10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.00, 10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.00, 10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.00, 50.0, 5.00),
]

LAYER_NAMES = [
    "Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
    "PWell.block", "DigiSub.drawing", "IND.drawing",
    "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
    "Metal5.drawing", "TopMetal2.drawing",
]


class RuleError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit layers and layout
# -----------------------------------------------------------------------------
def kit_layers(properties_path):
    """Map each needed layer name to (layer, datatype) from a .lyp file."""
    try:
        root = ElementTree.parse(properties_path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer map {properties_path}: {error}")
    found = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name in LAYER_NAMES and source:
            numbers = source.split("@")[0].split("/")
            try:
                found[name] = (int(numbers[0]), int(numbers[1]))
            except (ValueError, IndexError):
                raise RuleError(f"layer {name} has an unreadable source {source!r}")
    missing = [name for name in LAYER_NAMES if name not in found]
    if missing:
        raise RuleError(f"the kit's layer map lacks {', '.join(missing)}")
    return found


def kit_properties_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech",
                        "sg13g2.lyp")


def load_cell(gds_path, top_name):
    if not os.path.isfile(gds_path):
        raise RuleError(f"no layout at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds_path}: {error}")
    cell = layout.cell(top_name)
    if cell is None:
        raise RuleError(f"{gds_path} has no cell {top_name}")
    return layout, cell


class Shapes:
    """Flat, merged regions of one cell by kit layer name."""

    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.layers = layers
        self.dbu = layout.dbu

    def __getitem__(self, name):
        number, datatype = self.layers[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))


# -----------------------------------------------------------------------------
# LU.b: farthest N+ point from a substrate tie
# -----------------------------------------------------------------------------
def tie_regions(shapes):
    """N+ area in p-well and substrate ties, as the kit's deck derives them."""
    chip = db.Region(shapes.cell.bbox())
    digisub = shapes["DigiSub.drawing"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - shapes["PWell.block"] - shapes["NWell.drawing"] - digisub_gap
    activ = shapes["Activ.drawing"]
    psd = shapes["pSD.drawing"]
    nactiv = activ - (psd + shapes["nSD.block"])
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def circle(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def covered(area, ties, radius):
    if radius <= 0:
        return (area - ties).is_empty()
    return (area - ties.minkowski_sum(circle(radius)).merged()).is_empty()


def tie_distance(shapes):
    """Largest distance in um from a point of N+ area to the nearest tie.

    Returns None when there is no N+ area outside an n-well. The circle is
    inscribed, so the figure errs high by at most 0.01 % plus one grid step.
    """
    area, ties = tie_regions(shapes)
    if area.is_empty():
        return None
    if ties.is_empty():
        raise RuleError("the layout has N+ area outside an n-well and no "
                        "substrate tie, so LU.b fails everywhere")

    # Bisect on the grid
    span = area.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height()) * 1.001) + 2
    if covered(area, ties, 0):
        return 0.0
    if not covered(area, ties, high):
        raise RuleError("the tie search did not converge")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(area, ties, middle):
            high = middle
        else:
            low = middle
    return high * shapes.dbu


# -----------------------------------------------------------------------------
# Wide-line spacing: smallest margin over the rules
# -----------------------------------------------------------------------------
def space_margin(shapes):
    """Smallest measured space minus required space, in um.

    Each rule searches to its space plus SEARCH_REACH. Returns the margin,
    the rule and the place of the worst pair, or SEARCH_REACH and None when
    no wide line has a neighbour within reach, and whether the cell holds any
    wide line at all.
    """
    worst = (SEARCH_REACH, None, None)
    any_wide = False
    for name, layer, width, run, space in WIDE_RULES:
        metal = shapes[layer + ".drawing"]
        if metal.is_empty():
            continue
        judged = metal
        if layer == "TopMetal2":
            judged = metal - shapes["IND.drawing"]

        # Wide parts by opening, as the kit's deck does
        half = shapes.to_dbu(width / 2.0)
        wide = judged.sized(-half).sized(half)
        if wide.is_empty():
            continue
        any_wide = True

        # Shielding stays off: the wide region's edges lie on the metal's own
        # edges and would shield every pair of two wide lines. A pair seen
        # through a nearer line is farther than that line's own pair.
        pairs = metal.separation_check(
            wide, shapes.to_dbu(space + SEARCH_REACH), False, db.Metrics.Euclidian,
            None, shapes.to_dbu(run + 0.001), None, False)
        for pair in pairs.each():
            margin = pair.distance() * shapes.dbu - space
            if margin < worst[0]:
                center = pair.bbox().center()
                worst = (margin, name, (center.x * shapes.dbu, center.y * shapes.dbu))
    return worst, any_wide


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def cell_pairs(arguments):
    """(GDS path, top cell) pairs from the command line."""
    if not arguments or len(arguments) % 2:
        raise RuleError("usage: layout_rules.py LAYOUT.gds TOP_CELL [LAYOUT.gds TOP_CELL ...]")
    return list(zip(arguments[0::2], arguments[1::2]))


def measure_cells(pairs, layers):
    """Tie distance and space margin of each cell: (name, distance, worst space, any wide line)."""
    measured = []
    for path, top in pairs:
        name = top if [p for p, t in pairs if t == top] == [path] else f"{top} of {path}"
        layout, cell = load_cell(path, top)
        shapes = Shapes(layout, cell, layers)
        try:
            measured.append((name, tie_distance(shapes), *space_margin(shapes)))
        except RuleError as error:
            raise RuleError(f"{name}: {error}")
    return measured


def main(arguments):
    pairs = cell_pairs(arguments)
    layers = kit_layers(kit_properties_path())
    measured = measure_cells(pairs, layers)

    # A rule with nothing to judge in any cell is an error, never a pass:
    # a tie distance of zero or the search reach would read as a margin.
    if all(distance is None for _, distance, _, _ in measured):
        raise RuleError("no cell has N+ area outside an n-well, so LU.b has nothing to judge")
    if not any(any_wide for _, _, _, any_wide in measured):
        raise RuleError("no cell holds a wide line, so the wide-line spacing has nothing to judge")

    # LU.b, the farthest of all cells; of equal figures the first name in
    # sort order is named, so the order of the arguments changes nothing
    judged = []
    for name, distance, _, _ in measured:
        if distance is None:
            print(f"rules: {name} has no N+ area outside an n-well, so it adds "
                  "nothing to the tie distance")
        else:
            judged.append((-distance, name))
    distance, name = min(judged)
    print(f"rules: worst tie distance is in {name}")
    print(f"tie_distance_um = {-distance:.3f}")

    # Wide-line spacing, the smallest margin of all cells. Wide lines with
    # no neighbour within reach keep the reach as their measured margin.
    margin, name, rule, place = min((worst[0], name, worst[1] or "", worst[2] or ())
                                    for name, _, worst, _ in measured)
    if not rule:
        print(f"rules: no wide line has a neighbour within {SEARCH_REACH:g} um "
              "of its required space in any cell, so the margin is the search reach")
    else:
        print(f"rules: worst space is {rule} in {name} near ({place[0]:.3f}, {place[1]:.3f}) um")
    print(f"space_margin_um = {margin:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        sys.exit(1)
