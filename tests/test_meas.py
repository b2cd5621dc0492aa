import math

import numpy as np
import pytest

from meas import MeasureError, figures
from meas.__main__ import main
from meas.table import read


def test_first_crossing_rising_and_falling():
    t = np.linspace(0, 10, 11)
    v = np.concatenate((np.linspace(0, 1, 6), np.linspace(0.8, 0, 5)))
    assert figures.first_crossing(t, v, 0.5) == pytest.approx(2.5)
    assert figures.first_crossing(t, v, 0.5, rising=False) == pytest.approx(7.5)


def test_first_crossing_missing_fails():
    t = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        figures.first_crossing(t, np.zeros(5), 0.5)


def test_first_crossing_after():
    t = np.arange(6.0)
    v = np.array([0, 1, 0, 0, 1, 1.0])
    assert figures.first_crossing(t, v, 0.5, after=2.0) == pytest.approx(3.5)


def _regulator_wave(bump, dip):
    t = np.linspace(0, 300e-6, 30001)
    v = np.where(t < 20e-6, 0.0, 1.2)
    v = v + np.where((t > 80e-6) & (t < 90e-6), bump, 0.0)
    v = v - np.where((t > 105e-6) & (t < 115e-6), 0.08, 0.0)  # inside the blank window
    v = v - np.where((t > 200e-6) & (t < 210e-6), dip, 0.0)
    return t, v


@pytest.mark.parametrize("bump, dip, worst", [(0.03, 0.01, 0.03), (0.01, 0.03, 0.03), (0.02, 0.05, 0.05)])
def test_vout_error_worst_in_both_orders(bump, dip, worst):
    t, v = _regulator_wave(bump, dip)
    error = figures.vout_error(t, v, 1.2, 1.08, [100e-6], 50e-6, 50e-6)
    assert error == pytest.approx(worst, rel=1e-6)


def _start_wave(overshoot, offset):
    """Ramp through 1.08 V at 45 us, an overshoot peak at 60 us, then a settled offset."""
    t = np.linspace(0, 300e-6, 30001)
    v = np.minimum(t / 50e-6, 1.0) * 1.2
    v = v + overshoot * np.exp(-((t - 60e-6) / 3e-6) ** 2)
    v = v + np.where(t > 100e-6, offset, 0.0)
    return t, v


def test_vout_error_leaves_out_the_approach():
    t, v = _start_wave(0.0, 0.0)
    assert figures.vout_error(t, v, 1.2, 1.08, [], 50e-6, 50e-6) == pytest.approx(0.0, abs=1e-9)


def test_vout_error_counts_a_late_approach():
    t = np.linspace(0, 300e-6, 30001)
    v = np.minimum(t / 200e-6, 1.0) * 1.2
    # 1.08 V at 180 us, so 50 us later the ramp is already flat
    assert figures.vout_error(t, v, 1.2, 1.08, [], 50e-6, 50e-6) == pytest.approx(0.0, abs=1e-9)
    v = np.interp(t, [0.0, 200e-6, 300e-6], [0.0, 1.08, 1.14])
    # 1.08 V at 200 us and 1.11 V at 250 us
    assert figures.vout_error(t, v, 1.2, 1.08, [], 50e-6, 50e-6) == pytest.approx(0.09, rel=1e-3)


@pytest.mark.parametrize("overshoot, offset, worst", [
    (0.09, 0.03, 0.09), (0.03, 0.09, 0.09), (0.05, -0.07, 0.07), (0.07, -0.05, 0.07)])
def test_vout_error_overshoot_or_offset_in_both_orders(overshoot, offset, worst):
    t, v = _start_wave(overshoot, offset)
    assert figures.vout_error(t, v, 1.2, 1.08, [], 50e-6, 50e-6) == pytest.approx(worst, rel=1e-3)


def test_vout_error_counts_only_overshoot_during_settling():
    t, v = _start_wave(-0.1, 0.0)
    assert figures.vout_error(t, v, 1.2, 1.08, [], 50e-6, 50e-6) == pytest.approx(0.0, abs=1e-9)


