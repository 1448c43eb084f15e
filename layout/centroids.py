#!/usr/bin/env python3
# Centroids of matched devices in a GDS

import argparse
import math
import sys
from pathlib import Path

import gdstk

# attribute of the GDS property that names a unit's schematic device (layout/core.py)
DEVICE_PROPERTY = 1

ACTIV = (1, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
POLYRES = (128, 0)

# Matched groups of fennel_dda: each member is a set of devices whose units share one centroid
MATCHED = {
    "input pair": [["XI1"], ["XI2"]],
    "sense pair": [["XS1"], ["XS2"]],
    "both pairs": [["XI1", "XI2"], ["XS1", "XS2"]],
    "Rdeg": [["XR1"], ["XR2"]],
    "Cz": [["XCZ1A", "XCZ1B"], ["XCZ2A", "XCZ2B"]],
    "tails": [["XT1"], ["XT2"], ["XT3"], ["XT4"]],
    "sinks": [["XK1"], ["XK2"]],
    "mirror": [["XM1"], ["XM2"]],
}
TOLERANCE = 0.1


class CentroidError(Exception):
    pass


def polygon_moment(polygon):
    """Area and first moments of one polygon, by the shoelace formula."""
    points = polygon.points
    area = sx = sy = 0.0
    for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
        cross = x0 * y1 - x1 * y0
        area += cross
        sx += (x0 + x1) * cross
        sy += (y0 + y1) * cross
    area /= 2
    if area == 0:
        return 0.0, 0.0, 0.0
    return abs(area), sx / (6 * area) * abs(area), sy / (6 * area) * abs(area)


def body(reference):
    """Drawn body of one placed unit in its parent's frame: gates over Activ, else rppd body, else MIM."""
    def layer(spec):
        return reference.get_polygons(layer=spec[0], datatype=spec[1])

    gates = gdstk.boolean(layer(GATPOLY), layer(ACTIV), "and")
    for shapes in (gates, layer(POLYRES), layer(MIM)):
        if shapes:
            return shapes
    raise CentroidError(f"unit {reference.cell.name} has no gate, resistor body or MIM")


def device_name(reference):
    value = reference.get_gds_property(DEVICE_PROPERTY)
    return value.rstrip("\0 ").strip() if value else None


def device_centroids(path, cell_name):
    """Area, x and y of every named device's drawn body in one cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"missing {path}; run make layout")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise CentroidError(f"cannot read {path}: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise CentroidError(f"{path} holds no cell {cell_name}")

    totals = {}
    for reference in cells[cell_name].references:
        name = device_name(reference)
        if not name:
            continue
        area, mx, my = totals.get(name, (0.0, 0.0, 0.0))
        for polygon in body(reference):
            a, x, y = polygon_moment(polygon)
            area, mx, my = area + a, mx + x, my + y
        totals[name] = (area, mx, my)
    return {name: (area, mx / area, my / area) for name, (area, mx, my) in totals.items() if area > 0}


def member_centroid(devices, names):
    missing = [name for name in names if name not in devices]
    if missing:
        raise CentroidError(f"no drawn unit of {', '.join(missing)}")
    area = sum(devices[name][0] for name in names)
    x = sum(devices[name][0] * devices[name][1] for name in names) / area
    y = sum(devices[name][0] * devices[name][2] for name in names) / area
    return x, y


def spread(devices, members):
    """Centroid of each member and the largest distance between two of them."""
    points = [member_centroid(devices, names) for names in members]
    largest = max(math.dist(a, b) for k, a in enumerate(points) for b in points[k + 1:])
    return points, largest


def main():
    parser = argparse.ArgumentParser(description="Print the centroids of the matched groups of a drawn cell")
    parser.add_argument("gds", help="GDS file written by layout/core.py")
    parser.add_argument("--cell", default="fennel_dda", help="cell to read")
    args = parser.parse_args()

    try:
        devices = device_centroids(args.gds, args.cell)
        worst = 0.0
        for group, members in MATCHED.items():
            points, largest = spread(devices, members)
            worst = max(worst, largest)
            text = ", ".join(f"{'+'.join(names)} ({x:.3f}, {y:.3f})" for names, (x, y) in zip(members, points))
            print(f"centroids: {group}: {text}; apart {largest * 1000:.1f} nm", flush=True)
    except CentroidError as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1
    print(f"centroids: largest distance {worst * 1000:.1f} nm against {TOLERANCE * 1000:.0f} nm")
    return 0 if worst <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
