# ==============================================================================
#  gds_mirror.py    Left and mirrored right half of a cell compared
# ==============================================================================

import sys

import klayout.db as kdb

LAYERS = {
    "activ":   (1, 0),
    "gatpoly": (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
}
BOUND     = (189, 4)
TOLERANCE = 0.001


def main(path, name):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:
        sys.exit(f"gds_mirror: can't read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"gds_mirror: {path} holds no cell {name}")
    cell.flatten(True)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).merged()

    # Shapes and boundary
    regions = {key: region(layer) for key, layer in LAYERS.items()}
    if all(shapes.is_empty() for shapes in regions.values()):
        sys.exit(f"gds_mirror: cell {name} of {path} holds no shape on the compared layers")
    bound = region(BOUND)
    if bound.is_empty():
        sys.exit(f"gds_mirror: cell {name} of {path} has no cell boundary (189/4)")
    box = bound.bbox()

    # Halves at twice the resolution, so a centre line off the database
    # grid still falls on a whole coordinate
    double = kdb.ICplxTrans(2)
    axis = box.left + box.right
    extent = box
    for shapes in regions.values():
        extent = extent + shapes.bbox()
    reach = 2 * (abs(extent.left) + abs(extent.right) + abs(extent.bottom) + abs(extent.top)) + 1
    left = kdb.Region(kdb.Box(axis - reach, -reach, axis, reach))
    right = kdb.Region(kdb.Box(axis, -reach, axis + reach, reach))
    mirror = kdb.ICplxTrans(1.0, 180.0, True, 2 * axis, 0)

    # Each edge moves in by half the tolerance, so a sliver up to 1 nm wide
    # vanishes and one of 2 nm stays
    shrink = max(1, round(TOLERANCE / dbu))

    # Differences per layer
    counts = {}
    for key, shapes in regions.items():
        shapes = shapes.transformed(double)
        difference = ((shapes & left) ^ (shapes & right).transformed(mirror)).merged()
        counts[key] = difference.interacting(difference.sized(-shrink)).count()

    print(f"cell = {name}")
    print(f"width = {box.width() * dbu:.3f}")
    for key, count in counts.items():
        print(f"asymmetric_{key} = {count}")
    print(f"asymmetric_total = {sum(counts.values())}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gds_mirror.py CELL.gds CELL")
    main(sys.argv[1], sys.argv[2])
