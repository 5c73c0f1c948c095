#!/usr/bin/env python3
"""Results table of the datasheet, from a sign-off run's spec values."""

import argparse
import csv
import itertools
import math
import re
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools.results import pending_rows  # noqa: E402

CONFIG = ROOT / "signoff" / "dll.toml"
RUN = ROOT / "build" / "signoff" / "dll" / "spec"
OUT = ROOT / "doc" / "datasheet_results.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHERE = re.compile(r"^(\w+)((?: sample \d+)?)((?: \w+=\S+)*)$")
# Sections of the table, by bench, in the order a reader takes them
SECTIONS = [("line", "Range and bands"), ("line_spacing", "Phase spacing under mismatch"),
            ("loop", "Closed loop on transistors"), ("hop", "Band hop"), ("start", "Cold start"),
            ("model", "Loop model"), ("jitter", "Random jitter (estimate)"), ("pump", "Charge pump"),
            ("pd_pump", "Detector and pump"), ("monitor", "Clock monitor"), ("pi_input", "Interpolator input"),
            ("pi", "Interpolator linearity"), ("pi_step", "Interpolator code steps"), ("logic", "Controller"),
            ("flow", "Controller layout")]


class Garbled(ValueError):
    pass


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(RUN),
                        help="the run's spec folder, with values.csv and table.md (default build/signoff/dll/spec)")
    parser.add_argument("--run-name", help="how the table names the run, in place of its folder and date")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--partial", action="store_true",
                        help="write the table although rows are missing from the run, each shown as missing")
    return parser.parse_args()


def configuration(path, included=False):
    """Corners and rows of a configuration and the files it includes, paths from the project's root. A row of an
    included file (the specification's limits) is marked as such."""
    data = tomllib.loads(Path(path).read_text())
    names = data.get("include", [])
    corners, rows = [], []
    for name in [names] if isinstance(names, str) else names:
        more_corners, more_rows = configuration(ROOT / name, True)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += [dict(row, own=not included) for row in data.get("spec", [])]
    return corners, rows


def read_values(path, rows):
    """Values of the run by row name, each as (corner, sample, at point, value, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: no values file")
    known = {row["name"]: row for row in rows}
    found = {}
    with path.open(newline="") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != HEADER:
        raise Garbled(f"{path}: header is not {','.join(HEADER)}")
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(HEADER):
            raise Garbled(f"{path}, line {number}: {len(record)} fields, {len(HEADER)} expected")
        name, where, text, unit, netlist = record
        if name not in known:
            raise Garbled(f"{path}, line {number}: row {name!r} is not in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise Garbled(f"{path}, line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise Garbled(f"{path}, line {number}: value {text!r} is not finite")
        if unit != known[name].get("unit", ""):
            raise Garbled(f"{path}, line {number}: unit {unit!r}, the row's is {known[name].get('unit', '')!r}")
        if not netlist:
            raise Garbled(f"{path}, line {number}: no netlist")
        corner, sample, at = parse_where(where, path, number)
        found.setdefault(name, []).append((corner, sample, at, value, netlist))
    return found


def parse_where(where, path, number):
    """Corner, sample (or None) and at point of a where field, the point as sorted (name, value) pairs."""
    match = WHERE.match(where)
    if not match:
        raise Garbled(f"{path}, line {number}: unreadable where {where!r}")
    sample = int(match[2].split()[1]) if match[2] else None
    at = []
    for pair in match[3].split():
        key, text = pair.split("=", 1)
        try:
            at.append((key, float(text)))
        except ValueError:
            raise Garbled(f"{path}, line {number}: at value {pair!r} is not a number") from None
    return match[1], sample, tuple(sorted(at))


def read_status(path, rows):
    """signoff's own status of each row from the run's table, by row name."""
    path = Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: no table of the run")
    by_words = {row.get("about", row["name"]): row["name"] for row in rows}
    by_words |= {row["name"]: row["name"] for row in rows}
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    for number, line in enumerate(lines, start=1):
        if not (line.startswith("|") and line.endswith("|")):
            raise Garbled(f"{path}, line {number}: not a table line")
    cells = [[cell.strip() for cell in line[1:-1].split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-"):
        raise Garbled(f"{path}: not a table with the columns {', '.join(TABLE_HEADER)}")
    found = {}
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise Garbled(f"{path}, line {number}: not a row of {len(TABLE_HEADER)} cells")
        if row[0] not in by_words:
            raise Garbled(f"{path}, line {number}: row {row[0]!r} is not in the configuration")
        found[by_words[row[0]]] = row[-1]
    return found


def expected(row, corners):
    """(corner, at point) cells that a row must fill in a whole run."""
    chosen = ["tt"] if "samples" in row else row.get("corners", corners)
    at = row.get("at", {})
    names = sorted(at)
    lists = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    points = [tuple(zip(names, map(float, values))) for values in itertools.product(*lists)]
    return [(corner, point) for point in points for corner in chosen]


def number(value):
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def cell(values, unit):
    """A cell's text: one value, or the least and greatest where a bench printed several at one point."""
    if not values:
        return "missing"
    numbers = [value for _, value in values]
    samples = {sample for sample, _ in values if sample is not None}
    text = number(numbers[0]) if len(numbers) == 1 else f"{number(min(numbers))} to {number(max(numbers))}"
    text += f" {unit}".rstrip()
    return text + (f" ({len(samples)} samples)" if samples else "")