def test_vout_error_startup_overshoot_ends_at_the_first_edge():
    t, v = _start_wave(0.0, 0.0)
    v = v + 0.15 * np.exp(-((t - 155e-6) / 1e-6) ** 2)
    assert figures.vout_error(t, v, 1.2, 1.08, [150e-6], 50e-6, 50e-6) == pytest.approx(0.0, abs=1e-6)
    assert figures.vout_error(t, v, 1.2, 1.08, [], 50e-6, 50e-6) == pytest.approx(0.15, rel=1e-3)


def test_vout_error_without_crossing_or_samples_fails():
    t = np.linspace(0, 300e-6, 3001)
    with pytest.raises(MeasureError):
        figures.vout_error(t, np.full(t.size, 1.0), 1.2, 1.08, [], 50e-6, 50e-6)
    v = np.where(t < 260e-6, 0.0, 1.2)
    with pytest.raises(MeasureError):
        figures.vout_error(t, v, 1.2, 1.08, [], 50e-6, 50e-6)


def test_undershoot_known_dip():
    t = np.linspace(0, 100e-6, 10001)
    v = 1.2 - 0.06 * np.exp(-((t - 52e-6) / 0.5e-6) ** 2)
    assert figures.undershoot(t, v, 50e-6, 20e-6) == pytest.approx(0.06, rel=1e-3)


def test_undershoot_window_past_end_fails():
    t = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        figures.undershoot(t, np.ones(11), 5e-6, 20e-6)


def test_window_mean_and_spread():
    t = np.linspace(0, 2e-3, 20001)
    y = 30e-6 + 1e-6 * np.sin(2 * np.pi * t / 1e-3)
    mean, spread = figures.window_mean(t, y, 0, 2e-3)
    assert mean == pytest.approx(30e-6, rel=1e-6)
    assert spread == pytest.approx(2e-6, rel=1e-3)


def test_phase_margin_two_poles():
    f = np.logspace(0, 8, 4001)
    a0, f1, f2 = 1000.0, 100.0, 1e5
    gain = a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    # analytic crossover of |T| = 1
    x = np.roots([1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - a0**2])
    fc = math.sqrt(max(r.real for r in x))
    expected = 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))
    assert figures.phase_margin(f, gain) == pytest.approx(expected, abs=0.05)
    assert figures.unity_frequency(f, gain) == pytest.approx(fc, rel=2e-3)
    assert 40 < expected < 60


def test_phase_margin_rejects_positive_feedback_sign():
    f = np.logspace(0, 6, 100)
    gain = -100 / (1 + 1j * f / 10)
    with pytest.raises(MeasureError):
        figures.phase_margin(f, gain)


def test_phase_margin_needs_a_crossing():
    f = np.logspace(0, 6, 100)
    with pytest.raises(MeasureError):
        figures.phase_margin(f, 0.5 / (1 + 1j * f / 10))


def test_tian_recovers_loop_gain():
    f = np.logspace(1, 7, 50)
    s = 2j * np.pi * f
    g = 300 / (1 + s / 2e3)
    zs = 5e3 + 0 * s
    zl = 1 / (s * 14e-12)
    truth = g * zl / (zs + zl)
    a = zs / zl
    tv = g + a
    ti = (g + 1) / a
    assert np.allclose(figures.tian_loop_gain(tv, ti), truth)


def test_box_tempco_known_and_order():
    temps = np.array([-40.0, 27.0, 105.0])
    v = np.array([1.20, 1.21, 1.20])
    expected = 0.01 / (np.mean(v) * 145) * 1e6
    assert figures.box_tempco(temps, v) == pytest.approx(expected)
    assert figures.box_tempco(temps[::-1], v[::-1]) == pytest.approx(expected)
    assert figures.box_tempco(temps, v[::-1]) == pytest.approx(expected)


