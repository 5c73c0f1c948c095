"""Line sweep and line delay tests."""

import numpy as np
import pytest

import waves

from dll import line, sim

PS = 1e-12
GHZ = 1e9
PERIOD = 500 * PS
START = 100 * PS
RAMP = 10 * PS
STEP = 2 * PS
SWING = waves.SWING
MIDDLE = waves.MIDDLE
TAPS = ["ph0", "ph1", "ph2", "ph3", "xdll.ph4"]


def pair(time, rises, falls):
    return waves.pair(time, rises, falls, RAMP)


def line_waves(stages_by_segment, hold, stop, duty_skew=7 * PS):
    """Taps of a line whose four stage delays change at every segment start.

    Each tap's falling edge lands duty_skew * tap later than half a period, so
    the detector, which pairs b0 rising with b4 falling, sees the line 28 ps
    longer than its rising edges do.
    """
    time = np.arange(0.0, stop, STEP)
    origins = START + PERIOD * np.arange(-2, int(stop / PERIOD) + 2)
    segment = np.clip(np.floor(origins / hold).astype(int), 0, len(stages_by_segment) - 1)
    cumulative = np.array([np.concatenate([[0.0], np.cumsum(stages)]) for stages in stages_by_segment])
    waves = {"time": time}
    for tap, name in enumerate(TAPS):
        rises = origins + cumulative[segment, tap]
        falls = rises + PERIOD / 2 + tap * duty_skew
        waves[f"v({name}_p)"], waves[f"v({name}_n)"] = pair(time, rises, falls)
    return waves


def band_delays(bands):
    """Delay array of a sweep from each band's (low, high) lock frequency in GHz."""
    return np.array([[1 / (2 * high * GHZ), 1 / (2 * low * GHZ)] for low, high in bands])


# Narrowest overlap last
BANDS_LAST = [(2.0, 2.5), (1.6, 2.1), (1.3, 1.7), (1.0, 1.35)]
# Narrowest overlap first
BANDS_FIRST = [(2.0, 2.5), (1.6, 2.05), (1.3, 1.7), (1.0, 1.4)]


def sweep(bands=BANDS_LAST):
    return line.Sweep(corner=None, delay=band_delays(bands))


# line_delays

SHORT = [30 * PS, 40 * PS, 50 * PS, 60 * PS]
LONG = [150 * PS, 160 * PS, 170 * PS, 180 * PS]


SKEW = 28.0


def test_delay_of_a_short_line():
    waves = line_waves([SHORT], hold=5e-9, stop=5.5e-9)
    found = line.line_delays(waves, PERIOD, [0.0], hold=5e-9, settle=2e-9)
    np.testing.assert_allclose(found / PS, [180.0 + SKEW], atol=0.05)


def test_delay_of_a_line_longer_than_a_period():
    # 688 ps: pairing ph0 with the nearest ph4 edge directly would read far less
    waves = line_waves([LONG], hold=5e-9, stop=5.5e-9)
    found = line.line_delays(waves, PERIOD, [0.0], hold=5e-9, settle=2e-9)
    np.testing.assert_allclose(found / PS, [660.0 + SKEW], atol=0.05)


def test_delay_without_duty_skew_is_the_rising_delay():
    waves = line_waves([SHORT], hold=5e-9, stop=5.5e-9, duty_skew=0.0)
    found = line.line_delays(waves, PERIOD, [0.0], hold=5e-9, settle=2e-9)
    np.testing.assert_allclose(found / PS, [180.0], atol=0.05)


@pytest.mark.parametrize("first, second", [(SHORT, LONG), (LONG, SHORT)])
def test_delay_in_each_segment(first, second):
    waves = line_waves([first, second], hold=5e-9, stop=10.5e-9)
    found = line.line_delays(waves, PERIOD, [0.0, 5e-9], hold=5e-9, settle=2e-9)
    np.testing.assert_allclose(found / PS, [sum(first) / PS + SKEW, sum(second) / PS + SKEW], atol=0.05)


