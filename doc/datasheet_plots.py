"""Datasheet plots from the runs that make datasheet leaves under build/signoff.

Usage: python3 doc/datasheet_plots.py [RUNS [OUT]]   (defaults build/signoff and doc)
"""

import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
GENERATOR = "make datasheet (doc/datasheet_plots.py)"
VDDS = (1.08, 1.2, 1.32)
TEMPS = (-40.0, 25.0, 85.0)
READS = {"read_fast": "fast range (0.2 V clamp)", "read_lp": "low-power range (0.1 V clamp)"}
LOOPS = {"fast": "fast range", "lp": "low-power range"}
MIN_LOOP_POINTS = 50
PM_AGREEMENT_DEG = 0.5

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def figures(text, source="log"):
    """Every "name = number" line of a log, by name in the order printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise PlotError(f"{source}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise PlotError(f"{source}: {name} is {value}")
        found.setdefault(name, []).append(number)
    return found


def condition(deck_text, source="run.sp"):
    """Supply and temperature of one run, from the .temp and .param vdd lines signoff wrote."""
    temps = re.findall(r"^\.temp\s+(\S+)", deck_text, re.MULTILINE | re.IGNORECASE)
    vdds = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", deck_text, re.MULTILINE | re.IGNORECASE)
    if not temps or not vdds:
        raise PlotError(f"{source}: no .temp or no .param vdd line")
    try:
        temps = {float(value) for value in temps}
        vdds = {float(value) for value in vdds}
    except ValueError:
        raise PlotError(f"{source}: supply or temperature is not a number") from None
    if len(temps) != 1 or len(vdds) != 1:
        raise PlotError(f"{source}: more than one supply or temperature")
    return vdds.pop(), temps.pop()


def read_states(walk):
    """State of each timed read of a walk, in the order measure.py prints their access times."""
    states = ["AP" if check["expect"] else "P" for check in walk["checks"] if check["kind"].startswith("read")]
    if not states:
        raise PlotError("the walk has no reads")
    return states


def access_times(log_text, states, source="post.log"):
    """Worst access time of each state in one run, in ns."""
    found = figures(log_text, source)
    if found.get("errors") != [0.0]:
        raise PlotError(f"{source}: the run does not report exactly one errors = 0")
    times = found.get("access_ns", [])
    if len(times) != len(states):
        raise PlotError(f"{source}: {len(times)} access times for {len(states)} reads")
    worst = {}
    for state, value in zip(states, times):
        if value <= 0:
            raise PlotError(f"{source}: access time {value} ns")
        worst[state] = max(worst.get(state, value), value)
    return worst


def load_reads(runs, bench):
    """Worst access time by state at every supply and temperature of the sweep."""
    walk = json.loads((ROOT / "benches" / "stim" / f"{bench}.json").read_text())
    states = read_states(walk)
    folder = pathlib.Path(runs) / f"datasheet.{bench}" / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder (make datasheet runs it)")
    points = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        for name in ("run.sp", "post.log"):
            if not (run / name).is_file():
                raise PlotError(f"{run}: no {name}")
        if not run.name.startswith("tt"):
            raise PlotError(f"{run}: not a run at the typical process")
        key = condition((run / "run.sp").read_text(), str(run / "run.sp"))
        if key in points:
            raise PlotError(f"{run}: a second run at {key[0]} V {key[1]:g} C")
        points[key] = access_times((run / "post.log").read_text(), states, str(run / "post.log"))
    missing = [(vdd, temp) for vdd in VDDS for temp in TEMPS
               if not any(math.isclose(vdd, v) and math.isclose(temp, t) for v, t in points)]
    if missing:
        raise PlotError(f"{folder}: no run at " + ", ".join(f"{vdd} V {temp:g} C" for vdd, temp in missing))
    return points


def loop_table(text, source="loop"):
    """Frequency, gain in dB and phase in degrees from a wrdata file with its vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "mag_db", "ph"]:
        raise PlotError(f"{source}: no header 'frequency mag_db ph'")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise PlotError(f"{source}: line {number} is not numbers") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{source}: line {number} does not hold three finite numbers")
        rows.append(row)
    if len(rows) < MIN_LOOP_POINTS:
        raise PlotError(f"{source}: {len(rows)} points, at least {MIN_LOOP_POINTS} needed")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise PlotError(f"{source}: frequency does not rise")
    return rows


