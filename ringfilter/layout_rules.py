import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = (
    ("metal1", (8, 0)),
    ("metal2", (10, 0)),
    ("metal3", (30, 0)),
    ("metal4", (50, 0)),
    ("metal5", (67, 0)),
    ("topmetal2", (134, 0)),
)

# LATCH-UP
TIE_REACH = 20.0        # um, LU.b
DISC_VERTICES = 128     # the reach disc is drawn inside its circle, so it errs by at most 6 nm, towards a violation

# WIDE-METAL SPACE
# (kit rule, line wider than, parallel run above, least space), all in um
METAL1_RULES = (("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6))
METALN_RULES = (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6))
TOPMETAL2_RULES = (("TM2.bR", 5.0, 50.0, 5.0),)   # not applied to lines inside IND
WIDE_RULES = {
    "metal1": METAL1_RULES,
    "metal2": METALN_RULES,
    "metal3": METALN_RULES,
    "metal4": METALN_RULES,
    "metal5": METALN_RULES,
    "topmetal2": TOPMETAL2_RULES,
}


class LayoutError(Exception):
    pass


def open_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        raise LayoutError(f"{path}: no top cell {name}")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: top cell {name} holds no shapes")
    return layout, cell


class Flat:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))


# LU.b

def reach_disc(radius):
    points = []
    for step in range(DISC_VERTICES):
        angle = 2 * math.pi * step / DISC_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b_violations(flat):
    # Well, N+ and tie follow the kit's deck: PWell is all but PWell:block, NWell and the DigiSub rim.
    digisub = flat.region(DIGISUB)
    pwell = db.Region(flat.cell.bbox()) - flat.region(PWELL_BLOCK) - flat.region(NWELL)
    pwell -= digisub - digisub.sized(-max(1, flat.dbu(0.001)))
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    nplus = ((activ - (psd + flat.region(NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd) & pwell
    reach = ties.minkowski_sum(reach_disc(flat.dbu(TIE_REACH))).merged()

    # An area counts when any part of it is out of reach, as the rule reads. The kit's deck
    # flags only areas that miss the reach entirely, so it passes a long N+ strip.
    return nplus.not_inside(reach).count()


# WIDE-METAL SPACE

def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(abs(dx), abs(dy))
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def projected_run(start, end, other):
    length = other.length()
    ux, uy = other.dx() / length, other.dy() / length
    ends = [(x - other.p1.x) * ux + (y - other.p1.y) * uy for x, y in (start, end)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


class WideEdges:
    """Outline edges of the wide lines, by the line they lie on."""

    def __init__(self, edges):
        self.lines = {}
        for edge in edges.each():
            self.lines.setdefault(line_key(edge), []).append(edge)

    def run(self, edge, other):
        """Longest run of edge's wide part alongside other."""
        length = edge.length()
        ux, uy = edge.dx() / length, edge.dy() / length
        best = 0.0
        for wide in self.lines.get(line_key(edge), ()):
            ends = [(point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy for point in (wide.p1, wide.p2)]
            low, high = max(min(ends), 0.0), min(max(ends), length)
            if high > low:
                start = (edge.p1.x + ux * low, edge.p1.y + uy * low)
                end = (edge.p1.x + ux * high, edge.p1.y + uy * high)
                best = max(best, projected_run(start, end, other))
        return best


def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def wide_space_violations(flat, metal, rules, exempt=None):
    metal = metal.merged()
    lines = metal - exempt if exempt is not None else metal
    found = set()
    for _, width, run, space in rules:
        # A line counts as wide where it survives an opening by half the width, so a line of exactly the width does not.
        half = flat.dbu(width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        runs = WideEdges(wide_edges)
        least_run = flat.dbu(run)

        # One space check on the whole layer, then a filter on the wide part of each edge. A two-layer
        # check against the wide lines, as in the kit's deck, lets a wide line's own edges shield its
        # neighbour when that neighbour is wide too. Whole edges make two rules count a pair once.
        pairs = metal.space_check(flat.dbu(space), True, db.Metrics.Projection, None, None, None, True)
        for pair in pairs.interacting(wide_edges).each():
            first, second = pair.first, pair.second
            if max(runs.run(first, second), runs.run(second, first)) > least_run:
                found.add(frozenset((edge_key(first), edge_key(second))))
    return len(found)


# REPORT

def measure(path, cell_name):
    flat = Flat(*open_cell(path, cell_name))
    figures = {"lu_b_violations": lu_b_violations(flat)}
    exempt = flat.region(IND)
    for name, layer in METALS:
        figures[f"wide_{name}_violations"] = wide_space_violations(
            flat, flat.region(layer), WIDE_RULES[name], exempt if name == "topmetal2" else None)
    figures["wide_metal_violations"] = sum(figures[f"wide_{name}_violations"] for name, _ in METALS)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ringfilter.layout_rules")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, count in figures.items():
        print(f"{name} = {count}")
    return 1 if any(figures.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
