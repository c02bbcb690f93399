#!/usr/bin/env python3
"""Command bench of the column walks: the clean column and the two shorted ones as one ngspice run
each, side by side, judged together.

Usage: columns.py NAME   (column or column_full, from benches/stim/NAME.json)

The clean column runs the whole walk: writes, reads in both ranges, then its sequencer's self-test.
Each shorted column (a 200 kOhm supply short, a 20 kOhm ground short) starts in the junction states
the clean one writes and runs the self-test alone, because its reads would not be judged. Separate
runs take the shorted columns out of the clean column's matrix and time steps, and each run has its
own sequencer on its own pins. Every run works in its own folder under $SIGNOFF_DIR at the corner
that signoff gives through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The figures are those of
measure.py, summed over the runs: errors counts wrong read bits, wrong fail-map bits and late walks.
"""

import json
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

DECK = ROOT / "benches" / "column_run.sp"
WALK_LINE = "* walk"
ERROR = re.compile(r"\berror\b|simulation interrupted|timestep too small", re.IGNORECASE)
TIMEOUT_S = 3600


class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


def deck_text(header, netlist, run, spec):
    """The column deck for one run: corner header, block netlist, the deck with its project
    includes made absolute, the run's walk in place of the walk line, and its parameters."""
    lines = DECK.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise RunError(f"{DECK}: no title line")
    if lines.count(WALK_LINE) != 1:
        raise RunError(f"{DECK}: no single '{WALK_LINE}' line for the run's walk")
    params = dict(spec["params"], tstop=f"{spec['walk']['end_ns'] + 1.0:.1f}n")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        if line == WALK_LINE:
            line = f".include {ROOT / 'benches' / 'stim' / spec['stim']}"
        if line.strip().lower() == ".control":
            body.extend(f".param {name}={value}" for name, value in params.items())
        body.append(line)
    return "\n".join([f"* column run {run}", header.rstrip(), f".include {netlist}", *body]) + "\n"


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
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        # Hand runs get the kit's init with one thread, as signoff gives every run. PDK is set here
        # because a shell may name another kit.
        environment["PDK"] = "ihp-sg13g2"
        init = pathlib.Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not init.is_file():
            raise RunError(f"{init}: no ngspice init")
        (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    with (folder / "run.log").open("w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(folder, run, process):
    try:
        code = process.wait(timeout=TIMEOUT_S)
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
        started = []
        try:
            for run, spec in runs.items():
                started.append((run, start(folder / run, header, netlist, run, spec)))
        finally:
            # every run started is waited for, so that none outlives the bench
            failures = []
            for run, process in started:
                try:
                    finish(folder / run, run, process)
                except RunError as error:
                    failures.append(str(error))
            if failures:
                raise RunError("; ".join(failures))
        errors, problems = 0, []
        for run, spec in runs.items():
            # every run writes its waveforms to the end of its walk, checks or none
            for column in spec["walk"]["columns"].values():
                time = measure.load_waves(folder / run / column["file"])["time"]
                if time[-1] < (spec["walk"]["end_ns"] - 1e-3) * 1e-9:
                    raise RunError(f"{run}: {column['file']} ends at {time[-1] * 1e9:.1f} ns, before the walk")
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
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
