"""Controller RTL around the loop model"""

import dataclasses
import importlib.util
import json
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dll import model, rtl_loop, sim

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
FCLK = 1.5e9
CTRL_PERIOD = rtl_loop.CYCLES_PER_CTRL / FCLK


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trace(rows, error=1 * PS, vctrl=0.6, lock_from=0):
    """A trace of rows clk_ctrl cycles in band 1, locked from a row on, with one error everywhere."""
    return {"band": np.ones(rows, dtype=int), "preset_up": np.zeros(rows, dtype=int),
            "preset_dn": np.zeros(rows, dtype=int), "lock": np.arange(rows) >= lock_from,
            "vctrl": np.full(rows, vctrl), "temp": np.full(rows, 27.0),
            "errors": np.full(rows * rtl_loop.CYCLES_PER_CTRL, error)}


def set_row(trace, row, error):
    trace["errors"][row * rtl_loop.CYCLES_PER_CTRL:(row + 1) * rtl_loop.CYCLES_PER_CTRL] = error


# parameters

def same(first, second):
    if isinstance(first, np.ndarray):
        return isinstance(second, np.ndarray) and np.array_equal(first, second, equal_nan=True)
    if isinstance(first, dict):
        return isinstance(second, dict) and first.keys() == second.keys() and all(
            same(first[key], second[key]) for key in first)
    if isinstance(first, (list, tuple)):
        return type(first) is type(second) and len(first) == len(second) and all(
            same(a, b) for a, b in zip(first, second))
    return first == second and type(first) is type(second)


def round_trip(params, kind=model.Params):
    return rtl_loop.params_from_record(json.loads(json.dumps(rtl_loop.params_record(params))), kind)


def test_parameters_come_back_field_by_field():
    params = model.design()
    delay = params.delay.copy()
    clocks = params.clocks.copy()
    delay[3] = clocks[3] = np.nan
    params = dataclasses.replace(params, delay=delay, clocks=clocks, source={"corner": "tt", "array": "named"})
    back = round_trip(params)
    for field in dataclasses.fields(model.Params):
        assert same(getattr(params, field.name), getattr(back, field.name)), field.name


def test_a_new_field_is_carried():
    @dataclasses.dataclass
    class Wider(model.Params):
        ratios: np.ndarray = dataclasses.field(default_factory=lambda: np.array([[1, 2], [3, 4]]))
        corner_pair: tuple = (0.5, 2)
        waves: dict = dataclasses.field(default_factory=lambda: {"up": {"time": [0.0, 1e-9], "share": [0.0, 1.0]}})

    params = Wider(**{field.name: getattr(model.design(), field.name) for field in dataclasses.fields(model.Params)},
                   ratios=np.array([[5, 6], [7, 8]]), corner_pair=(1.5, 3))
    back = round_trip(params, Wider)
    assert back.ratios.dtype == params.ratios.dtype
    for field in dataclasses.fields(Wider):
        assert same(getattr(params, field.name), getattr(back, field.name)), field.name


@pytest.mark.parametrize("change", ["missing", "unknown"])
def test_missing_or_unknown_field_fails(change):
    record = rtl_loop.params_record(model.design())
    if change == "missing":
        record.pop(dataclasses.fields(model.Params)[0].name)
    else:
        record["bogus"] = 1.0
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.params_from_record(record)


@pytest.mark.parametrize("garble", ["params", "runs"])
def test_garbled_or_missing_inputs_fail(tmp_path, garble):
    rtl_loop.write_inputs(tmp_path, model.design(), [{"kind": "lock", "fclk": FCLK, "band": 2, "temp": 27.0}])
    if garble == "params":
        (tmp_path / "params.json").write_text('{"vdd": 1.2, ')
    else:
        (tmp_path / "runs.json").unlink()
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.read_inputs(tmp_path)


def test_unknown_run_kind_fails(tmp_path):
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.write_inputs(tmp_path, model.design(), [{"kind": "warm_start", "fclk": FCLK}])


# records

