#!/usr/bin/env python3
"""CPU time of every simulation in a sign-off run, longest first."""

import re
import sys
from pathlib import Path

SHOWN = 15
LINE = re.compile(r"^(\S+): cpu time ([0-9.]+) s, wall time ([0-9.]+) s")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    rows = []
    for log in sorted(folder.rglob("command.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                rows.append((float(match[2]), float(match[3]), match[1], log.parent.relative_to(folder)))
    if not rows:
        print(f"cpu times: no simulation log found under {folder}")
        return
    rows.sort(reverse=True)
    print(f"cpu times of the {len(rows)} bench simulations, the {min(len(rows), SHOWN)} longest (s):")
    for cpu, wall, name, where in rows[:SHOWN]:
        print(f"  {cpu:8.1f} cpu {wall:8.1f} wall  {name:14s} {where}")
    print(f"longest bench simulation: {rows[0][0]:.0f} s cpu ({rows[0][0] / 60:.1f} min)")

    # Sum every bench run
    totals = {}
    for cpu, wall, _, where in rows:
        total = totals.setdefault(where, [0.0, 0.0])
        total[0] += cpu
        total[1] += wall
    ranked = sorted(((cpu, wall, where) for where, (cpu, wall) in totals.items()), reverse=True)
    print("cpu time of every bench run, longest first (s):")
    for cpu, wall, where in ranked:
        print(f"  {cpu:8.1f} cpu {wall:8.1f} wall  {where}")
    print(f"longest bench run: {ranked[0][0]:.0f} s cpu ({ranked[0][0] / 60:.1f} min)")


if __name__ == "__main__":
    main()
