"""Own measurement of two IHP SG13G2 layout rules on a GDS: LU.b and the wide-metal spacing,
and the centroid offsets of the core's matched groups.

Run as `python3 -m meas.rules LAYOUT.gds [--cell NAME] [--matched]`.
"""
import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as kdb

from . import MeasureError

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_DISTANCE_UM = 20.0

# layer, then (wider than, run above, space) in um
WIDE_SPACING = {
    "metal1": ((8, 0), ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6))),
    "metal2": ((10, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "metal3": ((30, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "metal4": ((50, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "metal5": ((67, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    "topmetal2": ((134, 0), ((5.0, 50.0, 5.0),)),
}

# Magic writes each instance's use id as GDS property 61
INSTANCE_NAME = 61

# matched groups of ldo_core: two members, each the instances whose whole name matches a pattern
CORE_GROUPS = {
    "multiplier": (r"XM1", r"XM2[A-Z]"),
    "k_n": (r"XM_NA", r"XM_N4_\d+"),
    "k_p": (r"XM_P3(_\d+)?", r"XM_P4_\d+"),
    "rfb_rref": (r"XR_FB\d+", r"XR_REF\d+"),
    "rd1_rd2": (r"XRD1[A-Z]", r"XRD2[A-Z]"),
    "rb_rcopy": (r"XRB[A-Z]", r"XRC[A-Z]"),
    "mref_mcopy": (r"XMREF(_\d+)?", r"XMCOPY(_\d+)?"),
}


class Layout:
    def __init__(self, path, cell=None):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such layout")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise MeasureError(f"{path}: {error}") from None
        if cell is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise MeasureError(f"{path}: {len(tops)} top cells; name one with --cell")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise MeasureError(f"{path}: no cell {cell}")
        self.grid = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        region = kdb.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        return int(round(microns / self.grid))


def _grown(region, distance):
    """Region grown by a Euclidean distance, through a 256-sided polygon inside the circle."""
    sides = 256
    points = [kdb.Point(round(distance * math.cos(2 * math.pi * k / sides)),
                        round(distance * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return region.minkowski_sum(kdb.Polygon(points)) + region


def latchup(layout):
    """Worst distance in um from any part of N+ outside a well to a substrate tie, and the
    number of N+ areas with a part beyond LATCHUP_DISTANCE_UM."""
    activ = layout.region(ACTIV)
    outside_wells = activ - layout.region(NWELL) - layout.region(PWELL_BLOCK)
    psd = layout.region(PSD)
    nplus = outside_wells - psd - layout.region(NSD_BLOCK)
    ties = outside_wells & psd
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        raise MeasureError("N+ outside a well but no substrate tie")

    limit = layout.units(LATCHUP_DISTANCE_UM)
    violations = nplus.interacting(nplus - _grown(ties, limit)).count()

    low, high = 0, limit
    while not (nplus - _grown(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > layout.units(0.005):
        middle = (low + high) // 2
        if (nplus - _grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.grid, violations


def _touches(region, edge):
    middle = edge.p1 + (edge.p2 - edge.p1) * 0.5
    probe = kdb.Region(kdb.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
    return not region.interacting(probe).is_empty()


def wide_spacing(layout):
    """Edge pairs closer than the wide-line space, over a run above the rule's, per layer."""
    counts = {}
    for name, (layer, rules) in WIDE_SPACING.items():
        metal = layout.region(layer)
        count = 0
        for wider, run, space in rules:
            half = layout.units(wider) // 2
            wide = metal.sized(-half, 5).sized(half, 5) & metal
            if wide.is_empty():
                continue
            pairs = metal.space_check(layout.units(space), False, kdb.Metrics.Projection, None,
                                      layout.units(run) + 1, None)
            count += sum(1 for pair in pairs if _touches(wide, pair.first) or _touches(wide, pair.second))
        counts[name] = count
    return counts


def _centroid(boxes):
    area = sum(box.area() for box in boxes)
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return x, y


def centroids(layout, groups):
    """Distance in um between the area-weighted centroids of the two members of each group, from the
    bounding boxes of the top cell's instances that each member's pattern names."""
    boxes = {}
    for instance in layout.top.each_inst():
        name = instance.property(INSTANCE_NAME)
        if name is not None:
            boxes.setdefault(str(name), []).append(instance.dbbox())
    distances = {}
    for group, patterns in groups.items():
        points = []
        for pattern in patterns:
            member = [box for name, found in boxes.items() if re.fullmatch(pattern, name) for box in found]
            if not member:
                raise MeasureError(f"matched group {group}: no instance named {pattern}")
            points.append(_centroid(member))
        (x1, y1), (x2, y2) = points
        distances[group] = math.hypot(x1 - x2, y1 - y2)
    return distances


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.rules")
    parser.add_argument("layout")
    parser.add_argument("--cell")
    parser.add_argument("--matched", action="store_true", help="centroid offsets of the core's matched groups")
    args = parser.parse_args(argv)
    try:
        layout = Layout(args.layout, args.cell)
        worst, areas = latchup(layout)
        counts = wide_spacing(layout)
        distances = centroids(layout, CORE_GROUPS) if args.matched else {}
    except MeasureError as error:
        print(f"meas.rules: {error}", file=sys.stderr)
        return 1
    print(f"lub_worst_um = {worst:.3f}")
    print(f"lub_violations = {areas}")
    for name, count in counts.items():
        print(f"wide_space_{name}_violations = {count}")
    print(f"wide_space_violations = {sum(counts.values())}")
    for group, distance in distances.items():
        print(f"centroid_{group}_um = {distance:.3f}")
    if distances:
        print(f"centroid_worst_um = {max(distances.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
