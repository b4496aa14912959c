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

# ngspice goes on after these, so the run must be stopped here
TROUBLE = ("Warning from checkvalid", "unrecognized variable", "Error", "no such device")


def fail(message):
    print(f"check.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(log) as handle:
        lines = handle.read().splitlines()

    for line in lines:
        if any(word in line for word in TROUBLE):
            fail(f"{log}: {line.strip()}")

    figures = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in FIGURES:
        if name not in figures or not math.isfinite(figures[name]):
            fail(f"{log}: no finite {name}")

    # show blocks: a "device NAME" line, then "PARAMETER VALUE" lines
    blocks = {}
    device = None
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] == "device":
            device = words[1]
            blocks[device] = {}
        elif device and len(words) == 2 and words[0] in ("vds", "vdsat", "id"):
            blocks[device][words[0]] = float(words[1])
        elif device and words and words[0] != "model":
            device = None

    fingers = [values for name, values in blocks.items() if name.startswith("m.xdut.xmpl[")]
    copies = [values for name, values in blocks.items() if name.startswith("m.xmplsense")]
    if len(fingers) != MPL_FINGERS or len(copies) != 1:
        fail(f"{log}: expected {MPL_FINGERS} MPL fingers and one copy in the show output, "
             f"found {len(fingers)} and {len(copies)}")

    # a schematic with another MPL count would be read with a wrong current
    netlist = os.path.join(os.environ["SIGNOFF_DIR"], "cells.spice")
    if not os.path.isfile(netlist):
        fail(f"no netlist {netlist}")
    with open(netlist) as handle:
        drawn = sum(1 for line in handle if re.match(r"^XMPL\[\d+\] ", line))
    if drawn != MPL_FINGERS:
        fail(f"{netlist}: MPL has {drawn} fingers, headroom.sp reads {MPL_FINGERS}")

    error = 0.0
    for finger in fingers:
        for name in ("vds", "vdsat", "id"):
            if name not in finger or name not in copies[0]:
                fail(f"{log}: MPL {name} missing from the show output")
            error = max(error, abs(finger[name] / copies[0][name] - 1))
    print(f"mpl_copy_error = {error:.3e}")
    if error > 1e-5:
        fail("the MPL copy does not match MPL at the operating point")


main()