def test_box_tempco_needs_distinct_points():
    with pytest.raises(MeasureError):
        figures.box_tempco([27, 27, 27], [1.2, 1.2, 1.2])


def test_slope():
    assert figures.slope([-40, 27, 105], [0.4, 0.4 - 67e-3, 0.4 - 145e-3]) == pytest.approx(-1e-3)


def _figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def _ramp_table(path, names, t, signal, supply):
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, signal, supply))
    path.write_text(" time " + names + "\n" + rows + "\n")


def _write(path, text):
    path.write_text(text)
    return path


def test_read_real_and_complex(tmp_path):
    path = _write(tmp_path / "t.txt", " frequency v(b) v(b) i(v1)\n 1 0.5 -0.5 2\n 2 0.25 0.25 3\n")
    data = read(path)
    assert np.allclose(data["v(b)"], [0.5 - 0.5j, 0.25 + 0.25j])
    assert np.allclose(data["i(v1)"], [2, 3])


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1 x\n",
    " time v(a)\n 0 1\n 1 2 3\n",
    " time v(a)\n 0 1\n 1 nan\n",
    "",
])
def test_read_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read(_write(tmp_path / "t.txt", text))


def test_read_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "none.txt")


def _transient_table(path, dip, ring=0.0, stop=300e-6):
    """Start-up to 1.2 V, a 10 mV bump at 80 us, the dip after the 120 us step, and after the
    190 us release a 30 mV peak and a 5 mV tail that falls inside 2 mV 9.16 tails after 195 us."""
    t = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    vout = np.where(t < 20e-6, 0.0, 1.2)
    load = np.where((t >= 120e-6) & (t < 190e-6), 45e-3, 0.0)
    vout = vout - dip * np.exp(-((t - 125e-6) / 1e-6) ** 2)
    vout = vout + 0.01 * np.where((t > 80e-6) & (t < 85e-6), 1.0, 0.0)
    vout = vout + 0.03 * np.exp(-((t - 192e-6) / 0.5e-6) ** 2)
    vout = vout + np.where(t > 195e-6, 0.005 * np.exp(-(t - 195e-6) / 10e-6), 0.0)
    vout = vout + np.where(t > 195e-6, ring * np.sin(2 * np.pi * (t - 195e-6) / 5e-6), 0.0)
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, vout, load))
    path.write_text(" time v(vout) i(vload)\n" + rows + "\n")


def test_transient_command(tmp_path, capsys):
    _transient_table(tmp_path / "tran.txt", 0.07)
    assert main(["transient", "--dir", str(tmp_path)]) == 0
    out = _figures(capsys)
    assert out["undershoot_mv"] == pytest.approx(70, abs=0.5)
    assert out["vout_error_mv"] == pytest.approx(10, abs=0.1)
    assert out["release_peak_v"] == pytest.approx(1.23, abs=2e-4)
    # the release starts half an edge ahead of the 190 us midpoint
    assert out["release_settle_us"] == pytest.approx(5.05 + 10 * math.log(2.5), abs=0.05)


def test_transient_command_unsettled_release_fails(tmp_path, capsys):
    _transient_table(tmp_path / "tran.txt", 0.07, ring=0.003)
    assert main(["transient", "--dir", str(tmp_path)]) == 1


def test_settling_time_known_tail():
    t = np.linspace(0, 100e-6, 10001)
    v = 1.2 + np.where(t > 10e-6, -0.008 * np.exp(-(t - 10e-6) / 5e-6), 0.0)
    assert figures.settling_time(t, v, 10e-6, 2e-3, 10e-6) == pytest.approx(5e-6 * math.log(4), abs=2e-8)


def test_settling_time_needs_time_before_the_final_window():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        figures.settling_time(t, np.ones(1001), 95e-6, 2e-3, 10e-6)


