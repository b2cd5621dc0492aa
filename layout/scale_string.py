"""Copy of an extracted netlist with the units of one resistor string made longer or shorter.

Run as `python3 layout/scale_string.py NETLIST START FACTOR COPY`: the string is the chain of
resistors from net START to vss, each unit's l is multiplied by FACTOR.
"""
import re
import sys
from pathlib import Path

RESISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(rhigh|rppd)\s", re.IGNORECASE)
LENGTH = re.compile(r"\bl=([0-9.eE+-]+)(m|u|n)?\b")
SCALE = {"m": 1e-3, "u": 1e-6, "n": 1e-9, None: 1.0}


def string_lines(lines, start):
    """Line numbers of the resistors from start to vss, followed through nets that join exactly two resistors."""
    ends = {}
    for number, line in enumerate(lines):
        found = RESISTOR.match(line)
        if found and found.group(2) != found.group(3):
            for net in found.group(2, 3):
                ends.setdefault(net, []).append(number)
    chain, net, previous = [], start, None
    while net != "vss":
        onward = [number for number in ends.get(net, []) if number != previous]
        if len(onward) != 1 or (net != start and len(ends[net]) != 2):
            sys.exit(f"scale_string: net {net} is not a string node ({len(ends.get(net, []))} resistor ends)")
        previous = onward[0]
        chain.append(previous)
        a, b = RESISTOR.match(lines[previous]).group(2, 3)
        net = b if a == net else a
    return chain


def main(argv):
    source, start, factor, copy = argv
    lines = Path(source).read_text().splitlines()
    for number in string_lines(lines, start):
        found = LENGTH.search(lines[number])
        length = float(found.group(1)) * SCALE[found.group(2)] * float(factor)
        lines[number] = lines[number][:found.start()] + f"l={length:.6e}" + lines[number][found.end():]
        print(lines[number])
    Path(copy).parent.mkdir(parents=True, exist_ok=True)
    Path(copy).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
