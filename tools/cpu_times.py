#!/usr/bin/env python3
"""CPU time of a sign-off run by bench, against the budget."""

import re
import sys
from pathlib import Path

SHOWN = 10
# Core-minutes of one make check, by bench (architecture, CPU time); 220 in all
BUDGET = {"loop": 80, "hop": 22, "pi": 22, "model": 12, "model fault run": 4, "pd_pump": 10, "line": 10, "start": 5,
          "monitor": 5, "logic and tests": 5, "drawn line": 5, "line_spacing": 20, "jitter": 10, "flow": 10}
BENCH_BUDGET = {"pi_input": "pi", "pi_step": "pi", "pump": "pd_pump", "logic": "logic and tests",
                "line_alone": "drawn line"}
SIMULATION = re.compile(r"^(\S+): cpu time ([0-9.]+) s, wall time ([0-9.]+) s", re.M)
LOGIC = re.compile(r"^logic: simulation CPU time ([0-9.]+) s", re.M)
# A deck bench's log gives its ngspice run's elapsed time alone, which stands for its CPU time
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.M)
MODEL_FAULTS = ("integrator_quarter_area",)


def runs(folder):
    """(bench or fault run, run folder, simulation, cpu s, wall s, whether the time is elapsed only) of every
    simulation under a sign-off folder."""
    found = []
    for log in sorted(folder.rglob("*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        text = log.read_text(errors="replace")
        where = log.parent.relative_to(folder)
        owner = budget_line(where)
        if log.name == "command.log":
            found += [(owner, where, name, float(cpu), float(wall), False)
                      for name, cpu, wall in SIMULATION.findall(text)]
            found += [(owner, where, "icarus", float(cpu), float(cpu), False) for cpu in LOGIC.findall(text)]
        else:
            found += [(owner, where, "ngspice", float(elapsed), float(elapsed), True) for elapsed in ELAPSED.findall(text)]
    return found


def budget_line(where):
    """The budget line that a run folder counts against: a fault run, or the bench under spec."""
    parts = where.parts
    if "faults" in parts:
        name = parts[parts.index("faults") + 1] if parts.index("faults") + 1 < len(parts) else "?"
        return "model fault run" if name in MODEL_FAULTS else f"fault run {name}"
    bench = parts[parts.index("spec") + 1] if "spec" in parts and parts.index("spec") + 1 < len(parts) else parts[0]
    return BENCH_BUDGET.get(bench, bench)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    found = runs(folder)
    if not found:
        print(f"cpu times: no simulation log found under {folder}")
        return 1
    print(f"cpu times: the {SHOWN} longest of {len(found)} bench simulations (s):")
    for owner, where, name, cpu, wall, _ in sorted(found, key=lambda row: -row[3])[:SHOWN]:
        print(f"  {cpu:8.1f} cpu {wall:8.1f} wall  {name:18s} {where}")

    # Sum by budget line
    totals = {}
    for owner, _, _, cpu, _, elapsed in found:
        total = totals.setdefault(owner, [0.0, False])
        total[0] += cpu
        total[1] |= elapsed
    print("core-minutes by bench against the budget (* elapsed time of a deck's ngspice runs):")
    for owner in sorted(totals, key=lambda key: -totals[key][0]):
        minutes, elapsed = totals[owner][0] / 60, totals[owner][1]
        budget = BUDGET.get(owner)
        mark = "" if budget is None else ("  over" if minutes > budget else "  within")
        limit = f"{budget:5d}" if budget is not None else "    -"
        print(f"  {owner:22s} {minutes:7.1f}{'*' if elapsed else ' '} of {limit}{mark}")
    spent = sum(total[0] for total in totals.values()) / 60
    print(f"core-minutes of every bench simulation: {spent:.1f} (the whole make check, with its other steps, "
          f"is given on its last line; the budget is {sum(BUDGET.values())} in all)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
