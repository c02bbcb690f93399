"""The column walk measurement on waveforms with known answers, and on broken inputs."""

import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import stimulus  # noqa: E402
from test_stimulus import operations  # noqa: E402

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
        "xdut.tn": lambda t: 0.30, "xdut.vtnr": lambda t: 0.35,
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


MONITORS = [f"xdut.xc{row}.xj.imon" for row in range(16)] + ["xdut.xref.xp.xj.imon", "xdut.xref.xa.xj.imon"]


def write_currents(path, spikes, leave_out=(), stop=100e-9):
    """Every junction at 1 uA but for spikes (vector, from ns, to ns, uA)."""
    def current(name):
        def level(t):
            return next((uA for vector, start, end, uA in spikes if vector == name and start <= t * 1e9 < end), 1.0)
        return level
    signals = {"vdd": lambda t: VDD, "wlen": lambda t: 0.0, "q": lambda t: 0.0}
    signals |= {name: current(name) for name in MONITORS if name not in leave_out}
    write_waves(path, signals, stop=stop)


def selftest_check(rise, sample, kind="test1"):
    return dict(read_check(rise, sample, 0, kind=kind), label=f"{kind} at {rise}")


@pytest.mark.parametrize("write_at", [4.0, 30.0])
def test_peak_skips_a_write_before_or_after_the_read(tmp_path, write_at):
    # read window 10 to 24 ns, a 51 uA write outside it and 22 uA inside on a reference cell
    write_currents(tmp_path / "wave.txt", [("xdut.xc2.xj.imon", write_at, write_at + 3, 51.0),
                                           ("xdut.xref.xp.xj.imon", 15.0, 16.0, -22.0)])
    level, where = measure.peak(walk([read_check(10.0, 22.0, 0)]), tmp_path)
    assert level == pytest.approx(22.0, rel=1e-6)
    assert where == "read at 10.0, xdut.xref.xp.xj.imon at 15.000 ns"


def test_peak_counts_a_test_window(tmp_path):
    write_currents(tmp_path / "wave.txt", [("xdut.xc2.xj.imon", 30.0, 33.0, 51.0),
                                           ("xdut.xc5.xj.imon", 15.0, 16.0, 22.0),
                                           ("xdut.xc9.xj.imon", 70.0, 71.0, -27.0)])
    checks = [read_check(10.0, 22.0, 0), selftest_check(40.0, 85.0)]
    level, where = measure.peak(walk(checks), tmp_path)
    assert level == pytest.approx(27.0, rel=1e-6) and where.startswith("test1 at 40.0, xdut.xc9.xj.imon")


def test_peak_window_runs_from_wlen_rise_to_the_word_line_close(tmp_path):
    # read 10 to 22 ns: 40 uA just before the rise and 35 uA after the close are out, 25 uA at 23 ns is in
    write_currents(tmp_path / "wave.txt", [("xdut.xc1.xj.imon", 9.0, 9.6, 40.0),
                                           ("xdut.xc1.xj.imon", 22.5, 23.5, 25.0),
                                           ("xdut.xc1.xj.imon", 24.5, 30.0, 35.0)])
    level, _ = measure.peak(walk([read_check(10.0, 22.0, 0)]), tmp_path)
    assert level == pytest.approx(25.0, rel=1e-6)


