import math

import numpy as np
import pytest

from meas import MeasureError
from meas import modelcheck
from meas.modelcheck import fit_core, model_vout, read_parameters, thermal_voltage, worst_error

CASES = modelcheck.ROOT / "tests" / "cases" / "modelcheck"

TRUTH = {
    "unit_ohm": 30e3, "unit_tc1_per_k": -2.3e-3, "unit_tc2_per_k2": 2e-6,
    "pair_slope": 1.05, "pair_slope_tc_per_k": 2e-5,
    "diode_load_a": 1.6e-6, "diode_load_tc1_a_per_k": 8e-9, "diode_load_tc2_a_per_k2": 0.0,
    "vgs_na_v": 0.51, "vgs_na_tc1_v_per_k": -1.2e-3, "vgs_na_tc2_v_per_k2": 0.0, "slope_na": 1.5,
    "vgs_boost_v": 0.2, "vgs_boost_tc1_v_per_k": -0.9e-3, "vgs_boost_tc2_v_per_k2": 0.0, "slope_boost": 1.4,
}


def _params(**changes):
    params = dict(TRUTH, **modelcheck.fixed_parameters())
    params.update(changes)
    return params


def _stack_current(params, temp):
    dt = temp - 27
    unit = params["unit_ohm"] * (1 + params["unit_tc1_per_k"] * dt + params["unit_tc2_per_k2"] * dt**2)
    ptat = params["pair_slope"] * (1 + params["pair_slope_tc_per_k"] * dt) * thermal_voltage(temp) * math.log(8) / (2 * unit)
    diode = params["diode_load_a"] + params["diode_load_tc1_a_per_k"] * dt
    return unit, ptat, (8 * ptat + diode) / 4


def _core_table(path, params, temps):
    lines = [" i-sweep v(stack) v(xcore.xea_fb) v(xcore.xea_nb) i(vbias) i(vgate) v(tnode)"]
    for temp in temps:
        unit, ptat, balanced = _stack_current(params, temp)
        dt = temp - 27
        ut = thermal_voltage(temp)
        for current in np.arange(0.3e-6, 8e-6, 0.1e-6):
            na = params["vgs_na_v"] + params["vgs_na_tc1_v_per_k"] * dt + params["slope_na"] * ut * math.log(current / 2e-6)
            boost = (params["vgs_boost_v"] + params["vgs_boost_tc1_v_per_k"] * dt
                     + params["slope_boost"] * ut * math.log(current / 2e-6))
            fb = na + boost
            stack = fb + current * 7 * unit
            gate = 40 * (current - balanced)
            lines.append(f" {current:.6e} {stack:.9f} {fb:.9f} {na:.9f} {ptat:.9e} {gate:.9e} {temp:g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_known_answer():
    # 1 uA of PTAT current, no diode load: 2 uA in the stack, so the logarithms vanish at 27 C
    params = _params(unit_ohm=30e3, diode_load_a=0.0, diode_load_tc1_a_per_k=0.0,
                     pair_slope=2 * 30e3 * 1e-6 / (thermal_voltage(27) * math.log(8)), pair_slope_tc_per_k=0.0)
    assert model_vout(params, 27.0) == pytest.approx(0.51 + 0.2 + 2e-6 * 7 * 30e3, abs=1e-6)


def test_model_temperature_sign():
    flat = _params(vgs_na_tc1_v_per_k=0.0)
    falling = _params(vgs_na_tc1_v_per_k=-1e-3)
    assert model_vout(falling, 77.0) - model_vout(flat, 77.0) == pytest.approx(-0.05, abs=1e-9)
    assert model_vout(falling, -23.0) - model_vout(flat, -23.0) == pytest.approx(0.05, abs=1e-9)


def test_model_load_and_line():
    params = _params(output_ohm=0.2, line_v_per_v=0.015, fit_vin_v=1.8)
    base = model_vout(params, 27.0, vin=1.8, load=1e-3)
    assert model_vout(params, 27.0, vin=1.8, load=51e-3) - base == pytest.approx(-0.01)
    assert model_vout(params, 27.0, vin=1.98, load=1e-3) - base == pytest.approx(0.0027)


def test_fit_recovers_known_parameters(tmp_path):
    temps = modelcheck.temperature_grid(-40, 105, 14.5)
    path = _core_table(tmp_path / "core.txt", TRUTH, temps)
    params, points = fit_core(path, temps)
    assert params["unit_ohm"] == pytest.approx(30e3, rel=1e-4)
    assert params["unit_tc1_per_k"] == pytest.approx(-2.3e-3, rel=1e-3)
    assert params["pair_slope"] == pytest.approx(1.05, rel=1e-4)
    assert params["diode_load_a"] == pytest.approx(1.6e-6, rel=1e-3)
    assert params["slope_na"] == pytest.approx(1.5, rel=1e-3)
    assert params["vgs_boost_tc1_v_per_k"] == pytest.approx(-0.9e-3, rel=1e-3)
    full = dict(params, **modelcheck.fixed_parameters())
    balanced = np.array([_stack_current(TRUTH, t)[2] for t in temps])
    assert points["balanced"] == pytest.approx(balanced, rel=1e-4)
    assert model_vout(full, temps) == pytest.approx(points["vout"], abs=2e-4)


@pytest.mark.parametrize("model, transistors, worst, where", [
    ([1.200, 1.205, 1.210], [1.203, 1.200, 1.210], 0.005, 1.0),
    ([1.203, 1.200, 1.210], [1.200, 1.205, 1.210], 0.005, 1.0),
    ([1.200, 1.200, 1.210], [1.204, 1.200, 1.203], 0.007, 2.0),
    ([1.204, 1.200, 1.203], [1.200, 1.200, 1.210], 0.007, 2.0),
])
def test_worst_error_in_both_orders(model, transistors, worst, where):
    error, temp = worst_error([0.0, 1.0, 2.0], model, [0.0, 1.0, 2.0], transistors)
    assert error == pytest.approx(worst)
    assert temp == where


def test_worst_error_needs_the_same_temperatures():
    with pytest.raises(MeasureError):
        worst_error([0.0, 1.0], [1.2, 1.2], [0.0, 2.0], [1.2, 1.2])


@pytest.mark.parametrize("name", ["missing_core.txt", "garbled_core.txt", "short_core.txt"])
def test_bad_core_table_fails(name):
    with pytest.raises(MeasureError):
        fit_core(CASES / name, modelcheck.temperature_grid(-40, 105, 14.5))


@pytest.mark.parametrize("name", ["missing_params.txt", "garbled_params.txt"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(MeasureError):
        read_parameters(CASES / name)


def test_balance_without_crossing_fails():
    with pytest.raises(MeasureError):
        modelcheck.balance([1e-6, 2e-6, 3e-6], [-3e-5, -2e-5, -1e-5])


def test_records_read_the_agreement_of_their_own_corner(tmp_path):
    from meas.modelrecords import agreement
    folder = tmp_path / "ss_cold" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "model_agreement,tt,2.4,mV,schematic\n"
                                       "model_agreement,ss_cold,2.705,mV,schematic\n")
    assert agreement(tmp_path, "ss_cold") == pytest.approx(2.705)
    with pytest.raises(MeasureError):
        agreement(tmp_path, "ff_hot")
