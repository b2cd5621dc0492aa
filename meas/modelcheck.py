"""Fit of the gavrefless_ldo Verilog-A model from block simulations, and its agreement with the transistors."""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from . import MeasureError
from .table import column, read

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "gavrefless_ldo.osdi"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS0 = 273.15
TNOM_C = 27.0

# design values of the core
PAIR_RATIO = 8
REF_UNITS = 2
FB_UNITS = 7
K_P = 8
K_N = 4

TEMPERATURES = (-40.0, 105.0, 14.5)
FIT_LOAD_A = 1e-3
HEAVY_LOAD_A = 50e-3
VOUT_NOMINAL = 1.2
STACK_REF_A = 2e-6
STACK_SWEEP = (0.3e-6, 8e-6, 0.1e-6)

# the stack devices are fitted where the stack runs, within this factor of the balanced current
STACK_SPAN = 1.5


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + CELSIUS0) / CHARGE


def temperature_grid(start, stop, step):
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count + 1)
    if not math.isclose(grid[-1], stop, abs_tol=1e-9):
        raise MeasureError(f"a step of {step} C does not reach {stop} C from {start} C")
    return grid


def sweep_text(start, stop, step):
    return f"{start:g} {stop:g} {step:g}"


def crossing(x, y, level=0.0):
    """First x at which y rises through level, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    for index in range(1, x.size):
        if y[index - 1] < level <= y[index]:
            share = (level - y[index - 1]) / (y[index] - y[index - 1])
            return float(x[index - 1] + share * (x[index] - x[index - 1]))
    raise MeasureError(f"no rising crossing of {level:g}")


def split_by_temperature(temp, temps, path):
    """Row indices of each temperature of a sweep nested inside temperature."""
    groups = []
    for target in temps:
        rows = np.flatnonzero(np.abs(temp - target) < 1e-6)
        if rows.size < 2:
            raise MeasureError(f"{path}: no sweep at {target:g} C")
        groups.append(rows)
    if sum(rows.size for rows in groups) != temp.size:
        raise MeasureError(f"{path}: rows at temperatures outside the grid")
    return groups


def polynomial(dt, values, degree):
    """Coefficients c0, c1, ... of values = c0 + c1 dt + c2 dt^2 ..."""
    if len(values) <= degree:
        raise MeasureError(f"{len(values)} points cannot fit degree {degree}")
    return np.polynomial.polynomial.polyfit(dt, values, degree)


def pass_source_gate(path, temps, loads):
    """Source-gate voltage of the pass array at each load and temperature."""
    data = read(path)
    vsg = column(data, "v-sweep", path)
    current = column(data, "i(vdrain)", path)
    temp = column(data, "v(tnode)", path)
    result = {load: [] for load in loads}
    for rows in split_by_temperature(temp, temps, path):
        for load in loads:
            result[load].append(crossing(vsg[rows], current[rows], load))
    return {load: np.array(values) for load, values in result.items()}


def balance(stack, gate_current):
    """Stack current at which the second stage needs no current from the held gate."""
    return crossing(stack, gate_current)


def at_balance(stack, gate_current, values):
    return float(np.interp(balance(stack, gate_current), stack, values))


def fit_core(path, temps):
    """Model parameters of the multiplier, comparator and stack from the core bench."""
    data = read(path)
    current = column(data, "i-sweep", path)
    vstack = column(data, "v(stack)", path)
    vfb = column(data, "v(xcore.xea_fb)", path)
    vnb = column(data, "v(xcore.xea_nb)", path)
    iptat = column(data, "i(vbias)", path)
    igate = column(data, "i(vgate)", path)
    temp = column(data, "v(tnode)", path)
    groups = split_by_temperature(temp, temps, path)

    balanced, ptat, r_fb, vout = [], [], [], []
    for rows in groups:
        stack = current[rows]
        balanced.append(balance(stack, igate[rows]))
        ptat.append(at_balance(stack, igate[rows], iptat[rows]))
        r_fb.append(at_balance(stack, igate[rows], (vstack[rows] - vfb[rows]) / stack))
        vout.append(at_balance(stack, igate[rows], vstack[rows]))
    balanced, ptat, r_fb, vout = map(np.array, (balanced, ptat, r_fb, vout))
    dt = temps - TNOM_C
    ut = thermal_voltage(temps)

    # rhigh unit, shared by R_FB and R_REF
    unit = polynomial(dt, r_fb / FB_UNITS, 2)
    params = {
        "unit_ohm": unit[0],
        "unit_tc1_per_k": unit[1] / unit[0],
        "unit_tc2_per_k2": unit[2] / unit[0],
    }
    unit_fit = np.polynomial.polynomial.polyval(dt, unit)

    # multiplier: I_PTAT R_REF = n U_T ln K
    slope = ptat * REF_UNITS * unit_fit / (ut * math.log(PAIR_RATIO))
    pair = polynomial(dt, slope, 1)
    params["pair_slope"] = pair[0]
    params["pair_slope_tc_per_k"] = pair[1] / pair[0]

    # comparator: K_N I_NA = K_P I_PTAT + I_PD
    diode = polynomial(dt, K_N * balanced - K_P * ptat, 2)
    params["diode_load_a"] = diode[0]
    params["diode_load_tc1_a_per_k"] = diode[1]
    params["diode_load_tc2_a_per_k2"] = diode[2]

    # stack devices near their own balanced current
    rows_near = []
    for rows, target, step in zip(groups, balanced, dt):
        near = rows[(current[rows] > target / STACK_SPAN) & (current[rows] < target * STACK_SPAN)]
        if near.size < 3:
            raise MeasureError(f"{path}: fewer than three stack points near {target:.3g} A")
        rows_near.append(near)
    near = np.concatenate(rows_near)
    dts = temp[near] - TNOM_C
    logs = thermal_voltage(temp[near]) * np.log(current[near] / STACK_REF_A)
    design = np.column_stack((np.ones_like(dts), dts, dts**2, logs))
    for name, vgs in (("na", vnb[near]), ("boost", vfb[near] - vnb[near])):
        coefficients, *_ = np.linalg.lstsq(design, vgs, rcond=None)
        params[f"vgs_{name}_v"] = coefficients[0]
        params[f"vgs_{name}_tc1_v_per_k"] = coefficients[1]
        params[f"vgs_{name}_tc2_v_per_k2"] = coefficients[2]
        params[f"slope_{name}"] = coefficients[3]
    return params, {"balanced": balanced, "ptat": ptat, "vout": vout}


def fixed_parameters():
    return {
        "pair_ratio": PAIR_RATIO,
        "ref_units": REF_UNITS,
        "fb_units": FB_UNITS,
        "k_p": K_P,
        "k_n": K_N,
        "stack_ref_a": STACK_REF_A,
        "fit_load_a": FIT_LOAD_A,
        "tnom_c": TNOM_C,
    }


def model_vout(params, temp_c, vin=None, load=None):
    """The model's equations, as in model/gavrefless_ldo.va."""
    p = params
    dt = np.asarray(temp_c, dtype=float) - p["tnom_c"]
    ut = thermal_voltage(temp_c)
    unit = p["unit_ohm"] * (1 + p["unit_tc1_per_k"] * dt + p["unit_tc2_per_k2"] * dt**2)
    i_ptat = p["pair_slope"] * (1 + p["pair_slope_tc_per_k"] * dt) * ut * math.log(p["pair_ratio"]) / (p["ref_units"] * unit)
    i_pd = p["diode_load_a"] + p["diode_load_tc1_a_per_k"] * dt + p["diode_load_tc2_a_per_k2"] * dt**2
    i_na = (p["k_p"] * i_ptat + i_pd) / p["k_n"]
    if np.any(i_na <= 0):
        raise MeasureError("the model's stack current is not positive")
    stack = ut * np.log(i_na / p["stack_ref_a"])
    vgs_na = p["vgs_na_v"] + p["vgs_na_tc1_v_per_k"] * dt + p["vgs_na_tc2_v_per_k2"] * dt**2 + p["slope_na"] * stack
    vgs_boost = (p["vgs_boost_v"] + p["vgs_boost_tc1_v_per_k"] * dt + p["vgs_boost_tc2_v_per_k2"] * dt**2
                 + p["slope_boost"] * stack)
    vout = vgs_na + vgs_boost + i_na * p["fb_units"] * unit
    if vin is not None:
        vout = vout + p.get("line_v_per_v", 0.0) * (vin - p["fit_vin_v"])
    if load is not None:
        vout = vout - p.get("output_ohm", 0.0) * (load - p["fit_load_a"])
    return vout