def test_peak_after_leaves_out_earlier_peaks():
    t = np.linspace(0, 10, 11)
    v = np.array([0, 5, 0, 0, 0, 0, 2, 3, 1, 0, 0.0])
    assert figures.peak_after(t, v, 4.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        figures.peak_after(t, v, 12.0)


def test_transient_command_missing_table_fails(tmp_path, capsys):
    assert main(["transient", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def _startup_table(path, current):
    t = np.linspace(0, 200e-6, 2001)
    supply = np.clip((t - 5e-6) / 10e-6, 0, 1) * 1.8
    vout = np.clip((t - 20e-6) / 50e-6, 0, 1) * 1.2
    columns = [t, vout, supply, current(t)]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(" time v(vout) v(vsupply) i(vvin)\n" + rows + "\n")


def test_startup_command(tmp_path, capsys):
    # the source reads negative while it delivers: 20 mA of load and a 60 mA peak at 40 us
    _startup_table(tmp_path / "startup.txt", lambda t: -0.02 - 0.06 * np.exp(-((t - 40e-6) / 5e-6) ** 2))
    assert main(["startup", "--dir", str(tmp_path)]) == 0
    out = _figures(capsys)
    assert out["t_start_us"] == pytest.approx(60.0, abs=0.05)
    assert out["inrush_ma"] == pytest.approx(80.0, abs=0.01)


def test_startup_without_supply_current_fails(tmp_path, capsys):
    t = np.linspace(0, 200e-6, 2001)
    supply = np.clip((t - 5e-6) / 10e-6, 0, 1) * 1.8
    vout = np.clip((t - 20e-6) / 50e-6, 0, 1) * 1.2
    _ramp_table(tmp_path / "startup.txt", "v(vout) v(vsupply)", t, vout, supply)
    assert main(["startup", "--dir", str(tmp_path)]) == 1


def _testmode_table(path, iq_end):
    t = np.arange(0, 960e-6, 0.1e-6)

    def high(start, stop):
        return ((t >= start) & (t < stop)).astype(float) * 1.2

    ten = high(0.2e-6, 0.4e-6) + high(500e-6, 570e-6) + high(730e-6, 900e-6)
    iq = high(511e-6, iq_end)
    ptat = high(741e-6, 900e-6)
    tdo = high(509e-6, 570e-6) + high(739e-6, 900e-6)
    supply = np.where(iq > 0, 33e-6, 34e-6)
    test = np.where(ptat > 0, 1e-6, 0.0)
    vout = 1.2 + 0.05 * np.exp(-((t - 600e-6) / 5e-6) ** 2) - 0.003 * np.exp(-((t - 910e-6) / 3e-6) ** 2)
    columns = [t, vout, -supply, -test, ten, tdo, iq, ptat]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    header = " time v(vout) i(vvin) i(vtester) v(ten) v(tdo) v(iq_mode) v(ptat_mode)\n"
    path.write_text(header + rows + "\n")


def test_testmode_command(tmp_path, capsys):
    _testmode_table(tmp_path / "testmode.txt", 570e-6)
    assert main(["testmode", "--dir", str(tmp_path)]) == 0
    out = _figures(capsys)
    assert out["iq_normal_ua"] == pytest.approx(34.0, abs=0.01)
    assert out["iq_mode_vin_ua"] == pytest.approx(33.0, abs=0.01)
    assert out["itest_ua"] == pytest.approx(1.0, abs=0.001)
    assert out["iq_mode_reading_ua"] == pytest.approx(33.0 + 6.3, abs=0.01)
    assert out["iq_mode_error_pct"] == pytest.approx((39.3 / 34 - 1) * 100, abs=0.05)
    assert out["vout_peak_exit_v"] == pytest.approx(1.25, abs=1e-3)
    assert out["ten_reset_shift_mv"] == pytest.approx(3.0, abs=0.05)
    assert out["mode_errors"] == 0


def test_testmode_counts_a_mode_lost_before_ten_falls(tmp_path, capsys):
    _testmode_table(tmp_path / "testmode.txt", 560e-6)
    assert main(["testmode", "--dir", str(tmp_path)]) == 0
    assert _figures(capsys)["mode_errors"] == 1


def test_testmode_without_modes_fails(tmp_path, capsys):
    _testmode_table(tmp_path / "testmode.txt", 0.0)
    assert main(["testmode", "--dir", str(tmp_path)]) == 1


def test_biasstart_command(tmp_path, capsys):
    t = np.linspace(0, 150e-6, 15001)
    supply = np.clip((t - 1e-6) / 10e-6, 0, 1) * 1.8
    bias = np.clip((t - 11e-6) / 20e-6, 0, 1) * 0.113
    _ramp_table(tmp_path / "biasstart.txt", "bias v(vsupply)", t, bias, supply)
    assert main(["biasstart", "--dir", str(tmp_path)]) == 0
    # 90% at 11 + 18 us, counted from the ramp start at 1 us
    assert _figures(capsys)["t_bias_us"] == pytest.approx(28.0, abs=0.02)


def test_biasstart_without_bias_fails(tmp_path):
    t = np.linspace(0, 150e-6, 1501)
    rows = "\n".join(f"{a:.9e} 0 {1.8 * (a > 1e-6):.3f}" for a in t)
    (tmp_path / "biasstart.txt").write_text(" time bias v(vsupply)\n" + rows + "\n")
    assert main(["biasstart", "--dir", str(tmp_path)]) == 1


def _complex_rows(f, *vectors):
    return "\n".join(
        " ".join([f"{a:.12e}"] + [f"{v.real:.12e} {v.imag:.12e}" for v in values])
        for a, *values in zip(f, *vectors))


def _loop_tables(folder, load, second_pole=2e5):
    """Tian probe tables of a two-pole amplifier driving 14 pF through 5 kOhm; returns f and the
    loop gain that the probe must find."""
    f = np.logspace(0, 8, 801)
    s = 2j * np.pi * f
    g = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * second_pole)))
    zs, zl = 5e3, 1 / (s * 14e-12)
    a = zs / zl
    # voltage run: v(y) = v(x) + 1
    vy = 1 / (1 + g + a)
    vx = -(g + a) * vy
    # current run: 1 A into x, i(vinj) is the current from y to x through the probe
    v = 1 / (1 / zl + (g + 1) / zs)
    current = -v / zl
    (folder / f"loop_{load}_v.txt").write_text(" frequency v(x) v(x) v(y) v(y)\n" + _complex_rows(f, vx, vy) + "\n")
    (folder / f"loop_{load}_i.txt").write_text(" frequency i(vinj) i(vinj)\n" + _complex_rows(f, current) + "\n")
    return f, g * zl / (zs + zl)