def lagging_line(before, after, tau, stop, step_at=0.0):
    """Taps of a line whose total delay moves from before to after with a time constant tau after step_at."""
    time = np.arange(0.0, stop, STEP)
    origins = START + PERIOD * np.arange(int(stop / PERIOD) + 2)
    moved = np.where(origins < step_at, 0.0, 1 - np.exp(-(origins - step_at) / tau))
    total = before + (after - before) * moved
    waves = {"time": time}
    for tap, name in enumerate(TAPS):
        rises = origins + total * tap / 4
        waves[f"v({name}_p)"], waves[f"v({name}_n)"] = pair(time, rises, rises + PERIOD / 2)
    return waves


def test_unsettled_line_is_caught():
    # 2.5 ns lag measured 2.5 ns after the step, as the first sweep did
    waves = lagging_line(200 * PS, 260 * PS, 2.5e-9, stop=8e-9)
    with pytest.raises(line.Unsettled, match="still moving"):
        line.line_delays(waves, PERIOD, [0.0], hold=8e-9, settle=2.5e-9)


@pytest.mark.parametrize("before, after", [(200 * PS, 260 * PS), (260 * PS, 200 * PS)])
def test_line_five_lags_after_its_step_is_settled(before, after):
    waves = lagging_line(before, after, 2.5e-9, stop=17e-9)
    found = line.line_delays(waves, PERIOD, [0.0], hold=17e-9, settle=12.5e-9)
    np.testing.assert_allclose(found / PS, [after / PS], atol=0.5)


def test_settled_line_from_its_operating_point():
    waves = lagging_line(230 * PS, 230 * PS, 2.5e-9, stop=5e-9)
    assert line.settled_delay(waves, PERIOD, 1e-9, 4e-9) / PS == pytest.approx(230.0, abs=0.05)


@pytest.mark.parametrize("high_ps", [10.0, -10.0])
def test_b0_duty_error_moves_the_detector_delay(high_ps):
    # b0 high 10 ps longer than half a period: every later falling edge is 10 ps later too
    waves = line_waves([SHORT], hold=5e-9, stop=5.5e-9, duty_skew=0.0)
    time = waves["time"]
    origins = START + PERIOD * np.arange(-2, 13)
    for tap, name in enumerate(TAPS):
        rises = origins + sum(SHORT[:tap])
        waves[f"v({name}_p)"], waves[f"v({name}_n)"] = pair(time, rises, rises + PERIOD / 2 + high_ps * PS)
    found = line.line_delays(waves, PERIOD, [0.0], hold=5e-9, settle=2e-9)
    np.testing.assert_allclose(found / PS, [180.0 + high_ps], atol=0.05)


# lock delay from two periods

@pytest.mark.parametrize("slope", [0.0, 0.2, -0.1])
def test_lock_delay_solves_half_the_period(slope):
    # line of 250 ps in lock, with the delay following the period by slope
    delay = lambda period: 250 * PS + slope * (period - 500 * PS)  # noqa: E731
    periods = [480 * PS, 520 * PS]
    found, period, found_slope = line.lock_delay(periods, [delay(each) for each in periods])
    assert found / PS == pytest.approx(250.0)
    assert period / PS == pytest.approx(500.0)
    assert found_slope == pytest.approx(slope, abs=1e-9)


def test_lock_delay_away_from_both_periods():
    delay = lambda period: 300 * PS + 0.25 * (period - 600 * PS)  # noqa: E731
    periods = [480 * PS, 520 * PS]
    found, _, _ = line.lock_delay(periods, [delay(each) for each in periods])
    assert found / PS == pytest.approx(300.0)
    # one period and the slope give the same answer
    assert line.extrapolate(480 * PS, delay(480 * PS), 0.25)[0] / PS == pytest.approx(300.0)


def test_lock_delay_with_runaway_slope_fails():
    with pytest.raises(sim.SimulationError, match="slope"):
        line.lock_delay([480 * PS, 520 * PS], [240 * PS, 264 * PS])


# first guesses

