"""Detection against short resistance, 1 kOhm to 10 MOhm, from the model bench's runs at each
corner, with transistor points from the column deck at the typical and the worst corner.

Usage: python3 -m model.sweep OUTPUT_CSV OUTPUT_PNG RUN_FOLDER...
Each RUN_FOLDER is what `signoff sim signoff/glacol.toml model --corner C` left for one corner.
"""

import csv
import pathlib
import sys

import numpy as np

from . import ModelError
from .fit import DECKS, fit
from .spice import Run, Runner
from .testpath import TEST_OF, flag_probability, good_flags, output

GENERATOR = "make sweep (python3 -m model.sweep)"
RESISTANCES = np.logspace(3, 7, 41)
POINTS = [2e3, 20e3, 50e3, 200e3, 1e6, 5e6]
AGREEMENT_PCT = 15
CASES = [("selected", "p"), ("selected", "ap"), ("unselected", "p"), ("unselected", "ap")]
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32, "sf": 1.2, "fs": 1.2}


def load(folder):
    folder = pathlib.Path(folder)
    corner = folder.name
    if corner not in VDD:
        raise ModelError(f"{folder}: not a corner's run folder")
    runs = {name: Run.load(folder / name) for name in DECKS}
    return fit(runs, corner, VDD[corner])


def margin(params):
    """Least detection margin at the specification's shorts (a 200 kOhm supply short in Test 1
    and a 20 kOhm ground short in Test 2), in sigma."""
    worst = None
    for kind, resistance in (("supply", 200e3), ("ground", 20e3)):
        result = flag_probability(params, kind, resistance, "selected", "p")
        sigma = (result["output"] - params.ith[result["test"]]) / result["sigma"]
        worst = sigma if worst is None else min(worst, sigma)
    return worst


def worst_corner(margins):
    """The corner with the least margin; a tie keeps the first."""
    if not margins:
        raise ModelError("no corners to choose from")
    return min(margins, key=lambda corner: margins[corner])


def model_rows(params):
    rows = []
    for kind in TEST_OF:
        for row, state in CASES:
            for resistance in RESISTANCES:
                result = flag_probability(params, kind, resistance, row, state)
                rows.append({"corner": params.corner, "kind": kind, "row": row, "state": state,
                             "resistance_ohm": resistance, "test": result["test"],
                             "output_ua": result["output"] * 1e6, "sigma_ua": result["sigma"] * 1e6,
                             "ith_ua": params.ith[result["test"]] * 1e6, "p_flag": result["probability"],
                             "inside_conveyor_range": int(result["currents"]["inside"])})
    for (test, state), result in good_flags(params).items():
        rows.append({"corner": params.corner, "kind": "none", "row": "selected", "state": state,
                     "resistance_ohm": "", "test": test, "output_ua": result["output"] * 1e6,
                     "sigma_ua": result["sigma"] * 1e6, "ith_ua": params.ith[test] * 1e6,
                     "p_flag": result["probability"], "inside_conveyor_range": 1})
    return rows


def transistor_rows(params, folder):
    """The column deck at each point, selected P cell; its output beside the model's."""
    folder = pathlib.Path(folder)
    runner = Runner(folder / "sweep", folder / "header.spice", folder / "cells.spice", params.corner)
    rows = []
    for kind in TEST_OF:
        for resistance in POINTS:
            overrides = {"rshort": f"{resistance:g}", "rground": "1e12"} if kind == "supply" else \
                {"rshort": "1e12", "rground": f"{resistance:g}"}
            test = TEST_OF[kind]
            row = {"corner": params.corner, "kind": kind, "row": "selected", "state": "p",
                   "resistance_ohm": resistance, "test": test}
            result = flag_probability(params, kind, resistance, "selected", "p")
            row["model_output_ua"] = result["output"] * 1e6
            row["inside_conveyor_range"] = int(result["currents"]["inside"])
            try:
                run = runner.run("model_column", overrides, tag=f"column_{kind}_{resistance:g}")
                measured = run[f"column_test{test}_ua"]
                row["column_output_ua"] = measured
                row["error_pct"] = abs(row["model_output_ua"] - measured) / abs(measured) * 100
                notes = []
                if row["error_pct"] > AGREEMENT_PCT:
                    notes.append(f"misses by more than {AGREEMENT_PCT} %")
                if not row["inside_conveyor_range"]:
                    notes.append("a line current outside the conveyor bench's sweep")
                row["note"] = "; ".join(notes)
            except ModelError as error:
                row["column_output_ua"] = ""
                row["error_pct"] = ""
                row["note"] = f"column deck failed: {error}"
            rows.append(row)
    return rows