def test_loop_command_recovers_a_known_loop(tmp_path, capsys):
    f, truth = _loop_tables(tmp_path, "1ma")
    assert main(["loop", "--dir", str(tmp_path), "--loads", "1ma"]) == 0
    out = _figures(capsys)
    assert out["pm_1ma_deg"] == pytest.approx(figures.phase_margin(f, truth), abs=0.01)
    assert out["ugf_1ma_khz"] == pytest.approx(figures.unity_frequency(f, truth) / 1e3, rel=1e-3)
    assert 10 < out["pm_1ma_deg"] < 20


def _line_table(path, rise_peak, fall_dip, steps=((200e-6, 400e-6),)):
    """Start-up to 1.2 V, VIN up at 200 us and down at 400 us; VOUT settles 3 mV higher at the
    high level, with a peak after the rise and a dip after the fall."""
    t = np.linspace(0, 600e-6, 60001)
    supply = np.clip((t - 1e-6) / 10e-6, 0, 1) * 1.62
    vout = np.clip((t - 20e-6) / 50e-6, 0, 1) * 1.2
    for up, down in steps:
        supply = supply + 0.36 * (np.clip((t - up) / 1e-6, 0, 1) - np.clip((t - down) / 1e-6, 0, 1))
    vout = vout + 0.003 * np.clip((t - 200e-6) / 1e-6, 0, 1) * (t < 400e-6)
    vout = vout + rise_peak * np.exp(-((t - 210e-6) / 2e-6) ** 2)
    vout = vout - fall_dip * np.exp(-((t - 410e-6) / 2e-6) ** 2)
    rows = "\n".join(f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, vout, supply))
    path.write_text(" time v(vout) v(vsupply)\n" + rows + "\n")


