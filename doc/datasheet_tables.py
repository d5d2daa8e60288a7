"""Datasheet characteristics table"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "cascode_warden.toml"
OUTPUT = ROOT / "doc" / "datasheet_characteristics.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
VIEWS = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}
TYPICAL = "tt"


class TableError(Exception):
    pass


def read_config(path):
    """Corner names in order and the [[spec]] rows of a configuration and its includes."""
    path = Path(path)
    corners, rows, seen = [], {}, set()

    def visit(file):
        if file in seen:
            raise TableError(f"{file} is included twice")
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"can't read {file}: {error}") from error
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(ROOT / name)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise TableError(f"{file}: a [[spec]] entry lacks its name or figure")
            rows[entry["name"]] = entry

    visit(path)
    if not corners or not rows:
        raise TableError(f"{path} gives no corners or no [[spec]] rows")
    return corners, rows


def corner_of(where, corners):
    """The corner that a values.csv 'where' entry starts with."""
    head = where.replace(",", " ").split()[0] if where.strip() else ""
    if head not in corners:
        raise TableError(f"'{where}' names no known corner ({', '.join(corners)})")
    return head


def read_values(path, corners):
    """Rows of a signoff values.csv as (row, corner, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path} does not start with the header {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(line)} fields, the header has {len(COLUMNS)}")
        name, where, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError as error:
            raise TableError(f"{path}:{number}: value '{text}' is not a number") from error
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value '{text}' is not finite")
        if netlist not in VIEWS:
            raise TableError(f"{path}:{number}: netlist '{netlist}' is none of {', '.join(VIEWS)}")
        values.append((name, corner_of(where, corners), where, value, unit, netlist))
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def limit_text(entry):
    low, high = entry.get("min"), entry.get("max")
    if low is not None and high is not None:
        text = f"exactly {low:g}" if low == high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + " (stretch)" * bool(entry.get("stretch"))


def number(value):
    return f"{value:.4g}"


def summarize(values, corners, rows):
    """One line a [[spec]] row: least, typical and greatest value with their corners."""
    unknown = sorted({value[0] for value in values} - set(rows))
    if unknown:
        raise TableError(f"values of rows that the configuration does not hold: {', '.join(unknown)}")
    lines = []
    for name, entry in rows.items():
        found = [value for value in values if value[0] == name]
        line = {
            "row": entry.get("about", name),
            "bench": entry["figure"].split(".")[0],
            "unit": entry.get("unit", ""),
            "limit": limit_text(entry),
        }
        if not found:
            line.update(least="no value", typical="no value", greatest="no value", view="")
            lines.append(line)
            continue

        # pick the extremes, first corner in order on a tie
        ordered = sorted(found, key=lambda value: corners.index(value[1]))
        least = min(ordered, key=lambda value: value[3])
        greatest = max(ordered, key=lambda value: value[3])
        typical = [value[3] for value in ordered if value[1] == TYPICAL]
        if len(set(typical)) > 1:
            typical_text = f"{number(min(typical))} to {number(max(typical))}"
        elif typical:
            typical_text = number(typical[0])
        else:
            typical_text = "not run"

        views = sorted({VIEWS[value[5]] for value in found})
        line.update(
            least=f"{number(least[3])} ({least[1]})",
            typical=typical_text,
            greatest=f"{number(greatest[3])} ({greatest[1]})",
            view=", ".join(views),
        )
        lines.append(line)
    return lines


def render(lines, source, label):
    header = [
        ".. Generated by doc/datasheet_tables.py from",
        f"   {source}. Do not edit by hand.",
        "",
        f"The figures below come from {label}. Each cell names the corner of its least and greatest value,",
        "and a mismatch row gives the mean less and plus 3 sigma of its samples. A row with no value",
        "gave none in that run. The view is schematic wherever the bench holds a cell that has no layout,",
        "and the drawn blocks in it are still simulated from their extracted layouts.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    titles = ["Row", "Bench", "Min", "Typ (tt)", "Max", "Unit", "Limit", "View"]
    keys = ["row", "bench", "least", "typical", "greatest", "unit", "limit", "view"]
    body = ["   * - " + titles[0]] + [f"     - {title}" for title in titles[1:]]
    for line in lines:
        body.append(f"   * - {line[keys[0]]}")
        body += [f"     - {line[key]}".rstrip() for key in keys[1:]]
    return "\n".join(header + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's characteristics table from a signoff run")
    parser.add_argument("run", type=Path, help="folder of a signoff run, holding spec/values.csv")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)

    try:
        corners, rows = read_config(arguments.config)
        source = arguments.run / "spec" / "values.csv"
        print(f"reading {source}", flush=True)
        values = read_values(source, corners)
        lines = summarize(values, corners, rows)
    except TableError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr, flush=True)
        return 1

    arguments.out.write_text(render(lines, "the spec/values.csv of the run", arguments.label))
    empty = sum(line["least"] == "no value" for line in lines)
    print(f"wrote {arguments.out}: {len(lines)} rows, {empty} without a value", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
