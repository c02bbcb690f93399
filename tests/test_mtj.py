"""The junction bench model against its own deck, with and without mismatch."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "mtj_check.sp"


def run(tmp_path, mc=0, seed=1, hold=0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = DECK.read_text().replace(".include benches/mtj.sp",
                                    f".include {ROOT / 'benches' / 'mtj.sp'}\n.param mtj_mc={mc}\n"
                                    f".param mtj_hold={hold}\n.option seed={seed}")
    deck = tmp_path / f"mtj_{mc}_{seed}_{hold}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0 and figures, done.stdout + done.stderr
    return {name: float(value) for name, value in figures.items()}


def test_switches_after_integration_at_70ua(tmp_path):
    figures = run(tmp_path)
    assert figures["state_70"] == pytest.approx(1, abs=0.01)
    # integrator trips 5 ns after 60 uA is crossed, the state is half-way 0.7 ns later
    assert 5.0 < figures["t_switch_70_ns"] < 6.5


def test_holds_below_threshold_and_across_short_pulses(tmp_path):
    figures = run(tmp_path)
    assert figures["state_55"] == pytest.approx(0, abs=0.01)
    assert figures["state_two"] == pytest.approx(0, abs=0.01)


def test_hold_keeps_the_initial_state_at_70ua(tmp_path):
    held = run(tmp_path, hold=1)
    assert held["state_70"] == pytest.approx(0, abs=0.01)
    # the resistance is untouched
    assert held["r_m1"] == pytest.approx(10e3, rel=1e-3)


def test_reverse_current_switches_ap_to_p(tmp_path):
    assert run(tmp_path)["state_back"] == pytest.approx(0, abs=0.01)


def test_nominal_without_mismatch(tmp_path):
    figures = run(tmp_path)
    assert figures["r_m1"] == pytest.approx(10e3, rel=1e-3)
    assert figures["r_m2"] == pytest.approx(10e3, rel=1e-3)


def test_mismatch_differs_by_instance_and_seed_and_repeats(tmp_path):
    first = run(tmp_path, mc=1, seed=3)
    again = run(tmp_path, mc=1, seed=3)
    other = run(tmp_path, mc=1, seed=4)
    assert first["r_m1"] != pytest.approx(first["r_m2"], rel=1e-4)
    assert first["r_m1"] == pytest.approx(again["r_m1"], rel=1e-9)
    assert first["r_m1"] != pytest.approx(other["r_m1"], rel=1e-4)
    for value in (first["r_m1"], first["r_m2"], other["r_m1"]):
        assert 10e3 * 0.8 < value < 10e3 * 1.2
