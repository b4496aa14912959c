#!/usr/bin/env python3
"""Checks that twotone reads a settled IIP3 and an IM3 slope of 3 dB per dB."""
import argparse
import datetime
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = "studies/settling/check.py"

LEVELS = (-25, -20)
SETTLING = (100, 300)
FIGURES = ("ptone", "iip3_low", "iip3_high", "fund_low_db", "fund_high_db", "im3_low_db", "im3_high_db")
BINS = {
    "low": ("iip3_low", "fund_low_db", "im3_low_db", "bins 3 and 2"),
    "high": ("iip3_high", "fund_high_db", "im3_high_db", "bins 4 and 5"),
}

LIMIT_DB = 0.1
SLOPE_LEAST = 2.9
SLOPE_MOST = 3.1
PTONE_SLACK_DB = 0.01

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE = re.compile(r"(\w+)\s*=\s*(.*?)\s*")

# ngspice goes on after these, with whatever the vectors held before
TROUBLE = re.compile(r"^\s*error\b|Warning from checkvalid", re.I)


def fail(*messages):
    for message in messages:
        print(f"settling: {message}", file=sys.stderr)
    sys.exit(1)


def read_log(path, level):
    """The figures of one run, or the list of what is wrong with its log."""
    if not os.path.isfile(path):
        return None, [f"no log {path}"]
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()

    problems = []
    found = {}
    for number, line in enumerate(lines, 1):
        if TROUBLE.search(line):
            problems.append(f"{path}: line {number}: {line.strip()}")
            continue
        match = FIGURE.fullmatch(line)
        if match and match.group(1) in FIGURES:
            found.setdefault(match.group(1), []).append((match.group(2), number))

    figures = {}
    for name in FIGURES:
        entries = found.get(name, [])
        if not entries:
            problems.append(f"{path}: {name} is missing")
            continue
        if len(entries) > 1:
            where = ", ".join(str(number) for _, number in entries)
            problems.append(f"{path}: {name} appears {len(entries)} times (lines {where})")
            continue
        text, number = entries[0]
        value = float(text) if NUMBER.fullmatch(text) else math.nan
        if not math.isfinite(value):
            shown = "".join(character if character.isprintable() else "?" for character in text)
            problems.append(f"{path}: {name} is '{shown}' (line {number})")
            continue
        figures[name] = value

    # A log given in the wrong place would read as a settling or slope miss,
    # so its printed ptone is held to the level of its place.
    if "ptone" in figures and abs(figures["ptone"] - level) > PTONE_SLACK_DB:
        problems.append(f"{path}: ptone is {figures['ptone']:.3f} dBm, not {level} dBm; "
                        "give the logs in the order -25 dBm 100 ns, 300 ns, -20 dBm 100 ns, 300 ns")
    return figures, problems


def judge(corner, runs):
    """Rows of the settling and slope tables, and the misses, of one corner."""
    # Printed figures carry ten decimals. Rounding to 1e-9 keeps a value
    # printed exactly at a limit from missing by a binary rounding error.
    settling = []
    for level in LEVELS:
        short, long = runs[level, 100], runs[level, 300]
        for side, (figure, _, _, bins) in BINS.items():
            difference = round(short[figure] - long[figure], 9)
            within = abs(difference) <= LIMIT_DB
            settling.append(dict(level=level, ptone=short["ptone"], side=side, figure=figure, bins=bins,
                                 short=short[figure], long=long[figure], difference=difference, within=within))

    slopes = []
    low, high = runs[LEVELS[0], 100], runs[LEVELS[1], 100]
    step = high["ptone"] - low["ptone"]
    for side, (_, fund, im3, _) in BINS.items():
        slope = round((high[im3] - low[im3]) / step, 9)
        within = SLOPE_LEAST <= slope <= SLOPE_MOST
        slopes.append(dict(side=side, figure=im3, low=low[im3], high=high[im3], step=step, slope=slope,
                           fundamental=(high[fund] - low[fund]) / step, within=within))

    misses = []
    for row in settling:
        if not row["within"]:
            misses.append(f"{corner}: {row['figure']} at {row['level']} dBm reads {row['short']:.3f} dBm after 100 ns "
                          f"and {row['long']:.3f} dBm after 300 ns of settling, {abs(row['difference']):.3f} dB apart "
                          f"(limit {LIMIT_DB} dB)")
    for row in slopes:
        if not row["within"]:
            misses.append(f"{corner}: {row['figure']} rises {row['slope']:.3f} dB per dB from {LEVELS[0]} to "
                          f"{LEVELS[1]} dBm (limit {SLOPE_LEAST} to {SLOPE_MOST})")
    return settling, slopes, misses


def status(within):
    return "pass" if within else "**MISS**"


