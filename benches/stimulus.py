#!/usr/bin/env python3
"""Input walks of the column benches: PWL sources for the pins and the checks each walk expects.

`python3 benches/stimulus.py` rewrites benches/stim/*.inc and benches/stim/*.json, which are
generated files and say so in their first line.
"""

import json
import pathlib
import sys

EDGE_NS = 0.2
SETUP_NS = 1.0     # address set-up before WLEN
IDLE_NS = 20.0     # OP, DIN or RANGE change to WLEN
GAP_NS = 10.0      # WLEN low between operations
HIGH_NS = {"read_fast": 12.0, "read_lp": 42.0, "write": 20.0, "test": 45.0}
STROBE_NS = 40.0   # WLEN to STB in test
HOLD_NS = 1.0      # pins held after WLEN falls
GRID_NS = 0.2      # solver breakpoints over each fast read's strobe window
TEST_GRID_POINTS = 8   # breakpoints over the first 1.4 ns after a test's strobe, where the latch regenerates
STROBE_NS_AFTER = {"read_fast": (3.5, 8.5), "read_lp": (15.0, 35.0)}   # SAE 4.5-6.6 and 18-29 ns seen
PACE_MAX_STEP_NS = 0.3   # largest solver step that a paced strobe window may hold
PACE_OPERATIONS_MAX_STEP_NS = 1.0   # the same over a walk paced from its start to its end

PINS = ("a0", "a1", "a2", "a3", "wlen", "op0", "op1", "din", "range", "stb")

OPCODE = {"read": 0, "write": 1, "test1": 2, "test2": 3}

# self-test sequencer (rtl/glacol_seq.sv) under the bench wrapper benches/seq_cosim.sv
CLOCK_NS = 10.0
RESET_NS = (2.0, 40.0)       # rst high over the clock's rising edges at 5 to 35 ns
START_NS = 20.0              # start pulse, long enough for the first clock edge 5 ns after it rises
LEAD_CLOCKS = 2              # clock edges before start


def sequencer_clocks(rows):
    """Clocks from the edge that takes start to the one that sets done: three to the first WLEN, seven
    a test, three more for the OP change between the tests and one to return to read mode."""
    return 14 * rows + 4