def write_csv(path, model, transistors, worst, margins):
    fields = ["source", "corner", "kind", "row", "state", "resistance_ohm", "test", "output_ua", "sigma_ua",
              "ith_ua", "p_flag", "inside_conveyor_range", "column_output_ua", "error_pct", "note"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {GENERATOR}; model rows from the model fitted to its block benches, "
                     "column rows from benches/model_column.sp (schematic column, extracted read core); "
                     f"worst corner {worst}, least margins in sigma: "
                     + ", ".join(f"{corner} {value:.2f}" for corner, value in margins.items()) + "\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in model:
            writer.writerow({"source": "model", **{key: _format(value) for key, value in row.items()}})
        for row in transistors:
            writer.writerow({"source": "column", "output_ua": _format(row["model_output_ua"]),
                             **{key: _format(value) for key, value in row.items() if key != "model_output_ua"}})


def _format(value):
    if isinstance(value, (float, np.floating)):
        return f"{value:.6g}"
    return value


def plot(path, model, transistors, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(11, 8), sharex=True)
    styles = {("selected", "p"): "-", ("selected", "ap"): "--", ("unselected", "p"): "-.", ("unselected", "ap"): ":"}
    colours = dict(zip(corners, ["tab:blue", "tab:red"]))
    for column, kind in enumerate(TEST_OF):
        top, bottom = axes[0][column], axes[1][column]
        for corner in corners:
            for case, style in styles.items():
                rows = [row for row in model if row["corner"] == corner and row["kind"] == kind
                        and (row["row"], row["state"]) == case]
                resistance = [row["resistance_ohm"] for row in rows]
                top.semilogx(resistance, [row["p_flag"] for row in rows], style, color=colours[corner],
                             label=f"{corner}, {case[0]} row, {case[1].upper()}")
                if case == ("selected", "p"):
                    bottom.loglog(resistance, [max(row["output_ua"], 1e-3) for row in rows], style,
                                  color=colours[corner], label=f"{corner} model")
                    bottom.axhline(rows[0]["ith_ua"], color=colours[corner], linewidth=0.6)
            points = [row for row in transistors if row["corner"] == corner and row["kind"] == kind
                      and row["column_output_ua"] != ""]
            bottom.loglog([row["resistance_ohm"] for row in points], [row["column_output_ua"] for row in points],
                          "o", color=colours[corner], fillstyle="none", label=f"{corner} column (transistors)")
        test = TEST_OF[kind]
        top.set_title(f"{kind} short, Test {test}")
        top.set_ylabel("probability of a flag")
        top.grid(True, which="both", alpha=0.3)
        bottom.set_ylabel(f"Test {test} output (uA), ITH as a line")
        bottom.set_xlabel("short resistance (Ohm)")
        bottom.grid(True, which="both", alpha=0.3)
        bottom.legend(fontsize=7)
    axes[0][0].legend(fontsize=6)
    figure.suptitle(f"Glacol detection sweep, made by {GENERATOR}: model curves, column points on transistors")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    csv_path, png_path, folders = argv[1], argv[2], argv[3:]
    try:
        corners = {}
        for folder in folders:
            params = load(folder)
            corners[params.corner] = (params, folder)
        if "tt" not in corners:
            raise ModelError("the sweep needs the typical corner")
        margins = {corner: margin(params) for corner, (params, _) in corners.items()}
        worst = worst_corner({corner: value for corner, value in margins.items() if corner != "tt"})
        chosen = ["tt", worst]
        model, transistors = [], []
        for corner in chosen:
            params, folder = corners[corner]
            model.extend(model_rows(params))
            transistors.extend(transistor_rows(params, folder))
        write_csv(csv_path, model, transistors, worst, margins)
        plot(png_path, model, transistors, chosen)
    except ModelError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for row in transistors:
        print(f"{row['corner']} {row['kind']} {row['resistance_ohm']:g} Ohm: model {row['model_output_ua']:.4g} uA, "
              f"column {row['column_output_ua']} uA, error {row['error_pct']} % {row['note']}")
    print(f"worst corner {worst}; least margins in sigma: "
          + ", ".join(f"{corner} {value:.2f}" for corner, value in margins.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
