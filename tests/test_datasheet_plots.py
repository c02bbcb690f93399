"""Datasheet plot inputs: access times, run conditions and the clamp loop, on known and broken inputs."""

import cmath
import json
import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_plots as plots  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STATES = ["P", "AP", "P"]


def case(name):
    return (CASES / name).read_text()


# access times

def test_worst_of_each_state():
    assert plots.access_times(case("datasheet_post.log"), STATES) == {"P": 5.812, "AP": 6.104}


def test_worst_p_read_in_either_order():
    assert plots.access_times(case("datasheet_post_swapped.log"), STATES) == {"P": 5.812, "AP": 6.104}


def test_states_follow_the_walk():
    assert plots.access_times(case("datasheet_post.log"), ["AP", "P", "AP"]) == {"AP": 5.812, "P": 6.104}


def test_read_fast_walk_reads_p_ap_p():
    walk = json.loads((ROOT / "benches" / "stim" / "read_fast.json").read_text())
    assert plots.read_states(walk) == STATES


@pytest.mark.parametrize("name", ["datasheet_post_garbled.log", "datasheet_post_short.log",
                                  "datasheet_post_wrong.log"])
def test_broken_read_log_fails(name):
    with pytest.raises(plots.PlotError):
        plots.access_times(case(name), STATES)


def test_empty_read_log_fails():
    with pytest.raises(plots.PlotError):
        plots.access_times("", STATES)


# run conditions

def test_condition_of_a_run():
    assert plots.condition(case("datasheet_run.sp")) == (1.08, -40.0)


def test_run_without_temperature_fails():
    with pytest.raises(plots.PlotError):
        plots.condition(case("datasheet_run_no_temp.sp"))


def test_run_with_two_supplies_fails():
    with pytest.raises(plots.PlotError):
        plots.condition(case("datasheet_run.sp") + ".param vdd=1.2\n")


def write_sweep(runs, bench, skip=None):
    folder = runs / f"datasheet.{bench}" / "spec" / bench
    for vdd in plots.VDDS:
        for temp in plots.TEMPS:
            if (vdd, temp) == skip:
                continue
            run = folder / f"tt_temp_{temp}_vdd_{vdd}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(f"* run\n.temp {temp}\n.param vdd={vdd}\n")
            times = [5 + vdd + temp / 100, 6 + vdd, 5 + vdd]
            (run / "post.log").write_text("errors = 0\n" + "".join(f"access_ns = {t}\n" for t in times))


def test_sweep_of_supply_and_temperature(tmp_path):
    write_sweep(tmp_path, "read_fast")
    points = plots.load_reads(tmp_path, "read_fast")
    assert len(points) == 9
    assert points[(1.32, -40.0)]["AP"] == pytest.approx(7.32)
    assert points[(1.08, 85.0)]["P"] == pytest.approx(6.93)


def test_sweep_missing_a_run_fails(tmp_path):
    write_sweep(tmp_path, "read_fast", skip=(1.2, 85.0))
    with pytest.raises(plots.PlotError, match="1.2 V 85 C"):
        plots.load_reads(tmp_path, "read_fast")


def test_sweep_missing_its_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.load_reads(tmp_path, "read_lp")


# clamp loop

def two_pole_table(gain=100.0, first=10e3, second=20e6, sign=1):
    """A loop of DC gain 40 dB with poles at 10 kHz and 20 MHz, 20 points a decade from 1 kHz."""
    lines = [" frequency mag_db ph"]
    for index in range(121):
        frequency = 10 ** (3 + index / 20)
        loop = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
        phase = sign * math.degrees(cmath.phase(loop))
        lines.append(f" {frequency:.10e} {20 * math.log10(abs(loop)):.10e} {phase:.10e}")
    return "\n".join(lines) + "\n"


def test_unity_gain_and_margin_of_two_poles():
    frequency, margin = plots.unity_gain(plots.loop_table(two_pole_table()))
    # |L| = 1 at 998.7 kHz, where the poles take 89.43 and 2.86 deg
    assert frequency == pytest.approx(998.7e3, rel=0.005)
    assert margin == pytest.approx(87.71, abs=0.1)


def test_phase_sign_moves_the_margin():
    _, margin = plots.unity_gain(plots.loop_table(two_pole_table(sign=-1)))
    assert margin == pytest.approx(272.29, abs=0.1)


def test_loop_that_never_crosses_fails():
    with pytest.raises(plots.PlotError):
        plots.unity_gain(plots.loop_table(two_pole_table(gain=0.5)))


@pytest.mark.parametrize("name", ["datasheet_loop_garbled.txt", "datasheet_loop_no_header.txt"])
def test_broken_loop_file_fails(name):
    with pytest.raises(plots.PlotError):
        plots.loop_table(case(name))


def test_short_loop_file_fails():
    text = "".join(two_pole_table().splitlines(keepends=True)[:20])
    with pytest.raises(plots.PlotError):
        plots.loop_table(text)


def write_loops(runs, printed):
    folder = runs / "datasheet.clamp_loop" / "spec" / "clamp_loop" / "tt"
    folder.mkdir(parents=True)
    for rng in plots.LOOPS:
        (folder / f"loop_{rng}.txt").write_text(two_pole_table())
    (folder / "run.log").write_text("".join(f"pm_{rng}_deg = {value}\n" for rng, value in printed.items()))


def test_loops_agree_with_the_deck(tmp_path):
    write_loops(tmp_path, {"fast": 87.7, "lp": 87.8})
    loops = plots.load_loops(tmp_path)
    assert loops["lp"][2] == pytest.approx(87.71, abs=0.1)


def test_loop_against_another_printed_margin_fails(tmp_path):
    write_loops(tmp_path, {"fast": 87.7, "lp": 89.0})
    with pytest.raises(plots.PlotError, match="deck"):
        plots.load_loops(tmp_path)


def test_loop_without_printed_margin_fails(tmp_path):
    write_loops(tmp_path, {"fast": 87.7})
    with pytest.raises(plots.PlotError):
        plots.load_loops(tmp_path)


def test_main_fails_without_runs(tmp_path, capsys):
    assert plots.main(["datasheet_plots.py", str(tmp_path), str(tmp_path)]) == 1
    assert "datasheet_plots:" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
