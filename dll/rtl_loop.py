"""Controller RTL closed around the loop model"""

import dataclasses
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

from . import model, sim

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "benches" / "logic"
TOPLEVEL = "dll_ctrl"
RUNS_MODULE = "model_runs"
RUNS_CASE = "model_runs"
ICARUS = Path("/usr/local/bin")
ICARUS_VERSION = "Icarus Verilog version 13."
SEED = 1
CYCLES_PER_CTRL = model.CYCLES_PER_CTRL

HOLD_LIMIT = 15e-12
# A cycle counts for the drift offset and ripple once a hop's wait (8 cycles) and four lock counts have passed
QUIET_CYCLES = 8 + 4 * 32

KINDS = ("lock", "cold_start", "ramps")
# columns of a trace, one row a clk_ctrl cycle, beside its errors (16 a row)
TRACE = ("band", "preset_up", "preset_dn", "lock", "vctrl", "temp")


class RtlError(RuntimeError):
    pass


# build and run

def check_icarus(prefix):
    for tool in ("iverilog", "vvp"):
        if not (ICARUS / tool).is_file():
            raise RtlError(f"{ICARUS / tool} not found")
    found = subprocess.run([str(ICARUS / "iverilog"), "-V"], capture_output=True, text=True)
    first = (found.stdout.splitlines() or [""])[0]
    if not first.startswith(ICARUS_VERSION):
        raise RtlError(f"{ICARUS / 'iverilog'} is '{first}', Icarus 13 expected")
    print(f"{prefix}: {first}", flush=True)


def build(out, prefix, rtl=RTL):
    """The RTL built in Icarus 13 under out/sim_build; returns the cocotb runner."""
    from cocotb_tools.runner import get_runner

    # put Icarus 13 ahead of any other on PATH
    os.environ["PATH"] = f"{ICARUS}{os.pathsep}{os.environ.get('PATH', '')}"
    check_icarus(prefix)
    sources = sorted(Path(rtl).glob("*.sv"))
    if not sources:
        raise RtlError(f"no RTL in {rtl}")
    shutil.rmtree(out / "sim_build", ignore_errors=True)
    print(f"{prefix}: building {TOPLEVEL} from {len(sources)} files", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=out / "sim_build", timescale=("1ns", "1ps"),
                     always=True, log_file=out / "build.log")
    except (Exception, SystemExit) as error:
        log = (out / "build.log").read_text(errors="replace") if (out / "build.log").is_file() else ""
        raise RtlError(f"build failed: {error}\n{log}") from error
    return runner


def simulate(runner, out, module, cases, results, environment, log_file=None):
    """The cases of a cocotb module on the built RTL, with a fixed seed."""
    # The runner passes sys.path on, and judges failed cases itself under pytest; the callers read the results.
    for folder in (str(CASES), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    pytest_case = os.environ.pop("PYTEST_CURRENT_TEST", None)
    # Rewrite the asserts of the bench's own modules only; rewriting every import (numpy, scipy) costs seconds.
    rewritten = " ".join(sorted(path.name for path in CASES.glob("*.py")))
    # The model's arrays are a few dozen numbers, and a ramp run took 16 % more CPU with OpenBLAS's idle threads
    settings = {"COCOTB_ANSI_OUTPUT": "0", "COCOTB_REWRITE_ASSERTION_FILES": rewritten, "OPENBLAS_NUM_THREADS": "1",
                **environment}
    try:
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, testcase=cases, seed=SEED, build_dir=out / "sim_build",
                    test_dir=out, results_xml=str(results), extra_env=settings, log_file=log_file)
    except (Exception, SystemExit) as error:
        raise RtlError(f"simulation failed: {error!r}") from error
    finally:
        if pytest_case is not None:
            os.environ["PYTEST_CURRENT_TEST"] = pytest_case


def read_results(path, names):
    """Pass (None) or the failure message of every case, in order."""
    if not path.is_file():
        raise RtlError(f"no results in {path}: the simulation did not finish")
    found = {}
    try:
        cases = list(ElementTree.parse(path).getroot().iter("testcase"))
    except ElementTree.ParseError as error:
        raise RtlError(f"results in {path} unreadable: {error}") from error
    for case in cases:
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is None:
            found[case.get("name")] = None
        else:
            found[case.get("name")] = (failure.get("message") or failure.text or "failed").strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise RtlError(f"cases without a result: {', '.join(missing)}")
    return {name: found[name] for name in names}


