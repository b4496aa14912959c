#!/usr/bin/env python3
"""Seconds per bench run from one signoff run, the check that every
bench's minutes guard is at least three times its slowest recorded run, and
the row figures of two signoff runs side by side.

    python3 doc/run_table.py runs build/signoff/rxfe/spec
    python3 doc/run_table.py guards signoff/rxfe.toml doc/run_table.md
    python3 doc/run_table.py figures BEFORE/values.csv AFTER/values.csv
"""
import csv
import math
import os
import re
import sys
import tomllib

HEADER = "| bench | corner | simulated | largest step | seconds |"
ROW = re.compile(r"^\| (\w+) \| ([\w ]+) \| (\S+) \| (\S+) \| (\d+) \|$")
GUARD_FACTOR = 3

# how far a figure may move when only the benches' numerics change
LIMIT_DB = 0.05
LIMIT_RELATIVE = 0.005


def fail(message):
    raise SystemExit(f"run_table: {message}")


def seconds(folder):
    deck = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "run.log")
    if not (os.path.isfile(deck) and os.path.isfile(log)):
        fail(f"{folder} lacks run.sp or run.log")
    return os.path.getmtime(log) - os.path.getmtime(deck)


def tran(folder):
    """Stop time and largest step of the deck's transient, or sp and - for
    a deck of S-parameter sweeps only."""
    sweeps = False
    with open(os.path.join(folder, "run.sp")) as deck:
        for line in deck:
            match = re.match(r"\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
            if match:
                return match.group(2), match.group(4)
            if re.match(r"\s*sp\s+lin\s+\d+\s+\S+\s+\S+\s*$", line):
                sweeps = True
    if sweeps:
        return "sp", "-"
    fail(f"no tran line in {folder}/run.sp")


def guard_minutes(slowest):
    return math.ceil(GUARD_FACTOR * slowest / 60)


def runs(spec):
    if not os.path.isdir(spec):
        fail(f"no folder {spec}")
    benches = [name for name in sorted(os.listdir(spec)) if os.path.isdir(os.path.join(spec, name))]
    if not benches:
        fail(f"no bench folders in {spec}")

    rows = []
    for bench in benches:
        names = sorted(os.listdir(os.path.join(spec, bench)))
        if not names:
            fail(f"{bench} has no runs")
        for run in names:
            folder = os.path.join(spec, bench, run)
            stop, step = tran(folder)
            rows.append((bench, run.replace("_", " "), stop, step, seconds(folder)))

    print(HEADER)
    print("|---|---|---|---|---|")
    for bench, run, stop, step, spent in rows:
        print(f"| {bench} | {run} | {stop} | {step} | {spent:.0f} |")

    print("\n| bench | runs | fastest (s) | slowest (s) | guard of 3 x slowest (min) |")
    print("|---|---|---|---|---|")
    for bench in benches:
        spent = [row[4] for row in rows if row[0] == bench]
        print(f"| {bench} | {len(spent)} | {min(spent):.0f} | {max(spent):.0f} | {guard_minutes(max(spent))} |")
    total = sum(row[4] for row in rows)
    print(f"\n{len(rows)} runs, {total / 60:.1f} CPU-min")


def recorded(table):
    """Slowest seconds of each bench over every per-run table in the file."""
    if not os.path.isfile(table):
        fail(f"no run table {table}")
    slowest = {}
    inside = False
    with open(table) as text:
        for number, line in enumerate(text, 1):
            line = line.rstrip("\n")
            if line == HEADER:
                inside = True
                continue
            if not inside or line.startswith("|---"):
                continue
            if not line.startswith("|"):
                inside = False
                continue
            match = ROW.match(line)
            if not match:
                fail(f"{table} line {number} is no run row: {line}")
            bench, spent = match.group(1), int(match.group(5))
            slowest[bench] = max(slowest.get(bench, 0), spent)
    if not slowest:
        fail(f"{table} holds no per-run table")
    return slowest


def guards(config, table):
    if not os.path.isfile(config):
        fail(f"no configuration {config}")
    with open(config, "rb") as source:
        try:
            benches = tomllib.load(source).get("bench", [])
        except tomllib.TOMLDecodeError as error:
            fail(f"{config}: {error}")
    if not benches:
        fail(f"{config} has no [[bench]]")
    slowest = recorded(table)

    problems = []
    for bench in benches:
        name = bench.get("name")
        minutes = bench.get("minutes")
        if not isinstance(minutes, (int, float)):
            problems.append(f"{name} has no minutes")
        elif name not in slowest:
            problems.append(f"{name} has no recorded run in {table}")
        elif minutes < GUARD_FACTOR * slowest[name] / 60:
            problems.append(f"{name} has minutes = {minutes}, below {GUARD_FACTOR} x its slowest run of {slowest[name]} s")
        else:
            print(f"{name}: minutes = {minutes}, slowest run {slowest[name]} s")
    if problems:
        fail("; ".join(problems))


def values(path):
    if not os.path.isfile(path):
        fail(f"no figures {path}")
    figures = {}
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            fail(f"{path} has no row, where, value and unit columns")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                fail(f"{path} line {number}: value {line['value']!r} is no number")
            if not math.isfinite(value):
                fail(f"{path} line {number}: value {line['value']!r} is no number")
            figures[(line["row"], line["where"])] = (value, line["unit"])
    if not figures:
        fail(f"{path} holds no figures")
    return figures


def figures(before_path, after_path):
    before = values(before_path)
    after = values(after_path)
    missing = sorted(set(before) ^ set(after))
    if missing:
        fail("not in both runs: " + ", ".join(f"{row} at {where}" for row, where in missing))

    print("| row | where | before | after | difference | limit |")
    print("|---|---|---|---|---|---|")
    problems = []
    for key in before:
        (old, unit), (new, _) = before[key], after[key]
        if unit in ("dB", "dBm"):
            difference = f"{new - old:+.4f} {unit}"
            limit = f"{LIMIT_DB} {unit}"
            past = abs(new - old) > LIMIT_DB
        else:
            change = (new - old) / abs(old) if old else math.inf
            difference = f"{100 * change:+.3f} %"
            limit = f"{100 * LIMIT_RELATIVE} %"
            past = abs(change) > LIMIT_RELATIVE
        print(f"| {key[0]} | {key[1]} | {old:.4f} | {new:.4f} | {difference} | {limit} |")
        if past:
            problems.append(f"{key[0]} at {key[1]} moved by {difference}")
    if problems:
        fail("; ".join(problems))


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "runs":
        runs(sys.argv[2])
    elif len(sys.argv) == 4 and sys.argv[1] == "guards":
        guards(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 4 and sys.argv[1] == "figures":
        figures(sys.argv[2], sys.argv[3])
    else:
        fail("usage: run_table.py runs SPEC_FOLDER | guards CONFIG TABLE | figures BEFORE AFTER")