def stack_voltage_at_balance(path):
    data = read(path)
    stack = column(data, "i-sweep", path)
    return at_balance(stack, column(data, "i(vgate)", path), column(data, "v(stack)", path))


def worst_error(temps_a, values_a, temps_b, values_b):
    """Largest |a - b| over a shared temperature grid, and its temperature."""
    temps_a, temps_b = np.asarray(temps_a, dtype=float), np.asarray(temps_b, dtype=float)
    if temps_a.shape != temps_b.shape or not np.allclose(temps_a, temps_b, atol=1e-6):
        raise MeasureError("the model and the transistors were run at different temperatures")
    error = np.abs(np.asarray(values_a, dtype=float) - np.asarray(values_b, dtype=float))
    index = int(np.argmax(error))
    return float(error[index]), float(temps_a[index])


def write_deck(template, path, **fields):
    text = Template(Path(template).read_text()).substitute(**fields)
    path.write_text(text)
    return path


def run_deck(path, folder):
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        # the shared board parts include their neighbours through $ROOT, as in signoff's own runs
        environment = {**os.environ, "ROOT": str(ROOT)}
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "aborted" in text or "Timestep too small" in text:
        lines = [line for line in text.splitlines() if "rror" in line or "abort" in line]
        raise MeasureError(f"{path.name} failed: {'; '.join(lines[:3]) or 'exit ' + str(result.returncode)}")
    return log


