#!/usr/bin/env python3
"""Judges a column walk from the waveforms a deck wrote: wrong bits, access times, margins, peak current.

Usage: measure.py WALK.json [--dir DIR] [--access] [--strict] [--margin] [--peak]
DIR defaults to $SIGNOFF_DIR. Every figure goes to stdout as "name = value".
"""

import argparse
import bisect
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
        supply_node = column.get("supply", "vdd")
        supply = value_at(waves, supply_node, sample)
        level = value_at(waves, q_node, sample)
        got = int(level > supply / 2)
        wrong = got != check["expect"]
        figure = column.get("figure", "errors")
        figures[figure] += wrong
        where = f"{check['label']} ({check['column']})"
        if wrong:
            problems.append(f"{where}: Q is {got}, expected {check['expect']}")
        if access and check["kind"].startswith("read"):
            if supply_node != "vdd":
                raise MeasureError(f"{where}: access is timed from the WLEN of the column on vdd only")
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
                split = value_at(waves, f"{prefix}.tn", strobe) - value_at(waves, f"{prefix}.vtnr", strobe)
                flags_low = check["kind"] == "test1"
                sign = (-1 if flags_low else 1) * (1 if check["expect"] else -1)
            if column.get("figure", "errors") == "errors":
                margins.append(sign * split * 1e3)
    if "sequencer" in walk:
        wrong, late, found = self_test(walk, folder)
        figures["errors"] = figures.get("errors", 0) + wrong + late
        problems += found
    paced_step(walk, folder)
    return figures, times, (min(margins) if margins else None), problems


def self_test(walk, folder):
    """Wrong fail-map bits from the sequencer's own report, whether it was late, and the problems found.

    The bench wrapper (benches/seq_cosim.sv) writes the report once its sequencer has set done: the
    row window, the 32-bit fail map in hex and the time of done.
    """
    plan = walk["sequencer"]
    path = pathlib.Path(folder) / plan["file"]
    if not path.is_file():
        raise MeasureError(f"{path}: no sequencer report, so no sequencer set done within the run")
    report = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] in report or len(fields) < 2 or fields[0] not in ("rows", "map", "done_ns"):
            raise MeasureError(f"{path}:{number}: repeated, short or unknown line: {line!r}")
        report[fields[0]] = fields[1:]
    try:
        rows = [int(value) for value in report["rows"]]
        (done,) = report["done_ns"]
        done_ns = float(done)
        (text,) = report["map"]
    except (KeyError, IndexError, ValueError) as error:
        raise MeasureError(f"{path}: no readable rows, map or done_ns ({error})") from None
    if rows != [plan["first_row"], plan["rows"]]:
        raise MeasureError(f"{path}: sequencer walked rows {rows}, the walk expects "
                           f"{[plan['first_row'], plan['rows']]}")
    if len(text) != 8 or any(char not in "0123456789abcdefABCDEF" for char in text):
        raise MeasureError(f"{path}: fail map is not 32 known bits: {text}")
    problems = []
    got, want = int(text, 16), int(plan["map"], 16)
    wrong = bin(got ^ want).count("1")
    if wrong:
        problems.append(f"sequencer fail map: {got:08x}, expected {want:08x}")
    # a walk of another length is a wrong answer too, counted once
    late = abs(done_ns - plan["done_ns"]) > 1.0
    if late:
        problems.append(f"sequencer done at {done_ns:.1f} ns, the walk expects {plan['done_ns']:.1f} ns")
    return wrong, int(late), problems


def paced_step(walk, folder):
    """Largest solver step in ns inside the paced spans of the walk's checks, each in its own column's
    waveforms, and where it was. A step over the walk's bound fails the run: the latch's regeneration
    there was not resolved."""
    worst = None
    cache = {}
    for check in walk["checks"]:
        if "paced_ns" not in check:
            continue
        file = walk["columns"][check["column"]]["file"]
        if file not in cache:
            cache[file] = [t * 1e9 for t in load_waves(pathlib.Path(folder) / file)["time"]]
        time = cache[file]
        start, stop = check["paced_ns"]
        if not start < stop:
            raise MeasureError(f"paced span {start}-{stop} ns of {check['label']} is empty or reversed")
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"{file}: paced span {start}-{stop} ns of {check['label']} lies outside the run")
        first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
        # each step that overlaps the span, counted over the part of it inside the span
        for index in range(max(first, 1), min(last + 1, len(time))):
            step = min(time[index], stop) - max(time[index - 1], start)
            if worst is None or step > worst[0]:
                worst = (step, f"{file} at {max(time[index - 1], start):.3f} ns")
    if worst is None:
        if "pace_max_step_ns" in walk:
            raise MeasureError("the walk is paced, but none of its checks has a paced span")
        return None
    if worst[0] > walk["pace_max_step_ns"]:
        raise MeasureError(f"solver step of {worst[0]:.3f} ns in a paced span ({worst[1]}), "
                           f"over {walk['pace_max_step_ns']} ns")
    return worst


