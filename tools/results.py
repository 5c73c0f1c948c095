#!/usr/bin/env python3
"""Table of loop results."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise SystemExit(f"no figures in {path}")
    return found


def main():
    runs = {Path(path).stem: figures(path) for path in sys.argv[1:]}
    names = list(dict.fromkeys(name for found in runs.values() for name in found))
    print("| figure | " + " | ".join(runs) + " |")
    print("|---|" + "---|" * len(runs))
    for name in names:
        print(f"| {name} | " + " | ".join(f"{found[name]:.4g}" if name in found else "" for found in runs.values())
              + " |")


if __name__ == "__main__":
    main()
