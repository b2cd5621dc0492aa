import numpy as np
import pytest

from meas import MeasureError, cout, datasheet, figures


def _complex_rows(f, *vectors):
    return "\n".join(
        " ".join([f"{a:.12e}"] + [f"{v.real:.12e} {v.imag:.12e}" for v in values])
        for a, *values in zip(f, *vectors))


def _probe(folder, stem, pole):
    """Tian tables of a two-pole loop with a 100 Hz and a movable second pole; returns its true gain."""
    f = np.logspace(0, 8, 801)
    s = 2j * np.pi * f
    g = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * pole)))
    zs, zl = 5e3, 1 / (s * 14e-12)
    a = zs / zl
    vy = 1 / (1 + g + a)
    vx = -(g + a) * vy
    current = -(1 / (1 / zl + (g + 1) / zs)) / zl
    (folder / f"{stem}_v.txt").write_text(" frequency v(x) v(x) v(y) v(y)\n" + _complex_rows(f, vx, vy) + "\n")
    (folder / f"{stem}_i.txt").write_text(" frequency i(vinj) i(vinj)\n" + _complex_rows(f, current) + "\n")
    return f, g * zl / (zs + zl)


def test_loop_gain_known_answer(tmp_path):
    f, truth = _probe(tmp_path, "loop_1ma", 2e5)
    frequency, gain, margin = datasheet.loop_gain(tmp_path, "1ma")
    assert np.allclose(gain, truth, rtol=1e-6)
    assert margin == pytest.approx(figures.phase_margin(f, truth), abs=0.01)


def test_psrr_known_answer(tmp_path):
    f = np.array([10.0, 1e3, 1e5])
    response = np.array([0.01, 0.1j, 0.5 + 0.5j])
    (tmp_path / "psrr.txt").write_text(" frequency v(vout) v(vout)\n" + _complex_rows(f, response) + "\n")
    frequency, psrr = datasheet.psrr_curve(tmp_path)
    assert psrr == pytest.approx([40.0, 20.0, -20 * np.log10(np.sqrt(0.5))])


def test_startup_counts_from_the_ramp(tmp_path):
    t = np.linspace(0, 100e-6, 1001)
    supply = np.clip((t - 20e-6) / 10e-6, 0, 1) * 1.8
    rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e} {-1e-3:.6e}" for a, b, c in zip(t, 0.5 * supply, supply))
    (tmp_path / "startup.txt").write_text(" time v(vout) v(vsupply) i(vvin)\n" + rows + "\n")
    since, vout, vin, current = datasheet.startup_curve(tmp_path)
    assert since[0] == pytest.approx(-20e-6, abs=1e-7)
    assert current[0] == pytest.approx(1e-3)


def test_plots_are_written_and_small(tmp_path):
    _probe(tmp_path, "loop_1ma", 2e5)
    _probe(tmp_path, "loop_50ma", 5e4)
    image = tmp_path / "loop.png"
    assert datasheet.main(["loop", str(image), str(tmp_path), "--corner", "ss_cold"]) == 0
    assert 5e3 < image.stat().st_size < 100e3
    temps = np.arange(-40.0, 106.0, 14.5)
    rows = "\n".join(f"{a:.4e} {1.2 + 1e-4 * a:.6e}" for a in temps)
    (tmp_path / "tempco.txt").write_text(" temp-sweep v(vout)\n" + rows + "\n")
    assert datasheet.main(["tempco", str(tmp_path / "t.png"), "--run", f"tt={tmp_path}"]) == 0


def test_missing_garbled_or_unknown_inputs_fail(tmp_path):
    assert datasheet.main(["psrr", str(tmp_path / "p.png"), str(tmp_path)]) == 1
    (tmp_path / "psrr.txt").write_text(" frequency v(vout) v(vout)\n 10 0.1 x\n 20 0.1 0.2\n")
    assert datasheet.main(["psrr", str(tmp_path / "p.png"), str(tmp_path)]) == 1
    assert datasheet.main(["tempco", str(tmp_path / "t.png"), "--run", str(tmp_path)]) == 1
    assert datasheet.main(["psrr", str(tmp_path / "p.png"), str(tmp_path), "--corner", "fs"]) == 1
    assert not (tmp_path / "p.png").exists()


