"""Result tables of README.md and doc/datasheet.md, written from signoff's spec/values.csv of a whole run.

    python3 -m hoyladder.tables [build/signoff/hoyladder/spec/values.csv] --run "the run's name"

Each table sits between a marker line and its end marker and is replaced in place.
"""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "hoyladder" / "spec" / "values.csv"
CONFIGS = (ROOT / "signoff" / "hoyladder.limits.toml", ROOT / "signoff" / "hoyladder.toml")
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
MARK = "<!-- {name} table, written by python3 -m hoyladder.tables from signoff's spec/values.csv -->"
END = "<!-- end of {name} table -->"


class TableError(ValueError):
    pass


def rows():
    found = []
    for path in CONFIGS:
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: expected columns row, where and value")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable value {record['value']!r} of row {record['row']}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: row {record['row']} at {record['where']} is {value}")
            values.setdefault(record["row"], []).append((record["where"], value))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


def worst(row, found):
    """The value furthest toward the limit, or the one furthest from zero for a row without one."""
    if "max" in row and "min" in row:
        return max(found, key=lambda item: max(item[1] - row["max"], row["min"] - item[1]))
    if "max" in row:
        return max(found, key=lambda item: item[1])
    if "min" in row:
        return min(found, key=lambda item: item[1])
    return max(found, key=lambda item: abs(item[1]))


def margin(row, value):
    """Distance from the worst value to its nearer limit, negative when the limit is missed; None without one."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    return min(sides) if sides else None


def status(row, value):
    if "min" not in row and "max" not in row:
        return "reported"
    met = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
    if row.get("stretch"):
        return "stretch met" if met else "stretch missed"
    return "met" if met else "missed"


def number(value):
    return f"{value:.4g}"


def results_table(values):
    lines = ["| row | limit | unit | worst | margin | at | least | greatest | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows():
        found = values.get(row["name"])
        if not found:
            lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | | | | | | not measured |")
            continue
        where, value = worst(row, found)
        numbers = [v for _, v in found]
        room = margin(row, value)
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {number(value)} | "
                     f"{'' if room is None else number(room)} | {where} | "
                     f"{number(min(numbers))} | {number(max(numbers))} | {status(row, value)} |")
    return lines


def characteristics_table(values):
    """Minimum, typical (tt) and maximum over the corners, and over the samples where a row has them."""
    lines = ["| row | parameter | min | typ | max | unit | limit | over |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows():
        found = values.get(row["name"])
        about = row.get("about", row.get("reason", "")).replace("|", "\\|")
        if not found:
            lines.append(f"| {row['name']} | {about} | | | | {row.get('unit', '')} | {limit_text(row)} | not measured |")
            continue
        numbers = [v for _, v in found]
        typical = [v for where, v in found if where == "tt"]
        over = f"{len(found)} samples at tt" if row.get("samples") else ", ".join(where for where, _ in found)
        lines.append(f"| {row['name']} | {about} | {number(min(numbers))} | "
                     f"{number(typical[0]) if typical else ''} | {number(max(numbers))} | {row.get('unit', '')} | "
                     f"{limit_text(row)} | {over} |")
    return lines


def replace(path, name, lines, run):
    text = path.read_text()
    mark, end = MARK.format(name=name), END.format(name=name)
    if text.count(mark) != 1 or text.count(end) != 1:
        raise TableError(f"{path}: expected one '{mark}' and one '{end}'")
    head, rest = text.split(mark)
    _, tail = rest.split(end)
    body = "\n".join([mark, f"From {run}.", ""] + lines + [end])
    path.write_text(head + body + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the result tables from a whole run's values.csv")
    parser.add_argument("values", nargs="?", default=VALUES)
    parser.add_argument("--run", required=True, help="the run that gave the values, as the tables name it")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
        replace(ROOT / "README.md", "results", results_table(values), args.run)
        replace(ROOT / "doc" / "datasheet.md", "characteristics", characteristics_table(values), args.run)
    except (OSError, TableError) as error:
        print(f"tables failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
