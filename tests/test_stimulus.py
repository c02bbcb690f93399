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
    assert rises and len(rises) == len(falls)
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


def test_column_full_walks_every_row_in_both_tests():
    walk = stimulus.column_full()
    tests = [check for check in walk.checks if check["kind"].startswith("test")]
    assert {(check["kind"], check["row"]) for check in tests} == {(f"test{k}", row) for k in (1, 2) for row in range(16)}
    flagged = {(check["kind"], check["column"]) for check in tests if check["expect"]}
    assert flagged == {("test1", "q_sup"), ("test2", "q_gnd")}
    reads = [check for check in walk.checks if check["kind"].startswith("read")]
    assert len(reads) == 32 and sum(check["expect"] for check in reads) == 2 * sum(stimulus.PATTERN)


def test_committed_walks_are_current(tmp_path):
    stimulus.main(str(tmp_path))
    for made in sorted(tmp_path.iterdir()):
        committed = ROOT / "benches" / "stim" / made.name
        assert committed.exists() and committed.read_text() == made.read_text(), made.name