def model_table(params, osdi, folder, temps, vin, load, table):
    parameters = " ".join(f"{name}={value:.10g}" for name, value in sorted(params.items()))
    deck = write_deck(ROOT / "model" / "gavrefless_ldo.sp", folder / f"{Path(table).stem}.sp", osdi=osdi,
                      parameters=parameters, vin=f"{vin:g}", load=f"{load:g}",
                      temperatures=sweep_text(*temps), folder=folder, table=table)
    run_deck(deck, folder)
    return column(read(folder / table), "v(vout)", folder / table)


def write_parameters(params, path):
    path.write_text("".join(f"{name} = {params[name]:.10g}\n" for name in sorted(params)))


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            if not equals:
                raise ValueError("no '='")
            params[name.strip()] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    missing = set(fixed_parameters()) - set(params)
    if missing:
        raise MeasureError(f"{path}: no {', '.join(sorted(missing))}")
    return params


def fit(folder, header, netlist, vin, temp_c):
    """Run the pass and core benches in folder and return the model's parameters."""
    temps = temperature_grid(*TEMPERATURES)
    deck = write_deck(ROOT / "benches" / "modelcheck_pass.sp", folder / "pass.sp", header=header, netlist=netlist,
                      vin=f"{vin:g}", vout_nominal=VOUT_NOMINAL, temperatures=sweep_text(*TEMPERATURES), folder=folder)
    run_deck(deck, folder)
    source_gate = pass_source_gate(folder / "pass.txt", temps, (FIT_LOAD_A, HEAVY_LOAD_A))

    # gate voltage against temperature for the behavioural source of the core bench
    dt = temps - TNOM_C
    light = polynomial(dt, source_gate[FIT_LOAD_A], 3)
    heavy = polynomial(dt, source_gate[HEAVY_LOAD_A], 3)
    here = temp_c - TNOM_C
    shift = np.polynomial.polynomial.polyval(here, heavy) - np.polynomial.polynomial.polyval(here, light)
    expression = " + ".join(f"({c:.10g})*pow(temper-{TNOM_C:g},{k})" for k, c in enumerate(light))
    line_vin = 1.62 if vin > 1.8 else 1.98

    deck = write_deck(ROOT / "benches" / "modelcheck_core.sp", folder / "core.sp", header=header, netlist=netlist,
                      source_gate=expression, heavy_shift=f"{-shift:.10g}", line_vin=f"{line_vin:g}", vin=f"{vin:g}",
                      stack_sweep=sweep_text(*STACK_SWEEP), temperatures=sweep_text(*TEMPERATURES), folder=folder)
    run_deck(deck, folder)
    params, points = fit_core(folder / "core.txt", temps)
    params.update(fixed_parameters())
    params["fit_vin_v"] = vin

    # load and line terms from the stack voltage at balance, at the corner's temperature
    base = float(np.interp(temp_c, temps, points["vout"]))
    params["output_ohm"] = max(1e-3, (base - stack_voltage_at_balance(folder / "heavy.txt")) / (HEAVY_LOAD_A - FIT_LOAD_A))
    params["line_v_per_v"] = (stack_voltage_at_balance(folder / "line.txt") - base) / (line_vin - vin)
    return params, points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.modelcheck")
    parser.add_argument("--osdi", default=str(OSDI))
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vin = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        print(f"modelcheck: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        if not Path(args.osdi).is_file():
            raise MeasureError(f"{args.osdi}: no compiled model (make model)")
        params, _ = fit(folder, header, netlist, vin, temp_c)
        write_parameters(params, folder / "model_params.txt")
        temps = temperature_grid(*TEMPERATURES)

        model = model_table(params, args.osdi, folder, TEMPERATURES, vin, FIT_LOAD_A, "model.txt")
        deck = write_deck(ROOT / "benches" / "modelcheck_regulator.sp", folder / "regulator.sp", header=header,
                          netlist=netlist, pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"), root=ROOT,
                          load=f"{FIT_LOAD_A:g}", temperatures=sweep_text(*TEMPERATURES), folder=folder)
        run_deck(deck, folder)
        regulator = column(read(folder / "regulator.txt"), "v(vout)", folder / "regulator.txt")
        if len(model) != len(temps) or len(regulator) != len(temps):
            raise MeasureError("a temperature sweep has the wrong number of points")
        error, where = worst_error(temps, model, temps, regulator)
    except MeasureError as error:
        print(f"modelcheck: {error}", file=sys.stderr)
        return 1
    for temp, a, b in zip(temps, model, regulator):
        print(f"# {temp:6.1f} C  model {a:.5f} V  regulator {b:.5f} V  {1e3 * (a - b):+.2f} mV")
    print(f"max_error_mv = {error * 1e3:.3f}")
    print(f"worst_temp_c = {where:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