# A read or test window runs from WLEN's rise to 2 ns after its fall starts. At ss_cold the word
# line is below 10 % of VDD 1.0 ns after that, and the next WLEN rises at least 11 ns after it.
CLOSE_NS = 2.0
ROWS = 16


def windows(walk):
    """(start, stop, label) of every read and test in the walk, once each, in seconds."""
    found = {}
    for check in walk["checks"]:
        if check["kind"].startswith(("read", "test")):
            span = (check["rise_ns"] * 1e-9, (check["sample_ns"] + CLOSE_NS) * 1e-9)
            found.setdefault(span, check["label"])
    if not found:
        raise MeasureError("the walk has no read or test to judge the junction current in")
    return [(start, stop, label) for (start, stop), label in sorted(found.items())]


def monitors(walk):
    """Junction current vectors that each waveform file must hold: every cell and both references."""
    wanted = {}
    for column in walk["columns"].values():
        prefix = column["prefix"]
        names = [f"{prefix}.xc{row}.xj.imon" for row in range(ROWS)]
        names += [f"{prefix}.xref.xp.xj.imon", f"{prefix}.xref.xa.xj.imon"]
        wanted.setdefault(column["file"], set()).update(names)
    return wanted


def window_peak(time, values, start, stop):
    """Largest magnitude of a sampled signal over [start, stop] and its time, the ends interpolated."""
    first, last = bisect.bisect_left(time, start), bisect.bisect_right(time, stop)
    best = max(((abs(values[index]), time[index]) for index in range(first, last)),
               key=lambda pair: pair[0], default=(-1.0, start))
    for edge, later in ((start, first), (stop, last)):
        if 0 < later < len(time):
            share = (edge - time[later - 1]) / (time[later] - time[later - 1])
            level = abs(values[later - 1] + share * (values[later] - values[later - 1]))
            if level > best[0]:
                best = (level, edge)
    return best


def peak(walk, folder):
    """Largest junction current magnitude in uA inside any read or test, with where it was."""
    spans = windows(walk)
    largest = None
    for file, wanted in sorted(monitors(walk).items()):
        waves = load_waves(pathlib.Path(folder) / file)
        names = sorted(name for name in waves if name.endswith("imon"))
        if missing := sorted(wanted - set(names)):
            raise MeasureError(f"{file}: no junction current vector {', '.join(missing)}")
        time = waves["time"]
        for start, stop, label in spans:
            if start < time[0] or stop > time[-1]:
                raise MeasureError(f"{file}: {label} lies outside the run")
            for name in names:
                level, at = window_peak(time, waves[name], start, stop)
                if largest is None or level > largest[0]:
                    largest = (level, label, name, at)
    if largest is None:
        raise MeasureError("the walk names no waveform file")
    level, label, name, at = largest
    return level, f"{label}, {name} at {at * 1e9:.3f} ns"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("walk")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--access", action="store_true", help="print access_ns for each read")
    parser.add_argument("--strict", action="store_true", help="fail on any wrong or untimed read")
    parser.add_argument("--margin", action="store_true", help="print the worst signed margin in mV")
    parser.add_argument("--peak", action="store_true", help="print imax_ua over the reads and tests")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise MeasureError("no waveform folder: give --dir or set SIGNOFF_DIR")
        walk = json.loads(pathlib.Path(args.walk).read_text())
        figures, times, worst, problems = judge(walk, args.dir, args.access, args.margin)
        if args.peak:
            level, where = peak(walk, args.dir)
            print(f"imax_ua = {level:.4g}")
            print(f"peak: {where}")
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