def test_record_comes_back_with_its_trace(tmp_path):
    written = trace(50)
    rtl_loop.write_record(tmp_path, 3, {"kind": "cold_start", "start": 7, "failure": None}, written)
    record = rtl_loop.read_record(tmp_path, 3)
    assert record["start"] == 7
    assert np.array_equal(record["trace"]["errors"], written["errors"])


@pytest.mark.parametrize("garble", ["missing", "short", "nan", "no_errors"])
def test_garbled_record_fails(tmp_path, garble):
    written = trace(50)
    if garble == "short":
        written["vctrl"] = written["vctrl"][:-1]
    elif garble == "nan":
        written["errors"][10] = np.nan
    elif garble == "no_errors":
        del written["errors"]
    rtl_loop.write_record(tmp_path, 0, {"kind": "lock", "failure": None}, written)
    if garble == "missing":
        rtl_loop.record_paths(tmp_path, 0)[1].unlink()
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.read_record(tmp_path, 0)


def test_results_give_each_case_or_fail(tmp_path):
    results = tmp_path / "results.xml"
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.read_results(results, ["model_runs"])
    results.write_text('<testsuites><testsuite><testcase name="model_runs"><failure message="runs [2] failed"/>'
                       '</testcase><testcase name="other"/></testsuite></testsuites>')
    assert rtl_loop.read_results(results, ["other", "model_runs"]) == {"other": None, "model_runs": "runs [2] failed"}
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.read_results(results, ["model_runs", "lost"])
    results.write_text("<testsuites><testsuite><testcase")
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.read_results(results, ["model_runs"])


# lock time

