#!/usr/bin/env python3
"""Each drawn finger's distance to its diffusion's ends (BSIM4 sa and sb), read from the core's GDS."""

import argparse
import json
import pathlib
import sys

import gdstk

DIFF = (65, 20)
POLY = (66, 20)


class StressError(RuntimeError):
    pass


def boxes(cell, layer):
    found = []
    for polygon in cell.get_polygons():
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise StressError(f"a non-rectangular shape on layer {layer[0]}/{layer[1]} at ({x0:.3f}, {y0:.3f})")
        found.append((x0, y0, x1, y1))
    return found


def containing(found, x, y, what):
    hits = [box for box in found if box[0] < x < box[2] and box[1] < y < box[3]]
    if len(hits) != 1:
        raise StressError(f"{len(hits)} {what} shapes at ({x:.3f}, {y:.3f}) um, expected one")
    return hits[0]


def measure(gds, fingers):
    """{device: [(sa, sb), ...]} in um, fingers from left to right. fingers lists
    {"device", "x", "y"} with a point on each gate over its diffusion."""
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:
        raise StressError(f"cannot read {gds}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise StressError(f"{gds} has {len(tops)} top cells")
    diffusion, poly = boxes(tops[0], DIFF), boxes(tops[0], POLY)
    if not fingers:
        raise StressError("no fingers listed")
    result = {}
    for finger in sorted(fingers, key=lambda item: (item["device"], item["x"])):
        try:
            name, x, y = finger["device"], float(finger["x"]), float(finger["y"])
        except (KeyError, TypeError, ValueError):
            raise StressError(f"garbled finger entry {finger!r}") from None
        dx0, _, dx1, _ = containing(diffusion, x, y, "diffusion")
        gx0, _, gx1, _ = containing(poly, x, y, "gate")
        result.setdefault(name, []).append((round(gx0 - dx0, 4), round(dx1 - gx1, 4)))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/core.gds")
    parser.add_argument("--fingers", help="default: the GDS's name with _fingers.json")
    parser.add_argument("--out", help="write the table as JSON")
    args = parser.parse_args()
    gds = pathlib.Path(args.gds)
    listed = pathlib.Path(args.fingers) if args.fingers else gds.with_name(gds.stem + "_fingers.json")
    try:
        fingers = json.loads(listed.read_text())
        table = measure(gds, fingers)
    except (OSError, ValueError, StressError) as error:
        sys.exit(f"stress: {error}")

    print(f"{'device':24s} {'finger':>6s} {'sa um':>8s} {'sb um':>8s}")
    for name, values in table.items():
        for index, (sa, sb) in enumerate(values):
            print(f"{name:24s} {index:6d} {sa:8.3f} {sb:8.3f}")
    if args.out:
        pathlib.Path(args.out).write_text(json.dumps(table, indent=1) + "\n")


if __name__ == "__main__":
    main()
