#!/usr/bin/env python3
"""Controller logic bench"""

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dll import rtl_loop  # noqa: E402

CASES = ROOT / "benches" / "logic"
TEST_MODULE = "test_dll_ctrl"


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only this case (may be repeated)")
    return parser.parse_args()


def defined_cases():
    """Case names in the order the test module defines them."""
    text = (CASES / f"{TEST_MODULE}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)\(", text, re.M)


def run(selected):
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.xml"
    unknowns = out / "reset_unknowns.json"
    for stale in (results, unknowns):
        stale.unlink(missing_ok=True)

    runner = rtl_loop.build(out, "logic")
    print(f"logic: running {len(selected)} cases", flush=True)
    rtl_loop.simulate(runner, out, TEST_MODULE, selected, results, {"LOGIC_OUT": str(out)})

    outcome = rtl_loop.read_results(results, selected)
    reset_unknowns = None
    if "reset_state" in selected:
        if not unknowns.is_file():
            raise rtl_loop.RtlError("the reset case wrote no count of unknown outputs")
        reset_unknowns = json.loads(unknowns.read_text())["reset_unknowns"]
    return outcome, reset_unknowns


def main():
    args = options()
    names = defined_cases()
    if not names:
        print("logic: no cases found in the test module", flush=True)
        return 2
    selected = args.case or names
    unknown = [name for name in selected if name not in names]
    if unknown:
        print(f"logic: unknown cases {', '.join(unknown)}", flush=True)
        return 2

    try:
        outcome, reset_unknowns = run(selected)
    except rtl_loop.RtlError as error:
        print(f"logic: {error}", flush=True)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: simulation CPU time {usage.ru_utime + usage.ru_stime:.1f} s", flush=True)

    # every case, then the misses
    print()
    for name, failure in outcome.items():
        print(f"case {name}: {'pass' if failure is None else 'fail'}")
    misses = {name: failure for name, failure in outcome.items() if failure is not None}
    if misses:
        print(f"\nmisses ({len(misses)}):")
        for name, failure in misses.items():
            print(f"  {name}: {failure.splitlines()[0] if failure else 'failed'}")
    print()
    print(f"failures = {len(misses)}")
    print(f"cases = {len(outcome)}")
    if reset_unknowns is not None:
        print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