def test_guess_follows_the_design_currents():
    known = {(0, 0.0): 160 * PS}
    assert line.guess(known, 0, 1.0) / PS == pytest.approx(160 / 0.75)
    assert line.guess(known, 2, 0.0) / PS == pytest.approx(160 / line.RATIO ** 2)
    # nearest point in current wins
    known[(3, 1.0)] = 500 * PS
    assert line.guess(known, 2, 1.0) / PS == pytest.approx(500 * line.RATIO)


def test_guess_follows_measured_spans():
    # band 0 spans 1.2 in delay, so beta is 1/6
    known = {(0, 0.0): 160 * PS, (0, 1.0): 192 * PS}
    assert line.guess(known, 1, 0.0) / PS == pytest.approx(192 * (1 - 0.15 / 6))
    known[(1, 0.0)] = 190 * PS
    assert line.guess(known, 1, 1.0) / PS == pytest.approx(190 * 1.2)
    # the span of the band measured last
    known[(1, 1.0)] = 190 * 1.3 * PS
    assert line.guess(known, 2, 1.0) / PS == pytest.approx(190 * 1.3 / line.RATIO)
    known[(2, 0.0)] = 240 * PS
    assert line.guess(known, 2, 1.0) / PS == pytest.approx(240 * 1.3)


def test_missing_tap_fails():
    waves = line_waves([SHORT], hold=5e-9, stop=5.5e-9)
    del waves["v(xdll.ph4_n)"]
    with pytest.raises(KeyError):
        line.line_delays(waves, PERIOD, [0.0], hold=5e-9, settle=2e-9)


def test_segment_too_short_fails():
    waves = line_waves([SHORT], hold=5e-9, stop=5.5e-9)
    with pytest.raises(sim.SimulationError, match="too few edges"):
        line.line_delays(waves, PERIOD, [0.0], hold=3e-9, settle=2e-9)


def test_dead_tap_fails():
    waves = line_waves([SHORT], hold=5e-9, stop=5.5e-9)
    waves["v(ph2_p)"], waves["v(ph2_n)"] = pair(waves["time"], [], [])
    with pytest.raises(sim.SimulationError):
        line.line_delays(waves, PERIOD, [0.0], hold=5e-9, settle=2e-9)


def test_tap_that_stops_fails():
    waves = line_waves([SHORT], hold=5e-9, stop=5.5e-9)
    time = waves["time"]
    rises = START + PERIOD * np.arange(6) + 180 * PS
    waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"] = pair(time, rises, rises + PERIOD / 2)
    with pytest.raises(sim.SimulationError, match="no tap edge"):
        line.line_delays(waves, PERIOD, [0.0], hold=5e-9, settle=2e-9)


def test_garbled_trace_fails():
    waves = line_waves([SHORT], hold=5e-9, stop=5.5e-9)
    waves["v(ph1_p)"] = waves["v(ph1_p)"][:-10]
    with pytest.raises(ValueError):
        line.line_delays(waves, PERIOD, [0.0], hold=5e-9, settle=2e-9)


# Sweep

def test_frequency_is_half_the_inverse_delay():
    found = sweep()
    assert found.frequency(0, 0.0) / GHZ == pytest.approx(2.5)
    assert found.frequency(0, 1.0) / GHZ == pytest.approx(2.0)
    assert found.frequency(3, 0.5) / GHZ == pytest.approx(1.175)
    assert found.frequency(1, 0.25) / GHZ == pytest.approx(1.975)


def test_x_for_delay_is_linear_in_inverse_delay():
    found = sweep()

    # band middle and inside
    assert found.x_for_delay(0, 1 / (2 * 2.25 * GHZ)) == pytest.approx(0.5)
    assert found.x_for_delay(3, 1 / (2 * 1.2 * GHZ)) == pytest.approx(0.15 / 0.35)
    # Halfway in delay (225 ps) is not halfway in x
    assert found.x_for_delay(0, 225 * PS) == pytest.approx((5.0 - 1 / 0.225) / 1.0)

    # round trip
    for band in range(4):
        x = 0.3
        assert found.x_for_delay(band, 1 / (2 * found.frequency(band, x))) == pytest.approx(x)