def test_peak_prints_the_figure_and_where(tmp_path, capsys):
    write_currents(tmp_path / "wave.txt", [("xdut.xc2.xj.imon", 30.0, 33.0, 51.0),
                                           ("xdut.xc5.xj.imon", 15.0, 16.0, 22.0)])
    path = _walk_file(tmp_path, [read_check(10.0, 22.0, 0)])
    assert measure.main([str(path), "--dir", str(tmp_path), "--peak"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "imax_ua = 22" in lines
    assert "peak: read at 10.0, xdut.xc5.xj.imon at 15.000 ns" in lines


@pytest.mark.parametrize("fault", ["no walk", "garbled walk", "no window", "no monitor", "garbled waves"])
def test_peak_fails_on_broken_inputs(tmp_path, fault):
    write_currents(tmp_path / "wave.txt", [], leave_out=["xdut.xc7.xj.imon"] if fault == "no monitor" else [])
    path = _walk_file(tmp_path, [] if fault == "no window" else [read_check(10.0, 22.0, 0)])
    if fault == "no walk":
        path.unlink()
    if fault == "garbled walk":
        path.write_text('{"columns": {"q": ')
    if fault == "garbled waves":
        shutil.copy(CASES / "wave_garbled.txt", tmp_path / "wave.txt")
    assert measure.main([str(path), "--dir", str(tmp_path), "--peak"]) == 2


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


def test_peak_windows_hold_every_read_and_test_of_the_walk_and_no_write():
    walk = stimulus.peak()
    spans = measure.windows(walk.expectations())
    ops = operations(walk)
    judged = [(rise, fall) for rise, fall, kind, _ in ops if kind != "write"]
    assert [(start * 1e9, stop * 1e9) for start, stop, _ in spans] == \
        [pytest.approx((rise, fall + measure.CLOSE_NS)) for rise, fall in judged]
    for rise, fall, kind, _ in ops:
        if kind == "write":
            assert not any(start * 1e9 <= fall + measure.CLOSE_NS and rise <= stop * 1e9 for start, stop, _ in spans)


def test_peak_deck_writes_every_monitor():
    walk = json.loads((ROOT / "benches" / "stim" / "peak.json").read_text())
    deck = (ROOT / "benches" / "peak.sp").read_text().lower()
    written = next(line for line in deck.splitlines() if line.startswith("wrdata wave.txt"))
    for file, names in measure.monitors(walk).items():
        assert file == "wave.txt"
        assert all(f"v({name})" in written.split() for name in names)


# fail maps reported by the sequencer wrapper

def self_test_walk(done_ns=2390.0, expect="0000ffff"):
    """The supply-short run of column_full: Test 1 flags every row."""
    return {"columns": {"q": {"file": "wave.txt", "q": "q", "prefix": "xdut"}}, "checks": [],
            "sequencer": {"file": "sequencer.txt", "first_row": 0, "rows": 16, "start_ns": 105.0,
                          "done_ns": done_ns, "map": expect}}


def report(folder, **changes):
    lines = (CASES / "sequencer_report.txt").read_text().splitlines()
    fields = {line.split()[0]: line for line in lines}
    for key, text in changes.items():
        if text is None:
            fields.pop(key)
        else:
            fields[key] = f"{key} {text}"
    (folder / "sequencer.txt").write_text("\n".join(fields.values()) + "\n")


def test_fail_maps_known_answer(tmp_path):
    report(tmp_path)
    figures, _, _, problems = measure.judge(self_test_walk(), tmp_path)
    assert figures == {"errors": 0} and not problems


def test_fail_map_counts_each_wrong_bit(tmp_path):
    # one missed row in Test 1, and two rows flagged in Test 2 that should not be
    report(tmp_path, map="0003fffe")
    figures, _, _, problems = measure.judge(self_test_walk(), tmp_path)
    assert figures["errors"] == 3 and len(problems) == 1


def test_clean_column_flagged_in_one_row(tmp_path):
    report(tmp_path, map="00000100")
    figures, _, _, _ = measure.judge(self_test_walk(expect="00000000"), tmp_path)
    assert figures["errors"] == 1


def test_swapped_tests_miss_every_bit(tmp_path):
    report(tmp_path, map="ffff0000")
    figures, _, _, _ = measure.judge(self_test_walk(), tmp_path)
    assert figures["errors"] == 32


def test_walk_of_another_length_counts_once(tmp_path):
    # a clock late and a clock early both count
    for done in ("2400.1", "2380.1"):
        report(tmp_path, done_ns=done)
        figures, _, _, problems = measure.judge(self_test_walk(), tmp_path)
        assert figures["errors"] == 1 and f"done at {done}" in problems[0]


@pytest.mark.parametrize("changes", [
    {"map": "0000fxff"}, {"map": "000ffff"}, {"map": None}, {"map": "0000ffff 0000ffff"}, {"rows": "3 2"},
    {"rows": None}, {"done_ns": "late"}, {"done_ns": None}, {"done_ns": "2390.1 junk"}, {"pins_differ": "0"},
])
def test_broken_sequencer_report_fails(tmp_path, changes):
    report(tmp_path, **changes)
    with pytest.raises(measure.MeasureError):
        measure.judge(self_test_walk(), tmp_path)


def test_missing_sequencer_report_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.judge(self_test_walk(), tmp_path)


# solver steps over the paced strobe spans

def paced_walk(spans=((20.0, 40.0),), bound=0.3, file="wave.txt"):
    checks = [dict(read_check(start - 15.0, start + 25.0, 0, kind="read_lp"), paced_ns=list(span))
              for span in spans for start in (span[0],)]
    return {"columns": {"q": {"file": file, "q": "q", "prefix": "xdut"}}, "checks": checks,
            "pace_max_step_ns": bound}


def write_times(path, times_ns):
    lines = [" time v(q)"] + [f" {t * 1e-9:.6e} 0" for t in times_ns]
    path.write_text("\n".join(lines) + "\n")


def test_paced_step_known_answer(tmp_path):
    # 0.2 ns steps over the span, with one of 0.25 ns at 30 ns, after 2 ns steps outside it
    times = [0.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0]
    t = 20.0
    while t < 45.0:
        t = round(t + (0.25 if abs(t - 30.0) < 1e-6 else 0.2), 6)
        times.append(t)
    write_times(tmp_path / "wave.txt", times)
    step, where = measure.paced_step(paced_walk(), tmp_path)
    assert step == pytest.approx(0.25, abs=1e-6) and "30.000" in where


@pytest.mark.parametrize("before, after, inside", [(19.0, 20.1, 0.1), (19.5, 20.5, 0.5)])
def test_step_across_the_span_start_counts_inside_it(tmp_path, before, after, inside):
    times = [0.0, 10.0, before, after] + [round(after + 0.1 * k, 6) for k in range(1, 250)]
    write_times(tmp_path / "wave.txt", times)
    if inside <= 0.3:
        assert measure.paced_step(paced_walk(), tmp_path)[0] == pytest.approx(0.1, abs=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="0.500"):
            measure.paced_step(paced_walk(), tmp_path)


def test_paced_step_over_the_bound_fails(tmp_path):
    # a 0.6 ns step inside the span: twice what the pacer holds it to
    write_times(tmp_path / "wave.txt", [0.0, 10.0, 20.0, 20.2, 20.4, 21.0, 21.2, 50.0])
    with pytest.raises(measure.MeasureError, match="0.600"):
        measure.paced_step(paced_walk(spans=((20.0, 21.2),)), tmp_path)


def test_paced_span_skipped_by_one_step_fails(tmp_path):
    # no time point inside the span at all
    write_times(tmp_path / "wave.txt", [0.0, 10.0, 50.0])
    with pytest.raises(measure.MeasureError, match="20.000"):
        measure.paced_step(paced_walk(), tmp_path)


def test_paced_step_takes_the_worst_span_in_either_order(tmp_path):
    times = [0.0, 10.0] + [round(10.0 + 0.1 * k, 6) for k in range(1, 401)]
    # 0.28 ns steps over the first span, 0.1 ns over the second
    times = [t for t in times if not 20.0 < t < 25.0] + [round(20.0 + 0.28 * k, 6) for k in range(1, 18)]
    write_times(tmp_path / "wave.txt", sorted(set(times)))
    for spans in (((20.0, 24.5), (30.0, 40.0)), ((30.0, 40.0), (20.0, 24.5))):
        step, _ = measure.paced_step(paced_walk(spans=spans), tmp_path)
        assert step == pytest.approx(0.28, abs=1e-6)


def test_paced_span_read_in_its_own_columns_file(tmp_path):
    # fine steps in wave_a.txt, a coarse one in wave_b.txt: the span of a check on column b fails
    write_times(tmp_path / "wave_a.txt", [round(0.1 * k, 6) for k in range(600)])
    write_times(tmp_path / "wave_b.txt", [0.0, 10.0, 20.0, 21.0, 40.0, 59.9])
    walk = paced_walk(spans=((20.0, 21.0),))
    walk["columns"] = {"a": {"file": "wave_a.txt", "q": "q", "prefix": "xa"},
                       "b": {"file": "wave_b.txt", "q": "q", "prefix": "xb"}}
    walk["checks"][0]["column"] = "a"
    assert measure.paced_step(walk, tmp_path)[0] == pytest.approx(0.1, abs=1e-6)
    walk["checks"][0]["column"] = "b"
    with pytest.raises(measure.MeasureError, match="wave_b"):
        measure.paced_step(walk, tmp_path)


def test_paced_span_outside_the_run_fails(tmp_path):
    write_times(tmp_path / "wave.txt", [round(0.1 * k, 6) for k in range(300)])
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.paced_step(paced_walk(spans=((20.0, 40.0),)), tmp_path)


def test_unpaced_walk_has_no_step(tmp_path):
    assert measure.paced_step({"columns": {}, "checks": [read_check(10.0, 20.0, 0)]}, tmp_path) is None


def test_reversed_paced_span_fails(tmp_path):
    write_times(tmp_path / "wave.txt", [0.0, 10.0, 50.0])
    with pytest.raises(measure.MeasureError, match="reversed"):
        measure.paced_step(paced_walk(spans=((40.0, 20.0),)), tmp_path)


def test_paced_walk_without_spans_fails(tmp_path):
    walk = paced_walk()
    del walk["checks"][0]["paced_ns"]
    with pytest.raises(measure.MeasureError, match="none of its checks"):
        measure.paced_step(walk, tmp_path)


def test_judge_fails_a_coarse_paced_span(tmp_path):
    # the read itself is right, but the solver stepped 0.6 ns over its strobe window
    times = sorted({round(0.1 * k, 6) for k in range(601)} - {round(25.0 + 0.1 * k, 6) for k in range(1, 6)})
    lines = [" time v(vdd) v(wlen) v(q)"] + [f" {t * 1e-9:.6e} {VDD} 0 0" for t in times]
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="0.600"):
        measure.judge(paced_walk(), tmp_path)


def test_each_column_is_judged_against_its_own_supply(tmp_path):
    # Q of the second column at 0.5 V: 1 against its own 0.8 V supply, 0 against the 1.2 V of vdd
    write_waves(tmp_path / "wave.txt", {"vdd": lambda t: VDD, "wlen": lambda t: 0.0, "q": lambda t: 0.5,
                                        "q_fast": lambda t: 0.5, "vdd_fast": lambda t: 0.8})
    columns = {"q": {"file": "wave.txt", "q": "q", "prefix": "xdut"},
               "q_fast": {"file": "wave.txt", "q": "q_fast", "prefix": "xfast", "supply": "vdd_fast"}}
    checks = [read_check(10.0, 21.0, 1, column="q"), read_check(10.0, 21.0, 1, column="q_fast")]
    figures, _, _, problems = measure.judge(walk(checks, columns), tmp_path)
    assert figures == {"errors": 1} and problems == ["read at 10.0 (q): Q is 0, expected 1"]


def test_column_supply_missing_or_timed_fails(tmp_path):
    write_waves(tmp_path / "wave.txt", {"vdd": lambda t: VDD, "wlen": lambda t: ramp(t, 10e-9, None, 0, VDD),
                                        "q_fast": lambda t: ramp(t, 16e-9, None, 0, VDD)})
    columns = {"q_fast": {"file": "wave.txt", "q": "q_fast", "prefix": "xfast", "supply": "vdd_fast"}}
    path = _walk_file(tmp_path, [read_check(10.0, 21.0, 1, column="q_fast")], columns)
    assert measure.main([str(path), "--dir", str(tmp_path)]) == 2
    write_waves(tmp_path / "wave.txt", {"vdd": lambda t: VDD, "wlen": lambda t: ramp(t, 10e-9, None, 0, VDD),
                                        "q_fast": lambda t: ramp(t, 16e-9, None, 0, VDD),
                                        "vdd_fast": lambda t: VDD})
    assert measure.main([str(path), "--dir", str(tmp_path)]) == 0
    # the WLEN vector is the column's on vdd, so no access time is taken on another supply
    assert measure.main([str(path), "--dir", str(tmp_path), "--access"]) == 2
