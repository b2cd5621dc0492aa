"""Plots of the datasheet from the tables that the benches write.

Run as `python3 -m meas.datasheet KIND IMAGE [FOLDER] ...`; see --help of each kind.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import MeasureError, figures
from .table import column, read, tian_gain

CORNERS = {
    "tt": ("", 1.8, 27),
    "ss_cold": ("ss, wcs", 1.62, -40),
    "ff_hot": ("ff, bcs", 1.98, 105),
}
WINDOW = (1.08, 1.32)


def corner_text(corner, with_temperature=True):
    if corner not in CORNERS:
        raise MeasureError(f"unknown corner {corner}")
    process, vin, temperature = CORNERS[corner]
    parts = [process] if process else []
    parts.append(f"VIN {vin:g} V")
    if with_temperature:
        parts.append(f"{temperature} C")
    return f"{corner} ({', '.join(parts)})"


def labelled(pairs):
    """LABEL=FOLDER arguments as (label, folder) pairs."""
    result = []
    for pair in pairs:
        label, separator, folder = pair.partition("=")
        if not separator or not label or not folder:
            raise MeasureError(f"{pair!r} is not LABEL=FOLDER")
        result.append((label, Path(folder)))
    return result


def tempco_curve(folder):
    path = Path(folder) / "tempco.txt"
    data = read(path)
    return column(data, "temp-sweep", path), column(data, "v(vout)", path)


def load_step(folder):
    path = Path(folder) / "tran.txt"
    data = read(path)
    return column(data, "time", path), column(data, "v(vout)", path), column(data, "i(vload)", path)


def startup_curve(folder):
    """Time from the start of the VIN ramp, VOUT, VIN and the current drawn from VIN."""
    path = Path(folder) / "startup.txt"
    data = read(path)
    t = column(data, "time", path)
    supply = column(data, "v(vsupply)", path)
    begin = figures.first_crossing(t, supply, 1e-3)
    return t - begin, column(data, "v(vout)", path), supply, -column(data, "i(vvin)", path)


def loop_gain(folder, load):
    """Frequency, loop gain and phase margin, as the loop bench measures them."""
    f, gain = tian_gain(Path(folder) / f"loop_{load}_v.txt", Path(folder) / f"loop_{load}_i.txt")
    return f, gain, figures.phase_margin(f, gain)


def psrr_curve(folder):
    """Frequency and rejection in dB, from the VOUT response to 1 V of AC on VIN."""
    path = Path(folder) / "psrr.txt"
    data = read(path)
    response = np.abs(column(data, "v(vout)", path))
    if np.any(response <= 0):
        raise MeasureError(f"{path}: zero response")
    return np.real(column(data, "frequency", path)), -20 * np.log10(response)


def window_lines(axes):
    for level in WINDOW:
        axes.axhline(level, color="grey", linestyle=":", linewidth=1)


def save(figure, image):
    figure.tight_layout()
    figure.savefig(image, dpi=80)
    plt.close(figure)


def draw_tempco(args):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    corners = []
    for corner, folder in labelled(args.run):
        temps, vout = tempco_curve(folder)
        axes.plot(temps, vout, marker="o", markersize=3, label=corner_text(corner, with_temperature=False))
        corners.append(corner)
    window_lines(axes)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VOUT (V)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(f"VOUT at 1 mA, {args.netlist}, {', '.join(corners)}", fontsize=10)
    save(figure, args.image)


def draw_load_step(args):
    t, vout, load = load_step(args.folder)
    keep = (t >= args.start * 1e-6) & (t <= args.stop * 1e-6)
    if not np.any(keep):
        raise MeasureError("no samples between --start and --stop")
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    upper.plot(t[keep] * 1e6, vout[keep])
    upper.set_ylabel("VOUT (V)")
    upper.grid(alpha=0.3)
    lower.plot(t[keep] * 1e6, load[keep] * 1e3, color="tab:red")
    lower.set_ylabel("load (mA)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title(f"load steps 5 to 50 to 5 mA, 100 ns edges, {args.netlist}, {corner_text(args.corner)}", fontsize=10)
    save(figure, args.image)


def draw_startup(args):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    for label, folder in labelled(args.run):
        t, vout, supply, current = startup_curve(folder)
        upper.plot(t * 1e6, vout, label=f"VOUT, {label}")
        lower.plot(t * 1e6, current * 1e3, label=label)
    upper.plot(t * 1e6, supply, color="grey", linewidth=1, label="VIN")
    upper.axhline(WINDOW[0], color="grey", linestyle=":", linewidth=1)
    upper.set_ylabel("voltage (V)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.set_ylabel("I(VIN) (mA)")
    lower.set_xlabel("time from the start of the VIN ramp (us)")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3)
    upper.set_title(f"start-up, 10 us VIN ramp, {args.netlist}, {corner_text(args.corner)}", fontsize=10)
    save(figure, args.image)


def draw_loop(args):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4))
    for load in args.loads:
        f, gain, margin = loop_gain(args.folder, load)
        label = f"{load.replace('ma', ' mA')}, PM {margin:.1f} deg"
        upper.semilogx(f, 20 * np.log10(np.abs(gain)), label=label)
        lower.semilogx(f, np.degrees(np.unwrap(np.angle(gain))), label=label)
    upper.axhline(0, color="grey", linestyle=":", linewidth=1)
    lower.axhline(-180, color="grey", linestyle=":", linewidth=1)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3, which="both")
    lower.grid(alpha=0.3, which="both")
    upper.set_title(f"loop gain, 1 uF and 20 mOhm, {args.netlist}, {corner_text(args.corner)}", fontsize=10)
    save(figure, args.image)


def draw_psrr(args):
    f, psrr = psrr_curve(args.folder)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.semilogx(f, psrr)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.set_title(f"PSRR at 1 mA, {args.netlist}, {corner_text(args.corner)}", fontsize=10)
    save(figure, args.image)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.datasheet")
    kinds = parser.add_subparsers(dest="kind", required=True)

    def kind(name, draw):
        command = kinds.add_parser(name)
        command.add_argument("image")
        command.add_argument("--corner", default="tt")
        command.add_argument("--netlist", default="extracted core")
        command.set_defaults(draw=draw)
        return command

    kind("tempco", draw_tempco).add_argument("--run", nargs="+", required=True, metavar="CORNER=FOLDER")

    step = kind("loadstep", draw_load_step)
    step.add_argument("folder")
    step.add_argument("--start", type=float, default=480, help="us")
    step.add_argument("--stop", type=float, default=680, help="us")

    kind("startup", draw_startup).add_argument("--run", nargs="+", required=True, metavar="LABEL=FOLDER")

    loop = kind("loop", draw_loop)
    loop.add_argument("folder")
    loop.add_argument("--loads", nargs="+", default=["1ma", "50ma"])

    kind("psrr", draw_psrr).add_argument("folder")
    args = parser.parse_args(argv)

    try:
        args.draw(args)
    except MeasureError as error:
        print(f"meas.datasheet {args.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
