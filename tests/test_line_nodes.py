"""Node-by-node lag tests."""

import numpy as np
import pytest

import waves

from dll import sim

nodes = waves.bench("line_nodes")

NS = 1e-9
STEP_AT = 2 * NS
STOP = 40 * NS
SUM = ["@n.a[ids]", "@n.b[ids]"]


def settling(tau, before, after, time):
    return np.where(time < STEP_AT, before, after + (before - after) * np.exp(-(time - STEP_AT) / tau))


def step_waves(taus, stop=STOP):
    """A node 'fast', a node 'slow' and a current split over two devices, each a first-order step."""
    time = np.arange(0.0, stop, 5e-12)
    found = {"time": time, "v(fast)": settling(taus[0], 0.33, 0.32, time),
             "v(slow)": settling(taus[1], 0.53, 0.61, time)}
    # two halves of a 260 to 240 uA step
    found[SUM[0]] = settling(taus[2], 130e-6, 120e-6, time)
    found[SUM[1]] = settling(taus[2], 130e-6, 120e-6, time)
    return found


NODES = {"fast": ["v(fast)"], "slow": ["v(slow)"], "itail": SUM}


@pytest.mark.parametrize("taus", [(0.5 * NS, 3.0 * NS, 1.2 * NS), (3.0 * NS, 0.5 * NS, 0.8 * NS)])
def test_each_node_reads_its_own_time_constant(taus):
    found = nodes.node_lags(step_waves(taus), STEP_AT, NODES)
    for name, tau in zip(NODES, taus):
        assert found[name][0] == pytest.approx(tau, rel=0.01)


def test_late_shares_of_a_first_order_step():
    found = nodes.node_lags(step_waves((0.5 * NS, 2.0 * NS, 1.0 * NS)), STEP_AT, NODES)
    expected = [1 - np.exp(-each / (2.0 * NS)) for each in nodes.LATE]
    np.testing.assert_allclose(found["slow"][1], expected, atol=0.005)


def test_a_current_is_the_sum_of_its_devices():
    run = step_waves((0.5 * NS, 2.0 * NS, 1.0 * NS))
    # one device alone steps the same way, so only a sum that drops a device reads half the step
    np.testing.assert_allclose(nodes.node_wave(run, SUM), 2 * run[SUM[0]])


def test_a_missing_vector_fails():
    run = step_waves((0.5 * NS, 2.0 * NS, 1.0 * NS))
    del run[SUM[1]]
    with pytest.raises(sim.SimulationError, match="kept no"):
        nodes.node_lags(run, STEP_AT, NODES)


def test_a_node_that_does_not_move_fails():
    run = step_waves((0.5 * NS, 2.0 * NS, 1.0 * NS))
    run["v(slow)"] = np.full_like(run["time"], 0.53)
    with pytest.raises(sim.SimulationError, match="moved only"):
        nodes.node_lags(run, STEP_AT, NODES)


def test_a_garbled_wave_fails():
    run = step_waves((0.5 * NS, 2.0 * NS, 1.0 * NS))
    run["v(fast)"][100] = np.nan
    with pytest.raises(sim.SimulationError, match="non-number"):
        nodes.node_lags(run, STEP_AT, NODES)


def test_a_run_shorter_than_the_late_times_fails():
    with pytest.raises(sim.SimulationError, match="ends"):
        nodes.node_lags(step_waves((0.5 * NS, 2.0 * NS, 1.0 * NS), stop=6 * NS), STEP_AT, NODES)


def test_peak_of_an_overshooting_step():
    time = np.linspace(0.0, 10 * NS, 2001)
    share = 1 - np.exp(-time / NS) * np.cos(time / NS)
    # the first peak comes at 3 pi / 4
    assert nodes.peak(share) == pytest.approx(1 + np.exp(-0.75 * np.pi) * np.sqrt(0.5), abs=0.002)


@pytest.mark.parametrize("share", [[], [0.0, np.nan, 1.0]])
def test_peak_of_a_garbled_wave_fails(share):
    with pytest.raises(sim.SimulationError):
        nodes.peak(share)


@pytest.mark.parametrize("peaks", [(1.18, 1.30), (1.30, 1.18)])
def test_overshoot_names_each_direction(monkeypatch, peaks):
    def fake_responses(corner, folder, steps, period, blocks=None, name="line_steps"):
        assert [x for _, x, _ in steps] == [0.0, 1.0, 0.0]
        time = np.linspace(0.0, 10 * NS, 11)
        return [(time, np.minimum(time / NS, each), 0.0) for each in peaks], None

    monkeypatch.setattr(nodes.line, "step_responses", fake_responses)
    found = nodes.overshoot(None, None, 500e-12)
    assert found == {"rise": peaks[0], "fall": peaks[1]}
