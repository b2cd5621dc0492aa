"""Figures of the gavrefless_ldo benches from the tables that their decks write.

Run as `python3 -m meas BENCH [--dir DIR]`; DIR defaults to $SIGNOFF_DIR.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from . import figures
from .table import column, read, tian_gain


def _edges(t, load):
    """Times at which the load current passes halfway between its extremes."""
    middle = 0.5 * (np.min(load) + np.max(load))
    if np.max(load) - np.min(load) <= 0:
        raise MeasureError("the load never steps")
    rises, falls = [], []
    after = t[0]
    while True:
        try:
            rise = figures.first_crossing(t, load, middle, rising=True, after=after)
        except MeasureError:
            break
        rises.append(rise)
        try:
            fall = figures.first_crossing(t, load, middle, rising=False, after=rise)
        except MeasureError:
            break
        falls.append(fall)
        after = fall
    if not rises:
        raise MeasureError("no rising load edge")
    return rises, falls


def _ramp_start(t, supply):
    """First time that the supply leaves zero (1 mV)."""
    return figures.first_crossing(t, supply, 1e-3)


def transient(folder, args):
    path = folder / "tran.txt"
    data = read(path)
    t = column(data, "time", path)
    vout = column(data, "v(vout)", path)
    load = column(data, "i(vload)", path)
    rises, falls = _edges(t, load)
    # the blank window starts where the edge starts, half an edge ahead of its midpoint
    starts = [edge - args.edge / 2 for edge in rises + falls]
    error = figures.vout_error(t, vout, args.nominal, args.arm, starts, args.blank, args.arm_settle)
    dip = figures.undershoot(t, vout, rises[0] - args.edge / 2, args.blank)
    print(f"vout_error_mv = {error * 1e3:.3f}")
    print(f"undershoot_mv = {dip * 1e3:.3f}")

    # start-up must be over before the first step
    first = rises[0] - args.edge / 2
    _, drift = figures.window_mean(t, vout, first - args.drift_window, first)
    print(f"settle_drift_mv = {drift * 1e3:.3f}")
    start = figures.first_crossing(t, vout, args.arm)
    peak = float(np.max(vout[t >= start]))
    print(f"vout_peak_v = {peak:.4f}")

    # load release, from the start of the first falling edge
    if not falls:
        raise MeasureError("the load is never released")
    release = falls[0] - args.edge / 2
    settle = figures.settling_time(t, vout, release, args.band, args.settle)
    print(f"release_peak_v = {figures.peak_after(t, vout, release):.4f}")
    print(f"release_settle_us = {settle * 1e6:.3f}")


def _ramp_table(folder, name, signal):
    """Time, the signal and the start of the VIN ramp from one start-up table."""
    path = folder / name
    data = read(path)
    t = column(data, "time", path)
    begin = _ramp_start(t, column(data, "v(vsupply)", path))
    return t, column(data, signal, path), begin


def startup(folder, args):
    t, vout, begin = _ramp_table(folder, "startup.txt", "v(vout)")
    reach = figures.first_crossing(t, vout, args.arm, after=begin)
    settle = figures.settling_time(t, vout, begin, args.start_band, args.settle)
    print(f"t_start_us = {(reach - begin) * 1e6:.3f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"vout_peak_v = {float(np.max(vout)):.4f}")
    path = folder / "startup.txt"
    supply_current = -column(read(path), "i(vvin)", path)
    print(f"inrush_ma = {float(np.max(supply_current)) * 1e3:.3f}")


def _steps(t, supply, edge):
    """Starts of the rising and the falling step of a supply that rises through the middle of
    its step levels once and then falls back to its final level."""
    low, high = float(supply[-1]), float(np.max(supply))
    if high - low < 0.1:
        raise MeasureError("the supply never steps")
    middle = 0.5 * (low + high)
    rise = figures.first_crossing(t, supply, middle)
    fall = figures.first_crossing(t, supply, middle, rising=False, after=rise)
    try:
        figures.first_crossing(t, supply, middle, after=fall)
    except MeasureError:
        return rise - edge / 2, fall - edge / 2
    raise MeasureError("the supply steps up more than once")


def linestep(folder, args):
    path = folder / "linestep.txt"
    data = read(path)
    t = column(data, "time", path)
    vout = column(data, "v(vout)", path)
    rise, fall = _steps(t, column(data, "v(vsupply)", path), args.line_edge)
    start = rise - args.drift_window
    if start < t[0]:
        raise MeasureError("the run has no settled stretch before the first step")
    if fall - rise <= args.drift_window or t[-1] - fall <= args.drift_window:
        raise MeasureError("a level is held for less than the settling window")
    after = t >= start
    print(f"vout_low_v = {float(np.min(vout[after])):.4f}")
    print(f"vout_high_v = {float(np.max(vout[after])):.4f}")

    # settled levels at the end of each hold, and the drift of each hold's last window
    ends = (rise, fall, t[-1])
    levels = []
    drift = 0.0
    for end in ends:
        mean, spread = figures.window_mean(t, vout, end - args.drift_window, end)
        levels.append(mean)
        drift = max(drift, spread)
    print(f"line_regulation_mv = {(levels[1] - levels[0]) * 1e3:.3f}")
    print(f"rise_peak_mv = {(float(np.max(vout[(t >= rise) & (t <= fall)])) - levels[0]) * 1e3:.3f}")
    print(f"fall_dip_mv = {(levels[1] - float(np.min(vout[t >= fall]))) * 1e3:.3f}")
    print(f"hold_drift_mv = {drift * 1e3:.3f}")


def biasstart(folder, args):
    t, bias, begin = _ramp_table(folder, "biasstart.txt", "bias")
    final, _ = figures.window_mean(t, bias, t[-1] - args.settle, t[-1])
    if final <= 0:
        raise MeasureError("the bias does not start")
    reach = figures.first_crossing(t, bias, args.share * final, after=begin)
    print(f"t_bias_us = {(reach - begin) * 1e6:.3f}")


def iq(folder, args):
    path = folder / "iq.txt"
    data = read(path)
    t = column(data, "time", path)
    supply_current = -column(data, "i(vvin)", path)
    mean, spread = figures.window_mean(t, supply_current, t[-1] - args.window, t[-1])
    print(f"iq_ua = {mean * 1e6:.3f}")
    print(f"iq_spread_ua = {spread * 1e6:.3f}")


def loop(folder, args):
    for load in args.loads:
        f, gain = tian_gain(folder / f"loop_{load}_v.txt", folder / f"loop_{load}_i.txt")
        margin = figures.phase_margin(f, gain)
        unity = figures.unity_frequency(f, gain)
        print(f"pm_{load}_deg = {margin:.2f}")
        print(f"ugf_{load}_khz = {unity / 1e3:.3f}")
        print(f"dc_gain_{load}_db = {20 * np.log10(abs(gain[0])):.2f}")


def tempco(folder, args):
    path = folder / "tempco.txt"
    data = read(path)
    temps = column(data, "temp-sweep", path)
    vout = column(data, "v(vout)", path)
    print(f"tc_ppm = {figures.box_tempco(temps, vout):.2f}")
    print(f"vout_span_mv = {(np.max(vout) - np.min(vout)) * 1e3:.3f}")

    # stack terms, each against temperature
    boost_top = column(data, "v(fb)", path)
    na_top = column(data, "v(nb)", path)
    terms = {"vgs_na": na_top, "vgs_boost": boost_top - na_top, "v_rfb": vout - boost_top}
    for name, values in terms.items():
        print(f"{name}_slope_mv_per_k = {figures.slope(temps, values) * 1e3:.4f}")


def _intervals(t, v, threshold):
    """Start and end times of the stretches where v is above threshold."""
    high = v > threshold
    changes = np.nonzero(np.diff(high.astype(int)))[0]
    result = []
    start = t[0] if high[0] else None
    for index in changes:
        if high[index + 1]:
            start = t[index + 1]
        else:
            result.append((start, t[index + 1]))
            start = None
    if start is not None:
        result.append((start, t[-1]))
    return result


def testmode(folder, args):
    path = folder / "testmode.txt"
    data = read(path)
    t = column(data, "time", path)
    vout = column(data, "v(vout)", path)
    supply_current = -column(data, "i(vvin)", path)
    test_current = -column(data, "i(vtester)", path)
    ten = column(data, "v(ten)", path)
    threshold = 0.5 * float(np.max(ten))
    if threshold <= 0:
        raise MeasureError("TEN never rises")
    tdo = column(data, "v(tdo)", path) > threshold
    iq_spans = _intervals(t, column(data, "v(iq_mode)", path), threshold)
    ptat_spans = _intervals(t, column(data, "v(ptat_mode)", path), threshold)
    if len(iq_spans) != 1 or len(ptat_spans) != 1:
        raise MeasureError(f"expected one span of each mode, got {len(iq_spans)} and {len(ptat_spans)}")
    (iq_start, iq_end), (ptat_start, ptat_end) = iq_spans[0], ptat_spans[0]

    # each mode must hold until TEN falls, whatever TCK does after the mode bits
    ten_falls = [end for _, end in _intervals(t, ten, threshold)]
    errors = 0
    errors += int(iq_end > ptat_start)
    for end in (iq_end, ptat_end):
        errors += int(min(abs(end - fall) for fall in ten_falls) > 1e-6)
    for start, end in (iq_spans[0], ptat_spans[0]):
        middle = int(np.searchsorted(t, 0.5 * (start + end)))
        errors += int(not tdo[middle])
    errors += int(bool(tdo[-1]))
    errors += int(bool(tdo[int(np.searchsorted(t, iq_start - 20e-6))]))

    normal, _ = figures.window_mean(t, supply_current, iq_start - 70e-6, iq_start - 20e-6)
    in_mode, _ = figures.window_mean(t, supply_current, iq_start + 20e-6, iq_end - 5e-6)
    copy, _ = figures.window_mean(t, test_current, ptat_start + 5e-6, ptat_start + 15e-6)
    reading = in_mode + args.iq_factor * copy
    exit_window = (t >= iq_end) & (t <= iq_end + 150e-6)
    before = figures.value_at(t, vout, ptat_end)
    reset_window = (t >= ptat_end) & (t <= ptat_end + 50e-6)
    if not np.any(reset_window) or t[-1] < ptat_end + 50e-6:
        raise MeasureError("the run ends too soon after the last TEN reset")
    shift = float(np.max(np.abs(vout[reset_window] - before)))

    print(f"iq_normal_ua = {normal * 1e6:.3f}")
    print(f"iq_mode_vin_ua = {in_mode * 1e6:.3f}")
    print(f"itest_ua = {copy * 1e6:.4f}")
    print(f"iq_mode_reading_ua = {reading * 1e6:.3f}")
    print(f"iq_mode_error_pct = {(reading / normal - 1) * 100:.2f}")
    print(f"vout_peak_exit_v = {float(np.max(vout[exit_window])):.4f}")
    print(f"ten_reset_shift_mv = {shift * 1e3:.3f}")
    print(f"mode_errors = {errors}")


def iqreading(folder, args):
    path = folder / "iqreading.txt"
    data = read(path)
    supply_current = column(data, "vin_current", path)
    test_current = column(data, "test_current", path)
    vout = column(data, "vout", path)
    if supply_current.size != 3:
        raise MeasureError(f"{path}: {supply_current.size} rows, not one for each of the three modes")
    normal, in_mode, _ = supply_current
    copy = test_current[2]
    for name, level in (("normal operation", vout[0]), ("the PTAT mode", vout[2])):
        if not args.arm <= level <= 2 * args.nominal - args.arm:
            raise MeasureError(f"VOUT is {level:.4f} V in {name}, out of regulation")
    if abs(vout[1] - args.nominal) > args.hold_error:
        raise MeasureError(f"VOUT is {vout[1]:.4f} V in the quiescent-current mode, not held at {args.nominal} V")
    if normal <= 0 or copy <= 0:
        raise MeasureError("the no-load VIN current or the PTAT copy is not positive")
    reading = in_mode + args.iq_factor * copy
    print(f"iq_normal_ua = {normal * 1e6:.3f}")
    print(f"iq_mode_vin_ua = {in_mode * 1e6:.3f}")
    print(f"itest_ua = {copy * 1e6:.4f}")
    print(f"reading_ua = {reading * 1e6:.3f}")
    print(f"error_pct = {(reading / normal - 1) * 100:.2f}")


BENCHES = {
    "testmode": testmode,
    "iqreading": iqreading,
    "transient": transient,
    "startup": startup,
    "linestep": linestep,
    "biasstart": biasstart,
    "iq": iq,
    "loop": loop,
    "tempco": tempco,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--nominal", type=float, default=1.20)
    parser.add_argument("--arm", type=float, default=1.08)
    parser.add_argument("--blank", type=float, default=50e-6)
    parser.add_argument("--arm-settle", type=float, default=50e-6)
    parser.add_argument("--edge", type=float, default=100e-9)
    parser.add_argument("--share", type=float, default=0.9)
    parser.add_argument("--settle", type=float, default=10e-6)
    parser.add_argument("--band", type=float, default=2e-3)
    parser.add_argument("--start-band", type=float, default=10e-3)
    parser.add_argument("--drift-window", type=float, default=50e-6)
    parser.add_argument("--line-edge", type=float, default=1e-6)
    parser.add_argument("--window", type=float, default=100e-6)
    # no-load VIN current that the quiescent-current mode turns off, per unit of PTAT-copy current:
    # 6.3 balances the reading's error at tt, ss_cold and ff_hot (iqreading, schematic, -5.2 to
    # +5.4 %), and the datasheet's tester procedure uses the same number
    parser.add_argument("--iq-factor", type=float, default=6.3)
    parser.add_argument("--hold-error", type=float, default=5e-3)
    parser.add_argument("--loads", nargs="+", default=["0ma", "100ua", "1ma", "50ma", "r1k2", "r24"])
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no folder: give --dir or set SIGNOFF_DIR")
    try:
        BENCHES[args.bench](Path(args.dir), args)
    except MeasureError as error:
        print(f"meas {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