@pytest.mark.parametrize("rise_peak, fall_dip", [(0.05, 0.02), (0.02, 0.05)])
def test_linestep_command(tmp_path, capsys, rise_peak, fall_dip):
    _line_table(tmp_path / "linestep.txt", rise_peak, fall_dip)
    assert main(["linestep", "--dir", str(tmp_path)]) == 0
    out = _figures(capsys)
    assert out["vout_high_v"] == pytest.approx(1.203 + rise_peak, abs=2e-4)
    assert out["vout_low_v"] == pytest.approx(1.2 - fall_dip, abs=2e-4)
    assert out["line_regulation_mv"] == pytest.approx(3.0, abs=0.01)
    assert out["rise_peak_mv"] == pytest.approx(3 + rise_peak * 1e3, abs=0.2)
    assert out["fall_dip_mv"] == pytest.approx(3 + fall_dip * 1e3, abs=0.2)
    assert out["hold_drift_mv"] == pytest.approx(0.0, abs=1e-3)


def test_linestep_leaves_out_the_startup(tmp_path, capsys):
    # the start-up ramp lies below 1.08 V; the low figure must start 50 us before the first step
    _line_table(tmp_path / "linestep.txt", 0.0, 0.0)
    assert main(["linestep", "--dir", str(tmp_path), "--drift-window", "100e-6"]) == 0
    assert _figures(capsys)["vout_low_v"] == pytest.approx(1.2, abs=1e-6)


def test_linestep_command_needs_one_step_of_each_sense(tmp_path):
    _line_table(tmp_path / "linestep.txt", 0.0, 0.0, steps=())
    assert main(["linestep", "--dir", str(tmp_path)]) == 1
    _line_table(tmp_path / "linestep.txt", 0.0, 0.0, steps=((200e-6, 300e-6), (350e-6, 400e-6)))
    assert main(["linestep", "--dir", str(tmp_path)]) == 1


def test_linestep_command_missing_supply_fails(tmp_path):
    t = np.linspace(0, 600e-6, 601)
    _ramp_table(tmp_path / "linestep.txt", "v(vout) v(other)", t, np.ones(601), np.ones(601))
    assert main(["linestep", "--dir", str(tmp_path)]) == 1


def test_startup_settle(tmp_path, capsys):
    # VOUT reaches 1.20 V at 70 us, then creeps up 20 mV with a 50 us time constant
    t = np.linspace(0, 1000e-6, 10001)
    supply = np.clip((t - 5e-6) / 10e-6, 0, 1) * 1.8
    vout = np.clip((t - 20e-6) / 50e-6, 0, 1) * 1.2
    vout = vout + np.where(t > 70e-6, 0.02 * (1 - np.exp(-(t - 70e-6) / 50e-6)), 0.0)
    columns = [t, vout, supply, -0.01 * np.ones_like(t)]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    (tmp_path / "startup.txt").write_text(" time v(vout) v(vsupply) i(vvin)\n" + rows + "\n")
    assert main(["startup", "--dir", str(tmp_path)]) == 0
    assert _figures(capsys)["settle_us"] == pytest.approx(65 + 50 * math.log(2), abs=0.1)


def test_transient_settle_drift(tmp_path, capsys):
    # the 10 mV bump at 80 to 85 us lies inside the 50 us before the first step at 120 us
    _transient_table(tmp_path / "tran.txt", 0.07)
    assert main(["transient", "--dir", str(tmp_path)]) == 0
    assert _figures(capsys)["settle_drift_mv"] == pytest.approx(10, abs=0.01)
    assert main(["transient", "--dir", str(tmp_path), "--drift-window", "30e-6"]) == 0
    assert _figures(capsys)["settle_drift_mv"] == pytest.approx(0, abs=0.01)