def test_edges_with_narrowest_overlap_last():
    f_min, f_max, overlap, low, high = sweep(BANDS_LAST).edges()

    # range and overlap
    assert f_min / GHZ == pytest.approx(1.0)
    assert f_max / GHZ == pytest.approx(2.5)
    # Overlaps 0.1/0.5, 0.1/0.4 and 0.05/0.35 of the narrower band
    assert overlap == pytest.approx(100 * 0.05 / 0.35)

    # every band
    np.testing.assert_allclose(low / GHZ, [2.0, 1.6, 1.3, 1.0])
    np.testing.assert_allclose(high / GHZ, [2.5, 2.1, 1.7, 1.35])


def test_edges_with_narrowest_overlap_first():
    f_min, f_max, overlap, _, _ = sweep(BANDS_FIRST).edges()
    assert f_min / GHZ == pytest.approx(1.0)
    assert f_max / GHZ == pytest.approx(2.5)
    # Overlaps 0.05/0.45, 0.1/0.4 and 0.1/0.4
    assert overlap == pytest.approx(100 * 0.05 / 0.45)


def test_beta_from_delay_ratio():
    found = sweep().beta()
    np.testing.assert_allclose(found, [1 - 2.0 / 2.5, 1 - 1.6 / 2.1, 1 - 1.3 / 1.7, 1 - 1.0 / 1.35])


@pytest.mark.parametrize("fclk, band, x", [
    pytest.param(2.08, 0, 0.84, id="band0_at_0.84_over_band1_at_0.04"),
    pytest.param(2.04, 1, 0.12, id="band1_at_0.12_over_band0_at_0.92"),
    pytest.param(1.34, 2, 0.9, id="band2_at_0.90_over_band3_at_0.03"),
    pytest.param(1.32, 3, 0.03 / 0.35, id="band3_at_0.09_over_band2_at_0.95"),
])
def test_lock_point_deepest_inside(fclk, band, x):
    found_band, found_x = sweep().lock_point(fclk * GHZ)
    assert found_band == band
    assert found_x == pytest.approx(x)


@pytest.mark.parametrize("fclk", [2.6, 0.9])
def test_lock_point_outside_every_band_fails(fclk):
    with pytest.raises(sim.SimulationError, match="no band locks"):
        sweep().lock_point(fclk * GHZ)


def test_lock_point_in_a_gap_between_bands_fails():
    gapped = sweep([(2.0, 2.5), (1.8, 2.1), (1.3, 1.7), (1.0, 1.35)])
    with pytest.raises(sim.SimulationError, match="no band locks"):
        gapped.lock_point(1.75 * GHZ)


@pytest.mark.parametrize("band", [0, 3])
def test_lock_point_with_unmeasured_band_fails(band):
    delay = band_delays(BANDS_LAST)
    delay[band] = np.nan
    with pytest.raises((sim.SimulationError, ValueError)):
        line.Sweep(corner=None, delay=delay).lock_point(1.5 * GHZ)


def test_sweep_with_too_few_bands_fails():
    with pytest.raises(sim.SimulationError):
        line.Sweep(corner=None, delay=band_delays(BANDS_LAST[:3]))


# staircase

def test_staircase_steps_at_each_start():
    found = line.staircase([0.0, 1.2, 0.6], [0.0, 5e-9, 9e-9])
    expected = [(0.0, 0.0), (5e-9, 0.0), (5.1e-9, 1.2), (9e-9, 1.2), (9.1e-9, 0.6)]
    np.testing.assert_allclose(np.array(found), np.array(expected), rtol=1e-12, atol=0)


def test_staircase_with_missing_start_fails():
    with pytest.raises(ValueError):
        line.staircase([0.0, 1.2, 0.6], [0.0, 5e-9])


def test_staircase_with_missing_level_fails():
    with pytest.raises((ValueError, IndexError)):
        line.staircase([0.0, 1.2], [0.0, 5e-9, 9e-9])


