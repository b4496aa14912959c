#!/usr/bin/env python3
"""Differential S11 at tt by a second path: scikit-rf on the lumped half
circuit of the match, against the sparam bench's Sdd11 from ngspice .sp.

    python3 crosscheck/s11.py --fixture benches/fixture.inc \\
        --switch studies/band_switch/report.md --card CAP_CARD \\
        --match-cap build/netlist/match_cap.spice RUN_DIR
"""
import argparse
import math
import re
import sys

import numpy as np
import skrf
from skrf.circuit import Circuit
from skrf.media import DefinedGammaZ0

LIMIT_GAMMA = 0.02
LIMIT_MINIMUM = 0.02
Z0 = 50.0
Q = 8
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class CrossCheckError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise CrossCheckError(f"{text} is no number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise CrossCheckError(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        raise CrossCheckError(f"{path}: not a text file")


def fixture(path):
    """L1, L2 and f0 of the bench fixture, whose inductors must be L + R for Q = 8."""
    text = read_text(path)
    params = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        params[match.group(1).lower()] = match.group(2)

    values = {}
    for name in ("l1", "l2", "f0"):
        if name not in params:
            raise CrossCheckError(f"{path}: no .param {name}")
        try:
            values[name] = spice_number(params[name])
        except CrossCheckError as error:
            raise CrossCheckError(f"{path}: {name}: {error}")
        if values[name] <= 0:
            raise CrossCheckError(f"{path}: {name} = {params[name]} must be positive")

    for resistor, inductor in (("R1P", "l1"), ("R1N", "l1"), ("R2P", "l2"), ("R2N", "l2")):
        pattern = rf"^{resistor}\s+\S+\s+\S+\s+\{{2\*pi\*f0\*{inductor}/{Q}\}}\s*$"
        if not re.search(pattern, text, re.M):
            raise CrossCheckError(f"{path}: {resistor} is not 2 pi f0 {inductor} / {Q}")
    return values


def switch_off(path):
    """Off-state pi of MS at the chosen (bold) width of the band switch study, in farads."""
    lines = read_text(path).splitlines()
    header = None
    for index, line in enumerate(lines):
        if line.startswith("| W (um)"):
            header = index
            break
    if header is None:
        raise CrossCheckError(f"{path}: no results table")

    columns = [cell.strip() for cell in lines[header].strip("|").split("|")]
    try:
        series = columns.index("Cp off series (fF)")
        shunt = columns.index("Cp off shunt D / S (fF)")
    except ValueError:
        raise CrossCheckError(f"{path}: no off-state Cp columns")

    chosen = []
    for line in lines[header + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0].startswith("**"):
            chosen.append(cells)
    if len(chosen) != 1:
        raise CrossCheckError(f"{path}: {len(chosen)} chosen widths, expected 1")

    cells = chosen[0]
    try:
        drain, source = (float(value) for value in cells[shunt].split("/"))
        values = (float(cells[series]), drain, source)
    except (ValueError, IndexError):
        raise CrossCheckError(f"{path}: garbled row {cells[0]}")
    if min(values) <= 0:
        raise CrossCheckError(f"{path}: Cp of row {cells[0]} must be positive")
    return tuple(value * 1e-15 for value in values)


def mim_side(card_path, netlist_path):
    """CP of match_cap by hand: the card's area capacitance on each unit's drawn w and l."""
    card = read_text(card_path)
    terms = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^{{}}+]+)\+corner_factor\*([^{{}}]+)\}}",
                          card, re.M)
        if not match:
            raise CrossCheckError(f"{card_path}: no {name}")
        try:
            terms[name] = float(match.group(1)) + float(match.group(2))
        except ValueError:
            raise CrossCheckError(f"{card_path}: garbled {name}")

    dw_um = terms["sw_cap_mim_dw"] * 1e6
    total = 0.0
    units = 0
    for line in read_text(netlist_path).splitlines():
        if not line.startswith("XCP_"):
            continue

        # w and l only: a multiplier or any other parameter is refused, not ignored
        match = re.fullmatch(r"XCP_\S+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)\s*", line)
        if not match:
            raise CrossCheckError(f"{netlist_path}: garbled unit: {line}")
        try:
            width, length = (spice_number(value) for value in match.groups())
        except CrossCheckError as error:
            raise CrossCheckError(f"{netlist_path}: {error}")
        total += terms["sw_cap_mim_ca"] * (width + dw_um) * (length + dw_um)
        units += 1
    if units == 0:
        raise CrossCheckError(f"{netlist_path}: no CP units")
    return total