def limit(row):
    unit = f" {row.get('unit', '')}".rstrip()
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = "printed"
    if row.get("stretch"):
        text += " (stretch)"
    if row["own"]:
        text += " (own row)"
    return text


def point_label(point):
    return ", ".join(f"{value / 1e9:g} GHz" if key == "fclk" else f"{key} = {value:g}" for key, value in point)


def table(rows, corners, values, status, held_open):
    """The rows in sections, a line for each at point, and the cells that the run does not fill."""
    seen = sorted({corner for found in values.values() for corner, *_ in found} - set(corners))
    columns = corners + seen
    benches = [bench for bench, _ in SECTIONS]
    titles = dict(SECTIONS)
    order = benches + sorted({row["figure"].split(".")[0] for row in rows} - set(benches))
    text, missing = [], []
    for bench in order:
        chosen = [row for row in rows if row["figure"].split(".")[0] == bench]
        if not chosen:
            continue
        title = titles.get(bench, bench)
        text += [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                 "   * - Row", *(f"     - {corner}" for corner in columns), "     - Limit", "     - Netlist",
                 "     - Status"]
        for row in chosen:
            found = values.get(row["name"], [])
            cells = expected(row, corners)
            points = list(dict.fromkeys(point for _, point in cells))
            for index, point in enumerate(points):
                label = f"``{row['name']}``" + (f", {point_label(point)}" if point else "")
                words = [row.get("about", "")] if index == 0 and row.get("about") else []
                shown = []
                for corner in columns:
                    at = [(sample, value) for where, sample, at, value, _ in found if where == corner and at == point]
                    if (corner, point) in cells or at:
                        shown.append(cell(at, row.get("unit", "")))
                        if not at:
                            missing.append(f"{row['name']} at {corner}" + (f", {point_label(point)}" if point else ""))
                    else:
                        shown.append("")
                netlists = ", ".join(sorted({netlist for *_, netlist in found})) or "none"
                verdict = status.get(row["name"], "not in the run's table")
                if row["name"] in held_open:
                    verdict += ", open in signoff/pending"
                text += [f"   * - {label}", *(["", f"       {words[0]}"] if words else []),
                         *(f"     - {value}" for value in shown), f"     - {limit(row)}", f"     - {netlists}",
                         f"     - {verdict}"]
                if row["name"] not in status and f"{row['name']} status" not in missing:
                    missing.append(f"{row['name']} status")
        text.append("")
    return text, missing


def shown(path):
    """A path from the project's root where it lies inside the project."""
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path).resolve()


def run_name(folder, given):
    if given:
        return given
    written = time.strftime("%Y-%m-%d %H:%M", time.localtime((Path(folder) / "values.csv").stat().st_mtime))
    return f"the sign-off output in {shown(folder)}, written {written}"


def main():
    args = options()
    folder = Path(args.run)
    if folder.name == "values.csv":
        folder = folder.parent
    print(f"datasheet_results: reading {folder}", flush=True)
    try:
        corners, rows = configuration(args.config)
        values = read_values(folder / "values.csv", rows)
        status = read_status(folder / "table.md", rows)
    except (Garbled, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_results: {error}", file=sys.stderr, flush=True)
        return 1
    body, missing = table(rows, corners, values, status, pending_rows(args.pending))
    for item in missing:
        print(f"datasheet_results: missing from the run: {item}", flush=True)
    if missing and not args.partial:
        print(f"datasheet_results: {len(missing)} cells missing, table not written (--partial writes it)",
              file=sys.stderr, flush=True)
        return 1

    name = run_name(folder, args.run_name)
    absent = sum(1 for row in rows if row["name"] not in values)
    lines = [f".. Generated by tools/datasheet_results.py from {name}. Do not edit by hand.", "",
             f"The tables below are generated by ``tools/datasheet_results.py`` from {name}, with the rows' "
             f"limits and words from ``{shown(args.config)}`` and the files it includes. Each status is the one that "
             "signoff gave the row in that run, and a row that ``signoff/pending`` holds open says so."]
    if missing:
        lines[-1] += (f" This run is partial: {absent} of the {len(rows)} rows have no value in it, and every cell "
                      "that it does not fill shows as missing.")
    lines += ["", *body]
    Path(args.out).write_text("\n".join(lines).rstrip() + "\n")
    print(f"datasheet_results: {len(rows) - absent} of {len(rows)} rows from the run, wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