# lag behind a vctrl step

@pytest.mark.parametrize("before, after", [(220 * PS, 250 * PS), (250 * PS, 220 * PS)])
@pytest.mark.parametrize("tau", [0.8e-9, 2.5e-9])
def test_lag_of_a_first_order_line(before, after, tau):
    step_at = 3e-9
    waves = lagging_line(before, after, tau, stop=step_at + 4 * tau + 2e-9, step_at=step_at)
    times = line.cycle_times(waves, 0.2e-9, waves["time"][-1] - 2 * PERIOD)
    delays = line.cycle_delays(waves, PERIOD, 0.2e-9, waves["time"][-1] - 2 * PERIOD)
    # the synthetic line takes each edge's delay from its launch, so stamp the step half a line later
    found = line.lag(times, delays, step_at + (before + after) / 4, before, after)
    assert found / tau == pytest.approx(1.0, abs=0.08)


def test_lag_without_movement_fails():
    times = np.arange(10) * PERIOD
    with pytest.raises(sim.SimulationError, match="moved only"):
        line.lag(times, np.full(10, 230 * PS), 1e-9, 230 * PS, 231 * PS)


def test_lag_that_never_arrives_fails():
    times = np.arange(10) * PERIOD
    delays = np.full(10, 230 * PS)
    with pytest.raises(sim.SimulationError, match="did not follow"):
        line.lag(times, delays, 1e-9, 230 * PS, 260 * PS)


# point_run

CORNER = sim.Corner("tt", "tt", 1.2, 2.5, 27.0)


def point_runs(monkeypatch, tau):
    """Names of the runs that point_run makes on a line lagging with tau after its start, and its result."""
    names = []

    def fake_run(deck, title, name, folder):
        names.append(name)
        return lagging_line(200 * PS, 260 * PS, tau, stop=deck.stop)

    monkeypatch.setattr(line.decks.Deck, "run", fake_run)
    try:
        found = line.point_run(CORNER, None, 0, 0.5, [PERIOD], name="point")
    except line.Unsettled:
        found = None
    return names, found


def test_point_unsettled_at_first_is_run_again_longer(monkeypatch):
    # settled within 0.1 ps by 2 ns, not by 1 ns
    names, found = point_runs(monkeypatch, 0.3e-9)
    assert names == ["point", "point_longer"]
    np.testing.assert_allclose(found / PS, [260.0], atol=0.1)


def test_point_settled_at_first_is_run_once(monkeypatch):
    names, found = point_runs(monkeypatch, 0.05e-9)
    assert names == ["point"]
    np.testing.assert_allclose(found / PS, [260.0], atol=0.1)


def test_point_unsettled_twice_fails(monkeypatch):
    names, found = point_runs(monkeypatch, 2.5e-9)
    assert names == ["point", "point_longer"]
    assert found is None


def short_point_runs(monkeypatch, tau):
    """Names and lengths of the runs that point_run makes in the model bench's short window, and its result."""
    runs = []

    def fake_run(deck, title, name, folder):
        runs.append((name, deck.stop))
        return lagging_line(200 * PS, 260 * PS, tau, stop=deck.stop)

    monkeypatch.setattr(line.decks.Deck, "run", fake_run)
    try:
        found = line.point_run(CORNER, None, 0, 0.5, [PERIOD], name="point", window=line.SHORT_WINDOW)
    except line.Unsettled:
        found = None
    return runs, found


def test_short_window_reads_two_cycles_and_stops_one_later(monkeypatch):
    runs, found = short_point_runs(monkeypatch, 0.05e-9)
    # three cycles of settling, two measured, one for their last edges
    assert runs == [("point", pytest.approx(6 * PERIOD))]
    np.testing.assert_allclose(found / PS, [260.0], atol=0.01)