def sweep(path, names):
    """Frequency and one complex column pair of a wrdata file with vector names."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", *names]:
        raise CrossCheckError(f"{path}: header is not frequency {' '.join(names)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CrossCheckError(f"{path}: line {number} is garbled")
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise CrossCheckError(f"{path}: line {number} is garbled")
        rows.append(row)
    if len(rows) < 3:
        raise CrossCheckError(f"{path}: {len(rows)} points, at least 3 needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CrossCheckError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def lumped_gamma(frequency, values, switch, c_mim, z_gate):
    """Reflection of one side, 50 ohm, with the gate network as a one-port."""
    band = skrf.Frequency.from_f(frequency, unit="Hz")
    media = DefinedGammaZ0(frequency=band, z0=Z0)
    omega = 2 * math.pi * values["f0"]
    port = Circuit.Port(band, "rf", z0=Z0)
    ground = Circuit.Ground(band, "ground", z0=Z0)
    l1 = media.inductor(values["l1"], name="l1")
    r1 = media.resistor(omega * values["l1"] / Q, name="r1")
    l2 = media.inductor(values["l2"], name="l2")
    r2 = media.resistor(omega * values["l2"] / Q, name="r2")
    c = media.capacitor(c_mim, name="c")
    half = z_gate / 2
    gate = skrf.Network(frequency=band, s=((half - Z0) / (half + Z0)).reshape(-1, 1, 1),
                        z0=Z0, name="gate")

    rf_node = [(port, 0), (l1, 0)]
    a_node = [(r1, 1), (c, 0)]
    grounded = [(ground, 0)]
    if switch is not None:
        series, drain, source = switch
        c_series = media.capacitor(series, name="cs")
        c_drain = media.capacitor(drain, name="cd")
        c_source = media.capacitor(source, name="cx")
        rf_node += [(c_series, 0), (c_drain, 0)]
        a_node += [(c_series, 1), (c_source, 0)]
        grounded += [(c_drain, 1), (c_source, 1)]

    connections = [
        rf_node,
        [(l1, 1), (r1, 0)],
        a_node,
        [(c, 1), (l2, 0)],
        [(l2, 1), (r2, 0)],
        [(r2, 1), (gate, 0)],
        grounded,
    ]
    return Circuit(connections).network.s[:, 0, 0]


def minimum(frequency, gamma, label):
    index = int(np.argmin(np.abs(gamma)))
    if index in (0, len(gamma) - 1):
        raise CrossCheckError(f"the {label} minimum lies at the sweep end, "
                              f"{frequency[index] / 1e9:.3f} GHz")
    return frequency[index]


def judge(frequency, gamma_sp, gamma_skrf):
    """Pass or fail, and a summary: the worst |delta Gamma| and both minima."""
    difference = np.abs(gamma_sp - gamma_skrf)
    worst = int(np.argmax(difference))
    min_sp = minimum(frequency, gamma_sp, ".sp")
    min_skrf = minimum(frequency, gamma_skrf, "scikit-rf")
    apart = min_skrf / min_sp - 1
    summary = (f"worst |dGamma| {difference[worst]:.4f} at {frequency[worst] / 1e9:.3f} GHz "
               f"(limit {LIMIT_GAMMA}), minimum {min_sp / 1e9:.3f} GHz (.sp) against "
               f"{min_skrf / 1e9:.3f} GHz (scikit-rf), {100 * apart:+.2f} % "
               f"(limit {100 * LIMIT_MINIMUM:.0f} %)")
    return difference[worst] <= LIMIT_GAMMA and abs(apart) <= LIMIT_MINIMUM, summary


def check(options):
    values = fixture(options.fixture)
    switch = switch_off(options.switch)
    c_mim = mim_side(options.card, options.match_cap)
    frequency, gamma_sp = sweep(f"{options.run}/sdd11.txt", ["sdd11_re", "sdd11_im"])
    gate_frequency, z_gate = sweep(f"{options.run}/zgate.txt", ["zgate_re", "zgate_im"])
    if len(gate_frequency) != len(frequency) or np.any(gate_frequency != frequency):
        raise CrossCheckError("sdd11.txt and zgate.txt have different frequencies")

    gamma_skrf = lumped_gamma(frequency, values, switch, c_mim, z_gate)
    passed, summary = judge(frequency, gamma_sp, gamma_skrf)
    bare = np.max(np.abs(gamma_sp - lumped_gamma(frequency, values, None, c_mim, z_gate)))
    details = (f"L1 {values['l1'] * 1e9:.3f} nH, L2 {values['l2'] * 1e9:.3f} nH, "
               f"C {c_mim * 1e15:.1f} fF, MS off {switch[0] * 1e15:.1f} fF series, "
               f"{switch[1] * 1e15:.1f} / {switch[2] * 1e15:.1f} fF shunt; "
               f"without MS the worst |dGamma| is {bare:.4f}")
    return passed, summary, details


def main(argv):
    parser = argparse.ArgumentParser(prog="s11.py")
    parser.add_argument("--fixture", required=True)
    parser.add_argument("--switch", required=True)
    parser.add_argument("--card", required=True)
    parser.add_argument("--match-cap", required=True)
    parser.add_argument("run")
    options = parser.parse_args(argv[1:])

    try:
        passed, summary, details = check(options)
    except CrossCheckError as error:
        print(f"s11 cross-check: FAIL: {error}")
        return 1
    print(f"s11 cross-check: {'PASS' if passed else 'FAIL'}: {summary}")
    print(details)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
