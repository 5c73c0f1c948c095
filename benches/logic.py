#!/usr/bin/env python3
"""Controller logic bench"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "benches" / "logic"
TEST_MODULE = "test_dll_ctrl"
ICARUS = Path("/usr/local/bin")
ICARUS_VERSION = "Icarus Verilog version 13."
SEED = 1


class BenchError(RuntimeError):
    pass


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only this case (may be repeated)")
    return parser.parse_args()


def defined_cases():
    """Case names in the order the test module defines them."""
    text = (CASES / f"{TEST_MODULE}.py").read_text()
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)\(", text, re.M)


def check_icarus():
    for tool in ("iverilog", "vvp"):
        if not (ICARUS / tool).is_file():
            raise BenchError(f"{ICARUS / tool} not found")
    found = subprocess.run([str(ICARUS / "iverilog"), "-V"], capture_output=True, text=True)
    first = (found.stdout.splitlines() or [""])[0]
    if not first.startswith(ICARUS_VERSION):
        raise BenchError(f"{ICARUS / 'iverilog'} is '{first}', Icarus 13 expected")
    print(f"logic: {first}", flush=True)


def read_results(path, names):
    """Pass or the failure message of every case, in order."""
    if not path.is_file():
        raise BenchError(f"no results in {path}: the simulation did not finish")
    found = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is None:
            found[case.get("name")] = None
        else:
            found[case.get("name")] = (failure.get("message") or failure.text or "failed").strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"cases without a result: {', '.join(missing)}")
    return {name: found[name] for name in names}


def run(selected):
    from cocotb_tools.runner import get_runner

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.xml"
    unknowns = out / "reset_unknowns.json"
    for stale in (results, unknowns):
        stale.unlink(missing_ok=True)
    shutil.rmtree(out / "sim_build", ignore_errors=True)

    # Icarus 13 ahead of any other on PATH, and the stand-in importable
    os.environ["PATH"] = f"{ICARUS}{os.pathsep}{os.environ.get('PATH', '')}"
    check_icarus()
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {RTL}")

    print(f"logic: building dll_ctrl from {len(sources)} files", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="dll_ctrl", build_dir=out / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=out / "build.log")
    except (Exception, SystemExit) as error:
        log = (out / "build.log").read_text(errors="replace") if (out / "build.log").is_file() else ""
        raise BenchError(f"build failed: {error}\n{log}") from error

    print(f"logic: running {len(selected)} cases", flush=True)
    # The runner passes sys.path on, and judges failed cases itself under pytest; the counts below do that here.
    sys.path[:0] = [str(CASES), str(ROOT)]
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel="dll_ctrl", testcase=selected, seed=SEED,
                    build_dir=out / "sim_build", test_dir=out, results_xml=str(results),
                    extra_env={"LOGIC_OUT": str(out), "COCOTB_ANSI_OUTPUT": "0"})
    except (Exception, SystemExit) as error:
        raise BenchError(f"simulation failed: {error!r}") from error

    outcome = read_results(results, selected)
    reset_unknowns = None
    if "reset_state" in selected:
        if not unknowns.is_file():
            raise BenchError("the reset case wrote no count of unknown outputs")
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
    except BenchError as error:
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
