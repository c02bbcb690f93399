"""The model's inputs: logs, tables, decks and the bench's environment, good and broken."""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError, spice  # noqa: E402
from model.fit import DECKS, Access, fit  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_figures_from_a_log():
    figures = spice.read_figures((CASES / "model_figures.log").read_text())
    assert figures == {"junction_p_ohm": 10000.0, "junction_ap_ohm": 20000.0, "eqb_fast": 1.103813e-08}


@pytest.mark.parametrize("case", ["model_figures_garbled.log", "model_figures_empty.log"])
def test_garbled_or_empty_figures_fail(case):
    with pytest.raises(ModelError):
        spice.read_figures((CASES / case).read_text())


def test_a_figure_printed_twice_with_two_values_fails():
    with pytest.raises(ModelError):
        spice.read_figures("ith1_ua = 2.1\nith1_ua = 1.8\n")
    assert spice.read_figures("ith1_ua = 2.1\nith1_ua = 2.1\n") == {"ith1_ua": 2.1}


def test_missing_figure_fails():
    run = spice.Run(CASES, {"junction_p_ohm": 1e4})
    assert run["junction_p_ohm"] == 1e4
    with pytest.raises(ModelError):
        run["junction_ap_ohm"]


def test_table_columns():
    table = spice.read_table(CASES / "model_table.txt")
    assert list(table) == ["v-sweep", "v(sl)", "ion"]
    assert table["ion"][2] == pytest.approx(1e-5)


@pytest.mark.parametrize("case", ["model_table_short_row.txt", "model_table_nan.txt", "no_such_table.txt",
                                  "model_figures.log"])
def test_broken_tables_fail(case):
    with pytest.raises(ModelError):
        spice.read_table(CASES / case)


def test_access_curves_interpolate_in_inner_node_and_sl():
    access = Access.from_table(spice.read_table(CASES / "model_table.txt"), "ion")
    assert list(access.sl_levels) == pytest.approx([0.1, 0.2])
    # at SL 0.1 V the current is (nx - 0.1)/10k, at 0.2 V (nx - 0.2)/10k
    assert access(0.15, 0.1) == pytest.approx(5e-6)
    assert access(0.15, 0.2) == pytest.approx(-5e-6)
    assert access(0.15, 0.15) == pytest.approx(0.0, abs=1e-12)


def test_access_curves_on_uneven_grids_fail():
    with pytest.raises(ModelError):
        Access.from_table(spice.read_table(CASES / "model_table_uneven.txt"), "ion")


def test_deck_assembly(tmp_path):
    text = spice.assemble(CASES / "model_deck.sp", "* tt\n.param vdd=1.2\n", tmp_path / "cells.spice",
                          "model_example at tt", {"rshort": "50k"})
    lines = text.splitlines()
    assert lines[0] == "* model_example at tt"
    assert lines[1:3] == ["* tt", ".param vdd=1.2"]
    assert lines[3] == f".include {tmp_path / 'cells.spice'}"
    assert f".include {ROOT / 'analog' / 'cell.sp'}" in lines
    assert ".include /abs/path/kept.sp" in lines
    # the override follows the deck's own parameter and comes ahead of the control section
    assert lines.index(".param rshort=50k") == lines.index(".control") - 1
    assert lines.index(".param rshort=200k") < lines.index(".param rshort=50k")


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(ModelError):
        spice.assemble(CASES / "model_deck_untitled.sp", "", tmp_path / "cells.spice", "x")


def test_fit_needs_every_deck():
    with pytest.raises(ModelError, match="model_column"):
        fit({name: None for name in DECKS if name != "model_column"}, "tt", 1.2)


def test_runner_needs_its_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    with pytest.raises(ModelError):
        spice.Runner(tmp_path, header, tmp_path / "no_cells.spice", "tt")


def test_bench_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert "test1_error_pct" not in done.stdout


def test_bench_fails_when_a_deck_fails(tmp_path):
    # a header that loads no device models: every deck must stop, and the bench with it
    (tmp_path / "header.spice").write_text("* broken\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "model_cell" in done.stderr
    assert "test1_error_pct" not in done.stdout
