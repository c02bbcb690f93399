"""The column walks keep the pins' timing rules, and the committed copies are up to date."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402


def edges(walk, pin):
    """Times at which the pin starts to change."""
    points = walk.points[pin]
    return [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]


def wlen_windows(walk):
    points = walk.points["wlen"]
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 1]
    falls = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 1 and w == 0]
    return rises, falls


@pytest.mark.parametrize("name", sorted(stimulus.WALKS))
def test_mode_pins_settle_before_wlen(name):
    walk = stimulus.WALKS[name]()
    rises, falls = wlen_windows(walk)
    # a shorted column's walk leaves every WLEN pulse to the sequencer
    assert (rises or walk.self_test is not None) and len(rises) == len(falls)
    for pin, least in (("op0", 20.0), ("op1", 20.0), ("din", 20.0), ("range", 20.0),
                       ("a0", 1.0), ("a1", 1.0), ("a2", 1.0), ("a3", 1.0)):
        for change in edges(walk, pin):
            # every change happens while WLEN is low and early enough before the next rise
            assert not any(rise <= change <= fall + stimulus.EDGE_NS for rise, fall in zip(rises, falls)), (pin, change)
            following = [rise for rise in rises if rise > change]
            if following:
                assert following[0] - change >= least - 1e-9, (pin, change)
    for fall, rise in zip(falls, rises[1:]):
        assert rise - fall >= stimulus.GAP_NS - 1e-9


def test_column_full_hands_every_row_of_both_tests_to_the_sequencer():
    walk = stimulus.column_full()
    assert not [check for check in walk.checks if check["kind"].startswith("test")]
    plan = walk.self_test
    assert (plan["first_row"], plan["rows"]) == (0, 16)
    runs = stimulus.column_set("column_full")["runs"]
    maps = {run: spec["walk"]["sequencer"]["map"] for run, spec in runs.items()}
    assert maps == {"clean": "00000000", "sup": "0000ffff", "gnd": "ffff0000"}
    assert runs["sup"]["params"] == {"rsup": "200k"} and runs["gnd"]["params"] == {"rgnd": "20k"}
    # 228 clocks from the first edge 5 ns after start rises
    assert plan["done_ns"] - plan["start_ns"] == pytest.approx(5.0 + 2280.0)
    reads = [check for check in walk.checks if check["kind"].startswith("read")]
    assert len(reads) == 32 and sum(check["expect"] for check in reads) == 2 * sum(stimulus.PATTERN)


def test_column_short_walk_tests_rows_three_and_four():
    runs = stimulus.column_set("column")["runs"]
    assert runs["sup"]["walk"]["sequencer"]["map"] == "00000018"
    assert runs["gnd"]["walk"]["sequencer"]["map"] == "00180000"
    plan = runs["clean"]["walk"]["sequencer"]
    assert plan["map"] == "00000000" and plan["done_ns"] - plan["start_ns"] == pytest.approx(5.0 + 320.0)


@pytest.mark.parametrize("name, rows, short_row", [("column_full", (0, 16), 9), ("column", (3, 2), 4)])
def test_shorted_runs_start_as_the_clean_column_ends_its_writes(name, rows, short_row):
    clean, short = (make() for make in stimulus.COLUMN_SETS[name])
    # the junction states the clean walk writes from all P
    written = [0] * 16
    for rise, _, kind, _ in operations(clean):
        if kind == "write":
            row = sum(level(clean, f"a{bit}", rise) << bit for bit in range(4))
            written[row] = level(clean, "din", rise)
    assert short.states == written and short.short_row == short_row
    text = short.spice()
    assert f"rdefect_sup xdut.xc{short_row}.nx vdd {{rsup}}" in text
    assert f"rdefect_gnd xdut.xc{short_row}.nx 0 {{rgnd}}" in text
    assert "rdefect" not in clean.spice() and ".param ap" not in clean.spice()
    # the same rows, the same range as the clean column's self-test, no read or write before it
    assert (short.self_test["first_row"], short.self_test["rows"]) == rows
    for pin in ("range", "din"):
        assert level(short, pin, short.self_test["start_ns"]) == level(clean, pin, clean.self_test["start_ns"]), pin
    assert not operations(short)[:1] or operations(short)[0][0] > short.self_test["start_ns"]
    assert not short.checks


def test_sequencer_takes_parked_pins():
    walk = stimulus.column()
    start = walk.self_test["start_ns"]
    for pin in ("a0", "a1", "a2", "a3", "op0", "op1", "stb", "wlen"):
        assert level(walk, pin, start + 1.0) == 0, pin
    with pytest.raises(ValueError):
        walk.sequencer(0, 1)


def test_committed_walks_are_current(tmp_path):
    stimulus.main(str(tmp_path))
    for made in sorted(tmp_path.iterdir()):
        committed = ROOT / "benches" / "stim" / made.name
        assert committed.exists() and committed.read_text() == made.read_text(), made.name


def level(walk, pin, t):
    return [v for time, v in walk.points[pin] if time <= t][-1]


def operations(walk):
    """(rise, fall, kind, range) of every WLEN pulse, kind as in the checks or 'write'."""
    names = {0: "read", 1: "write", 2: "test1", 3: "test2"}
    found = []
    for rise, fall in zip(*wlen_windows(walk)):
        kind = names[level(walk, "op1", rise) * 2 + level(walk, "op0", rise)]
        found.append((rise, fall, kind, level(walk, "range", rise)))
    return found


def test_peak_walk_keeps_its_orders():
    walk = stimulus.peak()
    ops = operations(walk)
    labels = {check["rise_ns"]: check["label"] for check in walk.checks}
    sequence = [labels.get(round(rise, 3), kind) for rise, _, kind, _ in ops]
    assert sequence == ["read after power-up", "read after 1 us idle", "row 9 read after a read", "test 1 after a read",
                        "test 1 after a test 1", "read after a test", "test 2 after a read", "test 2 after a test 2",
                        "write", "test after a write", "write", "read after a write",
                        "row 9 low-power read after a read", "read after a range change"]
    previous = {"row 9 read after a read": "read", "test 1 after a read": "read", "test 1 after a test 1": "test1",
                "read after a test": "test1", "test 2 after a read": "read", "test 2 after a test 2": "test2",
                "test after a write": "write", "read after a write": "write",
                "row 9 low-power read after a read": "read", "read after a range change": "read"}
    for (_, fall, kind, range_), (rise, _, _, now_range), label in zip(ops, ops[1:], sequence[1:]):
        if label in previous:
            assert kind == previous[label], label
            # right after: the shortest gap the pins' rules allow
            assert rise - fall <= stimulus.IDLE_NS + stimulus.EDGE_NS + stimulus.HOLD_NS + 1e-9, label
        if label == "read after 1 us idle":
            assert rise - fall >= 1000.0
        if label == "read after a range change":
            assert range_ != now_range
    assert sequence[3:5] == ["test 1 after a read", "test 1 after a test 1"]
    assert [kind for _, _, kind, _ in ops[3:5]] == ["test1", "test1"]
    assert [kind for _, _, kind, _ in ops[6:8]] == ["test2", "test2"]
    # the rows other than the shorts' are read in both ranges, right after a read of row 5
    others = [(kind, range_) for (_, _, kind, range_), label in zip(ops, sequence) if label.startswith("row 9")]
    assert others == [("read", 1), ("read", 0)]


def test_peak_walk_expects_each_short_in_its_own_test():
    walk = stimulus.peak()
    expected = {"read_fast": {"q_clean": 0}, "read_lp": {"q_clean": 0},
                "test1": {"q_clean": 0, "q_sup": 1}, "test2": {"q_clean": 0, "q_gnd": 1}}
    by_operation = {}
    for check in walk.checks:
        # tests stay on the shorts' row; reads of row 9 see the shorts on an unselected cell
        assert check["row"] == 5 or (check["row"] == 9 and check["kind"].startswith("read"))
        by_operation.setdefault((check["rise_ns"], check["kind"]), {})[check["column"]] = check["expect"]
    assert len(by_operation) == 12
    assert sum(check["row"] == 9 for check in walk.checks if check["column"] == "q_clean") == 2
    for (_, kind), columns in by_operation.items():
        assert columns == expected[kind], kind


def stops_ns(deck):
    stops = []
    for line in deck.read_text().splitlines():
        if line.lower().startswith((".tran", "tran ")):
            value = line.split()[2].lower()
            if value == "{tstop}":
                # set by the deck's walk
                walk = (ROOT / "benches" / "stim" / f"{deck.stem}.inc").read_text()
                value = next(line.split("=")[1] for line in walk.splitlines() if line.startswith(".param tstop="))
            stops.append(float(value[:-1]) * {"n": 1.0, "u": 1e3}[value[-1]])
    if not stops:
        raise AssertionError(f"{deck.name} has no .tran")
    return stops


def stop_ns(deck):
    return max(stops_ns(deck))


def test_mc_test_short_runs_stop_after_their_own_test():
    walk = stimulus.mc_test()
    deck = ROOT / "benches" / "mc_test.sp"
    full, supply, ground, ground_50k = stops_ns(deck)
    assert full >= walk.end_ns()
    assert walk.marks["supply_short_end_ns"] <= supply < walk.marks["supply_short_end_ns"] + 5
    assert walk.marks["ground_short_end_ns"] <= ground == ground_50k < walk.marks["ground_short_end_ns"] + 5
    for check in walk.checks:
        if check["column"] == "sup200k":
            assert check["sample_ns"] < supply
        if check["column"] in ("gnd20k", "gnd50k"):
            assert check["sample_ns"] < ground


IN_SETS = {make.__name__ for pair in stimulus.COLUMN_SETS.values() for make in pair}


@pytest.mark.parametrize("name", sorted(set(stimulus.WALKS) - IN_SETS))
def test_decks_run_to_the_end_of_their_walks(name):
    walk = stimulus.WALKS[name]()
    assert stop_ns(ROOT / "benches" / f"{name}.sp") >= walk.t - 1e-9


@pytest.mark.parametrize("name", sorted(stimulus.COLUMN_SETS))
def test_column_runs_last_to_the_end_of_their_walks(name):
    for spec in stimulus.column_set(name)["runs"].values():
        walk = stimulus.WALKS[spec["stim"].removesuffix(".inc")]()
        assert spec["walk"]["end_ns"] >= walk.t - 1e-9


@pytest.mark.parametrize("name", sorted(stimulus.WALKS))
def test_grid_covers_every_fast_read_strobe_and_nothing_else(name):
    walk = stimulus.WALKS[name]()
    grid = walk.grid_ns()
    reads = {check["rise_ns"] for check in walk.checks if check["kind"] == "read_fast"}
    assert ("v_grid" in walk.spice()) == bool(reads or walk.grid_tests)
    start, stop = stimulus.STROBE_NS_AFTER["read_fast"]
    for rise in reads:
        inside = [t for t in grid if rise + start - 1e-9 <= t <= rise + stop + 1e-9]
        assert inside[0] == pytest.approx(rise + start) and inside[-1] == pytest.approx(rise + stop)
        assert max(b - a for a, b in zip(inside, inside[1:])) <= stimulus.GRID_NS + 1e-9
    # none inside a low-power read, and inside a test only over the 1.4 ns after its strobe where asked
    for check in walk.checks:
        inside = [t for t in grid if check["rise_ns"] < t < check["sample_ns"]]
        if check["kind"] == "read_lp" or (check["kind"].startswith("test") and not walk.grid_tests):
            assert not inside, check["label"]
        elif check["kind"].startswith("test"):
            assert inside[0] == pytest.approx(check["strobe_ns"])
            assert inside[-1] == pytest.approx(check["strobe_ns"] + 1.4)
            assert max(b - a for a, b in zip(inside, inside[1:])) <= stimulus.GRID_NS + 1e-9


PACED = {"peak": ("read_lp",), "mc_read": ("read_lp",), "column": ("read_lp",), "column_full": ("read_lp",),
         "powerup": ("read_fast", "read_lp", "test1", "test2")}


@pytest.mark.parametrize("name", sorted(stimulus.WALKS))
def test_pacer_covers_each_latch_decision_where_asked(name):
    walk = stimulus.WALKS[name]()
    kinds = PACED.get(name, ())
    if walk.pace_operations:
        expected = {(walk.start_ns, round(walk.end_ns(), 3))}
    else:
        expected = {(round(check["rise_ns"] + 15.0, 3), round(check["rise_ns"] + 35.0, 3))
                    for check in walk.checks if check["kind"] == "read_lp" and "read_lp" in kinds}
    assert walk.paced_ns() == sorted(expected) and bool(expected) == bool(kinds)
    text = walk.spice()
    assert ("c_pace_sin pace_sin 0 1p" in text and "c_pace_cos pace_cos 0 1p" in text) == bool(kinds)
    if not kinds:
        return
    pwl = next(line for line in text.splitlines() if line.startswith("v_pace "))
    assert pwl.count(" 1 ") == 2 * len(expected)
    # the deck that runs the walk sets the pacer's frequency
    deck = "column_run" if name in stimulus.COLUMN_SETS else name
    assert ".param pace_mhz=" in (ROOT / "benches" / f"{deck}.sp").read_text()
    # each paced check carries its span into the expectations, with the walk's bound
    made = walk.expectations()
    bound = stimulus.PACE_OPERATIONS_MAX_STEP_NS if walk.pace_operations else stimulus.PACE_MAX_STEP_NS
    assert made["pace_max_step_ns"] == bound
    spans = {tuple(check["paced_ns"]) for check in made["checks"] if "paced_ns" in check}
    assert spans == expected
    assert all(check["kind"] in kinds for check in made["checks"] if "paced_ns" in check)
    assert all("paced_ns" in check for check in made["checks"] if check["kind"] in kinds)


def test_operations_pacer_runs_from_the_walk_start_past_every_check():
    walk = stimulus.powerup()
    ((start, stop),) = walk.paced_ns()
    rises, falls = wlen_windows(walk)
    assert start < rises[0] - stimulus.GAP_NS + 1e-9 and stop > falls[-1]
    assert start > max(ramp[1] for ramp in supply_ramps(walk).values())
    assert stop_ns(ROOT / "benches" / "powerup.sp") >= stop
    both = stimulus.Walk("both")
    both.pace_lp = both.pace_operations = True
    both.read(0, 0, 0)
    with pytest.raises(ValueError):
        both.paced_ns()


def test_pacer_and_grid_are_given_where_the_decisions_are():
    assert len({check["rise_ns"] for check in stimulus.peak().checks if check["kind"].startswith("read")}) == 7
    assert stimulus.mc_read().grid_ns() and not stimulus.write().grid_ns()
    # tests get breakpoints after their strobe in mc_test only, none before it, and no pacer
    mc_test = stimulus.mc_test()
    strobes = [check["strobe_ns"] for check in mc_test.checks]
    assert mc_test.grid_ns() and min(mc_test.grid_ns()) == pytest.approx(min(strobes))
    assert not mc_test.paced_ns()
    column = stimulus.column()
    assert not [t for t in column.grid_ns() for check in column.checks
                if check["strobe_ns"] is not None and check["rise_ns"] < t < check["sample_ns"]]
    assert not stimulus.read_bench("read_lp", 0).grid_ns() and not stimulus.read_bench("read_lp", 0).paced_ns()
    peak = stimulus.peak()
    lp_rise = next(check["rise_ns"] for check in peak.checks if check["kind"] == "read_lp")
    assert (lp_rise + 15.0, lp_rise + 35.0) in peak.paced_ns()


def test_sequencer_clock_runs_over_reset_and_the_walk_only():
    walk = stimulus.column()
    edges = walk.clock_edges()
    start, done = walk.self_test["start_ns"], walk.self_test["done_ns"]
    high, low = stimulus.RESET_NS
    reset = [edge for edge in edges if edge < low]
    assert len(reset) >= 3 and all(high + stimulus.EDGE_NS < edge and edge + stimulus.EDGE_NS < low for edge in reset)
    before = [edge for edge in edges if reset[-1] < edge < start]
    assert len(before) == stimulus.LEAD_CLOCKS and before[-1] == pytest.approx(start - 5.0)
    during = [edge for edge in edges if edge > start]
    assert during[0] == pytest.approx(start + 5.0) and during[-1] == pytest.approx(done)
    assert all(b - a == pytest.approx(stimulus.CLOCK_NS) for a, b in zip(during, during[1:]))
    # start is high over the first edge of the walk
    assert start + stimulus.EDGE_NS < during[0] < start + stimulus.START_NS


def test_sequencer_start_must_clear_the_reset_clock():
    walk = stimulus.Walk("early", columns=stimulus.THREE_COLUMNS)
    walk.idle(40)
    with pytest.raises(ValueError):
        walk.sequencer(0, 2)


def pwl_points(line):
    """(times in ns, levels) of a PWL source line."""
    points = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [float(value.removesuffix("n")) for value in points[0::2]], points[1::2]


def supply_ramps(walk):
    """(start, end, end level) of each supply ramp the walk writes, by node."""
    found = {}
    for line in walk.spice().splitlines():
        fields = line.split()
        if fields and fields[0] in ("vdd", "vdd_fast"):
            times, levels = pwl_points(line)
            found[fields[1]] = (times[-2], times[-1], levels[-1])
    return found


@pytest.mark.parametrize("wake_ns", [stimulus.WAKE_NS, 1000.0, 4000.0])
def test_powerup_ramps_end_their_wait_before_the_first_wlen(wake_ns):
    walk = stimulus.powerup(wake_ns)
    first = wlen_windows(walk)[0][0]
    ramps = supply_ramps(walk)
    assert ramps["vdd"][1] == pytest.approx(first - stimulus.SLOW_LEAD_NS)
    assert ramps["vdd"][1] - ramps["vdd"][0] == pytest.approx(stimulus.SLOW_RAMP_NS)
    assert ramps["vdd_fast"][1] == pytest.approx(first - wake_ns)
    assert ramps["vdd_fast"][1] - ramps["vdd_fast"][0] == pytest.approx(stimulus.FAST_RAMP_NS)
    assert all(ramp[0] >= 0 and ramp[2] == "{vdd}" for ramp in ramps.values())
    # the longer case starts its ramp at zero
    assert min(ramp[0] for ramp in ramps.values()) == pytest.approx(0)
    # the fast case's bias follows its supply
    lines = {line.split()[0]: line for line in walk.spice().splitlines() if line.startswith(("vdd_fast ", "ibias_fast "))}
    assert lines["ibias_fast"].split()[1:3] == ["vdd_fast", "ib_fast"]
    bias, supply = pwl_points(lines["ibias_fast"]), pwl_points(lines["vdd_fast"])
    assert bias[0] == supply[0] and bias[1][-1] == "5u" and set(bias[1][:-1]) == {"0"}


def test_powerup_walk_first_reads_each_state_in_each_range_then_each_test():
    walk = stimulus.powerup()
    got = [(check["column"], check["kind"], check["row"], check["expect"]) for check in walk.checks]
    order = [("read_fast", 2, 1), ("read_fast", 5, 0), ("read_lp", 5, 0), ("read_lp", 2, 1),
             ("test1", 2, 0), ("test2", 2, 0)]
    assert got == [(column, *step) for step in order for column in ("q", "q_fast")]
    assert [kind for _, _, kind, _ in operations(walk)] == ["read"] * 4 + ["test1", "test2"]
    columns = walk.expectations()["columns"]
    assert columns["q"].get("supply", "vdd") == "vdd" and columns["q_fast"]["supply"] == "vdd_fast"
    deck = (ROOT / "benches" / "powerup.sp").read_text()
    assert "xfast fa0 fa1 fa2 fa3 fwlen fop0 fop1 fdin frange fstb q_fast ib_fast vdd_fast 0 glacol" in deck
