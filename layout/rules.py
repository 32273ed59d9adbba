import math
import sys

import klayout.db as db

# KIT LAYERS
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TOLERANCE_UM = 0.01

# WIDE METAL CLASSES
# Spaces beyond the search range are not seen, and a class with nothing facing its wide metal inside it gives None.
SPACE_CLASSES = [
    # figure, layers, width above, run above, search range (um)
    ("space_metal1_um", ["Metal1"], 0.3, 1.0, 10.0),
    ("space_metal2to5_um", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 10.0),
    ("space_wide10_um", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 10.0),
    ("space_topmetal2_um", ["TopMetal2"], 5.0, 50.0, 50.0),
]


class RuleError(ValueError):
    pass


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


# TIES AND N+
def nplus_outside_well(activ, psd, nwell, nsd_block=None, pwell_block=None):
    nactiv = activ - psd - (nsd_block or db.Region())
    return nactiv - nwell - (pwell_block or db.Region())


def substrate_ties(activ, psd, nwell, cont, pwell_block=None):
    ptap = (activ & psd) - nwell - (pwell_block or db.Region())
    return ptap.merged().overlapping(cont)


def disk(radius, points=256):
    # Vertices are truncated towards the centre, so the polygon stays inside the true disk and the distance
    # found can only err high, by at most 3 nm at 20 um.
    return db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / points)),
                 int(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def covers(ties, nplus, radius):
    return (nplus - ties.minkowski_sum(disk(radius))).is_empty()


def largest_distance(nplus, ties, dbu=0.001, tolerance_um=TOLERANCE_UM):
    """Largest distance in um from any point of nplus to ties, found by bisecting the tie sizing."""
    nplus = nplus.merged()
    ties = ties.merged()
    if nplus.is_empty():
        raise RuleError("no N+ area outside a well")
    if ties.is_empty():
        raise RuleError("no substrate tie")

    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    if not covers(ties, nplus, high):
        raise RuleError("tie sizing does not cover the N+ area at the bounding diagonal")
    step = max(1, to_dbu(tolerance_um / 2, dbu))
    while high - low > step:
        middle = (low + high) // 2
        if covers(ties, nplus, middle):
            high = middle
        else:
            low = middle
    return high * dbu


# WIDE METAL SPACE
def wide_part(metal, width_um, dbu=0.001):
    half = to_dbu(width_um / 2, dbu)
    return metal.sized(-half).sized(half)


def least_wide_space(metal, width_um, run_um, search_um, dbu=0.001, exclude=None):
    """Least space in um from metal wider than width_um to metal facing it over a run above run_um, or None."""
    wide = wide_part(metal - (exclude or db.Region()), width_um, dbu)
    if wide.is_empty():
        return None

    # Shielding is off because the wide part's edges are metal edges too, and they would shield a wide line
    # from a wide neighbour.
    pairs = metal.separation_check(
        wide, to_dbu(search_um, dbu), False, db.Metrics.Euclidian, None,
        to_dbu(run_um, dbu) + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) * dbu if distances else None


# LAYOUT
def region(layout, cell, name):
    layer = layout.find_layer(*LAYERS[name])
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer))


def measure(layout, cell):
    if isinstance(cell, str):
        name = cell
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"no cell {name}")
    dbu = layout.dbu
    layers = {name: region(layout, cell, name) for name in LAYERS}

    nplus = nplus_outside_well(layers["Activ"], layers["pSD"], layers["NWell"],
                               layers["nSD.block"], layers["PWell.block"])
    ties = substrate_ties(layers["Activ"], layers["pSD"], layers["NWell"], layers["Cont"],
                          layers["PWell.block"])
    result = {"tie_distance_um": largest_distance(nplus, ties, dbu)}

    for key, names, width, run, search in SPACE_CLASSES:
        spaces = []
        for name in names:
            exclude = layers["IND"] if name == "TopMetal2" else None
            space = least_wide_space(layers[name], width, run, search, dbu, exclude)
            if space is not None:
                spaces.append(space)
        result[key] = min(spaces) if spaces else None
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py GDS CELL", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
        figures = measure(layout, argv[2])
    except (RuntimeError, RuleError) as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {'none' if value is None else f'{value:.3f}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