def tables(settling, slopes):
    lines = [
        "| tone (dBm) | IIP3 | after 100 ns (dBm) | after 300 ns (dBm) | difference (dB) | status |",
        "|---:|---|---:|---:|---:|---|",
    ]
    for row in settling:
        lines.append(f"| {row['ptone']:.2f} | {row['side']} ({row['bins']}) | {row['short']:.3f} | {row['long']:.3f} "
                     f"| {row['difference']:+.3f} | {status(row['within'])} |")
    lines += [
        "",
        f"| IM3 bin | at {LEVELS[0]} dBm (dB) | at {LEVELS[1]} dBm (dB) | tone step (dB) | IM3 slope (dB/dB) "
        "| fundamental slope (dB/dB) | status |",
        "|---|---:|---:|---:|---:|---:|---|",
    ]
    for row in slopes:
        lines.append(f"| {row['side']} ({row['figure']}) | {row['low']:.3f} | {row['high']:.3f} | {row['step']:.3f} "
                     f"| {row['slope']:.3f} | {row['fundamental']:.3f} | {status(row['within'])} |")
    return lines


def worst(settling, slopes):
    apart = max(settling, key=lambda row: abs(row["difference"]))
    farthest = max(slopes, key=lambda row: abs(row["slope"] - 3))
    return [
        f"worst settling difference: {abs(apart['difference']):.3f} dB, {apart['figure']} at {apart['level']} dBm",
        f"slope farthest from 3: {farthest['slope']:.3f} dB/dB, {farthest['figure']}",
    ]


def provenance():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        fail(f"no commit for the report: {error}")
    return commit + " (tree with uncommitted changes)" * bool(changes)


def report(path, command, results, misses):
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        f"Generated by {SCRIPT} from commit {provenance()} on {date} with `{command}`.",
        "",
        "# Settling of twotone's IIP3",
        "",
        "twotone reads IIP3 from a 100 ns window after 100 ns of settling. Where the LO bias network is still "
        "settling in the window, the tones smear into the IM3 bins and IIP3 reads low, most of all at low tone "
        "levels. We run twotone on the extracted cells at -25 and -20 dBm a tone, each once as the bench has it "
        "and once with 300 ns of settling before the same window (`tran 12.20703125p 400n 300n 10p`).",
        "",
        f"In each bin, IIP3 after 100 ns must be within {LIMIT_DB} dB of IIP3 after 300 ns at both levels. The IM3 "
        f"products (bin 2 for 2 f1 - f2 and bin 5 for 2 f2 - f1) must rise from {SLOPE_LEAST} to {SLOPE_MOST} dB per "
        "dB of tone between the two 100 ns runs, with the tone step taken from the printed ptone. The fundamental "
        "slope is given for reference and is not judged.",
    ]
    for corner, (settling, slopes) in results.items():
        lines += ["", f"## {corner}", "", *tables(settling, slopes), ""]
        lines += [line[0].upper() + line[1:] + "." for line in worst(settling, slopes)]
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["Every figure is within its limit."]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(
        prog="check.py", description=__doc__,
        epilog="Each --corner takes the corner's name and its four run logs: -25 dBm a tone after 100 ns and after "
               "300 ns of settling, then -20 dBm after 100 ns and after 300 ns.")
    parser.add_argument("--corner", action="append", nargs=5, required=True,
                        metavar=("NAME", "M25_100", "M25_300", "M20_100", "M20_300"),
                        help="a corner and its four run logs; give one for each corner")
    parser.add_argument("--report", metavar="PATH", help="write a markdown report here")
    parser.add_argument("--command", help="the command that made the runs, for the report")
    args = parser.parse_args()
    if bool(args.report) != bool(args.command):
        parser.error("--report and --command go together")
    names = [corner[0] for corner in args.corner]
    if len(set(names)) != len(names):
        parser.error(f"a corner is given twice: {' '.join(names)}")

    places = [(level, settle) for level in LEVELS for settle in SETTLING]
    runs = {}
    problems = []
    for corner, *paths in args.corner:
        runs[corner] = {}
        for place, path in zip(places, paths):
            runs[corner][place], wrong = read_log(path, place[0])
            problems += wrong
    if problems:
        fail(*problems)

    results = {}
    misses = []
    for corner in names:
        settling, slopes, missed = judge(corner, runs[corner])
        results[corner] = settling, slopes
        misses += missed
        print(f"{corner}\n")
        print("\n".join(tables(settling, slopes)))
        print("\n" + "\n".join(f"{corner} {line}" for line in worst(settling, slopes)) + "\n")

    for miss in misses:
        print(f"MISS {miss}")
    judged = sum(len(settling) + len(slopes) for settling, slopes in results.values())
    print(f"settling: {len(misses)} of {judged} figures miss" if misses else f"settling: all {judged} figures pass")

    if args.report:
        report(args.report, args.command, results, misses)
    return 1 if misses else 0


sys.exit(main())
