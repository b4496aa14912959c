"""Sums the wiring capacitors on one net of a C-only extracted netlist."""

import math
import re
import sys

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)$")


def fail(message):
    print(f"net_cap.py: {message}", file=sys.stderr)
    sys.exit(1)


def farads(text, where):
    match = VALUE.match(text)
    if not match:
        fail(f"{where}: unreadable value {text}")
    try:
        value = float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        fail(f"{where}: unreadable value {text}")
    if not math.isfinite(value) or value <= 0:
        fail(f"{where}: value {text} is not a positive capacitance")
    return value


def neighbours(path, net):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")

    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        where = f"{path}:{number}"
        if len(words) != 4:
            fail(f"{where}: a capacitor needs two nodes and a value: {line}")
        first, second = words[1], words[2]
        value = farads(words[3], where)
        if first == second:
            fail(f"{where}: both ends on {first}")
        if net in (first, second):
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + value
    if not found:
        fail(f"{path}: no wiring capacitor on {net}")
    return found


def main(argv):
    if len(argv) != 3:
        fail("usage: net_cap.py NETLIST NET")
    path, net = argv[1], argv[2]
    found = neighbours(path, net)
    total = sum(found.values())
    print(f"{net} {total * 1e15:.2f} fF")
    for other in sorted(found, key=lambda name: (-found[name], name)):
        print(f"  to {other} {found[other] * 1e15:.2f} fF")


if __name__ == "__main__":
    main(sys.argv)