class Walk:
    """A timed sequence of column operations, one pin level list per input."""

    def __init__(self, name, columns=None, start_ns=5.0, range_=1):
        self.name = name
        # column name: (waveform file, Q node, instance prefix[, figure[, supply node]])
        self.columns = columns or {"q": ("wave.txt", "q", "xdut")}
        self.start_ns = self.t = start_ns
        self.level = dict.fromkeys(PINS, 0)
        self.level["range"] = range_
        self.points = {pin: [(0.0, self.level[pin])] for pin in PINS}
        self.checks = []
        self.marks = {}
        self.pace_lp = False
        self.pace_operations = False
        self.grid_tests = False
        self.self_test = None
        # junction states left by the walk's writes, from all P
        self.written = [0] * 16
        # junctions' initial states and a short's row, for the column runs that start at the self-test
        self.states = None
        self.short_row = None
        # supply ramps that the walk writes: (source name, node, start ns, ramp ns, bias source or None)
        self.ramps = []
        # the walk gives its deck's stop time as the parameter tstop
        self.sets_stop = False

    def _set(self, pin, value, at):
        if self.level[pin] != value:
            self.points[pin].append((at, self.level[pin]))
            self.points[pin].append((at + EDGE_NS, value))
            self.level[pin] = value

    def _mode(self, op, row, din=None, range_=None):
        """Set mode pins at the current time and return when WLEN may rise."""
        changed = self.level["op1"] * 2 + self.level["op0"] != OPCODE[op]
        self._set("op0", OPCODE[op] & 1, self.t)
        self._set("op1", OPCODE[op] >> 1, self.t)
        if din is not None:
            changed |= self.level["din"] != din
            self._set("din", din, self.t)
        if range_ is not None:
            changed |= self.level["range"] != range_
            self._set("range", range_, self.t)
        for bit in range(4):
            self._set(f"a{bit}", (row >> bit) & 1, self.t)
        return self.t + max(IDLE_NS if changed else GAP_NS, SETUP_NS)

    def _pulse(self, rise, high):
        self._set("wlen", 1, rise)
        fall = rise + high
        self._set("wlen", 0, fall)
        self.t = fall + EDGE_NS + HOLD_NS
        return fall

    def idle(self, ns):
        self.t += ns

    def mark(self, name):
        self.marks[name] = round(self.t, 3)

    def read(self, row, range_, expect, label=None):
        kind = "read_fast" if range_ else "read_lp"
        rise = self._mode("read", row, range_=range_)
        fall = self._pulse(rise, HIGH_NS[kind])
        self._check(kind, row, rise, fall, expect, label)

    def write(self, row, din):
        rise = self._mode("write", row, din=din)
        self._pulse(rise, HIGH_NS["write"])
        self.written[row] = din

    def test(self, row, which, expect, label=None):
        rise = self._mode(f"test{which}", row)
        self._set("stb", 1, rise + STROBE_NS)
        fall = self._pulse(rise, HIGH_NS["test"])
        self._set("stb", 0, fall)
        self._check(f"test{which}", row, rise, fall, expect, label, strobe=rise + STROBE_NS)

    def sequencer(self, first_row, rows):
        """Hand the pins to the sequencer for Test 1 and Test 2 over rows first_row on.

        The pins carry the OR of the walk and the sequencer, so the walk parks them at 0 (read, row 0)
        first. The fail map expected depends on the short a run carries (expectations()).
        """
        if self.self_test is not None:
            raise ValueError(f"{self.name}: one sequencer walk a run")
        for pin in ("a0", "a1", "a2", "a3", "op0", "op1", "stb", "wlen"):
            self._set(pin, 0, self.t)
        start = self.t
        if start - LEAD_CLOCKS * CLOCK_NS <= RESET_NS[1]:
            raise ValueError(f"{self.name}: the sequencer's start at {start} ns overlaps its reset clock")
        first_edge = start + CLOCK_NS / 2
        done = first_edge + sequencer_clocks(rows) * CLOCK_NS
        self.self_test = {"file": "sequencer.txt", "first_row": first_row, "rows": rows,
                          "start_ns": round(start, 3), "done_ns": round(done, 3)}
        self.t = done + CLOCK_NS

    def clock_edges(self):
        """Rising edges of the sequencer's clock: over the reset and from two clocks before start to
        done. The clock stops in between, while the sequencer idles, because each edge is a solver
        breakpoint. The two edges before start let the sequencer see start low, as a free-running
        clock would, so that start's rise is an edge to it."""
        plan = self.self_test
        reset = [CLOCK_NS / 2 + CLOCK_NS * k for k in range(int(RESET_NS[1] // CLOCK_NS))]
        clocks = sequencer_clocks(plan["rows"])
        walk = [plan["start_ns"] + CLOCK_NS / 2 + CLOCK_NS * k for k in range(-LEAD_CLOCKS, clocks + 1)]
        return reset + walk

    def clock_text(self):
        points = []
        for rise in self.clock_edges():
            fall = rise + CLOCK_NS / 2
            points += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {{vdd}}", f"{fall:.3f}n {{vdd}}",
                       f"{fall + EDGE_NS:.3f}n 0"]
        return " ".join(points)

    def _check(self, kind, row, rise, fall, expect, label, strobe=None):
        if not isinstance(expect, dict):
            expect = dict.fromkeys(self.columns, expect)
        for column, value in expect.items():
            if column not in self.columns:
                raise ValueError(f"{self.name}: no column {column}")
            if value is None:
                continue
            self.checks.append({
                "kind": kind, "row": row, "column": column, "expect": int(value),
                "label": label or f"{kind} row {row}",
                "rise_ns": round(rise, 3), "sample_ns": round(fall, 3),
                "strobe_ns": None if strobe is None else round(strobe, 3),
            })

    def end_ns(self):
        return self.t + GAP_NS

    def grid_ns(self):
        """Breakpoint times over each fast read's strobe window, and over the first 1.4 ns after each
        test strobe if grid_tests."""
        times = set()
        if self.grid_tests:
            for strobe in {check["strobe_ns"] for check in self.checks if check["strobe_ns"] is not None}:
                times.update(round(strobe + step * GRID_NS, 3) for step in range(TEST_GRID_POINTS))
        for rise in {check["rise_ns"] for check in self.checks if check["kind"] == "read_fast"}:
            start, stop = STROBE_NS_AFTER["read_fast"]
            steps = round((stop - start) / GRID_NS)
            times.update(round(rise + start + step * GRID_NS, 3) for step in range(steps + 1))
        return sorted(times)

    def pace_window(self, check):
        """(start, stop) in ns of the check's paced span: the walk from its start to its end if
        pace_operations, a low-power read's strobe window if pace_lp, else None."""
        if self.pace_lp and self.pace_operations:
            raise ValueError(f"{self.name}: one pacer a walk, over its operations or its low-power strobes")
        if self.pace_operations:
            return (round(self.start_ns, 3), round(self.end_ns(), 3))
        if self.pace_lp and check["kind"] == "read_lp":
            start, stop = STROBE_NS_AFTER["read_lp"]
            return (round(check["rise_ns"] + start, 3), round(check["rise_ns"] + stop, 3))
        return None

    def paced_ns(self):
        """Every paced span of the walk, once each, in time order."""
        return sorted({window for check in self.checks if (window := self.pace_window(check))})

    def spice(self):
        lines = [f"* Generated by benches/stimulus.py ({self.name}); do not edit.",
                 f"* walk ends at {self.end_ns():.1f} ns"]
        for pin in PINS:
            points = self.points[pin] + [(self.end_ns() + 1.0, self.level[pin])]
            # each source carries its pin's complement, because the kit inverters of drive.inc invert it
            text = " ".join(f"{t:.3f}n {'0' if v else '{vdd}'}" for t, v in points)
            lines.append(f"v_{pin} {pin}_src 0 pwl({text})")
        if self.self_test is not None:
            high, low = RESET_NS
            start = self.self_test["start_ns"]
            lines.append(f"v_rst rst_src 0 pwl(0 0 {high:.3f}n 0 {high + EDGE_NS:.3f}n {{vdd}} "
                         f"{low:.3f}n {{vdd}} {low + EDGE_NS:.3f}n 0)")
            lines.append(f"v_start start_src 0 pwl(0 0 {start:.3f}n 0 {start + EDGE_NS:.3f}n {{vdd}} "
                         f"{start + START_NS:.3f}n {{vdd}} {start + START_NS + EDGE_NS:.3f}n 0)")
            lines.append(f"v_clk clk_src 0 pwl(0 0 {self.clock_text()})")
        if grid := self.grid_ns():
            # The strobe comes from inside the column, so nothing else gives the solver a breakpoint there.
            # Without one it took 1 to 2 ns steps across the latch's regeneration and left Q on either side.
            text = " ".join(f"{t:.3f}n {index % 2}" for index, t in enumerate(grid, start=1))
            lines.append(f"v_grid grid 0 pwl(0 0 {text})")
        if paced := self.paced_ns():
            # The latch regenerates in a low-power read's strobe window, and with steps of 1 to 2 ns the
            # solver had collapsed its step there (column and mc_read at ss_cold, column_full at tt). A
            # window is 20 ns long, and breakpoints 0.2 ns apart there cost four time points each,
            # because the solver restarts at a tenth of the step after every breakpoint. Two 1 pF
            # capacitors on sources in quadrature at the deck's pace_mhz hold the solver's
            # truncation-error step near 0.2 ns over each window instead, with no breakpoint and no
            # current into the column. Tests keep their breakpoints (grid_tests): paced instead,
            # mc_test stopped at fs and flagged good cells at ff_hot and sf. A walk paced over its
            # operations (powerup) gets steps under 1 ns from its start to its end from a slower
            # pacer, as a 1 ns TMAX would give, while the microseconds of supply ramp and wait before
            # them go in long steps.
            points = ["0 0"]
            for start, stop in paced:
                points += [f"{start:.3f}n 0", f"{start + EDGE_NS:.3f}n 1", f"{stop:.3f}n 1", f"{stop + EDGE_NS:.3f}n 0"]
            lines.append(f"v_pace pace_on 0 pwl({' '.join(points)})")
            lines.append("b_pace_sin pace_sin 0 v = v(pace_on) * sin({2*pi*pace_mhz*1e6}*time)")
            lines.append("c_pace_sin pace_sin 0 1p")
            lines.append("b_pace_cos pace_cos 0 v = v(pace_on) * cos({2*pi*pace_mhz*1e6}*time)")
            lines.append("c_pace_cos pace_cos 0 1p")
        for source, node, start, ramp, bias in self.ramps:
            rise = f"{start:.3f}n 0 {start + ramp:.3f}n" if start > 0 else f"{ramp:.3f}n"
            lines.append(f"{source} {node} 0 pwl(0 0 {rise} {{vdd}})")
            if bias is not None:
                lines.append(f"{bias[0]} {node} {bias[1]} pwl(0 0 {rise} 5u)")
        if self.sets_stop:
            lines.append(f".param tstop={self.end_ns() + 2.0:.1f}n")
        if self.states is not None:
            lines.append("* junctions' initial states: the pattern the clean column writes")
            lines.append(".param " + " ".join(f"ap{row}={state}" for row, state in enumerate(self.states)))
        if self.short_row is not None:
            lines.append(f"* the run's short on row {self.short_row}, open (1e12) unless the run sets it")
            lines.append(f"rdefect_sup xdut.xc{self.short_row}.nx vdd {{rsup}}")
            lines.append(f"rdefect_gnd xdut.xc{self.short_row}.nx 0 {{rgnd}}")
        return "\n".join(lines) + "\n"

    def expectations(self, flags=()):
        """What the walk's measurement checks; flags names the tests (1, 2) that the run's short must
        flag in every row of the sequencer's walk."""
        columns = {name: dict(zip(("file", "q", "prefix", "figure", "supply"), where))
                   for name, where in self.columns.items()}
        checks = [dict(check, paced_ns=list(window)) if (window := self.pace_window(check)) else check
                  for check in self.checks]
        walk = {"generated": f"benches/stimulus.py ({self.name})", "columns": columns,
                "end_ns": round(self.end_ns(), 3), "marks": self.marks, "checks": checks}
        if self.paced_ns():
            walk["pace_max_step_ns"] = PACE_OPERATIONS_MAX_STEP_NS if self.pace_operations else PACE_MAX_STEP_NS
        if self.self_test is not None:
            plan = self.self_test
            window = sum(1 << row for row in range(plan["first_row"], plan["first_row"] + plan["rows"]))
            expect = (window if 1 in flags else 0) | (window << 16 if 2 in flags else 0)
            walk["sequencer"] = dict(plan, map=f"{expect:08x}")
        return walk


THREE_COLUMNS = {"q_clean": ("wave.txt", "q_clean", "xclean"), "q_sup": ("wave.txt", "q_sup", "xsup"),
                 "q_gnd": ("wave.txt", "q_gnd", "xgnd")}
SHORT_RUNS = {run: (f"wave_{run}.txt", "q", "xdut") for run in ("clean", "sup200k", "gnd20k")}
SHORT_RUNS["gnd50k"] = ("wave_gnd50k.txt", "q", "xdut", "errors_50k")

PATTERN = [1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1]   # AP = 1, written from all P


def column_full():
    """Clean column: sixteen rows written from all P and read in both ranges, then the sequencer's
    self-test of every row."""
    walk = Walk("column_full")
    walk.pace_lp = True
    walk.idle(100)
    for row, bit in enumerate(PATTERN):
        if bit:
            walk.write(row, 1)
    for range_ in (1, 0):
        for row, bit in enumerate(PATTERN):
            walk.read(row, range_, bit)
    walk.sequencer(0, 16)
    return walk


def column():
    """Short walk on the clean column: one row written, two rows read in both ranges, then the
    sequencer's self-test of those two rows."""
    walk = Walk("column")
    walk.pace_lp = True
    walk.idle(100)
    walk.write(3, 1)
    for range_ in (1, 0):
        walk.read(3, range_, 1)
        walk.read(4, range_, 0)
    walk.sequencer(3, 2)
    return walk


def short_walk(name, clean, short_row):
    """A shorted column's run: the junctions start in the states the clean walk writes, and the
    sequencer's self-test of the same rows follows the same 100 ns of idle that opens the clean walk,
    with RANGE and DIN where the clean walk leaves them. Its reads would not be judged, since a short
    upsets its column's reads, so it makes none."""
    walk = Walk(name, range_=clean.level["range"])
    walk._set("din", clean.level["din"], walk.t)
    walk.states = list(clean.written)
    walk.short_row = short_row
    walk.idle(100)
    walk.sequencer(clean.self_test["first_row"], clean.self_test["rows"])
    return walk


def column_full_short():
    """The shorted columns of column_full: a short on row 9."""
    return short_walk("column_full_short", column_full(), 9)


def column_short():
    """The shorted columns of column: a short on row 4, one of the two rows tested."""
    return short_walk("column_short", column(), 4)


# Each column bench runs its clean column and two shorted ones side by side (benches/columns.py):
# run name: (the deck parameter that closes its short, its value, the test that flags it)
SHORTS = {"sup": ("rsup", "200k", 1), "gnd": ("rgnd", "20k", 2)}
COLUMN_SETS = {"column_full": (column_full, column_full_short), "column": (column, column_short)}


def column_set(name):
    """The runs of one column bench as benches/columns.py reads them."""
    clean, short = (make() for make in COLUMN_SETS[name])
    runs = {"clean": {"stim": f"{clean.name}.inc", "params": {}, "walk": clean.expectations()}}
    for run, (param, value, test) in SHORTS.items():
        runs[run] = {"stim": f"{short.name}.inc", "params": {param: value}, "walk": short.expectations((test,))}
    return {"generated": f"benches/stimulus.py ({name})", "runs": runs}


def read_bench(name, range_):
    """Read AP to set Q, 1 us idle, then P, AP, P; row 2 holds AP, row 5 holds P."""
    walk = Walk(name, range_=range_)
    walk.idle(50)
    walk.read(2, range_, None)
    walk.idle(1000)
    walk.mark("idle_end")
    walk.read(5, range_, 0, "P after 1 us idle")
    walk.read(2, range_, 1, "AP after P")
    walk.read(5, range_, 0, "P after AP")
    return walk


def supply():
    """A read every microsecond in each range; one whole period around the second read is averaged."""
    walk = Walk("supply", range_=0)
    for range_, label, first in ((0, "lp", 30.0), (1, "fast", 2030.0)):
        for rise in (first, first + 1000.0):
            walk.t = rise - IDLE_NS
            walk.read(5, range_, None)
        walk.marks[f"{label}_from_ns"] = first + 500.0
        walk.marks[f"{label}_to_ns"] = first + 1500.0
    walk.t = 3600.0
    return walk


def mc_read():
    """P and AP cells read in both ranges; row 2 holds AP."""
    walk = Walk("mc_read")
    walk.pace_lp = True
    walk.idle(20)
    for range_ in (1, 0):
        walk.read(2, range_, 1)
        walk.read(5, range_, 0)
    return walk


def mc_test():
    """Both tests on a P row (0, the one a short sits on) and an AP row (1).

    The clean run makes all four tests. A short flags every row of its column, so the ground-short
    runs stop after the first test (Test 2 on row 0) and the supply-short run after the second
    (Test 1 on row 0); the marks give the deck those stop times.
    """
    walk = Walk("mc_test", columns=SHORT_RUNS)
    # The latch regenerates right after STB, and at reltol 1e-3 the solver once collapsed its step
    # there (timestep too small) in one sample of fifty, in a different one for each method tried.
    walk.grid_tests = True
    walk.idle(20)
    order = ((2, 0), (1, 0), (2, 1), (1, 1))
    for index, (which, row) in enumerate(order):
        walk.test(row, which, {"clean": 0, "sup200k": 1 if index == 1 else None,
                               "gnd20k": 1 if index == 0 else None, "gnd50k": 1 if index == 0 else None})
        if index == 0:
            walk.mark("ground_short_end_ns")
        if index == 1:
            walk.mark("supply_short_end_ns")
    return walk


def peak():
    """Reads and tests in the orders that stress the idle holds, on row 5 where the shorts sit.

    Row 9, also P, is read in each range with the shorts on an unselected cell, which pushes or pulls
    its current through the bit line during the read and through the read hold before it.
    """
    walk = Walk("peak", columns=THREE_COLUMNS)
    walk.pace_lp = True
    clean = {"q_clean": 0, "q_sup": None, "q_gnd": None}
    # a short flags its column in its own test only, and the other test's answer is not defined
    flags = {1: {"q_clean": 0, "q_sup": 1, "q_gnd": None}, 2: {"q_clean": 0, "q_sup": None, "q_gnd": 1}}
    walk.idle(50)
    walk.read(5, 1, clean, "read after power-up")
    walk.idle(1000)
    walk.read(5, 1, clean, "read after 1 us idle")
    walk.read(9, 1, clean, "row 9 read after a read")
    walk.test(5, 1, flags[1], "test 1 after a read")
    walk.test(5, 1, flags[1], "test 1 after a test 1")
    walk.read(5, 1, clean, "read after a test")
    walk.test(5, 2, flags[2], "test 2 after a read")
    walk.test(5, 2, flags[2], "test 2 after a test 2")
    walk.write(2, 0)
    walk.test(5, 1, flags[1], "test after a write")
    walk.write(2, 0)
    walk.read(5, 0, clean, "read after a write")
    walk.read(9, 0, clean, "row 9 low-power read after a read")
    walk.read(5, 1, clean, "read after a range change")
    return walk


# Power-up cases, each on its own column with its own supply: the 2 us ramp with the bias on from the
# start, and the 20 ns ramp of a boot from a gated supply, whose bias and pin drivers follow the supply.
SLOW_RAMP_NS = 2000.0
SLOW_LEAD_NS = 210.0      # end of the 2 us ramp to the first WLEN rise
FAST_RAMP_NS = 20.0
WAKE_NS = 5000.0          # end of the 20 ns ramp to the first WLEN rise, the datasheet's minimum
POWERUP_COLUMNS = {"q": ("wave.txt", "q", "xdut"),
                   "q_fast": ("wave.txt", "q_fast", "xfast", "errors", "vdd_fast")}


def powerup(wake_ns=WAKE_NS):
    """First read of each state in each range and first test of each kind after the supply ramps;
    row 2 holds AP and row 5 P."""
    first = max(SLOW_RAMP_NS + SLOW_LEAD_NS, FAST_RAMP_NS + wake_ns)
    walk = Walk("powerup", columns=POWERUP_COLUMNS, start_ns=first - GAP_NS)
    walk.pace_operations = True
    walk.sets_stop = True
    walk.ramps = [("vdd", "vdd", first - SLOW_LEAD_NS - SLOW_RAMP_NS, SLOW_RAMP_NS, None),
                  ("vdd_fast", "vdd_fast", first - wake_ns - FAST_RAMP_NS, FAST_RAMP_NS, ("ibias_fast", "ib_fast"))]
    walk.read(2, 1, 1)
    walk.read(5, 1, 0)
    walk.read(5, 0, 0)
    walk.read(2, 0, 1)
    walk.test(2, 1, 0)
    walk.test(2, 2, 0)
    return walk


def write():
    """P to AP on row 3, then the same row driven back towards P."""
    walk = Walk("write")
    walk.idle(30)
    walk.mark("p2ap_ns")
    walk.write(3, 1)
    walk.mark("ap2p_ns")
    walk.write(3, 0)
    walk.mark("end_ns")
    return walk


WALKS = {"write": write, "column_full": column_full, "column_full_short": column_full_short, "column": column,
         "column_short": column_short, "read_fast": lambda: read_bench("read_fast", 1),
         "read_lp": lambda: read_bench("read_lp", 0), "mc_read": mc_read, "mc_test": mc_test,
         "peak": peak, "powerup": powerup, "supply": supply}


def main(folder="benches/stim"):
    out = pathlib.Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    in_sets = {make.__name__ for pair in COLUMN_SETS.values() for make in pair}
    for name, make in WALKS.items():
        walk = make()
        (out / f"{name}.inc").write_text(walk.spice())
        if name not in in_sets:
            (out / f"{name}.json").write_text(json.dumps(walk.expectations(), indent=1) + "\n")
    for name in COLUMN_SETS:
        (out / f"{name}.json").write_text(json.dumps(column_set(name), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
