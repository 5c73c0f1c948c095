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