LOOP_LOADS = ["0ma", "100ua", "1ma", "50ma", "r1k2", "r24"]


def test_loop_command_measures_every_load_by_default(tmp_path, capsys):
    # each load gets its own second pole, so a figure printed under the wrong name shows
    truths = {}
    for number, load in enumerate(LOOP_LOADS):
        f, truth = _loop_tables(tmp_path, load, second_pole=1e5 * 2 ** number)
        truths[load] = figures.phase_margin(f, truth)
    assert main(["loop", "--dir", str(tmp_path)]) == 0
    out = _figures(capsys)
    for load in LOOP_LOADS:
        assert out[f"pm_{load}_deg"] == pytest.approx(truths[load], abs=0.01)
    assert len(set(round(value) for value in truths.values())) == len(LOOP_LOADS)


@pytest.mark.parametrize("missing", ["100ua", "r24"])
def test_loop_command_fails_without_a_default_load(tmp_path, missing):
    for load in LOOP_LOADS:
        if load != missing:
            _loop_tables(tmp_path, load)
    assert main(["loop", "--dir", str(tmp_path)]) == 1


def _iq_table(path, vin, test, vout=(1.21, 1.2, 1.22)):
    rows = "\n".join(f"{mode} {a:.9e} {b:.9e} {c:.9e}" for mode, (a, b, c) in enumerate(zip(vin, test, vout)))
    path.write_text(" mode vin_current test_current vout\n" + rows + "\n")


def test_iqreading_known_reading(tmp_path, capsys):
    # 32 uA in the mode and 1 uA of copy read 38.3 uA against 35 uA of true quiescent current
    _iq_table(tmp_path / "iqreading.txt", (35e-6, 32e-6, 36e-6), (1e-9, 2e-9, 1e-6))
    assert main(["iqreading", "--dir", str(tmp_path)]) == 0
    out = _figures(capsys)
    assert out["reading_ua"] == pytest.approx(38.3, abs=1e-3)
    assert out["error_pct"] == pytest.approx((38.3 / 35 - 1) * 100, abs=0.01)
    assert out["itest_ua"] == pytest.approx(1.0, abs=1e-4)


def test_iqreading_modes_in_the_other_order_read_otherwise(tmp_path, capsys):
    _iq_table(tmp_path / "iqreading.txt", (32e-6, 35e-6, 36e-6), (1e-9, 2e-9, 1e-6))
    assert main(["iqreading", "--dir", str(tmp_path)]) == 0
    assert _figures(capsys)["error_pct"] == pytest.approx((41.3 / 32 - 1) * 100, abs=0.01)


@pytest.mark.parametrize("vin, test, vout", [
    ((35e-6, 32e-6), (0.0, 0.0), (1.2, 1.2)),
    ((35e-6, 32e-6, 36e-6), (0.0, 0.0, 1e-6), (1.2, 1.1, 1.2)),
    ((35e-6, 32e-6, 36e-6), (0.0, 0.0, 1e-6), (1.0, 1.2, 1.2)),
    ((35e-6, 32e-6, 36e-6), (0.0, 0.0, -1e-6), (1.2, 1.2, 1.2)),
])
def test_iqreading_bad_runs_fail(tmp_path, vin, test, vout):
    _iq_table(tmp_path / "iqreading.txt", vin, test, vout)
    assert main(["iqreading", "--dir", str(tmp_path)]) == 1


def test_iqreading_missing_column_fails(tmp_path):
    (tmp_path / "iqreading.txt").write_text(" mode vin_current vout\n 0 1 1.2\n 1 1 1.2\n 2 1 1.2\n")
    assert main(["iqreading", "--dir", str(tmp_path)]) == 1