# model parameters to and from a file

def encode(value):
    if isinstance(value, np.ndarray):
        return {"array": value.tolist(), "dtype": value.dtype.str}
    if isinstance(value, tuple):
        return {"tuple": [encode(item) for item in value]}
    if isinstance(value, list):
        return [encode(item) for item in value]
    if isinstance(value, dict):
        if "array" in value or "tuple" in value:
            return {"dict": {key: encode(item) for key, item in value.items()}}
        return {key: encode(item) for key, item in value.items()}
    if isinstance(value, (np.floating, np.integer, np.bool_)):
        return value.item()
    if value is None or isinstance(value, (bool, int, float, str)):
        return value
    raise RtlError(f"can't write a {type(value).__name__} ({value!r})")


def decode(value):
    if isinstance(value, dict):
        if set(value) == {"array", "dtype"}:
            return np.asarray(value["array"], dtype=np.dtype(value["dtype"]))
        if set(value) == {"tuple"}:
            return tuple(decode(item) for item in value["tuple"])
        if set(value) == {"dict"}:
            return {key: decode(item) for key, item in value["dict"].items()}
        return {key: decode(item) for key, item in value.items()}
    if isinstance(value, list):
        return [decode(item) for item in value]
    return value


def params_record(params):
    """Every field of a parameter dataclass, as JSON-ready values."""
    return {field.name: encode(getattr(params, field.name)) for field in dataclasses.fields(params)}


def params_from_record(record, kind=model.Params):
    """The parameter dataclass back from its record; a missing or unknown field fails."""
    names = {field.name for field in dataclasses.fields(kind)}
    missing = sorted(name for name in names - set(record) if _required(kind, name))
    unknown = sorted(set(record) - names)
    if missing or unknown:
        raise RtlError(f"parameter record: missing {missing or 'none'}, unknown {unknown or 'none'}")
    return kind(**{name: decode(value) for name, value in record.items()})


def _required(kind, name):
    field = next(field for field in dataclasses.fields(kind) if field.name == name)
    return field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING


def write_inputs(folder, params, runs):
    folder.mkdir(parents=True, exist_ok=True)
    for index, run in enumerate(runs):
        if run.get("kind") not in KINDS:
            raise RtlError(f"run {index} is of no known kind: {run!r}")
    (folder / "params.json").write_text(json.dumps(params_record(params), indent=1))
    (folder / "runs.json").write_text(json.dumps(runs, indent=1))


def read_inputs(folder):
    try:
        params = params_from_record(json.loads((folder / "params.json").read_text()))
        runs = json.loads((folder / "runs.json").read_text())
    except (OSError, ValueError, TypeError) as error:
        raise RtlError(f"inputs in {folder} unreadable: {error}") from error
    return params, runs


def record_paths(folder, index):
    return folder / f"run_{index:03d}.json", folder / f"run_{index:03d}.npz"


def write_record(folder, index, record, trace):
    """One run's events (JSON) and its trace (per clk_ctrl cycle, and the errors per reference cycle)."""
    events, arrays = record_paths(folder, index)
    np.savez(arrays, **trace)
    events.write_text(json.dumps(record))


def read_record(folder, index):
    events, arrays = record_paths(folder, index)
    if not events.is_file() or not arrays.is_file():
        raise RtlError(f"run {index}: no record in {folder}")
    try:
        record = json.loads(events.read_text())
        with np.load(arrays) as loaded:
            trace = {name: loaded[name] for name in loaded.files}
    except (OSError, ValueError) as error:
        raise RtlError(f"run {index}: record unreadable: {error}") from error
    check_trace(trace, f"run {index}")
    record["trace"] = trace
    return record


def check_trace(trace, what):
    missing = [name for name in (*TRACE, "errors") if name not in trace]
    if missing:
        raise RtlError(f"{what}: trace without {', '.join(missing)}")
    rows = len(trace["band"])
    if any(len(trace[name]) != rows for name in TRACE) or len(trace["errors"]) != CYCLES_PER_CTRL * rows:
        raise RtlError(f"{what}: trace rows differ in length")
    if not np.all(np.isfinite(trace["errors"])) or not np.all(np.isfinite(trace["vctrl"])):
        raise RtlError(f"{what}: trace holds a non-number")


