"""Band sweep and block figures of the model bench."""

import numpy as np
import pytest

from dll import blocks, line, sim

PS = 1e-12
CORNER = sim.Corner("tt", "tt", 1.2, 2.5, 27.0)
SPAN = 1.22
SLOPE = 0.14
# x = 0 delays of a line like the typical corner's, and of one a fifth slower
TYPICAL = (161.5 * PS, 203.9 * PS, 260.4 * PS, 337.3 * PS)
SLOW = tuple(1.2 * delay for delay in TYPICAL)


def fake_line(monkeypatch, shortest):
    """Point runs on a line spanning SPAN from x = 0 to 1 in each band, following the clock by SLOPE about its lock;
    returns the runs made, as (band, x, period, name, window)."""
    runs = []

    def fixed_point(corner, folder, band, x, period, blocks=None, name="line_point", top="line",
                    window=line.WINDOW):
        runs.append((band, x, period, name, window))
        low = shortest[band]
        return low * (SPAN if x == 1.0 else 1.0) + SLOPE * (period - low * (1 + SPAN))

    monkeypatch.setattr(blocks.line, "fixed_point", fixed_point)
    return runs


def test_each_band_takes_two_runs_near_its_clock(monkeypatch):
    runs = fake_line(monkeypatch, TYPICAL)
    delays, clocks = blocks.window_delays(CORNER, None, window=line.SHORT_WINDOW)
    assert [(band, x) for band, x, *_ in runs] == [(band, x) for band in range(4) for x in (0.0, 1.0)]
    assert all("again" not in name and window is line.SHORT_WINDOW for *_, name, window in runs)
    for band in range(4):
        assert abs(delays[band].sum() - clocks[band]) <= blocks.RERUN_SHARE * clocks[band]
        lock = TYPICAL[band] * (1 + SPAN)
        expected = np.array([1.0, SPAN]) * TYPICAL[band] + SLOPE * (clocks[band] - lock)
        np.testing.assert_allclose(delays[band] / PS, expected / PS, atol=1e-9)
    assert clocks[0] == pytest.approx(2 * blocks.FIRST_ESTIMATE)


def test_a_band_far_from_its_first_clock_runs_again_at_its_mean(monkeypatch):
    runs = fake_line(monkeypatch, SLOW)
    delays, clocks = blocks.window_delays(CORNER, None, window=line.SHORT_WINDOW)
    first = [(x, period, name) for band, x, period, name, _ in runs if band == 0]
    assert [(x, name) for x, _, name in first] == [(0.0, "model_band0_x0"), (1.0, "model_band0_x1"),
                                                   (0.0, "model_band0_x0_again"), (1.0, "model_band0_x1_again")]
    # twice the mean delay at the first clock
    moved = SLOW[0] * (1 + SPAN) + 2 * SLOPE * (first[0][1] - SLOW[0] * (1 + SPAN))
    assert clocks[0] == pytest.approx(moved) == first[2][1] == first[3][1]
    assert len(runs) == 10
    for band in range(4):
        assert abs(delays[band].sum() - clocks[band]) <= blocks.RERUN_SHARE * clocks[band]


def test_the_staircase_start_stands_for_band_1_at_x_0(monkeypatch):
    runs = fake_line(monkeypatch, TYPICAL)
    started = []

    def start(period):
        started.append(period)
        return 204.0 * PS

    delays, clocks = blocks.window_delays(CORNER, None, start=start)
    assert (1, 0.0) not in [(band, x) for band, x, *_ in runs]
    assert started == [clocks[blocks.LAG_BAND]]
    assert delays[blocks.LAG_BAND, 0] == 204.0 * PS


def test_an_unsettled_staircase_start_leaves_band_1_to_its_point_run(monkeypatch):
    runs = fake_line(monkeypatch, TYPICAL)
    blocks.window_delays(CORNER, None, start=lambda period: None)
    assert [(band, x) for band, x, *_ in runs].count((1, 0.0)) == 1


def test_each_settled_band_is_handed_on(monkeypatch):
    fake_line(monkeypatch, TYPICAL)
    seen = []
    delays, clocks = blocks.window_delays(CORNER, None,
                                          after=lambda band, ends, clock: seen.append((band, ends, clock)))
    assert [band for band, _, _ in seen] == [0, 1, 2, 3]
    for band, ends, clock in seen:
        np.testing.assert_array_equal(ends, delays[band])
        assert clock == clocks[band]


