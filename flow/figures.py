"""Figures of the sequencer's flow run: routing violations, and the worst setup and hold slack at each corner."""

import argparse
import json
import math
import pathlib
import re
import sys

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")
UNROUTED = re.compile(r"^unrouted nets: (\d+)\s*$", re.MULTILINE)
NUMBER = r"-?[0-9.]+"
BOX = re.compile(rf"^\s*bbox = \( {NUMBER}, {NUMBER} \) - \( {NUMBER}, {NUMBER} \) on Layer \S+\s*$")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack over the paths of report_checks."""
    worst = {"max": None, "min": None}
    kind = None
    for number, line in enumerate(text.splitlines(), 1):
        match = PATH_TYPE.match(line)
        if match:
            kind = match.group(1)
            if kind not in worst:
                raise FlowError(f"line {number}: unknown path type '{kind}'")
            continue
        if "slack (" not in line:
            continue

        match = SLACK.match(line)
        if not match or kind is None:
            raise FlowError(f"line {number}: unreadable slack line '{line.strip()}'")
        try:
            value = float(match.group(1))
        except ValueError:
            raise FlowError(f"line {number}: slack '{match.group(1)}' is no number") from None
        met = match.group(2) == "MET"
        if not math.isfinite(value) or (met and value < 0) or (not met and value > 0):
            raise FlowError(f"line {number}: slack {match.group(1)} against '{match.group(2)}'")
        if worst[kind] is None or value < worst[kind]:
            worst[kind] = value
        kind = None

    missing = [kind for kind, value in worst.items() if value is None]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} path in the timing report")
    return worst["max"], worst["min"]


def unrouted_nets(text):
    found = UNROUTED.findall(text)
    if len(found) != 1:
        raise FlowError(f"expected one 'unrouted nets' line in the timing report, found {len(found)}")
    return int(found[0])


def drc_markers(text):
    """Markers in the detailed router's DRC report: a 'violation type' line and a 'bbox' line each."""
    types = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    boxes = sum(1 for line in text.splitlines() if BOX.match(line))
    if types != boxes or (text.strip() and not types):
        raise FlowError(f"unreadable DRC report ({types} violation types, {boxes} boxes)")
    return types


def route_metrics(text):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    values = []
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if type(value) is not int or value < 0:
            raise FlowError(f"route metric {key} is missing or not a count ({value!r})")
        values.append(value)
    return tuple(values)


def violations(drc_report, metrics, unrouted):
    """Router DRC markers, nets that break the antenna rule after routing, and unrouted nets."""
    markers = drc_markers(drc_report)
    drc_errors, antenna_nets = route_metrics(metrics)
    if markers != drc_errors:
        raise FlowError(f"the DRC report holds {markers} markers and the route metrics {drc_errors}")
    return markers + antenna_nets + unrouted


def figures(drc_report, metrics, slow_log, fast_log):
    unrouted = unrouted_nets(slow_log)
    if unrouted_nets(fast_log) != unrouted:
        raise FlowError("the two timing sessions count different unrouted nets")
    setup_slow, hold_slow = worst_slacks(slow_log)
    setup_fast, hold_fast = worst_slacks(fast_log)
    return {
        "violations": violations(drc_report, metrics, unrouted),
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--metrics", required=True, help="route step's metrics (JSON)")
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    args = parser.parse_args(argv)
    try:
        found = figures(read(args.drc), read(args.metrics), read(args.slow), read(args.fast))
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
