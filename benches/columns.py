#!/usr/bin/env python3
"""Column benches (column, column_full): the clean and the two shorted columns as three ngspice runs."""

import json
import os
import pathlib
import resource
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import measure  # noqa: E402
from model import ModelError  # noqa: E402
from model.spice import ERROR, assemble, run_environment  # noqa: E402

DECK = ROOT / "benches" / "column_run.sp"
WALK_LINE = "* walk"
TIMEOUT_S = 3600


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


def deck_text(header, netlist, run, spec):
    """The column deck for one run at the corner, with the run's walk in place of the walk line and
    its parameters ahead of the control section."""
    lines = DECK.read_text().splitlines()
    if lines.count(WALK_LINE) != 1:
        raise RunError(f"{DECK}: no single '{WALK_LINE}' line for the run's walk")
    params = dict(spec["params"], tstop=f"{spec['walk']['end_ns'] + 1.0:.1f}n")
    try:
        text = assemble(DECK, header, netlist, f"column run {run}", params)
    except ModelError as error:
        raise RunError(str(error)) from None
    walk = f".include {ROOT / 'benches' / 'stim' / spec['stim']}"
    return "\n".join(walk if line == WALK_LINE else line for line in text.splitlines()) + "\n"


def compile_sequencer(folder, plan):
    """The run's own sequencer, from the tree's RTL, as seq.vvp in its folder."""
    command = ["iverilog", "-g2012", "-o", "seq.vvp",
               f"-Pglacol_seq_cosim.FIRST_ROW={plan['first_row']}", f"-Pglacol_seq_cosim.ROWS={plan['rows']}",
               str(ROOT / "benches" / "seq_cosim.sv"), str(ROOT / "rtl" / "glacol_seq.sv")]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"{folder.name}: iverilog failed: {(done.stdout + done.stderr).strip()}")


def start(folder, header, netlist, run, spec):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("wave.txt", "sequencer.txt", "seq.vvp", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck_text(header, netlist, run, spec))
    if "sequencer" in spec["walk"]:
        compile_sequencer(folder, spec["walk"]["sequencer"])
    try:
        variables = run_environment(folder)
    except ModelError as error:
        raise RunError(str(error)) from None
    with (folder / "run.log").open("w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=variables, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(folder, run, process, deadline):
    try:
        code = process.wait(timeout=max(deadline - time.monotonic(), 0.0))
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise RunError(f"{run}: ngspice ran past {TIMEOUT_S} s") from None
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise RunError(f"{run}: ngspice exited with {code}, see {folder / 'run.log'}")
    for line in text.splitlines():
        if ERROR.search(line):
            raise RunError(f"{run}: {line.strip()} (see {folder / 'run.log'})")


def stop(started):
    for _, process in started:
        if process.poll() is None:
            process.kill()
        process.wait()


def run_all(folder, header, netlist, runs):
    """Start every run, then wait for all of them together. A run that cannot start stops the others,
    and the first failure is the one reported."""
    started = []
    try:
        for run, spec in runs.items():
            started.append((run, start(folder / run, header, netlist, run, spec)))
    except BaseException:
        stop(started)
        raise
    deadline = time.monotonic() + TIMEOUT_S
    failures = []
    try:
        for run, process in started:
            try:
                finish(folder / run, run, process, deadline)
            except RunError as error:
                failures.append(str(error))
    finally:
        stop(started)
    if failures:
        raise RunError("; ".join(failures))


def terminated(number, frame):
    # stopped from outside: leave no ngspice run behind
    raise SystemExit(f"columns: stopped by signal {number}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: columns.py NAME", file=sys.stderr)
        return 2
    try:
        runs = json.loads((ROOT / "benches" / "stim" / f"{argv[0]}.json").read_text())["runs"]
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        header = pathlib.Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).resolve()
        if not netlist.is_file():
            raise RunError(f"{netlist}: no netlist")
        run_all(folder, header, netlist, runs)
        errors, problems = 0, []
        for run, spec in runs.items():
            # every run writes its waveforms to the end of its walk, checks or none
            for column in spec["walk"]["columns"].values():
                times = measure.load_waves(folder / run / column["file"])["time"]
                if times[-1] < (spec["walk"]["end_ns"] - 1e-3) * 1e-9:
                    raise RunError(f"{run}: {column['file']} ends at {times[-1] * 1e9:.1f} ns, before the walk")
            figures, _, _, found = measure.judge(spec["walk"], folder / run)
            if set(figures) != {"errors"}:
                raise RunError(f"{run}: figures {sorted(figures)}, expected errors only")
            errors += figures["errors"]
            problems += [f"{run}: {problem}" for problem in found]
    except (RunError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"columns: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"miss: {problem}")
    print(f"errors = {errors}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    return 0


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, terminated)
    sys.exit(main())
