import math

import numpy as np
import pytest

from meas import MeasureError
from meas.limit import main, threshold


def _sweep(limit, dip=None):
    """Load line of a regulator at 1.2 V with 0.2 V/A of load regulation and a flat limit."""
    resistance = np.arange(30.0, 0.1, -0.125)
    regulated = 1.2 - 0.2 * (np.minimum(1.2 / resistance, limit) - 0.05)
    current = np.minimum(regulated / resistance, limit)
    if dip is not None:
        where, depth = dip
        current = np.where((resistance < where + 0.6) & (resistance > where - 0.6), current - depth, current)
    vout = np.minimum(regulated, current * resistance)
    return resistance, current, vout


def _write(folder, name, columns):
    names = list(columns)
    rows = np.column_stack([columns[key] for key in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"
    (folder / name).write_text(text)


def _figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("limit", [0.08, 0.16])
def test_threshold_follows_the_limit(limit):
    _, current, vout = _sweep(limit)
    value, regulated, _ = threshold(current, vout, 0.05, 0.05)
    assert regulated == pytest.approx(1.2, abs=1e-6)
    # VOUT is 1.15 V in limit where 1.15 / R = limit
    assert value == pytest.approx(limit, rel=0.01)


def test_threshold_needs_the_reference():
    _, current, vout = _sweep(0.09)
    with pytest.raises(MeasureError):
        threshold(current, vout, 0.2, 0.05)


def test_threshold_fails_without_a_fall():
    _, current, vout = _sweep(1.0)
    with pytest.raises(MeasureError):
        threshold(current[:40], vout[:40], 0.04, 0.05)


@pytest.mark.parametrize("where, floor", [(2.0, 0.07), (8.0, 0.075)])
def test_floor_is_the_lowest_current_in_limit(tmp_path, capsys, where, floor):
    _, current, vout = _sweep(0.09, dip=(where, 0.09 - floor))
    _write(tmp_path, "limit.txt", {"i(vload)": current, "v(vout)": vout, "i(vvin)": -current})
    assert main(["limit", "--dir", str(tmp_path)]) == 0
    got = _figures(capsys)
    assert got["threshold_ma"] == pytest.approx(90, rel=0.01)
    assert got["floor_ma"] == pytest.approx(floor * 1e3, rel=1e-6)


@pytest.mark.parametrize("limit, rel", [(0.045, 0.01), (0.042, 0.01), (0.03, 1e-6), (0.02, 1e-6)])
def test_limit_below_the_reference_current(tmp_path, capsys, limit, rel):
    # above 40 mA VOUT falls from regulation at the limit; below it no point regulates
    _, current, vout = _sweep(limit)
    _write(tmp_path, "limit.txt", {"i(vload)": current, "v(vout)": vout, "i(vvin)": -current})
    assert main(["limit", "--dir", str(tmp_path)]) == 0
    assert _figures(capsys) == {"threshold_ma": pytest.approx(limit * 1e3, rel=rel)}


@pytest.mark.parametrize("limit", [0.046, 0.042])
def test_limit_reached_only_out_of_regulation(tmp_path, capsys, limit):
    # a limit whose current creeps up by 15 mA as VOUT falls to ground
    resistance, current, vout = _sweep(limit)
    current = np.where(vout < 1.1, limit + 0.015 * (1.15 - vout) / 1.15, current)
    vout = np.minimum(vout, current * resistance)
    _write(tmp_path, "limit.txt", {"i(vload)": current, "v(vout)": vout, "i(vvin)": -current})
    assert main(["limit", "--dir", str(tmp_path)]) == 0
    got = _figures(capsys)
    assert np.max(current) > 0.05
    assert got == {"threshold_ma": pytest.approx(limit * 1e3, rel=0.03)}


@pytest.mark.parametrize("limit", [0.08, 0.12])
def test_limit_after_an_opening_at_zero_volts(tmp_path, capsys, limit):
    # the first three points out of regulation, as the transient fallback leaves them, VOUT near 0 V
    _, current, vout = _sweep(limit)
    current[:3], vout[:3] = [3e-7, 2.9e-7, 2.8e-7], [1e-5, 9e-6, 8e-6]
    _write(tmp_path, "limit.txt", {"i(vload)": current, "v(vout)": vout, "i(vvin)": -current})
    assert main(["limit", "--dir", str(tmp_path)]) == 0
    got = _figures(capsys)
    assert got["threshold_ma"] == pytest.approx(limit * 1e3, rel=0.01)
    assert got["vout_reference_v"] == pytest.approx(1.2, abs=1e-3)


def test_limit_out_of_regulation_fails(tmp_path):
    _, current, vout = _sweep(0.09)
    _write(tmp_path, "limit.txt", {"i(vload)": current, "v(vout)": vout - 0.3, "i(vvin)": -current})
    assert main(["limit", "--dir", str(tmp_path)]) == 1


def test_limit_missing_column_fails(tmp_path):
    _, current, vout = _sweep(0.09)
    _write(tmp_path, "limit.txt", {"i(vload)": current, "v(out)": vout})
    assert main(["limit", "--dir", str(tmp_path)]) == 1


def test_limit_garbled_table_fails(tmp_path):
    (tmp_path / "limit.txt").write_text("i(vload) v(vout) i(vvin)\n1 2\n3 4 5\n")
    assert main(["limit", "--dir", str(tmp_path)]) == 1


def _short_run(recovery, current, peak=1.2):
    """VOUT at 1.2 V, shorted from 40 to 140 us, then back along a ramp that reaches 1.08 V after
    recovery and a bump to peak 30 us later. I(VIN) falls from 2 to 1 times current across the short."""
    t = np.linspace(0, 450e-6, 45001)
    short = np.where((t >= 40e-6) & (t < 140e-6), 1.0, 0.0)
    ramp = np.clip((t - 140e-6) / recovery * 1.08, 0, 1.2)
    ramp = ramp + (peak - 1.2) * np.exp(-((t - 140e-6 - recovery - 30e-6) / 2e-6) ** 2)
    vout = np.where(t < 40e-6, 1.2, np.where(t < 140e-6, 0.0, ramp))
    falling = current * (2 - (t - 40e-6) / 100e-6)
    supply = np.where(short > 0, falling, 0.05)
    return {"v(vout)": vout, "i(vvin)": -supply, "v(short)": short}, t


@pytest.mark.parametrize("recovery, current", [(20e-6, 0.1), (60e-6, 0.13)])
def test_short(tmp_path, capsys, recovery, current):
    columns, t = _short_run(recovery, current)
    _write(tmp_path, "short.txt", {"time": t, **columns})
    assert main(["short", "--dir", str(tmp_path)]) == 0
    got = _figures(capsys)
    assert got["recovery_us"] == pytest.approx(recovery * 1e6, abs=0.05)
    # the mean over the last 50 us of a fall from 2 to 1 times the current
    assert got["current_ma"] == pytest.approx(1.25 * current * 1e3, rel=1e-3)
    assert got["current_peak_ma"] == pytest.approx(2 * current * 1e3, rel=1e-3)
    assert got["release_peak_v"] == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("peak, recovery", [(1.31, 20.0), (1.35, 50.0 + 2 * math.sqrt(math.log(0.15 / 0.12)))])
def test_short_overshoot_counts_into_the_recovery(tmp_path, capsys, peak, recovery):
    # an overshoot above 1.32 V 30 us after VOUT passes 1.08 V holds the recovery until it is back
    columns, t = _short_run(20e-6, 0.1, peak=peak)
    _write(tmp_path, "short.txt", {"time": t, **columns})
    assert main(["short", "--dir", str(tmp_path)]) == 0
    got = _figures(capsys)
    assert got["release_peak_v"] == pytest.approx(peak, abs=1e-4)
    assert got["recovery_us"] == pytest.approx(recovery, abs=0.05)


def test_short_without_recovery_fails(tmp_path):
    columns, t = _short_run(20e-6, 0.1)
    columns["v(vout)"] = np.where(t < 40e-6, 1.2, 0.5)
    _write(tmp_path, "short.txt", {"time": t, **columns})
    assert main(["short", "--dir", str(tmp_path)]) == 1


def test_short_recovery_at_the_end_of_the_run_fails(tmp_path):
    columns, t = _short_run(280e-6, 0.1)
    _write(tmp_path, "short.txt", {"time": t, **columns})
    assert main(["short", "--dir", str(tmp_path)]) == 1


def test_short_out_of_regulation_before_fails(tmp_path):
    columns, t = _short_run(20e-6, 0.1)
    columns["v(vout)"] = columns["v(vout)"] - 1.5
    _write(tmp_path, "short.txt", {"time": t, **columns})
    assert main(["short", "--dir", str(tmp_path)]) == 1


def test_short_missing_column_fails(tmp_path):
    columns, t = _short_run(20e-6, 0.1)
    del columns["i(vvin)"]
    _write(tmp_path, "short.txt", {"time": t, **columns})
    assert main(["short", "--dir", str(tmp_path)]) == 1


def test_limitiq_adds_the_pins(tmp_path, capsys):
    t = np.linspace(0, 400e-6, 4001)
    _write(tmp_path, "limitiq.txt", {"time": t, "v(vout)": np.full_like(t, 1.2), "i(vlimit_vin)": np.full_like(t, 1.5e-6),
                                     "i(vlimit_vout)": np.full_like(t, 0.3e-6), "i(vlimit_sense)": np.full_like(t, 0.01e-6)})
    assert main(["limitiq", "--dir", str(tmp_path)]) == 0
    assert _figures(capsys)["iq_ua"] == pytest.approx(1.81, rel=1e-4)


def test_limitiq_missing_pin_fails(tmp_path):
    t = np.linspace(0, 400e-6, 4001)
    _write(tmp_path, "limitiq.txt", {"time": t, "v(vout)": np.full_like(t, 1.2), "i(vlimit_vin)": np.full_like(t, 1.5e-6)})
    assert main(["limitiq", "--dir", str(tmp_path)]) == 1