def _grid(folder, poles):
    """poles maps (cap, esr, load) names to the second pole of that point's loop."""
    folder.mkdir(parents=True, exist_ok=True)
    truth = {}
    for (cap, esr, load), pole in poles.items():
        f, gain = _probe(folder, f"loop_{cap}_{esr}_{load}", pole)
        truth[(cap, esr, load)] = figures.phase_margin(f, gain)
    return truth


POINTS = [(cap, esr, load) for cap in ("1u", "2.2u") for esr in ("20m", "0.5") for load in ("1ma", "50ma")]


def test_spice_number():
    assert cout.spice_number("0.47u") == pytest.approx(0.47e-6)
    assert cout.spice_number("0.5") == pytest.approx(0.5)
    assert cout.spice_number("20m") == pytest.approx(0.02)
    assert cout.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(MeasureError):
        cout.spice_number("1x")


def test_sweep_known_margins(tmp_path):
    truth = _grid(tmp_path, {point: 2e5 * (index + 1) for index, point in enumerate(POINTS)})
    margins, (caps, esrs, loads) = cout.sweep(tmp_path)
    assert caps == pytest.approx([1e-6, 2.2e-6])
    assert esrs == pytest.approx([0.02, 0.5])
    assert loads == ["1ma", "50ma"]
    assert margins[(1e-6, 0.02, "1ma")] == pytest.approx(truth[("1u", "20m", "1ma")], abs=0.01)
    assert margins[(2.2e-6, 0.5, "50ma")] == pytest.approx(truth[("2.2u", "0.5", "50ma")], abs=0.01)


@pytest.mark.parametrize("low_corner", ["tt", "ff_hot"])
def test_worst_over_corners_in_both_orders(low_corner):
    high, low = {(1e-6, 0.02, "1ma"): 60.0}, {(1e-6, 0.02, "1ma"): 44.0}
    by_corner = {"tt": low if low_corner == "tt" else high, "ff_hot": low if low_corner == "ff_hot" else high}
    assert cout.worst(by_corner)[(1e-6, 0.02)] == (44.0, low_corner, "1ma")


def test_passing_range_around_the_nominal_point():
    caps, esrs = [0.47e-6, 1e-6, 2.2e-6], [0.005, 0.02, 0.5]
    lowest = {(c, e): (50.0, "tt", "1ma") for c in caps for e in esrs}
    lowest[(0.47e-6, 0.005)] = (44.9, "tt", "50ma")
    span = cout.passing_range(lowest, caps, esrs, 45.0, (1e-6, 0.02))
    assert span in [((1e-6, 2.2e-6), (0.005, 0.5)), ((0.47e-6, 2.2e-6), (0.02, 0.5))]
    lowest[(1e-6, 0.02)] = (44.0, "ss_cold", "1ma")
    assert cout.passing_range(lowest, caps, esrs, 45.0, (1e-6, 0.02)) is None


def test_record_names_misses(tmp_path, capsys):
    poles = {point: 2e6 for point in POINTS}
    poles[("2.2u", "0.5", "50ma")] = 3e4
    _grid(tmp_path / "tt", poles)
    _grid(tmp_path / "ff_hot", {point: 2e6 for point in POINTS})
    assert cout.main(["record", str(tmp_path), "--corners", "tt", "ff_hot"]) == 0
    text = capsys.readouterr().out
    assert "Points below the limit: 2.2 uF with 500 mOhm." in text
    assert "(tt, 50 mA)" in text


def test_incomplete_missing_or_garbled_grid_fails(tmp_path):
    _grid(tmp_path / "tt", {point: 2e5 for point in POINTS[:-1]})
    assert cout.main(["figures", "--dir", str(tmp_path / "tt")]) == 1
    assert cout.main(["figures", "--dir", str(tmp_path / "none")]) == 1
    _grid(tmp_path / "ss_cold", {point: 2e5 for point in POINTS})
    (tmp_path / "ss_cold" / "loop_1u_20m_1ma_i.txt").write_text(" frequency i(vinj) i(vinj)\n 1 nan 0\n 2 0 0\n")
    assert cout.main(["figures", "--dir", str(tmp_path / "ss_cold")]) == 1
    assert cout.main(["record", str(tmp_path), "--corners", "ss_cold", "ff_hot"]) == 1
