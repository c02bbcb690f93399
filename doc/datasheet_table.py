"""Corner table of the datasheet from a sign-off run's spec/values.csv.

Usage: python3 doc/datasheet_table.py RUN_NAME VALUES_CSV [CONFIG [OUTPUT]]
       (defaults signoff/glacol.toml and doc/datasheet_table.rst)
"""

import csv
import math
import pathlib
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
GENERATOR = "doc/datasheet_table.py"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
HEADER = ["Row", "Corner", "Minimum", "Typical", "Maximum", "Unit", "Limit", "Source"]

# signoff calls every column bench's netlist "schematic", but each one that holds clamp, refmirror or
# latch simulates them as extracted from the drawn core
SOURCES = {"model": "model, fitted at the corner", "sequencer": "RTL in Icarus", "flow": "routed block",
           "clamp_loop": "extracted clamp"}
COLUMN_SOURCE = "schematic, extracted read core"


class TableError(Exception):
    pass


def load_config(path, corners=None, rows=None):
    """Corners in their order and every row by name, the included files' ahead of the file's own."""
    path = pathlib.Path(path)
    corners = [] if corners is None else corners
    rows = {} if rows is None else rows
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        load_config(ROOT / name, corners, rows)
    corners.extend(corner["name"] for corner in data.get("corner", []))
    for spec in data.get("spec", []):
        if spec["name"] in rows:
            raise TableError(f"{path}: row {spec['name']} is given twice")
        rows[spec["name"]] = spec
    if not corners:
        raise TableError(f"{path}: no corners")
    return corners, rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        if not spec.get("stretch"):
            raise TableError(f"row {spec['name']} has no limit and is not a stretch row")
        return "none (reported)"
    text = ", ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def corner_of(where):
    """Corner and conditions of a 'where' field, with the sample number dropped."""
    words = where.split()
    if "sample" in words:
        index = words.index("sample")
        if index + 2 != len(words) or not words[index + 1].isdigit():
            raise TableError(f"where {where!r}: sample is not the last word with its number")
        words = words[:index]
    if not words:
        raise TableError(f"where {where!r}: no corner")
    return words[0], " ".join(words)


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != COLUMNS:
                raise TableError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
            records = list(reader)
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not records:
        raise TableError(f"{path}: no values")
    values = []
    for number, record in enumerate(records, start=2):
        if None in record or any(record[key] is None for key in COLUMNS):
            raise TableError(f"{path}: line {number} does not have {len(COLUMNS)} fields")
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{path}: line {number}: value {record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: line {number}: value {record['value']}")
        values.append({**record, "value": value})
    return values


def group(values, corners, rows):
    """Lines of the table by row, in the configuration's order, each with its corners in order."""
    grouped = {}
    for record in values:
        name = record["row"]
        if name not in rows:
            raise TableError(f"row {name} is in the values but has no limit in the configuration")
        unit = rows[name].get("unit")
        if unit is not None and record["unit"] != unit:
            raise TableError(f"row {name}: unit {record['unit']} against {unit} in the configuration")
        corner, where = corner_of(record["where"])
        if corner not in corners:
            raise TableError(f"row {name}: unknown corner {corner}")
        entry = grouped.setdefault(name, {}).setdefault(where, {"corner": corner, "values": [], "netlists": []})
        entry["values"].append(record["value"])
        if record["netlist"] not in entry["netlists"]:
            entry["netlists"].append(record["netlist"])

    lines = []
    for name, spec in rows.items():
        limit = limit_text(spec)
        measured = grouped.get(name, {})
        expected = spec.get("corners", corners)
        order = sorted(measured, key=lambda where: (corners.index(measured[where]["corner"]), where))
        for where in order:
            entry = measured[where]
            numbers = entry["values"]
            lines.append([name, where, _number(min(numbers)), _number(statistics.median(numbers)),
                          _number(max(numbers)), spec.get("unit", ""), limit, source(spec, entry["netlists"])])
        seen = {entry["corner"] for entry in measured.values()}
        for corner in expected:
            if corner not in seen:
                lines.append([name, corner, "", "", "", spec.get("unit", ""), limit, "not measured"])
    return lines


def source(spec, netlists):
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    return ", ".join(COLUMN_SOURCE if netlist == "schematic" else netlist for netlist in netlists)


def _number(value):
    return f"{value:.4g}"


def render(lines, run, source):
    out = [f".. Generated by {GENERATOR} from {source} of the sign-off run {run}. Do not edit.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADER] + lines:
        for index, cell in enumerate(cells):
            out.append(("   * - " if index == 0 else "     - ") + (cell if cell else ""))
    return "\n".join(line.rstrip() for line in out) + "\n"


def main(argv):
    if len(argv) < 3 or not argv[1].strip():
        print(__doc__, file=sys.stderr)
        return 2
    run, values_path = argv[1], pathlib.Path(argv[2])
    config = pathlib.Path(argv[3]) if len(argv) > 3 else ROOT / "signoff" / "glacol.toml"
    output = pathlib.Path(argv[4]) if len(argv) > 4 else ROOT / "doc" / "datasheet_table.rst"
    try:
        corners, rows = load_config(config)
        lines = group(read_values(values_path), corners, rows)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    output.write_text(render(lines, run, "spec/values.csv"))
    missing = sum(1 for line in lines if line[-1] == "not measured")
    print(f"{output}: {len(lines)} lines, {missing} not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