@pytest.mark.parametrize("garbled", [float("nan"), -5 * PS, 0.0])
def test_a_garbled_line_delay_fails(monkeypatch, garbled):
    monkeypatch.setattr(blocks.line, "fixed_point", lambda *args, **kwargs: garbled)
    with pytest.raises(sim.SimulationError, match="not positive numbers"):
        blocks.window_delays(CORNER, None)


# the whole set on fake runs

WAVE = {"time": [0.0, 1e-9, 2e-9], "share": [0.0, 0.8, 1.0]}


def fake_blocks(monkeypatch, shortest=TYPICAL):
    """Every run of measure faked; returns the order of the line runs as (kind, band, x, period)."""
    order = []
    def loads(corner, folder, levels):
        count = len(levels)
        return ({"i_leak_pump": np.zeros(count), "i_leak": np.full(count, -5e-9), "c_int": np.full(count, 1e-12),
                 "c_pump": np.full(count, 0.9e-12)}, {"v_lo": 0.5, "v_up": 0.53, "v_dn": 0.677, "v_hi": 0.7})

    monkeypatch.setattr(blocks, "vctrl_loads", loads)
    monkeypatch.setattr(blocks, "pump_currents", lambda corner, folder, levels: (np.full(len(levels), 175e-6),
                                                                                  np.full(len(levels), 175e-6)))
    monkeypatch.setattr(blocks, "preset_waves", lambda *args: {name: WAVE for name in ("up", "dn", "lo")})
    runs = fake_line(monkeypatch, shortest)

    def point_run(corner, folder, band, x, periods, blocks=None, name="", top="line", window=line.WINDOW):
        order.append(("period", band, x, tuple(periods)))
        low = shortest[band]
        return np.array([low * (1 + SPAN * x) + SLOPE * (period - low * (1 + SPAN)) for period in periods])

    def step_responses(corner, folder, steps, period, blocks=None, name="", top="line", start=None, saves=()):
        order.append(("steps", steps[0][0], steps[0][1], period))
        stamps = np.arange(0.0, 8e-9, 0.5e-9)
        shares = (stamps, 1 - np.exp(-stamps / 0.8e-9), 0.0)
        starts, holds = line.staircase_times(steps, period)
        time = np.arange(0.0, starts[-1] + holds[-1] + 10 * PS, 10 * PS)
        # a tail current that steps at once at each step
        current = 1e-3 * (1 + 0.1 * np.searchsorted(starts, time, side="right"))
        waves = {"time": time} | {device: current / len(saves) for device in saves}
        return [shares] * (len(steps) - 1), None if start is None else 204.0 * PS, waves

    monkeypatch.setattr(blocks.line, "point_run", point_run)
    monkeypatch.setattr(blocks.line, "step_responses", step_responses)
    return order, runs


def charges(corner, fclk, folder, levels):
    return {"gain": np.full(len(levels), 184e-6), "charge_zero": np.zeros(len(levels)), "reset_width": 72e-12}


def test_the_sweep_takes_band_1_at_x_0_from_the_staircase_and_the_slope_after_band_1(monkeypatch):
    order, runs = fake_blocks(monkeypatch)
    params = blocks.measure(CORNER, 2.0e9, None, charges)
    points = [(band, x) for band, x, *_ in runs]
    assert (1, 0.0) not in points and points[:2] == [(0, 0.0), (0, 1.0)]
    assert [entry[0] for entry in order] == ["steps", "period"]
    assert order[0][1:3] == (blocks.LAG_BAND, 0.0) and order[0][3] == params.clocks[blocks.LAG_BAND]
    assert params.delay[blocks.LAG_BAND, 0] == 204.0 * PS
    assert all(window is blocks.POINT_WINDOW for *_, window in runs)
    # the slope of the fake line, between clocks 5 % either side of band 1's lock point
    assert params.period_slope == pytest.approx(SLOPE)
    assert params.band_waves is not None and params.preset_waves is not None


def test_the_loop_bench_keeps_its_own_band_and_no_sweep(monkeypatch):
    order, runs = fake_blocks(monkeypatch)
    ends = np.array([250 * PS, 305 * PS])
    params = blocks.measure(CORNER, 2.0e9, None, charges, line_bands={2: (ends, 555 * PS)}, levels=(0.5,),
                            hops=False, directions=("rise",))
    assert runs == [] and order == [("steps", 2, 0.0, 555 * PS)]
    np.testing.assert_array_equal(params.delay[2], ends)
    assert params.band_waves is None and params.preset_waves is None