def test_short_window_wants_its_two_cycles_within_0p1_ps(monkeypatch):
    # 0.24 ps apart in cycles 3 and 4 (0.29 and 0.05 ps short), settled in the line bench's window of twice the
    # settling: four cycles of it, four measured and two for their last edges
    runs, found = short_point_runs(monkeypatch, 0.3e-9)
    assert [name for name, _ in runs] == ["point", "point_longer"]
    assert runs[1][1] == pytest.approx(10 * PERIOD)
    np.testing.assert_allclose(found / PS, [260.0], atol=0.05)


def test_short_window_reads_an_alternation_again_in_the_line_benchs_window(monkeypatch):
    runs = []

    def fake_run(deck, title, name, folder):
        runs.append(name)
        taps = {"time": np.arange(0.0, deck.stop, STEP)}
        origins = START + PERIOD * np.arange(int(deck.stop / PERIOD) + 2)
        # every other cycle 0.15 ps longer
        total = 260 * PS + 0.15 * PS * (np.arange(origins.size) % 2)
        for tap, tap_name in enumerate(TAPS):
            rises = origins + total * tap / 4
            taps[f"v({tap_name}_p)"], taps[f"v({tap_name}_n)"] = pair(taps["time"], rises, rises + PERIOD / 2)
        return taps

    monkeypatch.setattr(line.decks.Deck, "run", fake_run)
    found = line.point_run(CORNER, None, 0, 0.5, [PERIOD], name="point", window=line.SHORT_WINDOW)
    assert runs == ["point", "point_longer"]
    np.testing.assert_allclose(found / PS, [260.075], atol=0.01)


def test_short_window_unsettled_twice_fails(monkeypatch):
    runs, found = short_point_runs(monkeypatch, 2.5e-9)
    assert [name for name, _ in runs] == ["point", "point_longer"] and found is None


def test_default_window_keeps_its_eight_cycles(monkeypatch):
    runs = []

    def fake_run(deck, title, name, folder):
        runs.append(deck.stop)
        return lagging_line(230 * PS, 230 * PS, 0.05e-9, stop=deck.stop)

    monkeypatch.setattr(line.decks.Deck, "run", fake_run)
    assert line.point_run(CORNER, None, 0, 0.5, [PERIOD])[0] / PS == pytest.approx(230.0, abs=0.01)
    assert runs == [pytest.approx(8 * PERIOD)]


def test_fewer_edges_than_the_window_asks_fail():
    waves = lagging_line(230 * PS, 230 * PS, 0.05e-9, stop=4e-9)
    assert len(line.cycle_delays(waves, PERIOD, 1.5e-9, 2.5e-9, least=2)) == 2
    with pytest.raises(sim.SimulationError, match="too few edges"):
        line.cycle_delays(waves, PERIOD, 1.5e-9, 2.5e-9, least=3)


# staircase start

def test_staircase_start_reads_as_the_point_run():
    waves = lagging_line(230 * PS, 230 * PS, 0.05e-9, stop=10e-9)
    found = line.start_delay(waves, PERIOD, 8 * PERIOD, line.SHORT_WINDOW)
    assert found / PS == pytest.approx(230.0, abs=0.01)
    assert found == line.settled_delay(waves, PERIOD, 3 * PERIOD, 5 * PERIOD, line.SHORT_WINDOW)


def test_unsettled_staircase_start_gives_none():
    waves = lagging_line(200 * PS, 260 * PS, 0.5e-9, stop=10e-9)
    assert line.start_delay(waves, PERIOD, 8 * PERIOD, line.SHORT_WINDOW) is None
    assert line.start_delay(waves, PERIOD, 8 * PERIOD, None) is None


def test_staircase_start_shorter_than_the_window_fails():
    waves = lagging_line(230 * PS, 230 * PS, 0.05e-9, stop=10e-9)
    with pytest.raises(sim.SimulationError, match="too short"):
        line.start_delay(waves, PERIOD, 5 * PERIOD, line.SHORT_WINDOW)


# settled point

def steep_far_from_lock(period):
    """A line of 345 ps in lock whose delay follows the period by 0.1 near lock and by 0.3 below 600 ps."""
    return 345 * PS + 0.1 * (period - 690 * PS) - 0.2 * max(0.0, 600 * PS - period)