def unity_gain(rows, source="loop"):
    """Frequency and phase margin where the gain first falls through 0 dB, interpolated in log f."""
    for (f0, g0, p0), (f1, g1, p1) in zip(rows, rows[1:]):
        if g0 >= 0 > g1:
            share = g0 / (g0 - g1)
            frequency = 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
            return frequency, 180 + p0 + share * (p1 - p0)
    raise PlotError(f"{source}: the loop gain never falls through 0 dB")


def load_loops(runs):
    folder = pathlib.Path(runs) / "datasheet.clamp_loop" / "spec" / "clamp_loop" / "tt"
    log = folder / "run.log"
    if not log.is_file():
        raise PlotError(f"{log}: missing (make datasheet runs clamp_loop at tt)")
    printed = figures(log.read_text(), str(log))
    loops = {}
    for rng in LOOPS:
        path = folder / f"loop_{rng}.txt"
        if not path.is_file():
            raise PlotError(f"{path}: missing")
        rows = loop_table(path.read_text(), str(path))
        frequency, margin = unity_gain(rows, str(path))
        deck_margin = printed.get(f"pm_{rng}_deg")
        if not deck_margin or len(deck_margin) != 1:
            raise PlotError(f"{log}: no single pm_{rng}_deg")
        if abs(deck_margin[0] - margin) > PM_AGREEMENT_DEG:
            raise PlotError(f"{path}: margin {margin:.2f} deg against the deck's {deck_margin[0]:.2f}")
        loops[rng] = (rows, frequency, margin)
    return loops


def plot_reads(path, bench, points):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = dict(zip(TEMPS, ["tab:blue", "tab:green", "tab:red"]))
    for temp in TEMPS:
        for state, style in (("AP", "-o"), ("P", "--s")):
            series = sorted((vdd, worst[state]) for (vdd, t), worst in points.items() if math.isclose(t, temp))
            axes.plot([vdd for vdd, _ in series], [ns for _, ns in series], style, color=colours[temp],
                      markersize=4, label=f"{temp:g} C, {state}")
    worst = max(max(states.values()) for states in points.values())
    axes.set_title(f"Access time, {READS[bench]}, tt (worst {worst:.2f} ns)", fontsize=10)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("WLEN to Q (ns)")
    axes.set_xticks(VDDS)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.text(0.01, 0.01, f"{bench}, schematic column with extracted read core; {GENERATOR}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot_loops(path, loops):
    import matplotlib.pyplot as plt

    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for (rng, (rows, frequency, margin)), colour in zip(loops.items(), ["tab:blue", "tab:orange"]):
        frequencies = [row[0] for row in rows]
        gain.semilogx(frequencies, [row[1] for row in rows], color=colour, label=LOOPS[rng])
        phase.semilogx(frequencies, [row[2] for row in rows], color=colour)
        gain.plot([frequency], [0], "o", color=colour, markersize=4)
        phase.plot([frequency], [margin - 180], "o", color=colour, markersize=4)
        phase.annotate(f"{margin:.1f} deg at {frequency / 1e6:.2f} MHz", (frequency, margin - 180),
                       textcoords="offset points", xytext=(6, -12 if rng == "fast" else 6),
                       fontsize=7, color=colour)
    gain.axhline(0, color="grey", linewidth=0.6)
    phase.axhline(-180, color="grey", linewidth=0.6)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Clamp OTA loop gain, tt, read operating point", fontsize=10)
    gain.legend(fontsize=7)
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    figure.text(0.01, 0.01, f"clamp_loop, extracted clamp; {GENERATOR}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    runs = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff"
    out = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    try:
        reads = {bench: load_reads(runs, bench) for bench in READS}
        loops = load_loops(runs)
    except (PlotError, OSError, json.JSONDecodeError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    for bench, points in reads.items():
        plot_reads(out / f"datasheet_{bench}.png", bench, points)
        worst = max((max(states.values()), key) for key, states in points.items())
        print(f"{bench}: worst {worst[0]:.3f} ns at {worst[1][0]} V {worst[1][1]:g} C")
    plot_loops(out / "datasheet_clamp_loop.png", loops)
    for rng, (_, frequency, margin) in loops.items():
        print(f"clamp loop {rng}: unity gain at {frequency / 1e6:.3f} MHz, margin {margin:.2f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
