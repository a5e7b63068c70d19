"""Result tables of README.md, doc/datasheet.md and doc/crossings.md, written from signoff's spec/values.csv.

    python3 -m hoyladder.tables [build/signoff/hoyladder/spec/values.csv] --run "the run's name"
        [--crossings build/crossings/CORNER/BENCH ... --crossings-run "the crossings run's name"]
    python3 -m hoyladder.tables --crossings build/crossings/CORNER/BENCH ... [--crossings-run "..."]

Each table sits between a marker line and its end marker and is replaced in place. Crossing folders are the
--out folders of `make crossings`; without --crossings-run their table is printed and nothing is written.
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
CROSSINGS = ROOT / "benches" / "crossings.toml"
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


def crossing_corners():
    with open(CROSSINGS, "rb") as handle:
        return tuple(corner["name"] for corner in tomllib.load(handle)["corner"])


def read_crossings(folders, corners=None):
    """{row: [(where, value)]} from the spec/values.csv of each crossing folder, every value at a crossing."""
    corners = corners or crossing_corners()
    values = {}
    for folder in folders:
        path = pathlib.Path(folder) / "spec" / "values.csv"
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        for name, found in read_values(path).items():
            for where, value in found:
                if where.split()[0] not in corners:
                    raise TableError(f"{path}: {name} at {where} is not at a crossing ({', '.join(corners)})")
                if where in (place for place, _ in values.get(name, [])):
                    raise TableError(f"{path}: {name} at {where} is given twice")
                values.setdefault(name, []).append((where, value))
    if not values:
        raise TableError("no crossing folders")
    return values


def gaps(values, corners):
    """Rows that lack their figure, or one of their samples, at one of the corners."""
    found = []
    for row in rows():
        places = [where.split()[0] for where, _ in values.get(row["name"], [])]
        for corner in corners:
            count = places.count(corner)
            if count != row.get("samples", 1):
                found.append(f"{row['name']} has {count} of {row.get('samples', 1)} figures at {corner}")
    return found


def at_corner(found, corner):
    return [(where, value) for where, value in found if where.split()[0] == corner]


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


def spread_text(found):
    """Least and greatest value, each with the place it was taken."""
    if not found:
        return "not measured"
    least = min(found, key=lambda item: item[1])
    greatest = max(found, key=lambda item: item[1])
    return f"{number(least[1])} ({least[0]}) to {number(greatest[1])} ({greatest[0]})"


def characteristics_table(values, crossings=None):
    """Minimum, typical (tt) and maximum over the locked corners, or over the samples where a row has them.

    The crossings' least and greatest go in a column of their own, so that they never widen min and max.
    """
    lines = ["| row | parameter | min | typ | max | unit | limit | over | crossings |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows():
        found = values.get(row["name"])
        about = row.get("about", row.get("reason", "")).replace("|", "\\|")
        beside = "not run" if crossings is None else spread_text(crossings.get(row["name"], []))
        if not found:
            lines.append(f"| {row['name']} | {about} | | | | {row.get('unit', '')} | {limit_text(row)} | "
                         f"not measured | {beside} |")
            continue
        numbers = [v for _, v in found]
        typical = [v for where, v in found if where == "tt"]
        over = f"{len(found)} samples at tt" if row.get("samples") else ", ".join(where for where, _ in found)
        lines.append(f"| {row['name']} | {about} | {number(min(numbers))} | "
                     f"{number(typical[0]) if typical else ''} | {number(max(numbers))} | {row.get('unit', '')} | "
                     f"{limit_text(row)} | {over} | {beside} |")
    return lines


def crossings_table(values, corners):
    """Each row at each crossing, the worst of its samples where it has them, and the corners where it misses.

    A row bound to fewer corners (power at tt) is printed at the crossings but not judged there.
    """
    lines = ["| row | limit | unit | " + " | ".join(corners) + " | status |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    missed = []
    for row in rows():
        found = values.get(row["name"], [])
        cells, outside = [], []
        for corner in corners:
            here = at_corner(found, corner)
            if not here:
                cells.append("")
                continue
            where, value = worst(row, here)
            sample = where[len(corner):].strip()
            cells.append(number(value) + (f" ({sample})" if sample else ""))
            if status(row, value) in ("missed", "stretch missed"):
                outside.append(corner)
        if "corners" in row:
            verdict = f"reported, bound at {', '.join(row['corners'])}"
        elif "min" not in row and "max" not in row:
            verdict = "reported"
        elif outside:
            verdict = ("stretch missed" if row.get("stretch") else "missed") + f" at {', '.join(outside)}"
            if not row.get("stretch"):
                missed += [f"{row['name']} at {corner}" for corner in outside]
        else:
            verdict = "stretch met" if row.get("stretch") else "met"
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {' | '.join(cells)} | {verdict} |")
    return lines, missed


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
    parser.add_argument("--run", help="the whole run that gave the values, as the tables name it")
    parser.add_argument("--crossings", nargs="+", metavar="FOLDER", help="signoff sim --out folders of make crossings")
    parser.add_argument("--crossings-run", help="the crossings run, as the tables name it")
    args = parser.parse_args(argv)
    if args.run is None and args.crossings is None:
        parser.error("give --run, --crossings or both")
    if args.crossings_run and not args.crossings:
        parser.error("--crossings-run needs --crossings")
    if args.run and args.crossings and not args.crossings_run:
        parser.error("the datasheet names the crossings run: give --crossings-run")
    try:
        crossings = None
        if args.crossings:
            corners = crossing_corners()
            crossings = read_crossings(args.crossings, corners)
            lacking = gaps(crossings, corners)
            if lacking:
                raise TableError("the crossings run is not whole: " + "; ".join(lacking))
            lines, missed = crossings_table(crossings, corners)
            if args.crossings_run:
                replace(ROOT / "doc" / "crossings.md", "crossings", lines, args.crossings_run)
            else:
                print("\n".join(lines))
        if args.run:
            values = read_values(args.values)
            replace(ROOT / "README.md", "results", results_table(values), args.run)
            run = args.run if crossings is None else f"{args.run}. The crossings column is from {args.crossings_run}"
            replace(ROOT / "doc" / "datasheet.md", "characteristics", characteristics_table(values, crossings), run)
    except (OSError, TableError) as error:
        print(f"tables failed: {error}", file=sys.stderr)
        return 1
    if crossings is not None and not args.crossings_run and missed:
        print(f"missed at a crossing: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
