"""Merge the fingers of each extracted transistor into one instance with ng fingers.

Magic writes every finger of a multi-finger device as its own instance. With some 800 of them
ngspice finds no DC operating point for the regulator (gmin and source stepping fail), while the
same netlist with its fingers merged converges at once. Fingers merge where model, nets (drain
and source in either order), finger W and L and all other parameters agree; W and the junction
areas and perimeters add up. Resistors and device capacitors pass unchanged.

Wiring capacitance is then lumped for ngspice's Sparse solver. Its ordering of the core's 2,100
equations fills in some 45,000 entries when hundreds of wiring capacitors end on the vss port (a
node of its own behind the package) and some 2,000 small coupling capacitors join unrelated nets,
so that each factorisation takes 16 ms. Lumped, it fills in some 6,000, and an operating point
with two DC points takes 3.2 s in place of 66 s. A wiring capacitor to vss ends on the global
ground instead, since it carries microamps, which the package's 50 mOhm and 1 nH would move by
nanovolts. A coupling capacitor below 1 fF between two other nets, neither of them vin, becomes
one capacitor to ground on each net, so every net keeps its total capacitance. Coupling to vin
and every capacitor of 1 fF or more stay as drawn.

    python layout/merge_fingers.py IN OUT
"""

import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("as", "ad", "ps", "pd")
MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
LUMP_BELOW = 1e-15


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)", text, re.IGNORECASE)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """Name, model, nets and parameters of a kit transistor line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or not MOS.match(fields[5]):
        return None
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep or not value:
            raise NetlistError(f"garbled parameter '{field}' in: {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line}")
    return fields[0], fields[5], fields[1:5], params


def merge(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    out = []
    for line in lines:
        device = transistor(line)
        if device is None:
            out.append(line)
            continue
        name, model, (d, g, s, b), params = device
        ng = int(number(params.pop("ng", "1")))
        width = number(params.pop("w"))
        junction = {key: number(params.pop(key, "0")) for key in JUNCTION}
        key = (model, tuple(sorted((d, s))), g, b, f"{width / ng:.6e}", params["l"],
               tuple(sorted(params.items())))
        if key in groups:
            group = groups[key]
            group["ng"] += ng
            group["w"] += width
            for k in JUNCTION:
                group[k] += junction[k]
        else:
            groups[key] = dict(name=name, model=model, nets=(d, g, s, b), ng=ng, w=width,
                               params=params, **junction)
            out.append(key)
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        extra = " ".join(f"{k}={v}" for k, v in group["params"].items() if k != "l")
        sizes = " ".join(f"{k}={group[k]:.6g}" for k in JUNCTION)
        merged.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} "
                      f"w={group['w']:.6g} l={group['params']['l']} ng={group['ng']} {sizes} {extra}".rstrip())
    return merged


def lump(lines):
    """Wiring capacitors to vss moved to ground, small couplings split to ground, one to ground a net."""
    out = []
    grounded = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            out += [f"Cg{i} {net} 0 {farads:.6g}" for i, (net, farads) in enumerate(grounded.items())]
            grounded = {}
        if not fields or fields[0][0] not in "Cc":
            out.append(line)
            continue
        if len(fields) != 4:
            raise NetlistError(f"garbled capacitor: {line}")
        name, a, b, value = fields
        farads = number(value)
        a, b = ("0" if net == "vss" else net for net in (a, b))
        if "0" in (a, b) or (farads < LUMP_BELOW and "vin" not in (a, b)):
            for net in (a, b):
                if net != "0":
                    grounded[net] = grounded.get(net, 0.0) + farads
        else:
            out.append(f"{name} {a} {b} {value}")
    if grounded:
        raise NetlistError("wiring capacitance after the last .ends")
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    try:
        with open(argv[1]) as f:
            text = f.read()
        merged = lump(merge(text))
    except (OSError, NetlistError) as error:
        raise SystemExit(f"merge_fingers: {error}")
    with open(argv[2], "w") as f:
        f.write(f"* generated by layout/merge_fingers.py from {argv[1]}; do not edit\n")
        f.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv)
