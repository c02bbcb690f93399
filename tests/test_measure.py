"""The column walk measurement on waveforms with known answers, and on broken inputs."""

import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2


def ramp(t, start, stop, low, high, edge=0.2e-9):
    """Level at t of a signal moving from low to high between start and start + edge (stop unused if None)."""
    if t <= start:
        return low
    if t >= start + edge:
        return high
    return low + (high - low) * (t - start) / edge


def write_waves(path, signals, stop=60e-9, step=0.05e-9):
    names = list(signals)
    lines = [" time " + " ".join(f"v({name})" for name in names)]
    count = int(round(stop / step))
    for index in range(count + 1):
        t = index * step
        lines.append(f" {t:.6e} " + " ".join(f"{signals[name](t):.6e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def walk(checks, columns=None):
    return {"columns": columns or {"q": {"file": "wave.txt", "q": "q", "prefix": "xdut"}}, "checks": checks}


def read_check(rise, sample, expect, kind="read_fast", column="q"):
    return {"kind": kind, "row": 0, "column": column, "expect": expect, "label": f"read at {rise}",
            "rise_ns": rise, "sample_ns": sample, "strobe_ns": None}


def wlen_pulses(*pulses):
    def level(t):
        return VDD if any(start <= t * 1e9 < stop for start, stop in pulses) else 0.0
    return level


def test_access_time_known_answer(tmp_path):
    # WLEN at 50 % at 10.1 ns, Q at 50 % at 16.1 ns: 6.0 ns
    write_waves(tmp_path / "wave.txt", {
        "vdd": lambda t: VDD,
        "wlen": lambda t: ramp(t, 10e-9, None, 0, VDD),
        "q": lambda t: ramp(t, 16e-9, None, 0, VDD),
    })
    figures, times, _, problems = measure.judge(walk([read_check(10.0, 22.0, 1)]), tmp_path, access=True)
    assert figures == {"errors": 0} and not problems
    assert times == [pytest.approx(6.0, abs=0.02)]


def test_access_time_is_taken_on_the_expected_edge(tmp_path):
    # Q glitches down at 12 ns and rises for good at 18 ns; a read of 1 times the rise
    write_waves(tmp_path / "wave.txt", {
        "vdd": lambda t: VDD,
        "wlen": lambda t: ramp(t, 10e-9, None, 0, VDD),
        "q": lambda t: VDD if t < 12e-9 else ramp(t, 18e-9, None, 0, VDD),
    })
    _, times, _, _ = measure.judge(walk([read_check(10.0, 22.0, 1)]), tmp_path, access=True)
    assert times == [pytest.approx(8.0, abs=0.02)]


def test_wrong_read_counts_and_gives_no_access_time(tmp_path):
    write_waves(tmp_path / "wave.txt", {
        "vdd": lambda t: VDD,
        "wlen": lambda t: ramp(t, 10e-9, None, 0, VDD),
        "q": lambda t: ramp(t, 16e-9, None, 0, VDD),
    })
    figures, times, _, problems = measure.judge(walk([read_check(10.0, 22.0, 0)]), tmp_path, access=True)
    assert figures == {"errors": 1} and times == [] and len(problems) == 1
    assert measure.main([str(_walk_file(tmp_path, [read_check(10.0, 22.0, 0)])), "--dir", str(tmp_path),
                         "--access", "--strict"]) == 1


def test_unmoved_q_is_untimed(tmp_path):
    write_waves(tmp_path / "wave.txt", {
        "vdd": lambda t: VDD,
        "wlen": lambda t: ramp(t, 10e-9, None, 0, VDD),
        "q": lambda t: 0.0,
    })
    figures, times, _, problems = measure.judge(walk([read_check(10.0, 22.0, 0)]), tmp_path, access=True)
    assert figures == {"errors": 0} and times == [] and "did not move" in problems[0]


def _walk_file(folder, checks, columns=None):
    path = folder / "walk.json"
    path.write_text(json.dumps(walk(checks, columns)))
    return path


@pytest.mark.parametrize("first, second", [(0.030, 0.010), (0.010, 0.030)])
def test_margin_is_worst_of_both_orders(tmp_path, first, second):
    # two AP reads: SN above VSN by FIRST at the first SAE and by SECOND at the second
    write_waves(tmp_path / "wave.txt", {
        "vdd": lambda t: VDD,
        "wlen": wlen_pulses((10, 22), (30, 42)),
        "q": lambda t: VDD if 16e-9 < t < 25e-9 or t > 36e-9 else 0.0,
        "xdut.sae": wlen_pulses((15, 22), (35, 42)),
        "xdut.sn": lambda t: 0.4 + (first if t < 26e-9 else second),
        "xdut.vsn": lambda t: 0.4,
    })
    checks = [read_check(10.0, 21.0, 1), read_check(30.0, 41.0, 1)]
    _, _, worst, _ = measure.judge(walk(checks), tmp_path, margin=True)
    assert worst == pytest.approx(1e3 * min(first, second), abs=0.01)


def test_margin_sign_follows_expected_state_and_test_kind(tmp_path):
    # SN 20 mV below VSN: a P read has +20 mV, an AP read -20 mV
    write_waves(tmp_path / "wave.txt", {
        "vdd": lambda t: VDD,
        "wlen": wlen_pulses((10, 22)),
        "q": lambda t: 0.0,
        "xdut.sae": wlen_pulses((15, 22)),
        "xdut.sn": lambda t: 0.38, "xdut.vsn": lambda t: 0.40,
        "xdut.tn": lambda t: 0.30, "xdut.vtn": lambda t: 0.35,
    })
    _, _, p_read, _ = measure.judge(walk([read_check(10.0, 21.0, 0)]), tmp_path, margin=True)
    _, _, ap_read, _ = measure.judge(walk([read_check(10.0, 21.0, 1)]), tmp_path, margin=True)
    assert p_read == pytest.approx(20, abs=0.1) and ap_read == pytest.approx(-20, abs=0.1)
    # TN 50 mV below VTN: Test 1 expecting a flag has +50 mV, Test 2 expecting none has +50 mV
    test1 = dict(read_check(10.0, 21.0, 1), kind="test1")
    test2 = dict(read_check(10.0, 21.0, 0), kind="test2")
    _, _, flagged, _ = measure.judge(walk([test1]), tmp_path, margin=True)
    _, _, clean, _ = measure.judge(walk([test2]), tmp_path, margin=True)
    assert flagged == pytest.approx(50, abs=0.1) and clean == pytest.approx(50, abs=0.1)


def test_figures_follow_their_columns(tmp_path):
    columns = {"clean": {"file": "a.txt", "q": "q", "prefix": "xdut"},
               "gnd50k": {"file": "b.txt", "q": "q", "prefix": "xdut", "figure": "errors_50k"}}
    for name, level in (("a.txt", 0.0), ("b.txt", 0.0)):
        write_waves(tmp_path / name, {"vdd": lambda t: VDD, "wlen": wlen_pulses((10, 22)),
                                      "q": lambda t, level=level: level})
    checks = [dict(read_check(10.0, 21.0, 0, column="clean"), kind="test2"),
              dict(read_check(10.0, 21.0, 1, column="gnd50k"), kind="test2")]
    figures, _, _, _ = measure.judge(walk(checks, columns), tmp_path)
    assert figures == {"errors": 0, "errors_50k": 1}


@pytest.mark.parametrize("order", [(20.0, -27.0), (-27.0, 20.0)])
def test_peak_takes_largest_magnitude(tmp_path, order):
    write_waves(tmp_path / "wave.txt", {
        "vdd": lambda t: VDD,
        "x1.imon": lambda t: order[0] if 5e-9 < t < 6e-9 else 1.0,
        "x2.imon": lambda t: order[1] if 7e-9 < t < 8e-9 else 1.0,
    }, stop=10e-9)
    assert measure.peak(tmp_path, ["wave.txt"]) == pytest.approx(27.0)


@pytest.mark.parametrize("case", ["wave_garbled.txt", "wave_no_header.txt", "wave_short_row.txt", "absent.txt"])
def test_broken_waveforms_fail(tmp_path, case):
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "wave.txt")
    path = _walk_file(tmp_path, [read_check(0.5, 1.5, 1)])
    assert measure.main([str(path), "--dir", str(tmp_path)]) == 2


def test_missing_vector_fails(tmp_path):
    write_waves(tmp_path / "wave.txt", {"vdd": lambda t: VDD, "wlen": lambda t: 0.0, "q": lambda t: 0.0})
    path = _walk_file(tmp_path, [read_check(10.0, 21.0, 0)])
    assert measure.main([str(path), "--dir", str(tmp_path), "--margin"]) == 2
    assert measure.main([str(path), "--dir", str(tmp_path), "--peak"]) == 2


def test_no_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = _walk_file(tmp_path, [read_check(10.0, 21.0, 0)])
    assert measure.main([str(path)]) == 2
