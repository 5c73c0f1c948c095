#!/usr/bin/env python3
"""Loop results against the specification's limits."""

import argparse
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "dll.toml"
PENDING = ROOT / "signoff" / "pending"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
HEADER = re.compile(r"^(\w+): corner (\w+), ([0-9.]+) GHz")


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise SystemExit(f"no figures in {path}")
    return found


def run_of(path):
    """Bench, corner and clock frequency (Hz) named in a run's first line."""
    for line in Path(path).read_text().splitlines():
        match = HEADER.match(line.strip())
        if match:
            return match[1], match[2], float(match[3]) * 1e9
    raise SystemExit(f"{path} names no bench, corner and frequency")


def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes."""
    data = tomllib.loads(Path(config).read_text())
    found = list(data.get("spec", []))
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(ROOT / included)
    return found


def applies(row, bench, corner, fclk):
    if not row["figure"].startswith(f"{bench}."):
        return False
    if corner not in row.get("corners", [corner]):
        return False
    clocks = row.get("at", {}).get("fclk", fclk)
    clocks = clocks if isinstance(clocks, list) else [clocks]
    return any(abs(clock - fclk) < 1e3 for clock in clocks)


def pending_rows(path=None):
    """Rows that signoff/pending holds open, by name."""
    path = path or PENDING
    if not Path(path).exists():
        return set()
    keys = [line.split()[0] for line in Path(path).read_text().splitlines() if line.strip() and line[0] != "#"]
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def verdict(row, value):
    if row.get("stretch"):
        return "stretch, printed only"
    met = row.get("min", value) <= value <= row.get("max", value)
    return "met" if met else "not met"


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "an unknown commit"
    return f"commit {done.stdout.strip()}" if done.returncode == 0 else "an unknown commit"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="bench logs, one per run")
    args = parser.parse_args()
    runs = []
    for path in args.runs:
        bench, corner, fclk = run_of(path)
        runs.append((path, bench, corner, fclk, figures(path)))
    specification = rows()

    # figures by run
    print("| figure | " + " | ".join(f"{fclk / 1e9:.1f} GHz" for _, _, _, fclk, _ in runs) + " |")
    print("|---|" + "---|" * len(runs))
    names = list(dict.fromkeys(name for *_, found in runs for name in found))
    for name in names:
        print(f"| {name} | " + " | ".join(f"{found[name]:.4g}" if name in found else "" for *_, found in runs)
              + " |")

    # rows of the specification
    print("\n| row | run | value | limit | verdict |")
    print("|---|---|---|---|---|")
    missed = 0
    held_open = pending_rows()
    for row in specification:
        for path, bench, corner, fclk, found in runs:
            if not applies(row, bench, corner, fclk):
                continue
            name = row["figure"].split(".", 1)[1]
            value = found.get(name)
            text = "missing" if value is None else verdict(row, value)
            if text in ("missing", "not met"):
                missed += 1
                if row["name"] in held_open:
                    text += ", open in signoff/pending"
            shown = "" if value is None else f"{value:.4g}"
            print(f"| {row['name']} | {bench} {corner} {fclk / 1e9:.1f} GHz | {shown} | {limit_text(row)} | {text} |")
    print(f"\nFigures of the extracted delay line and the other blocks' schematics, from {', '.join(str(path) for path, *_ in runs)}, {commit()}. "
          f"{missed} row(s) not met or missing. This is a summary; only 'signoff run' signs off.")


if __name__ == "__main__":
    main()
