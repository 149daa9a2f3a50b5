"""Rows of the crossings configuration, each judged at its own corners from a signoff sim run."""

import argparse
import csv
import io
import math
import pathlib
import sys
import tomllib

from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "benches" / "crossings.toml"
VALUES = ROOT / "build" / "signoff" / "crossings" / "spec" / "values.csv"
PREFIX = "crossing_"


def read_rows(text):
    """The crossing rows, in the file's order, each with its figure, limits and corners."""
    rows = []
    for entry in tomllib.loads(text).get("spec", []):
        name = entry.get("name", "")
        if not name.startswith(PREFIX):
            continue
        if "min" not in entry and "max" not in entry:
            raise BenchError(f"{name} has no limit")
        corners = entry.get("corners")
        if not corners or not all(isinstance(corner, str) for corner in corners):
            raise BenchError(f"{name} names no corners")
        if not entry.get("reason"):
            raise BenchError(f"{name} has no reason")
        if "." not in entry.get("figure", ""):
            raise BenchError(f"{name} has no figure of the form BENCH.NAME")
        rows.append({"name": name, "figure": entry["figure"], "min": entry.get("min"), "max": entry.get("max"),
                     "unit": entry.get("unit", ""), "corners": list(corners)})
    if not rows:
        raise BenchError("no crossing rows")
    return rows


def read_values(text):
    """Values of signoff's values.csv by row and corner."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise BenchError("values file has no row, where and value columns")
    values = {}
    for record in reader:
        key = (record["row"], record["where"])
        if key in values:
            raise BenchError(f"{key[0]} at {key[1]} given twice")
        try:
            number = float(record["value"])
        except (TypeError, ValueError):
            raise BenchError(f"{key[0]} at {key[1]} is not a number: {record['value']!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{key[0]} at {key[1]} is not finite")
        values[key] = number
    return values


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def judge(rows, values):
    """One line a row and corner: its value, or None where the run gave none, and the verdict."""
    results = []
    for row in rows:
        for corner in row["corners"]:
            value = values.get((row["name"], corner))
            if value is None:
                verdict = "missing"
            elif row["min"] is not None and value < row["min"]:
                verdict = "missed"
            elif row["max"] is not None and value > row["max"]:
                verdict = "missed"
            else:
                verdict = "met"
            results.append({"row": row["name"], "corner": corner, "value": value, "unit": row["unit"],
                             "limit": limit_text(row), "verdict": verdict})
    return results


def misses(results):
    """Row values not met, each with its corner."""
    return [result for result in results if result["verdict"] != "met"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--configuration", type=pathlib.Path, default=CONFIGURATION)
    parser.add_argument("--values", type=pathlib.Path, default=VALUES)
    arguments = parser.parse_args(argv)
    try:
        rows = read_rows(arguments.configuration.read_text())
        if not arguments.values.exists():
            raise BenchError(f"{arguments.values} not found")
        results = judge(rows, read_values(arguments.values.read_text()))
    except BenchError as error:
        print(f"crossing rows not judged: {error}", file=sys.stderr)
        return 1
    width = max(len(result["row"]) for result in results)
    for result in results:
        value = "none" if result["value"] is None else f"{result['value']:.5g} {result['unit']}".strip()
        print(f"{result['row']:<{width}}  {result['corner']:<8}  {value:<16}  {result['limit']:<28}  "
              f"{result['verdict']}")
    failed = misses(results)
    if failed:
        print(f"{len(failed)} of {len(results)} crossing row values not met", file=sys.stderr)
        return 1
    print(f"all {len(results)} crossing row values met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