def settle_on(monkeypatch, delay_of, estimate, slope=None):
    clocks = []

    def fake_point_run(corner, folder, band, x, periods, blocks=None, name="line_point"):
        clocks.append(list(periods))
        return np.array([delay_of(period) for period in periods])

    monkeypatch.setattr(line, "point_run", fake_point_run)
    found, found_slope = line.settled_point(CORNER, None, 1, 1.1, estimate, slope=slope)
    return found, found_slope, clocks


def test_point_far_from_lock_converges(monkeypatch):
    # a guess 100 ps short, as the hop bench's at the slow corner
    found, found_slope, clocks = settle_on(monkeypatch, steep_far_from_lock, 245 * PS)
    assert found / PS == pytest.approx(345.0, abs=0.5)
    assert found_slope == pytest.approx(0.1, abs=0.01)
    assert len(clocks) <= line.RUNS
    assert abs(clocks[-1][0] - 2 * found) <= line.PERIOD_TOLERANCE * clocks[-1][0]


def test_point_near_lock_takes_one_run(monkeypatch):
    found, _, clocks = settle_on(monkeypatch, steep_far_from_lock, 340 * PS)
    assert found / PS == pytest.approx(345.0, abs=0.5)
    np.testing.assert_allclose(clocks, [[0.98 * 680 * PS, 1.02 * 680 * PS]])


def test_point_with_a_given_slope_takes_one_clock(monkeypatch):
    found, found_slope, clocks = settle_on(monkeypatch, steep_far_from_lock, 340 * PS, slope=0.1)
    assert found / PS == pytest.approx(345.0, abs=0.5)
    assert found_slope == 0.1
    np.testing.assert_allclose(clocks, [[680 * PS]])


def test_point_that_never_locks_fails(monkeypatch):
    with pytest.raises(sim.SimulationError, match="slope|no period"):
        settle_on(monkeypatch, lambda period: 0.6 * period, 245 * PS)


# step_run and step_lag

def step_runs(monkeypatch, tau, saves=()):
    """The decks that step_lag or step_run hand to ngspice, on a line lagging with tau after the vctrl step."""
    decks = []

    def fake_run(deck, title, name, folder):
        decks.append(deck)
        step_at = line.held_time(PERIOD, line.settle_time(PERIOD))
        return lagging_line(220 * PS, 250 * PS, tau, stop=deck.stop, step_at=step_at)

    monkeypatch.setattr(line.decks.Deck, "run", fake_run)
    return decks


@pytest.mark.parametrize("tau", [0.5e-9, 1.5e-9])
def test_step_lag_reads_the_lag_of_its_run(monkeypatch, tau):
    step_runs(monkeypatch, tau)
    found = line.step_lag(CORNER, None, 1, (0.3, 0.7), PERIOD, after=250 * PS)
    # the synthetic line takes each edge's delay from its launch, so its lag reads half a line long
    assert found == pytest.approx(tau + (220 + 250) / 4 * PS, rel=0.1)


def test_step_run_keeps_device_parameters_and_its_length(monkeypatch):
    decks = step_runs(monkeypatch, 0.5e-9)
    saves = ["v(xdll.xbias.z)", "@n.xdll.xbias.xmg34_cas.nsg13_lv_pmos[ids]"]
    _, step_at = line.step_run(CORNER, None, 1, (0.3, 0.7), PERIOD, saves=saves, length=10e-9)
    deck = decks[0]
    assert deck.saves[-2:] == saves
    assert deck.before_tran == ["save all @n.xdll.xbias.xmg34_cas.nsg13_lv_pmos[ids]"]
    assert deck.stop == pytest.approx(step_at + 10e-9 + 2 * PERIOD)


def test_step_run_with_node_voltages_alone_saves_everything(monkeypatch):
    decks = step_runs(monkeypatch, 0.5e-9)
    line.step_run(CORNER, None, 1, (0.3, 0.7), PERIOD, saves=["v(xdll.xbias.p)"])
    assert decks[0].before_tran == []
