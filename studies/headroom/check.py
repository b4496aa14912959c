"""Holds a headroom run's log to its figures and the MPL copy to MPL."""

import math
import os
import re
import sys

FIGURES = [
    "quad_vds_op", "quad_m3_series_ohm_op", "gm_vds_op", "gm_vdsat_op",
    "mpl_vds_op", "mpl_vdsat_op", "mpl_margin_op_mv", "mpl_current_op_ua",
    "quad_below_vdsat", "quad_below_vdsat_30", "quad_charge_below_vdsat",
    "quad_conducting", "quad_vds_min", "quad_reversed",
    "quad_m3_series_ohm_lo", "gm_below_vdsat", "gm_vds_min",
    "mpl_margin_lo_mv", "mpl_margin_lo_min_mv", "mpl_current_lo_ua",
    "vlob_op", "ifcm_op", "vlob_lo", "ifcm_lo",
]
FIGURES += [f"quad_m{device}_{name}" for device in (3, 4, 5, 6)
            for name in ("vds_op", "vdsat_op")]
FIGURES += [f"quad_m{device}_{name}" for device in (3, 4, 5, 6)
            for name in ("conducting", "below_vdsat", "below_vdsat_30",
                         "charge_below_vdsat", "vds_min")]

# headroom.sp shows each MPL finger and scales the copy's current by this
MPL_FINGERS = 9
COPY_LIMIT = 1e-5

# ngspice goes on after these, so the run must be stopped here
TROUBLE = ("Warning from checkvalid", "unrecognized variable", "Error", "no such device")


def fail(message):
    print(f"check.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        fail(f"{path}: not a text file")


def number(log, text, what):
    try:
        value = float(text)
    except ValueError:
        fail(f"{log}: {what} = {text} is no number")
    return value


def check_figures(log, lines):
    found = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            fail(f"{log}: {name} is printed twice")
        found[name] = number(log, text, name)
    for name in FIGURES:
        if name not in found or not math.isfinite(found[name]):
            fail(f"{log}: no finite {name}")


def show_blocks(log, lines):
    """Device name to vds, vdsat and id: a "device NAME" line, then
    "PARAMETER VALUE" lines."""
    blocks = {}
    device = None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == "device":
            device = words[1]
            blocks[device] = {}
        elif device and len(words) == 2 and words[0] in ("vds", "vdsat", "id"):
            blocks[device][words[0]] = number(log, words[1], f"{device} {words[0]}")
        elif device and words and words[0] != "model":
            device = None
    return blocks


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    log = os.path.join(folder, "run.log")
    lines = read_lines(log)

    for line in lines:
        if any(word in line for word in TROUBLE):
            fail(f"{log}: {line.strip()}")
    check_figures(log, lines)

    blocks = show_blocks(log, lines)
    fingers = [values for name, values in blocks.items() if name.startswith("m.xdut.xmpl[")]
    copies = [values for name, values in blocks.items() if name.startswith("m.xmplsense")]
    if len(fingers) != MPL_FINGERS or len(copies) != 1:
        fail(f"{log}: expected {MPL_FINGERS} MPL fingers and one copy in the show output, "
             f"found {len(fingers)} and {len(copies)}")

    # a schematic with another MPL count would be read with a wrong current
    netlist = os.path.join(folder, "cells.spice")
    drawn = sum(1 for line in read_lines(netlist) if re.match(r"^XMPL\[\d+\] ", line))
    if drawn != MPL_FINGERS:
        fail(f"{netlist}: MPL has {drawn} fingers, headroom.sp reads {MPL_FINGERS}")

    error = 0.0
    for finger in fingers:
        for name in ("vds", "vdsat", "id"):
            if name not in finger or name not in copies[0]:
                fail(f"{log}: MPL {name} missing from the show output")
            if copies[0][name] == 0:
                fail(f"{log}: the MPL copy's {name} is zero")
            error = max(error, abs(finger[name] / copies[0][name] - 1))
    if error > COPY_LIMIT:
        fail(f"the MPL copy differs from MPL by {error:.3e} at the operating point "
             f"(limit {COPY_LIMIT:.0e})")
    print(f"mpl_copy_error = {error:.3e}")


main()
