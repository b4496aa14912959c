#!/usr/bin/env python3
"""Writes the measured part of doc/run_table.md from one signoff run:
seconds per run (from the run deck's write to the log's last write) for
each bench at each corner and mismatch sample.

    python3 doc/run_table.py build/signoff/rxfe/spec
"""
import os
import re
import sys


def seconds(folder):
    deck = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "run.log")
    if not (os.path.isfile(deck) and os.path.isfile(log)):
        raise SystemExit(f"run_table: {folder} lacks run.sp or run.log")
    return os.path.getmtime(log) - os.path.getmtime(deck)


def tran(folder):
    with open(os.path.join(folder, "run.sp")) as deck:
        for line in deck:
            match = re.match(r"\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
            if match:
                return match.group(2), match.group(4)
    raise SystemExit(f"run_table: no tran line in {folder}/run.sp")


def main(spec):
    if not os.path.isdir(spec):
        raise SystemExit(f"run_table: no folder {spec}")
    rows = []
    total = 0.0
    benches = [name for name in sorted(os.listdir(spec)) if os.path.isdir(os.path.join(spec, name))]
    if not benches:
        raise SystemExit(f"run_table: no bench folders in {spec}")
    for bench in benches:
        runs = sorted(os.listdir(os.path.join(spec, bench)))
        if not runs:
            raise SystemExit(f"run_table: {bench} has no runs")
        stop, step = tran(os.path.join(spec, bench, runs[0]))
        for run in runs:
            spent = seconds(os.path.join(spec, bench, run))
            total += spent
            rows.append((bench, run, stop, step, spent))

    print("| bench | corner | simulated | largest step | seconds |")
    print("|---|---|---|---|---|")
    for bench, run, stop, step, spent in rows:
        print(f"| {bench} | {run.replace('_', ' ')} | {stop} | {step} | {spent:.0f} |")
    print(f"\n{len(rows)} runs, {total / 60:.1f} CPU-min")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: run_table.py SPEC_FOLDER")
    main(sys.argv[1])
