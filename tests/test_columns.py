"""The column runner: its decks, its runs side by side under a stand-in ngspice, and its failures."""

import json
import os
import pathlib
import stat
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import columns  # noqa: E402

VDD = 1.2

# Stands in for ngspice: copies the waveforms and the sequencer report that the test prepared for
# the run named by its folder, or fails as FAKE_FAIL says.
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, pathlib, shutil, sys, time
run = pathlib.Path.cwd().name
fail = os.environ.get("FAKE_FAIL", "")
if fail == "exit:" + run:
    sys.exit(1)
if fail == "stop:" + run:
    print("doAnalyses: TRAN:  Timestep too small; initial timepoint")
    sys.exit(0)
source = pathlib.Path(os.environ["FAKE_RUNS"]) / run
for name in ("wave.txt", "sequencer.txt"):
    if (source / name).exists():
        shutil.copy(source / name, name)
print("ngspice stand-in", run)
# ends a little later than it could, to show that the bench waits for it
time.sleep(0.3)
pathlib.Path("ended").write_text(run)
"""


def column_runs():
    return json.loads((ROOT / "benches" / "stim" / "column.json").read_text())["runs"]


def test_deck_takes_the_walk_its_parameters_and_the_corner():
    spec = column_runs()["sup"]
    text = columns.deck_text("* corner\n.lib corner.lib tt\n", pathlib.Path("/x/cells.spice"), "sup", spec)
    lines = text.splitlines()
    assert lines[:4] == ["* column run sup", "* corner", ".lib corner.lib tt", ".include /x/cells.spice"]
    assert f".include {ROOT / 'benches' / 'stim' / 'column_short.inc'}" in lines
    assert "* walk" not in lines
    # the run's parameters come after the deck's own, just ahead of its control section
    control = lines.index(".control")
    assert lines[control - 2:control] == [".param rsup=200k", f".param tstop={spec['walk']['end_ns'] + 1.0:.1f}n"]
    assert lines.index(".param rsup=1e12 rgnd=1e12") < control - 2
    # the walk's junction states come after the deck's defaults, so they win
    walk = lines.index(f".include {ROOT / 'benches' / 'stim' / 'column_short.inc'}")
    assert lines.index(".param rsup=1e12 rgnd=1e12") < walk
    assert max(index for index, line in enumerate(lines) if line.startswith(".param ap0=0")) < walk
    assert all(line.split()[1].startswith("/") for line in lines if line.startswith(".include"))


def test_clean_run_closes_no_short():
    text = columns.deck_text("", pathlib.Path("/x/cells.spice"), "clean", column_runs()["clean"])
    assert f".include {ROOT / 'benches' / 'stim' / 'column.inc'}" in text
    assert ".param rsup=" not in text.split(".param rsup=1e12 rgnd=1e12")[1]


def test_deck_without_its_walk_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "column_run.sp"
    deck.write_text("* title\n.include analog/glacol.sp\n.control\nrun\n.endc\n")
    monkeypatch.setattr(columns, "DECK", deck)
    with pytest.raises(columns.RunError, match="walk"):
        columns.deck_text("", pathlib.Path("/x/cells.spice"), "clean", column_runs()["clean"])


def fake_signoff(tmp_path, monkeypatch):
    """A run folder, header and netlist as signoff gives them, and the stand-in ngspice on PATH."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    ngspice = bin_dir / "ngspice"
    ngspice.write_text(FAKE_NGSPICE)
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("FAKE_RUNS", str(tmp_path / "fake"))


def prepare(tmp_path, maps=None):
    """Waveforms stepped at 0.1 ns with Q at each read's expected value, and each run's report."""
    for run, spec in column_runs().items():
        walk = spec["walk"]
        folder = tmp_path / "fake" / run
        folder.mkdir(parents=True)
        reads = sorted((check["rise_ns"], check["expect"]) for check in walk["checks"])
        lines = [" time v(vdd) v(wlen) v(q)"]
        for index in range(int(walk["end_ns"] * 10) + 1):
            t = index / 10
            q = next((value for rise, value in reversed(reads) if rise <= t), 0)
            lines.append(f" {t * 1e-9:.6e} {VDD} 0 {q * VDD}")
        (folder / "wave.txt").write_text("\n".join(lines) + "\n")
        plan = walk["sequencer"]
        value = (maps or {}).get(run, plan["map"])
        (folder / "sequencer.txt").write_text(
            f"rows {plan['first_row']} {plan['rows']}\nmap {value}\ndone_ns {plan['done_ns'] + 0.1:.1f}\n")


