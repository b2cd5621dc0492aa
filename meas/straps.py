"""Resistance and drop of the supply straps of a drawn block, estimated from its GDS.

An estimate of the straps alone, since the extraction is capacitance only. Sheet and via resistances are
those of the SG13G2 Process Specification (sections 2.13 and 2.14), the current-density limits those of its
section 2.15 (11 years at 105 C). The wiring of the transistors below the contacts is left out.

Run as `python3 -m meas.straps LAYOUT.gds [--cell NAME] [--net vin vout] [--current 0.05 0.15]`. With
`--block NAME` the straps are those of the block NAME placed in the layout's top cell, and the top cell's own metal
from each of its pins to the block's pin is counted too, so that the drop is that from pin to pin of the macro.
"""
import argparse
import sys

import klayout.db as kdb

from . import MeasureError
from .rules import Layout

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
TEXT = 25

# from the diffusion up: cut, metal above it, typical and maximum resistance (Ohm per cut, Ohm/sq), limit
# (mA per cut, mA/um)
STACK = (
    ("contact", (6, 0), 17.0, 22.0, 0.3),
    ("metal1", (8, 0), 0.110, 0.135, 1.0),
    ("via1", (19, 0), 9.0, 20.0, 0.4),
    ("metal2", (10, 0), 0.088, 0.103, 2.0),
    ("via2", (29, 0), 9.0, 20.0, 0.4),
    ("metal3", (30, 0), 0.088, 0.103, 2.0),
    ("via3", (49, 0), 9.0, 20.0, 0.4),
    ("metal4", (50, 0), 0.088, 0.103, 2.0),
    ("via4", (66, 0), 9.0, 20.0, 0.4),
    ("metal5", (67, 0), 0.088, 0.103, 2.0),
    ("topvia1", (125, 0), 2.2, 4.0, 1.4),
    ("topmetal1", (126, 0), 0.018, 0.021, 15.0),
    ("topvia2", (133, 0), 1.1, 2.2, 10.0),
    ("topmetal2", (134, 0), 0.011, 0.0145, 16.0),
)
CUTS = STACK[0::2]
METALS = STACK[1::2]

# rotations that bring each side of the array to the right
TURNS = {"right": 0, "top": 3, "left": 2, "bottom": 1}


class Net:
    """The shapes of one net on every layer of the stack, traced from its label through the vias."""

    def __init__(self, layout, name):
        self.name = name
        self.pin, self.point = _label(layout, name)
        point = self.point
        shapes = {layer[0]: layout.region(layer[1]) for layer in STACK}
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        self.shapes = {layer[0]: kdb.Region() for layer in STACK}
        self.shapes[self.pin] = shapes[self.pin].interacting(probe)
        if self.shapes[self.pin].is_empty():
            raise MeasureError(f"label {name} lies on no {self.pin}")

        # contacts count only on P+ source and drain diffusion, so that a net ends at its transistors
        diffusion = layout.region(ACTIV) & layout.region(PSD)
        shapes["contact"] = shapes["contact"].inside(diffusion - layout.region(GATPOLY))

        size = -1
        while size != self._size():
            size = self._size()
            for index in range(1, len(STACK) - 1, 2):
                below, cut, above = STACK[index][0], STACK[index + 1][0], STACK[index + 2][0]
                self.shapes[cut] = shapes[cut].interacting(self.shapes[below] + self.shapes[above])
                for metal in (below, above):
                    self.shapes[metal] = shapes[metal].interacting(self.shapes[cut] + self.shapes[metal])
            self.shapes["contact"] = shapes["contact"].interacting(self.shapes["metal1"])
        if self.shapes["contact"].is_empty():
            raise MeasureError(f"{name} reaches no source or drain contact")

    def _size(self):
        return sum(region.count() for region in self.shapes.values())


def _label(layout, name):
    """Metal layer and position of the text NAME in the top cell."""
    for metal, layer, *_ in METALS:
        index = layout.layout.find_layer(layer[0], TEXT)
        if index is None:
            continue
        for shape in layout.top.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                return metal, kdb.Point(shape.text.trans.disp)
    raise MeasureError(f"no label {name} on a metal of the top cell")


def strap(layout, name):
    """Resistance of each part of the net's straps at typical and maximum sheet resistance, the share of the
    current that each stripe of its pin layer carries and the widths that the current-density limits apply to."""
    net = Net(layout, name)
    contacts = net.shapes["contact"].bbox()
    side = _side(contacts, net.point)
    turn = kdb.Trans(TURNS[side], False, 0, 0)
    array = turn * contacts
    pin = net.shapes[net.pin].transformed(turn)
    grid = layout.grid
    parts = []

    for cut, _, typical, maximum, limit in CUTS:
        count = net.shapes[cut].count()
        if count:
            parts.append((cut, typical / count, maximum / count, [(1.0, count, limit)]))

    # stripes over the array, fed evenly along their length, each carrying the share of the cuts under it;
    # only the pin layer conducts along them, the metals below count through their cuts alone, which errs high
    index = [layer[0] for layer in STACK].index(net.pin)
    feed = net.shapes[STACK[index - 1][0]].transformed(turn)
    over = pin & kdb.Region(kdb.Box(pin.bbox().left, pin.bbox().bottom, array.right, pin.bbox().top))
    stripes = []
    for piece in over.each():
        length = piece.bbox().width() * grid
        width = piece.area() * grid * grid / length
        cuts = feed.interacting(kdb.Region(piece)).count()
        stripes.append((length / width, width, cuts))
    total = sum(cuts for _, _, cuts in stripes)
    if not stripes or not total:
        raise MeasureError(f"{name} has no stripe over the array on {net.pin}")
    _, _, typical, maximum, limit = STACK[index]
    squares = sum((cuts / total) ** 2 * ratio / 3 for ratio, _, cuts in stripes)
    parts.append(("stripes", typical * squares, maximum * squares,
                  [(cuts / total, width, limit) for _, width, cuts in stripes]))

    # beyond the array the pin is crossed from its outer edge
    beyond = pin - over
    if not beyond.is_empty():
        length = beyond.bbox().width() * grid
        height = beyond.bbox().height() * grid
        squares = length * length / (beyond.area() * grid * grid)
        parts.append(("pin", typical * squares, maximum * squares, [(1.0, height, limit)]))
    return net.pin, side, parts


