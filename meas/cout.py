"""Phase margin over a grid of output capacitance and ESR, from the tables of the loop_cout bench.

Run as `python3 -m meas.cout figures [--dir DIR]` after one run, or as
`python3 -m meas.cout record FOLDER` on the bench's folder of corners; the record is reStructuredText.
"""
import argparse
import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, figures
from .table import column, read

NAME = re.compile(r"^loop_(?P<cap>[^_]+)_(?P<esr>[^_]+)_(?P<load>\d+ma)_v\.txt$")
NUMBER = re.compile(r"^(?P<mantissa>[0-9.]+(?:e[-+]?\d+)?)(?P<suffix>meg|[fpnumk]?)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"cannot read {text!r} as a number")
    return float(match["mantissa"]) * SCALE[match["suffix"].lower()]


def tian_gain(voltage_path, current_path):
    """Frequency and loop gain from the voltage and current injections of one Tian probe."""
    voltage, current = read(voltage_path), read(current_path)
    f = np.real(column(voltage, "frequency", voltage_path))
    tv = -column(voltage, "v(x)", voltage_path) / column(voltage, "v(y)", voltage_path)

    # the deck injects 1 A into x, and i(vinj) flows from y through the probe to x
    into_load = -column(current, "i(vinj)", current_path)
    if len(into_load) != len(f):
        raise MeasureError(f"{current_path}: {len(into_load)} frequencies against {len(f)}")
    ti = -(into_load - 1.0) / into_load
    return f, figures.tian_loop_gain(tv, ti)


def loop_margin(voltage_path, current_path):
    return figures.phase_margin(*tian_gain(voltage_path, current_path))


def sweep(folder):
    """Phase margin by (C, ESR, load) from one run folder; every point of the grid must be there."""
    folder = Path(folder)
    margins = {}
    for path in sorted(folder.glob("loop_*_v.txt")):
        match = NAME.match(path.name)
        if not match:
            raise MeasureError(f"{path}: name not of the form loop_C_ESR_LOAD_v.txt")
        key = (spice_number(match["cap"]), spice_number(match["esr"]), match["load"])
        margins[key] = loop_margin(path, path.with_name(path.name[:-len("v.txt")] + "i.txt"))
    if not margins:
        raise MeasureError(f"{folder}: no loop tables")
    axes = [sorted({key[index] for key in margins}) for index in range(3)]
    missing = [key for key in itertools.product(*axes) if key not in margins]
    if missing:
        raise MeasureError(f"{folder}: grid incomplete, {len(missing)} points missing, first {missing[0]}")
    return margins, axes


def worst(by_corner):
    """Lowest margin at each (C, ESR) over corners and loads, with the corner and load where it falls."""
    result = {}
    for corner, margins in by_corner.items():
        for (cap, esr, load), margin in margins.items():
            if (cap, esr) not in result or margin < result[(cap, esr)][0]:
                result[(cap, esr)] = (margin, corner, load)
    return result


def position(grid, value):
    for index, point in enumerate(grid):
        if math.isclose(point, value, rel_tol=1e-9):
            return index
    raise MeasureError(f"nominal point {value:g} is not on the grid")


def passing_range(lowest, caps, esrs, limit, nominal):
    """Largest block of adjacent grid points around nominal in which every margin meets limit."""
    home = (position(caps, nominal[0]), position(esrs, nominal[1]))
    best = None
    for c0, c1 in itertools.combinations_with_replacement(range(len(caps)), 2):
        for e0, e1 in itertools.combinations_with_replacement(range(len(esrs)), 2):
            if not (c0 <= home[0] <= c1 and e0 <= home[1] <= e1):
                continue
            inside = itertools.product(caps[c0:c1 + 1], esrs[e0:e1 + 1])
            if all(lowest[point][0] >= limit for point in inside):
                size = (c1 - c0 + 1) * (e1 - e0 + 1)
                if best is None or size > best[0]:
                    best = (size, (caps[c0], caps[c1]), (esrs[e0], esrs[e1]))
    if best is None:
        return None
    return best[1], best[2]


def farads(value):
    return f"{value * 1e6:g} uF"


def ohms(value):
    return f"{value * 1e3:g} mOhm" if value < 1 else f"{value:g} Ohm"


def load_text(load):
    return load.replace("ma", " mA")


def listing(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def record(by_corner, limit, nominal, netlist):
    axes = None
    for corner, (margins, corner_axes) in by_corner.items():
        if axes is not None and corner_axes != axes:
            raise MeasureError(f"{corner}: grid differs from the other corners")
        axes = corner_axes
    caps, esrs, loads = axes
    lowest = worst({corner: margins for corner, (margins, _) in by_corner.items()})
    span = passing_range(lowest, caps, esrs, limit, nominal)

    lines = [
        ".. generated by `make cout-sweep` (meas/cout.py); do not edit",
        "",
        "Output capacitor and ESR",
        "========================",
        "",
        f"The loop_cout bench was run at {listing(list(by_corner))} with loads of "
        f"{' and '.join(load_text(load) for load in loads)} and 1 nH ESL (`make cout-sweep`), and the phase "
        "margin was taken by Tian's method at the pass gate.",
        "",
        f"Netlist: {netlist}. Each cell is the lowest phase margin over the corners and loads, "
        "with the corner and load where it falls.",
        "",
    ]
    if span is None:
        lines.append(f"The nominal point ({farads(nominal[0])}, {ohms(nominal[1])}) misses {limit:g} degrees.")
    else:
        (cap_low, cap_high), (esr_low, esr_high) = span
        lines.append(f"Every grid point with C from {farads(cap_low)} to {farads(cap_high)} and ESR from "
                     f"{ohms(esr_low)} to {ohms(esr_high)} keeps at least {limit:g} degrees.")
    misses = sorted(point for point, (margin, _, _) in lowest.items() if margin < limit)
    if misses:
        lines.append("Points below the limit: " + ", ".join(f"{farads(c)} with {ohms(e)}" for c, e in misses) + ".")
    else:
        lines.append("No point of the grid is below the limit.")
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - C"]
    lines += [f"     - ESR {ohms(esr)}" for esr in esrs]
    for cap in caps:
        lines.append(f"   * - {farads(cap)}")
        for esr in esrs:
            margin, corner, load = lowest[(cap, esr)]
            lines.append(f"     - {margin:.1f} ({corner}, {load_text(load)})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.cout")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("figures")
    one.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    one.add_argument("--limit", type=float, default=45.0)
    many = commands.add_parser("record")
    many.add_argument("folder", help="the bench's folder, with one subfolder per corner")
    many.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    many.add_argument("--limit", type=float, default=45.0)
    many.add_argument("--nominal", nargs=2, type=float, default=[1e-6, 20e-3], metavar=("FARADS", "OHMS"))
    many.add_argument("--netlist", default="extracted core")
    args = parser.parse_args(argv)

    try:
        if args.command == "figures":
            if not args.dir:
                parser.error("no folder: give --dir or set SIGNOFF_DIR")
            margins, _ = sweep(args.dir)
            print(f"pm_min_deg = {min(margins.values()):.2f}")
            print(f"points_below = {sum(margin < args.limit for margin in margins.values())}")
        else:
            by_corner = {corner: sweep(Path(args.folder) / corner) for corner in args.corners}
            sys.stdout.write(record(by_corner, args.limit, tuple(args.nominal), args.netlist))
    except MeasureError as error:
        print(f"meas.cout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
