"""Detector and pump on the line's own edges: tile and playback tests."""

import numpy as np
import pytest

import waves

PS = 1e-12
PERIOD = 500 * PS
RAMP = 15 * PS
STEP = 1 * PS
CYCLES = 8
START = 100 * PS

edges = waves.bench("pd_edges")
pd_pump = edges.pd_pump


def line_point(error, b2_lead=0.0, cycles=CYCLES):
    """b0, b2 and b4 of a held line point: b0 rises at START + k T, b4 falls late on each by error (s)."""
    time = np.arange(0.0, START + cycles * PERIOD, STEP)
    origin = START + PERIOD * np.arange(cycles)
    found = {"time": time}
    found["v(ph0_p)"], found["v(ph0_n)"] = waves.pair(time, origin, origin + PERIOD / 2, RAMP)
    found["v(ph2_p)"], found["v(ph2_n)"] = waves.pair(time, origin + PERIOD / 4 - b2_lead,
                                                       origin + 3 * PERIOD / 4 - b2_lead, RAMP)
    found["v(xdll.ph4_p)"], found["v(xdll.ph4_n)"] = waves.pair(time, origin - PERIOD / 2 + error, origin + error, RAMP)
    return found


def crossings(time, plus, minus, edge):
    return pd_pump.measure.diff_edges(time, plus, minus, edge)


@pytest.mark.parametrize("error", [3 * PS, -7 * PS])
def test_tile_gives_one_period_and_the_run_error(error):
    point = line_point(error)
    grid, inputs, found = edges.tile(point["time"], point, PERIOD)
    assert found == pytest.approx(error, abs=0.05 * PS)
    assert grid[-1] < PERIOD and grid[0] == 0
    # b0 rises an eighth of a period into the tile, and b4 inverted (fb) rises with it, late by the error
    lead = edges.TILE_LEAD * PERIOD
    assert crossings(grid, inputs["ref_p"], inputs["ref_n"], "rise")[0] == pytest.approx(lead, abs=0.05 * PS)
    assert crossings(grid, inputs["fb_p"], inputs["fb_n"], "rise")[0] == pytest.approx(lead + error, abs=0.05 * PS)
    assert crossings(grid, inputs["smp_p"], inputs["smp_n"], "rise")[0] == pytest.approx(lead + PERIOD / 4,
                                                                                         abs=0.05 * PS)


@pytest.mark.parametrize("run_error", [3 * PS, -7 * PS])
def test_playback_sets_each_cycle_error(run_error):
    point = line_point(run_error)
    grid, inputs, found = edges.tile(point["time"], point, PERIOD)
    cycle_errors = [0, 0, -20, -20, 10, 10]
    stop = pd_pump.START + (len(cycle_errors) + 1) * PERIOD
    time, played = edges.playback(grid, inputs, found, PERIOD, cycle_errors, stop)
    ref = crossings(time, played["v(ref_p)"], played["v(ref_n)"], "rise")
    fb = crossings(time, played["v(fb_p)"], played["v(fb_n)"], "rise")
    np.testing.assert_allclose(ref[:len(cycle_errors) + 1], pd_pump.START + PERIOD * np.arange(len(cycle_errors) + 1),
                               atol=0.05 * PS)
    # cycle k's feedback pairs with reference edge k + 1
    errors = pd_pump.measure.cycle_errors(ref[1:len(cycle_errors) + 1], fb, PERIOD)
    np.testing.assert_allclose(errors / PS, cycle_errors, atol=0.05)


def test_playback_keeps_b2_with_b0():
    point = line_point(0.0, b2_lead=4 * PS)
    grid, inputs, found = edges.tile(point["time"], point, PERIOD)
    time, played = edges.playback(grid, inputs, found, PERIOD, [20, 20], pd_pump.START + 3 * PERIOD)
    ref = crossings(time, played["v(ref_p)"], played["v(ref_n)"], "rise")
    sample = crossings(time, played["v(smp_p)"], played["v(smp_n)"], "rise")
    np.testing.assert_allclose(sample[:3] - ref[:3], PERIOD / 4 - 4 * PS, atol=0.05 * PS)


def test_tile_of_a_short_run_fails():
    point = line_point(0.0, cycles=2)
    with pytest.raises(edges.sim.SimulationError):
        edges.tile(point["time"], point, PERIOD)


def test_tile_without_a_feedback_edge_fails():
    point = line_point(0.0)
    point["v(xdll.ph4_p)"] = np.full_like(point["time"], waves.MIDDLE + 0.15)
    point["v(xdll.ph4_n)"] = np.full_like(point["time"], waves.MIDDLE - 0.15)
    with pytest.raises(edges.sim.SimulationError):
        edges.tile(point["time"], point, PERIOD)


def test_tile_without_a_trace_fails():
    point = line_point(0.0)
    del point["v(ph2_n)"]
    with pytest.raises(KeyError):
        edges.tile(point["time"], point, PERIOD)


# the loop's vctrl ahead of the table

def loop_vctrl(stop=60e-9, step=10 * PS):
    """A loop's vctrl falling from 0.74 V to 0.59 V with a 10 ns time constant."""
    time = np.arange(0.0, stop, step)
    return time, 0.59 + 0.15 * np.exp(-time / 10e-9)


@pytest.mark.parametrize("first_edge", [2.1e-9, 3.3e-9])
def test_loop_path_follows_the_loop_from_its_first_cycle(first_edge):
    time, vctrl = loop_vctrl()
    path = edges.loop_path(time, vctrl, first_edge, 100, PERIOD, 0.585)
    times = np.array([at for at, _ in path])
    values = np.array([value for _, value in path])
    assert np.all(np.diff(times) > 0) and times[0] == 0.0
    shift = first_edge - (pd_pump.START + PERIOD)
    inside = times <= pd_pump.START + 100 * PERIOD
    assert values[inside] == pytest.approx(0.59 + 0.15 * np.exp(-(times[inside] + shift) / 10e-9), abs=1e-4)
    assert times[-1] == pytest.approx(pd_pump.START + 100 * PERIOD + 0.5e-9) and values[-1] == 0.585
    # the later first edge starts the path lower
    assert values[0] == pytest.approx(0.59 + 0.15 * np.exp(-shift / 10e-9), abs=1e-4)


@pytest.mark.parametrize("case", ["short", "nan", "unordered", "early"])
def test_loop_path_of_a_garbled_or_short_loop_fails(case):
    time, vctrl = loop_vctrl()
    first_edge, cycles = 2.1e-9, 100
    if case == "short":
        cycles = 200
    elif case == "nan":
        vctrl[500] = np.nan
    elif case == "unordered":
        time[[10, 11]] = time[[11, 10]]
    else:
        first_edge = 0.2e-9
    with pytest.raises(edges.sim.SimulationError):
        edges.loop_path(time, vctrl, first_edge, cycles, PERIOD, 0.585)


def test_a_history_serves_one_level():
    point = line_point(0.0)
    with pytest.raises(ValueError):
        edges.charge_runs(None, None, point["time"], point, PERIOD, (0.0, 0.5), history=([1.0], [(0.0, 0.6)]))
