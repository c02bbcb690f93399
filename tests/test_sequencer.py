"""The sequencer benches: the behavioural column's pin rules, and tb/run.sh on good and broken inputs."""

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def icarus():
    tools = [shutil.which("iverilog"), shutil.which("vvp")]
    assert all(tools), "Icarus Verilog (iverilog, vvp) is not on PATH"
    return tools


def test_column_rules_known_answers(tmp_path):
    iverilog, vvp = icarus()
    image = tmp_path / "column_rules.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), str(CASES / "column_rules.sv"),
                    str(ROOT / "tb" / "glacol_column.sv")], check=True)
    log = subprocess.run([vvp, "-n", str(image)], check=True, capture_output=True, text=True).stdout

    breaches, answers = {}, {}
    for line in log.splitlines():
        words = line.split()
        if line.startswith("case ") and len(words) == 3:
            breaches[words[1]] = int(words[2])
        elif line.startswith("q ") and len(words) == 3:
            answers[words[1]] = words[2]
        else:
            assert line.startswith("column breach in ") or "$finish called" in line, line

    # each rule broken by 0.5 ns counts once, and met at its limit not at all
    assert breaches == {
        "legal": 0, "mode_setup": 1, "mode_while_high": 1, "addr_setup": 1, "addr_while_high": 1,
        "wlen_low_short": 1, "addr_unknown": 1, "strobe_early": 1, "strobe_while_low": 1,
        "wlen_fell_under_strobe": 1, "abort": 2, "decisions": 0,
    }
    assert answers == {
        "after_rise": "x", "before_decision": "x", "test2_clean": "0", "held_after_fall": "0",
        "test2_ground": "1", "test1_clean": "0", "fell_before_decision": "x",
    }


@pytest.fixture
def tree(tmp_path):
    icarus()
    for part in ("rtl", "tb", "tests/faults"):
        shutil.copytree(ROOT / part, tmp_path / part)
    return tmp_path


def run(tree, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tree / "out"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(["bash", str(tree / "tb" / "run.sh")], cwd=tree, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


def test_clean_tree_passes(tree):
    result = run(tree)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == ["failures = 0", "unknown_outputs = 0"]


def test_planted_fault_is_caught(tree):
    subprocess.run(["patch", "-p1", "-i", "tests/faults/seq_fail_bit_swapped.patch"], cwd=tree,
                   check=True, capture_output=True)
    result = run(tree)
    assert result.returncode == 0, result.stderr
    failures = int(figures(result.stdout)[0].removeprefix("failures = "))
    assert failures > 0
    assert "fail map 55555555, expected 0000ffff" in result.stdout


def test_fail_map_left_out_of_reset_is_caught(tree):
    source = tree / "rtl" / "glacol_seq.sv"
    text = source.read_text()
    reset_branch = text.index("if (rst) begin")
    clear = text.index("fail <= '0;", reset_branch)
    source.write_text(text[:clear] + text[clear + len("fail <= '0;"):])
    result = run(tree)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)[1] == "unknown_outputs = 64"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ('$display("failures = %0d", failures);', ""),
    ('"failures = %0d"', '"failures = %0d checks"'),
    ('"failures = %0d", failures', '"failures = %0d\\nfailures = 0", failures'),
    ("done after %0d clocks", "clocks = %0d"),
    ("endmodule", "endmodul"),
    ("CLOCK_LIMIT = 5000", "CLOCK_LIMIT = 50"),
])
def test_broken_bench_fails(tree, old, new):
    edit(tree / "tb" / "glacol_seq_tb.sv", old, new)
    result = run(tree)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_missing_source_fails(tree):
    (tree / "tb" / "glacol_seq_reset.sv").unlink()
    assert run(tree).returncode != 0


def test_missing_icarus_fails(tree, tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in ("bash", "dirname", "mkdir", "grep"):
        (tools / name).symlink_to(shutil.which(name))
    result = run(tree, path=str(tools))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