def run(params, runs, folder, rtl=RTL, prefix="model"):
    """Every run in one simulation of the RTL; returns one record a run, with its trace.

    A build or simulation that fails, a run without a record and a run that failed its checks all raise.
    """
    folder = Path(folder)
    for stale in folder.glob("run_*"):
        stale.unlink()
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    write_inputs(folder, params, runs)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    runner = build(folder, prefix, rtl)
    print(f"{prefix}: {len(runs)} controller runs in Icarus, log in {folder / 'sim.log'}", flush=True)
    simulate(runner, folder, RUNS_MODULE, [RUNS_CASE], results, {"RTL_LOOP_DIR": str(folder)},
             log_file=folder / "sim.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(sim.time_line(f"{prefix}_controller_runs", cpu, time.monotonic() - start), flush=True)
    outcome = read_results(results, [RUNS_CASE])[RUNS_CASE]
    records, failures = [], []
    for index in range(len(runs)):
        try:
            record = read_record(folder, index)
        except RtlError as error:
            failures.append(str(error))
            continue
        if record.get("failure"):
            failures.append(f"run {index} ({describe(runs[index])}): {record['failure']}")
        records.append(record)
    if outcome is not None:
        failures.append(f"the controller runs failed: {outcome.splitlines()[0]}")
    if failures:
        raise RtlError("; ".join(failures))
    return records


def describe(run):
    text = f"{run['kind']} at {run['fclk'] / 1e9:.3f} GHz"
    if run["kind"] == "lock":
        text += f" in band {run['band']}"
    return text


# figures

def lock_after(trace, start, fclk):
    """Time from the cycle start until lock rose for good with the error held within 15 ps from then on (s)."""
    locked = np.asarray(trace["lock"][start:], dtype=bool)
    if locked.size == 0 or not locked[-1]:
        raise RtlError(f"no lock held at the end of the run at {fclk / 1e9:.3f} GHz")
    rise = int(locked.size - np.argmin(locked[::-1])) if not np.all(locked) else 0
    errors = np.abs(np.asarray(trace["errors"][CYCLES_PER_CTRL * start:]))
    outside = np.flatnonzero(errors > HOLD_LIMIT)
    settled = (outside[-1] + 1) / CYCLES_PER_CTRL if outside.size else 0.0
    if settled >= locked.size:
        raise RtlError(f"error beyond 15 ps in the last cycle of the run at {fclk / 1e9:.3f} GHz")
    return max(rise, settled) * CYCLES_PER_CTRL / fclk


def strobes(trace):
    """Per cycle: 2 for a cold start, 1 for a hop up, -1 for a hop down, else 0."""
    up = np.asarray(trace["preset_up"], dtype=bool)
    down = np.asarray(trace["preset_dn"], dtype=bool)
    return np.where(up & down, 2, np.where(up, 1, np.where(down, -1, 0)))


def quiet_cycles(trace):
    """Cycles with no preset in them or in the QUIET_CYCLES before."""
    marks = strobes(trace) != 0
    since = np.full(marks.size, QUIET_CYCLES + 1)
    last = None
    for row in range(marks.size):
        if marks[row]:
            last = row
        if last is not None:
            since[row] = row - last
    return since > QUIET_CYCLES


def ramp_figures(params, trace, first, stop, fclk):
    """Largest error, hops, lock falls, mean error and largest ripple of the cycles first to stop - 1."""
    errors = np.asarray(trace["errors"], dtype=float).reshape(-1, CYCLES_PER_CTRL)
    rows = slice(first, stop)
    if not 0 < first < stop <= errors.shape[0]:
        raise RtlError(f"ramp rows {first} to {stop} outside the trace of {errors.shape[0]}")
    kinds = strobes(trace)[rows]
    if np.any(kinds == 2):
        raise RtlError("cold start within a ramp")
    locked = np.asarray(trace["lock"], dtype=bool)[first - 1:stop]
    falls = int(np.count_nonzero(locked[:-1] & ~locked[1:]))
    quiet = quiet_cycles(trace)[rows]
    period = 1.0 / fclk
    ripples = []
    for cycle, vctrl in zip(errors[rows][quiet], np.asarray(trace["vctrl"])[rows][quiet]):
        ripples.append(max(model.ripple(params, value, float(vctrl), period) for value in (cycle.max(), cycle.min())))
    quiet_errors = errors[rows][quiet]
    return {"error": float(np.max(np.abs(errors[rows]))), "hops": [int(kind) for kind in kinds if kind],
            "falls": falls, "offset": float(np.mean(quiet_errors)) if quiet_errors.size else math.nan,
            "ripple": max(ripples) if ripples else math.nan}
