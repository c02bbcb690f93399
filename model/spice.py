"""Running the model's block decks in ngspice and reading what they print and write."""

import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

from . import ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
ERROR = re.compile(r"\berror\b|simulation interrupted|timestep too small", re.IGNORECASE)


def assemble(deck, header, netlist, title, params=None):
    """A runnable deck: title, corner header, block netlist, then the deck with its project
    includes made absolute and any parameter overrides placed ahead of its control section."""
    lines = pathlib.Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ModelError(f"{deck}: no title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        if line.strip().lower() == ".control" and params:
            body.extend(f".param {name}={value}" for name, value in params.items())
        body.append(line)
    return "\n".join([f"* {title}", header.rstrip(), f".include {netlist}", *body]) + "\n"


def read_figures(text, source="log"):
    """Every 'name = number' line; an empty or garbled number fails, as do two values under one name."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            parsed = float(value)
        except ValueError:
            raise ModelError(f"{source}:{number}: {name} is not a number: '{value}'") from None
        if math.isnan(parsed) or math.isinf(parsed):
            raise ModelError(f"{source}:{number}: {name} is {value}")
        if name in figures and figures[name] != parsed:
            raise ModelError(f"{source}:{number}: {name} printed twice, {figures[name]} and {parsed}")
        figures[name] = parsed
    return figures


def read_table(path):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as named columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ModelError(f"{path}: fewer than two rows")
    names = [name.lower() for name in rows[0]]
    if len(set(names)) != len(names):
        raise ModelError(f"{path}: repeated column names {rows[0]}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise ModelError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {row}") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: not a number")
    return {name: table[:, index] for index, name in enumerate(names)}


def figure(figures, name, source):
    try:
        return figures[name]
    except KeyError:
        raise ModelError(f"{source}: no figure {name}") from None


def run_environment(folder):
    """Environment for an ngspice run in FOLDER. A hand run, outside signoff, gets the kit's init with
    one thread, as signoff gives every run. PDK is set here because a shell may name another kit."""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["PDK"] = "ihp-sg13g2"
        init = pathlib.Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not init.is_file():
            raise ModelError(f"{init}: no ngspice init")
        (pathlib.Path(folder) / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return environment


class Runner:
    """Runs decks one after the other in their own folders under the run folder, at one corner."""

    def __init__(self, folder, header, netlist, corner):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header).read_text()
        self.netlist = pathlib.Path(netlist).resolve()
        self.corner = corner
        if not self.netlist.is_file():
            raise ModelError(f"{self.netlist}: no netlist")
        if shutil.which("ngspice") is None:
            raise ModelError("ngspice is not installed")

    def run(self, name, params=None, tag=None, timeout=600):
        """Run benches/NAME.sp; its folder, figures and tables stay in FOLDER/TAG."""
        deck = ROOT / "benches" / f"{name}.sp"
        folder = self.folder / (tag or name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(assemble(deck, self.header, self.netlist, f"{name} at {self.corner}", params))
        environment = run_environment(folder)
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{name}: ngspice ran past {timeout} s") from None
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        if done.returncode != 0:
            raise ModelError(f"{name}: ngspice exited with {done.returncode}, see {folder / 'run.log'}")
        for line in log.splitlines():
            if ERROR.search(line):
                raise ModelError(f"{name}: {line.strip()} (see {folder / 'run.log'})")
        return Run(folder, read_figures(log, f"{name} log"))


class Run:
    def __init__(self, folder, figures):
        self.folder = pathlib.Path(folder)
        self.figures = figures

    def __getitem__(self, name):
        return figure(self.figures, name, self.folder / "run.log")

    def table(self, name):
        return read_table(self.folder / name)

    @classmethod
    def load(cls, folder):
        """A run left by an earlier bench, read again (the sweep)."""
        folder = pathlib.Path(folder)
        log = folder / "run.log"
        if not log.is_file():
            raise ModelError(f"{log}: no log")
        return cls(folder, read_figures(log.read_text(), str(log)))
