#!/usr/bin/env python3
"""Judges a column walk from the waveforms a deck wrote: wrong bits, access times, margins, peak current.

Usage: measure.py WALK.json [--dir DIR] [--access] [--strict] [--margin] [--peak]
DIR defaults to $SIGNOFF_DIR. Every figure goes to stdout as "name = value".
"""

import argparse
import json
import math
import os
import pathlib
import sys


class MeasureError(Exception):
    pass


def load_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [name[2:-1].lower() if name.lower().startswith("v(") and name.endswith(")") else name.lower()
             for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header is not 'time' and distinct vectors: {lines[0]}")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def vector(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the waveforms") from None


def value_at(waves, name, t):
    time, values = waves["time"], vector(waves, name)
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"{name} at {t * 1e9:.3f} ns is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (t - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossing(waves, name, rising, start, stop, half="vdd"):
    """First time within [start, stop] at which NAME crosses half of the supply in the given direction."""
    time, values = waves["time"], vector(waves, name)
    supply = vector(waves, half)
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        before = values[index - 1] - supply[index - 1] / 2
        after = values[index] - supply[index] / 2
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            t = time[index - 1] + share * (time[index] - time[index - 1])
            if start <= t <= stop:
                return t
    return None


def judge(walk, folder, access=False, margin=False):
    """Return the figures of one walk: wrong bits by figure name, access times and worst margin."""
    cache = {}
    figures = {}
    times = []
    margins = []
    problems = []
    for name, column in walk["columns"].items():
        figures.setdefault(column.get("figure", "errors"), 0)
    for check in walk["checks"]:
        column = walk["columns"][check["column"]]
        if column["file"] not in cache:
            cache[column["file"]] = load_waves(pathlib.Path(folder) / column["file"])
        waves = cache[column["file"]]
        rise, sample = check["rise_ns"] * 1e-9, check["sample_ns"] * 1e-9
        q_node = column["q"]
        supply = value_at(waves, "vdd", sample)
        level = value_at(waves, q_node, sample)
        got = int(level > supply / 2)
        wrong = got != check["expect"]
        figure = column.get("figure", "errors")
        figures[figure] += wrong
        where = f"{check['label']} ({check['column']})"
        if wrong:
            problems.append(f"{where}: Q is {got}, expected {check['expect']}")
        if access and check["kind"].startswith("read"):
            enable = crossing(waves, "wlen", True, rise - 1e-9, rise + 2e-9)
            if enable is None:
                raise MeasureError(f"{where}: WLEN does not rise near {check['rise_ns']} ns")
            edge = crossing(waves, q_node, bool(check["expect"]), enable, sample)
            if wrong:
                continue
            if edge is None:
                problems.append(f"{where}: Q was already {got} and did not move, so no access time")
            else:
                times.append((edge - enable) * 1e9)
        if margin:
            prefix = column["prefix"]
            strobe = crossing(waves, f"{prefix}.sae", True, rise, sample)
            if strobe is None:
                raise MeasureError(f"{where}: SAE does not rise between WLEN and the sample")
            if check["kind"].startswith("read"):
                split = value_at(waves, f"{prefix}.sn", strobe) - value_at(waves, f"{prefix}.vsn", strobe)
                sign = 1 if check["expect"] else -1
            else:
                split = value_at(waves, f"{prefix}.tn", strobe) - value_at(waves, f"{prefix}.vtn", strobe)
                flags_low = check["kind"] == "test1"
                sign = (-1 if flags_low else 1) * (1 if check["expect"] else -1)
            if column.get("figure", "errors") == "errors":
                margins.append(sign * split * 1e3)
    return figures, times, (min(margins) if margins else None), problems


def peak(folder, files):
    """Largest junction current magnitude, in uA, over every imon vector of the files."""
    largest = None
    for file in files:
        waves = load_waves(pathlib.Path(folder) / file)
        monitors = [name for name in waves if name.endswith("imon")]
        if not monitors:
            raise MeasureError(f"{file}: no junction current (imon) vectors")
        for name in monitors:
            top = max(abs(value) for value in waves[name])
            largest = top if largest is None else max(largest, top)
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("walk")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--access", action="store_true", help="print access_ns for each read")
    parser.add_argument("--strict", action="store_true", help="fail on any wrong or untimed read")
    parser.add_argument("--margin", action="store_true", help="print the worst signed margin in mV")
    parser.add_argument("--peak", nargs="*", metavar="FILE", help="print imax_ua over these files")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise MeasureError("no waveform folder: give --dir or set SIGNOFF_DIR")
        walk = json.loads(pathlib.Path(args.walk).read_text())
        figures, times, worst, problems = judge(walk, args.dir, args.access, args.margin)
        if args.peak is not None:
            print(f"imax_ua = {peak(args.dir, args.peak or ['wave.txt']):.4g}")
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"miss: {problem}")
    if args.strict and problems:
        print("measure: a read was wrong or untimed, so the access times are not given", file=sys.stderr)
        return 1
    for name, count in figures.items():
        print(f"{name} = {count}")
    for access in times:
        print(f"access_ns = {access:.4g}")
    if args.margin:
        if worst is None:
            print("measure: no check gave a margin", file=sys.stderr)
            return 2
        print(f"margin_mv = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
