"""Command bench 'model': runs the block decks at the corner signoff gives, fits the model and
prints its figures, with test1_error_pct held against the transistors' Test 1 output."""

import os
import pathlib
import resource
import sys

from . import ModelError
from .fit import DECKS, RANGES, fit
from .read import read_error
from .spice import Runner
from .testpath import flag_probability, good_column_probability, good_flags, line_currents, output

AGREEMENT_SHORT = 200e3


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def run_decks(runner):
    """Every block deck in order; the latch takes its input levels from the read and test benches."""
    runs = {}
    for name in DECKS:
        params = None
        if name == "model_latch":
            params = {"sn_level": runs["model_read"]["read_1_0_vsn"], "tn_level": runs["model_testpath"]["vtnr_v"]}
        runs[name] = runner.run(name, params)
    return runs


def evaluate(params):
    """Every figure of the model at one corner, by name."""
    figures = {}

    # agreement with the transistors: Test 1 at a 200 kOhm supply short on the selected P cell
    short = line_currents(params, "supply", AGREEMENT_SHORT, "selected", "p")
    model_test1 = output(short, 1) * 1e6
    column_test1 = params.column["test1_ua"]
    if abs(column_test1) < 1e-3:
        raise ModelError(f"transistors' Test 1 output is {column_test1} uA, nothing to compare")
    figures["model_test1_ua"] = model_test1
    figures["column_test1_ua"] = column_test1
    figures["column_test2_ua"] = params.column["test2_ua"]
    figures["test1_error_pct"] = abs(model_test1 - column_test1) / abs(column_test1) * 100
    figures["model_nx_mv"] = short["nx"] * 1e3
    figures["column_nx_mv"] = params.column["nx_mv"]

    # conveyors and threshold
    good = line_currents(params, state="p")
    figures["bl_copy_error_pct"] = params.bl.copy_error(good["bl"]) * 100
    figures["sl_copy_error_pct"] = params.sl.copy_error(good["sl"]) * 100
    figures["ith1_ua"] = params.ith[1] * 1e6
    figures["ith2_ua"] = params.ith[2] * 1e6
    figures["termination_kohm"] = params.r_term / 1e3

    # reads
    for name in RANGES:
        for state in ("p", "ap"):
            result = read_error(params, name, state)
            figures[f"read_margin_{name}_{state}_ua"] = result["margin"] * 1e6
            figures[f"read_sigma_{name}_{state}_ua"] = result["sigma"] * 1e6
            figures[f"read_error_{name}_{state}"] = result["probability"]

    # good cells and a good column
    flags = good_flags(params)
    for (test, state), result in flags.items():
        figures[f"good_flag_test{test}_{state}"] = result["probability"]
        figures[f"good_sigma_test{test}_{state}_ua"] = result["sigma"] * 1e6
    figures["good_column_flag"] = good_column_probability(flags)

    # the specification's shorts
    for label, kind, resistance in (("supply_200k", "supply", 200e3), ("ground_20k", "ground", 20e3),
                                    ("ground_50k", "ground", 50e3)):
        result = flag_probability(params, kind, resistance, "selected", "p")
        figures[f"detect_{label}"] = result["probability"]
        figures[f"detect_{label}_sigma"] = (result["output"] - params.ith[result["test"]]) / result["sigma"]
    return figures


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        runner = Runner(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), corner)
        params = fit(run_decks(runner), corner, vdd)
        figures = evaluate(params)
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
