"""Figures of the current-limit benches.

Run as `python3 -m meas.limit BENCH [--dir DIR]`; DIR defaults to $SIGNOFF_DIR.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, figures
from .table import column, read


def threshold(current, vout, reference, drop):
    """Load current at which VOUT first falls drop below its value at the reference current.

    The points come in sweep order, the load rising. Returns the threshold, the reference VOUT
    and the index of the first point below it.
    """
    current = np.asarray(current, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if current.ndim != 1 or current.shape != vout.shape or current.size < 3:
        raise MeasureError("current and vout must be one-dimensional, of equal length and three or more long")
    if not current[0] <= reference <= np.max(current):
        raise MeasureError(f"the sweep does not reach the reference current {reference}")
    rising = np.nonzero(np.diff(current) <= 0)[0]
    end = rising[0] + 1 if rising.size else current.size
    if current[0] > reference or np.max(current[:end]) < reference:
        raise MeasureError("the load current does not rise through the reference current")
    level = float(np.interp(reference, current[:end], vout[:end])) - drop
    below = np.nonzero(vout < level)[0]
    below = below[current[below] > reference]
    if below.size == 0:
        raise MeasureError(f"VOUT never falls {drop} V below its value at {reference} A")
    index = int(below[0])
    share = (vout[index - 1] - level) / (vout[index - 1] - vout[index])
    value = current[index - 1] + share * (current[index] - current[index - 1])
    return float(value), level + drop, index


def limited_early(current, vout, start, args):
    """Threshold of a limit that acts below the reference current, or None.

    VOUT leaves regulation before the load reaches the reference current, or the load never
    reaches it. The threshold is then the load current at which VOUT first falls drop below its
    first regulated value (index start), or, where VOUT never regulates (start None), the largest
    load current of the sweep, an upper bound.
    """
    if start is None:
        return float(np.max(current)) if np.max(current) < args.reference else None
    reached = np.nonzero(current[start:] >= args.reference)[0]
    if current[start] > args.reference or (reached.size and vout[start + reached[0]] >= args.low):
        return None
    below = np.nonzero(vout[start:] < vout[start] - args.drop)[0]
    return float(current[start + below[0]]) if below.size else float(np.max(current[start:]))


def limit(folder, args):
    path = folder / "limit.txt"
    data = read(path)
    current = column(data, "i(vload)", path)
    vout = column(data, "v(vout)", path)
    # points before the first regulated one are ends of the transient fallback, not the limit
    inside = np.nonzero((vout >= args.low) & (vout <= args.high))[0]
    start = int(inside[0]) if inside.size else None
    early = limited_early(current, vout, start, args)
    if early is not None:
        print(f"threshold_ma = {early * 1e3:.3f}")
        return
    current, vout = current[start or 0:], vout[start or 0:]
    value, regulated, index = threshold(current, vout, args.reference, args.drop)
    if not args.low <= regulated <= args.high:
        raise MeasureError(f"VOUT at the reference current is {regulated:.4f} V, out of regulation")
    if vout[-1] > args.short_level:
        raise MeasureError(f"the sweep ends with VOUT at {vout[-1]:.3f} V, not near ground")
    print(f"threshold_ma = {value * 1e3:.3f}")
    print(f"vout_reference_v = {regulated:.5f}")
    print(f"floor_ma = {float(np.min(current[index:])) * 1e3:.3f}")
    print(f"low_vout_ma = {current[-1] * 1e3:.3f}")


def short(folder, args):
    path = folder / "short.txt"
    data = read(path)
    t = column(data, "time", path)
    vout = column(data, "v(vout)", path)
    supply = -column(data, "i(vvin)", path)
    switch = column(data, "v(short)", path)
    start = figures.first_crossing(t, switch, 0.5)
    release = figures.first_crossing(t, switch, 0.5, rising=False, after=start)
    before = figures.value_at(t, vout, start - args.settle)
    if not args.low <= before <= args.high:
        raise MeasureError(f"VOUT is {before:.4f} V before the short, out of regulation")
    if release - start < args.short_window:
        raise MeasureError("the short is shorter than its current window")
    mean, spread = figures.window_mean(t, supply, release - args.short_window, release)
    inside = (t >= start) & (t <= release)

    # recovered once VOUT stays inside the window until the end of the run
    outside = np.nonzero((t >= release) & ((vout < args.low) | (vout > args.high)))[0]
    back = release if outside.size == 0 else t[min(outside[-1] + 1, t.size - 1)]
    if t[-1] - back < args.hold:
        raise MeasureError(f"VOUT does not stay inside {args.low} to {args.high} V for {args.hold * 1e6:g} us before the run ends")
    print(f"current_ma = {mean * 1e3:.3f}")
    print(f"current_spread_ma = {spread * 1e3:.3f}")
    print(f"current_peak_ma = {float(np.max(supply[inside])) * 1e3:.3f}")
    print(f"recovery_us = {(back - release) * 1e6:.3f}")
    print(f"release_peak_v = {figures.peak_after(t, vout, release):.4f}")


def limitiq(folder, args):
    path = folder / "limitiq.txt"
    data = read(path)
    t = column(data, "time", path)
    total = np.zeros_like(t)
    for name in ("i(vlimit_vin)", "i(vlimit_vout)", "i(vlimit_sense)"):
        total = total + column(data, name, path)
    vout = column(data, "v(vout)", path)
    final = figures.value_at(t, vout, t[-1])
    if not args.low <= final <= args.high:
        raise MeasureError(f"VOUT ends at {final:.4f} V, out of regulation")
    mean, spread = figures.window_mean(t, total, t[-1] - args.window, t[-1])
    print(f"iq_ua = {mean * 1e6:.4f}")
    print(f"iq_spread_ua = {spread * 1e6:.4f}")


BENCHES = {"limit": limit, "short": short, "limitiq": limitiq}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.limit")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reference", type=float, default=50e-3)
    parser.add_argument("--drop", type=float, default=50e-3)
    parser.add_argument("--low", type=float, default=1.08)
    parser.add_argument("--high", type=float, default=1.32)
    parser.add_argument("--short-level", type=float, default=0.1)
    parser.add_argument("--settle", type=float, default=1e-6)
    parser.add_argument("--window", type=float, default=10e-6)
    parser.add_argument("--short-window", type=float, default=50e-6)
    parser.add_argument("--hold", type=float, default=50e-6)
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no folder: give --dir or set SIGNOFF_DIR")
    try:
        BENCHES[args.bench](Path(args.dir), args)
    except MeasureError as error:
        print(f"meas.limit {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