def path(layout, name, block):
    """Resistance of the top cell's own metal that carries the pin NAME to the pin of the instance of BLOCK that it
    abuts, at typical and maximum sheet resistance, crossed from its outer edge, with the width that the
    current-density limit applies to."""
    pin, point = _label(layout, name)
    metal = next(layer for metal, layer, *_ in METALS if metal == pin)
    index = layout.layout.find_layer(*metal)
    own = kdb.Region(layout.top.shapes(index))
    own.merge()
    piece = own.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    if piece.is_empty():
        raise MeasureError(f"label {name} lies on no {pin} of the top cell")
    found = [inst for inst in layout.top.each_inst() if inst.cell.name == block]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances of {block} in the top cell")
    bbox = found[0].bbox()

    turn = kdb.Trans(TURNS[_side(bbox, point)], False, 0, 0)
    outline = turn * bbox
    piece = piece.transformed(turn)
    reach = piece.bbox()
    if reach.left > outline.right:
        raise MeasureError(f"the {pin} of {name} does not reach {block}")
    # only the metal in front of the block carries its current
    beyond = piece & kdb.Region(kdb.Box(outline.right, outline.bottom, reach.right, outline.top))
    grid = layout.grid
    length = (reach.right - outline.right) * grid
    area = beyond.area() * grid * grid
    if length <= 0 or area <= 0:
        raise MeasureError(f"the {pin} of {name} has no length beyond {block}")
    _, _, typical, maximum, limit = next(layer for layer in STACK if layer[0] == pin)
    squares = length * length / area
    return pin, [("path", typical * squares, maximum * squares, [(1.0, area / length, limit)])]


def _side(array, point):
    if array.contains(point):
        raise MeasureError("the pin lies over the array, not at one side of it")
    offsets = {"right": point.x - array.right, "left": array.left - point.x,
                "top": point.y - array.top, "bottom": array.bottom - point.y}
    return max(offsets, key=offsets.get)


def use(parts, current):
    """Highest current, as a fraction of the kit's limit, of a stripe, the pin or a cut level."""
    worst = 0.0
    for _, _, _, paths in parts:
        for share, size, limit in paths:
            worst = max(worst, share * current * 1e3 / size / limit)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.straps")
    parser.add_argument("layout")
    parser.add_argument("--cell")
    parser.add_argument("--net", nargs="+", default=["vin", "vout"])
    parser.add_argument("--current", nargs="+", type=float, default=[0.05, 0.15], help="A")
    parser.add_argument("--block", help="the block whose straps are measured, placed in the top cell")
    args = parser.parse_args(argv)
    try:
        layout = Layout(args.layout, args.cell)
        block = Layout(args.layout, args.block) if args.block else layout
        nets = {name: strap(block, name) for name in args.net}
        paths = {name: path(layout, name, args.block)[1] for name in args.net} if args.block else {}
    except MeasureError as error:
        print(f"meas.straps: {error}", file=sys.stderr)
        return 1

    resistance = {"typ": 0.0, "max": 0.0}
    worst = 0.0
    for name, (_, _, parts) in nets.items():
        typical = sum(part[1] for part in parts)
        maximum = sum(part[2] for part in parts)
        resistance["typ"] += typical
        resistance["max"] += maximum
        for part, low, high, _ in parts:
            print(f"{name}_{part}_mohm = {low * 1e3:.3f}")
        print(f"{name}_strap_mohm = {typical * 1e3:.2f}")
        print(f"{name}_strap_max_mohm = {maximum * 1e3:.2f}")
        print(f"{name}_limit_use_pct = {use(parts, max(args.current)) * 100:.1f}")
        worst = max(worst, use(parts, max(args.current)))
    for current in args.current:
        for corner, value in resistance.items():
            print(f"strap_drop_{current * 1e3:g}ma_{corner}_mv = {value * current * 1e3:.2f}")

    # the macro's own metal from its pins to the block's
    if paths:
        for name, parts in paths.items():
            _, low, high, _ = parts[0]
            resistance["typ"] += low
            resistance["max"] += high
            print(f"{name}_path_mohm = {low * 1e3:.3f}")
            print(f"{name}_path_max_mohm = {high * 1e3:.3f}")
            print(f"{name}_path_limit_use_pct = {use(parts, max(args.current)) * 100:.1f}")
            worst = max(worst, use(parts, max(args.current)))
        for current in args.current:
            for corner, value in resistance.items():
                print(f"pin_drop_{current * 1e3:g}ma_{corner}_mv = {value * current * 1e3:.2f}")
    print(f"limit_use_pct = {worst * 100:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