def test_lock_time_is_the_rise_when_the_error_settled_before():
    found = trace(100, lock_from=40)
    for row in range(10):
        set_row(found, row, 30 * PS)
    assert rtl_loop.lock_after(found, 5, FCLK) == pytest.approx(35 * CTRL_PERIOD)
    assert rtl_loop.lock_after(found, 5, 2 * FCLK) == pytest.approx(35 * CTRL_PERIOD / 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_waits_for_the_last_error_beyond_15_ps(sign):
    found = trace(100, lock_from=40)
    found["errors"][60 * rtl_loop.CYCLES_PER_CTRL + 7] = sign * 16 * PS
    assert rtl_loop.lock_after(found, 5, FCLK) == pytest.approx((55 + 8 / 16) * CTRL_PERIOD)


def test_lock_that_falls_again_counts_from_its_last_rise():
    found = trace(100, lock_from=20)
    found["lock"][50:53] = False
    assert rtl_loop.lock_after(found, 0, FCLK) == pytest.approx(53 * CTRL_PERIOD)


@pytest.mark.parametrize("case", ["falls", "never", "error_at_end"])
def test_lock_not_held_at_the_end_fails(case):
    found = trace(100, lock_from=20)
    if case == "falls":
        found["lock"][-1] = False
    elif case == "never":
        found["lock"][:] = False
    else:
        set_row(found, 99, 20 * PS)
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.lock_after(found, 0, FCLK)


# ramps

def ramp_trace(first_hop, second_hop):
    found = trace(1000)
    for row, step in ((300, first_hop), (700, second_hop)):
        found["preset_up" if step > 0 else "preset_dn"][row] = 1
        found["band"][row:] += step
        for later in range(row, row + rtl_loop.QUIET_CYCLES + 1):
            set_row(found, later, 3 * PS)
    return found


@pytest.mark.parametrize("steps", [(-1, 1), (1, -1)])
def test_ramp_hops_in_their_order_and_sign(steps):
    found = rtl_loop.ramp_figures(model.design(), ramp_trace(*steps), 100, 1000, FCLK)
    assert found["hops"] == list(steps)
    assert found["falls"] == 0


@pytest.mark.parametrize("errors", [(-9 * PS, 5 * PS), (9 * PS, -5 * PS), (5 * PS, -9 * PS)])
def test_ramp_error_is_the_largest_of_either_sign(errors):
    found = ramp_trace(-1, 1)
    found["errors"][400 * 16 + 3] = errors[0]
    found["errors"][900 * 16 + 5] = errors[1]
    assert rtl_loop.ramp_figures(model.design(), found, 100, 1000, FCLK)["error"] == pytest.approx(9 * PS)


def test_ramp_offset_and_ripple_skip_a_hop_and_its_wait():
    params = model.design()
    found = rtl_loop.ramp_figures(params, ramp_trace(-1, 1), 100, 1000, FCLK)
    assert found["offset"] == pytest.approx(1 * PS)
    assert found["ripple"] == pytest.approx(model.ripple(params, 1 * PS, 0.6, 1 / FCLK))


@pytest.mark.parametrize("order", [(2 * PS, -4 * PS), (-4 * PS, 2 * PS)])
def test_ramp_ripple_is_the_largest_cycle(order):
    params = dataclasses.replace(model.design(), i_src=model.design().i_src * 1.1)
    found = ramp_trace(-1, 1)
    found["errors"][200 * 16] = order[0]
    found["errors"][850 * 16] = order[1]
    ripple = rtl_loop.ramp_figures(params, found, 100, 1000, FCLK)["ripple"]
    assert ripple == pytest.approx(model.ripple(params, -4 * PS, 0.6, 1 / FCLK))
    assert ripple > model.ripple(params, 2 * PS, 0.6, 1 / FCLK)


def test_ramp_lock_falls_are_counted():
    found = ramp_trace(-1, 1)
    found["lock"][500:510] = False
    found["lock"][800] = False
    assert rtl_loop.ramp_figures(model.design(), found, 100, 1000, FCLK)["falls"] == 2


@pytest.mark.parametrize("rows", [(0, 1000), (100, 1001), (500, 400)])
def test_ramp_outside_the_trace_fails(rows):
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.ramp_figures(model.design(), ramp_trace(-1, 1), *rows, FCLK)


def test_cold_start_in_a_ramp_fails():
    found = ramp_trace(-1, 1)
    found["preset_up"][600] = found["preset_dn"][600] = 1
    with pytest.raises(rtl_loop.RtlError):
        rtl_loop.ramp_figures(model.design(), found, 100, 1000, FCLK)


# drift clocks

def test_every_drift_clock_hops_both_ways_from_the_searched_band():
    bench = model_bench()
    params = model.design()
    clocks = bench.drift_clocks(params)
    assert clocks
    for fclk in clocks:
        assert 1.5e9 <= fclk <= 2.0e9
        assert bench.search_band(params, fclk, bench.RAMP[0]) > 0
        assert min(bench.ramp_hops(params, fclk)) >= 1


def test_without_drift_the_ramps_run_at_the_ends():
    bench = model_bench()
    assert bench.drift_clocks(model.design(temp_coeff=(0.0, 0.0))) == [1.5e9, 2.0e9]


# the RTL itself

RUNS = [{"kind": "cold_start", "fclk": FCLK, "temp": 27.0},
        {"kind": "lock", "fclk": FCLK, "band": 2, "temp": 27.0},
        {"kind": "cold_start", "fclk": 2.0e9, "temp": 27.0},
        {"kind": "ramps", "fclk": 1.52e9, "legs": [[-40.0, 125.0], [125.0, -40.0]], "duration": 10e-6}]


def copy_rtl(destination):
    shutil.copytree(ROOT / "rtl", destination)
    return destination


@pytest.fixture(scope="module")
def clean_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    records = rtl_loop.run(model.design(), RUNS, folder, rtl=copy_rtl(folder / "rtl"))
    times = [rtl_loop.lock_after(record["trace"], record["start"], run["fclk"]) for run, record in zip(RUNS, records)]
    return times, records


def test_rtl_searches_and_locks(clean_runs):
    (cold, lock, fast, _), records = clean_runs
    print(f"cold start {cold * 1e6:.3f} us at 1.5 GHz and {fast * 1e6:.3f} us at 2.0 GHz, lock from preset codes "
          f"{lock * 1e6:.3f} us")
    assert [hop[1] for hop in records[0]["hops"]] == [1, 1]
    assert [hop[1] for hop in records[2]["hops"]] == [1]
    assert [record["trace"]["band"][-1] for record in records[:3]] == [2, 2, 1]
    # lock needs 32 cycles in the window, and the comparators pass a flop
    assert 32 * CTRL_PERIOD <= lock <= 36 * CTRL_PERIOD
    assert lock < cold < 2e-6 and fast < 2e-6


def test_rtl_ramps_hop_both_ways(clean_runs):
    record = clean_runs[1][3]
    found = [rtl_loop.ramp_figures(model.design(), record["trace"], first, stop, 1.52e9)
             for first, stop, _, _ in record["legs"]]
    print(f"ramps: {found}")
    assert [leg["hops"] for leg in found] == [[-1], [1]]
    assert [leg["falls"] for leg in found] == [0, 0] and record["lol"] == 0


def test_longer_hop_wait_moves_the_cold_start(tmp_path, clean_runs):
    rtl = copy_rtl(tmp_path / "rtl")
    path = rtl / "dll_ctrl.sv"
    text, count = re.subn(r"(localparam int HOP_WAIT\s*=\s*)8;", r"\g<1>15;", path.read_text())
    assert count == 1
    path.write_text(text)
    records = rtl_loop.run(model.design(), RUNS[:1], tmp_path / "out", rtl=rtl)
    moved = rtl_loop.lock_after(records[0]["trace"], records[0]["start"], FCLK) - clean_runs[0][0]
    print(f"cold start moved by {moved * 1e6:.4f} us")
    # 7 more cycles after the cold start and after the first hop; lock counts through the last wait
    assert moved == pytest.approx(14 * CTRL_PERIOD, abs=0.5 * CTRL_PERIOD)


def test_hop_without_hold_fails_the_runs(tmp_path):
    rtl = copy_rtl(tmp_path / "project" / "rtl")
    patch = ROOT / "tests" / "faults" / "hop_without_hold.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=rtl.parent, check=True, capture_output=True)
    with pytest.raises(rtl_loop.RtlError, match="pd_hold 0 with preset_up 1"):
        rtl_loop.run(model.design(), RUNS[:1], tmp_path / "out", rtl=rtl)


def cpu_times():
    spec = importlib.util.spec_from_file_location("cpu_times_tool", ROOT / "tools" / "cpu_times.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_controller_time_line_is_counted_against_the_bench(tmp_path):
    log = tmp_path / "model" / "command.log"
    log.parent.mkdir()
    log.write_text("model: 9 controller runs in Icarus\n" + sim.time_line("model_controller_runs", 51.74, 53.2)
                   + "\nbw_min_mhz = 17.4\n")
    assert cpu_times().runs(tmp_path) == [("model", Path("model"), "model_controller_runs", 51.7, 53.2, False)]


@pytest.mark.parametrize("name", ["model controller runs", "", "model\tcontroller"])
def test_controller_time_line_without_a_one_word_name_fails(name):
    with pytest.raises(sim.SimulationError, match="one word"):
        sim.time_line(name, 1.0, 1.0)


def test_controller_time_line_gives_the_simulation_cpu(tmp_path, capsys):
    """The printed CPU time is that of Icarus and its Python, as the children's usage shows it."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rtl_loop.run(model.design(), [], tmp_path / "out", rtl=copy_rtl(tmp_path / "rtl"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    found = cpu_times().SIMULATION.findall(capsys.readouterr().out)
    assert [name for name, _, _ in found] == ["model_controller_runs"]
    cpu, wall = float(found[0][1]), float(found[0][2])
    print(f"printed {cpu} s cpu, {wall} s wall, children {spent:.2f} s")
    assert cpu == pytest.approx(spent, abs=0.15) and spent > 0.5
    assert wall > 0


def test_failed_build_fails_the_runs(tmp_path):
    rtl = copy_rtl(tmp_path / "rtl")
    path = rtl / "dll_ctrl.sv"
    path.write_text(path.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(rtl_loop.RtlError, match="build failed"):
        rtl_loop.run(model.design(), RUNS[:1], tmp_path / "out", rtl=rtl)


if __name__ == "__main__":
    sys.exit(pytest.main([__file__]))
