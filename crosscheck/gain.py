#!/usr/bin/env python3
"""Conversion gain at tt by a second path: core_gain_db from the conv bench
against (2/pi) gm R_L from the op bench's operating point.

    python3 crosscheck/gain.py OP_LOG CONV_LOG
"""
import math
import re
import sys

LIMIT_DB = 1.5
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")


class CrossCheckError(Exception):
    pass


def figures(path, names):
    """The named figures of one ngspice log, each printed exactly once."""
    try:
        with open(path) as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise CrossCheckError(f"{path}: {error.strerror}")

    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise CrossCheckError(f"{path}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise CrossCheckError(f"{path}: {name} = {text} is no number")
        if not math.isfinite(value):
            raise CrossCheckError(f"{path}: {name} = {text} is not finite")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise CrossCheckError(f"{path}: no {', '.join(missing)}")
    return found


def compare(gm_ms, rout_ohm, core_gain_db):
    """Hand gain in dB and its difference from the bench's."""
    if gm_ms <= 0 or rout_ohm <= 0:
        raise CrossCheckError(f"gm_ms {gm_ms} and rout_ohm {rout_ohm} must be positive")
    hand_db = 20 * math.log10(2 / math.pi * gm_ms * 1e-3 * rout_ohm)
    return hand_db, core_gain_db - hand_db


def main(argv):
    if len(argv) != 3:
        print("usage: gain.py OP_LOG CONV_LOG", file=sys.stderr)
        return 2
    try:
        op = figures(argv[1], ["gm_ms", "rout_ohm"])
        conv = figures(argv[2], ["core_gain_db"])
        hand_db, difference = compare(op["gm_ms"], op["rout_ohm"], conv["core_gain_db"])
    except CrossCheckError as error:
        print(f"gain cross-check: FAIL: {error}")
        return 1

    verdict = "PASS" if abs(difference) <= LIMIT_DB else "FAIL"
    print(f"gain cross-check: {verdict}: core_gain_db {conv['core_gain_db']:.2f} dB, "
          f"(2/pi) gm R_L {hand_db:.2f} dB (gm {op['gm_ms']:.3f} mS, R_L {op['rout_ohm']:.1f} ohm), "
          f"difference {difference:+.2f} dB (limit {LIMIT_DB} dB)")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