def test_three_runs_judged_together(tmp_path, monkeypatch, capsys):
    fake_signoff(tmp_path, monkeypatch)
    prepare(tmp_path)
    assert columns.main(["column"]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out.splitlines() and "miss:" not in out
    for run in ("clean", "sup", "gnd"):
        folder = tmp_path / "run" / run
        assert (folder / "run.sp").is_file() and (folder / "seq.vvp").is_file()
        assert f"ngspice stand-in {run}" in (folder / "run.log").read_text()
        assert (folder / "ended").read_text() == run


def test_wrong_bits_add_up_over_the_runs(tmp_path, monkeypatch, capsys):
    # the supply short missed in one row, the ground short's map in Test 1 instead of Test 2
    fake_signoff(tmp_path, monkeypatch)
    prepare(tmp_path, maps={"sup": "00000010", "gnd": "00000018"})
    assert columns.main(["column"]) == 0
    out = capsys.readouterr().out
    assert "errors = 5" in out.splitlines()
    assert sum(line.startswith("miss: ") for line in out.splitlines()) == 2


@pytest.mark.parametrize("fail", ["exit:sup", "stop:clean", "exit:gnd"])
def test_a_failed_run_fails_the_bench(tmp_path, monkeypatch, capsys, fail):
    fake_signoff(tmp_path, monkeypatch)
    prepare(tmp_path)
    monkeypatch.setenv("FAKE_FAIL", fail)
    assert columns.main(["column"]) == 1
    assert "errors =" not in capsys.readouterr().out
    # every run that did not fail at once ran to its end before the bench returned
    for run in ("clean", "sup", "gnd"):
        assert (tmp_path / "run" / run / "ended").is_file() == (fail.split(":")[1] != run)


def test_a_run_without_waveforms_fails(tmp_path, monkeypatch, capsys):
    fake_signoff(tmp_path, monkeypatch)
    prepare(tmp_path)
    (tmp_path / "fake" / "gnd" / "wave.txt").unlink()
    assert columns.main(["column"]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_no_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert columns.main(["column"]) == 1
    assert "is not set" in capsys.readouterr().err


def test_unknown_walk_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch)
    assert columns.main(["nowalk"]) == 1
    assert columns.main([]) == 2


def test_coarse_step_in_a_paced_window_fails_the_bench(tmp_path, monkeypatch, capsys):
    # a 0.6 ns step inside the clean column's first low-power strobe window
    fake_signoff(tmp_path, monkeypatch)
    prepare(tmp_path)
    wave = tmp_path / "fake" / "clean" / "wave.txt"
    start, _ = next(check["paced_ns"] for check in column_runs()["clean"]["walk"]["checks"] if "paced_ns" in check)
    lines = wave.read_text().splitlines()
    drop = {f"{(start + 1.0 + k / 10) * 1e-9:.6e}" for k in range(1, 6)}
    wave.write_text("\n".join(line for line in lines if line.split()[0] not in drop) + "\n")
    assert columns.main(["column"]) == 1
    assert "solver step of 0.600 ns" in capsys.readouterr().err


def test_a_run_ending_before_its_walk_fails(tmp_path, monkeypatch, capsys):
    # the ground short's run stops 20 ns early, after its sequencer has reported
    fake_signoff(tmp_path, monkeypatch)
    prepare(tmp_path)
    wave = tmp_path / "fake" / "gnd" / "wave.txt"
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[:-200]) + "\n")
    assert columns.main(["column"]) == 1
    assert "before the walk" in capsys.readouterr().err


def test_stale_results_in_a_run_folder_are_not_taken(tmp_path, monkeypatch, capsys):
    # a first bench run leaves its results, a second one whose ngspice writes nothing must fail
    fake_signoff(tmp_path, monkeypatch)
    prepare(tmp_path)
    assert columns.main(["column"]) == 0
    for name in ("wave.txt", "sequencer.txt"):
        (tmp_path / "fake" / "sup" / name).unlink()
    capsys.readouterr()
    assert columns.main(["column"]) == 1
    assert "no waveform file" in capsys.readouterr().err
