"""Interpolator lane lines, deck and measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dll import pi_code, pi_deck, sim  # noqa: E402

PERIOD = 500e-12
LSB = PERIOD / pi_code.CODES


def test_lines_of_known_codes():
    lines = pi_code.lines(0)
    assert [lines[f"even{index}"] for index in range(4)] == [1, 0, 0, 0]
    assert [lines[f"odd{index}"] for index in range(4)] == [1, 0, 0, 0]
    assert sum(lines[f"weight{unit}"] for unit in range(16)) == 0
    # octant 1 reflects its fine code: 20 is four units off the odd bus, which carries 45 degrees
    lines = pi_code.lines(20)
    assert [lines[f"even{index}"] for index in range(4)] == [0, 1, 0, 0]
    assert [lines[f"weight{unit}"] for unit in range(16)] == [1] * 12 + [0] * 4
    assert pi_code.selects(127) == (0, 3)


@pytest.mark.parametrize("code", [-1, 128])
def test_code_outside_a_turn_fails(code):
    with pytest.raises(ValueError):
        pi_code.lines(code)


def test_static_decode_points_at_the_code():
    for code in range(pi_code.CODES):
        even, odd = pi_code.selects(code)
        weight = pi_code.odd_weight(code)
        arc = (45 + 90 * odd - 90 * even + 180) % 360 - 180
        phase = (90 * even + arc * weight / 16) % 360
        assert phase == pytest.approx(pi_code.phase_degrees(code), abs=1e-9) or code == 0


def walk(codes):
    states = [pi_code.start(codes[0])]
    for code in codes[1:]:
        states += pi_code.step(states[-1], code)
    return states


@pytest.mark.parametrize("direction", [1, -1])
def test_each_move_is_one_weight_or_one_idle_select(direction):
    codes = [(direction * index) % pi_code.CODES for index in range(2 * pi_code.CODES + 1)]
    states = walk(codes)
    selects = 0
    for before, after in zip(states, states[1:]):
        old, new = pi_code.levels(before), pi_code.levels(after)
        moved = [line for line in old if old[line] != new[line]]
        if before[0] == after[0]:
            selects += 1
            assert len(moved) == 2 and all(not line.startswith("weight") for line in moved)
            bus = moved[0][:-1]
            weight = pi_code.odd_weight(after[0])
            assert (weight if bus == "odd" else 16 - weight) == 0
        else:
            assert len(moved) == 1 and moved[0].startswith("weight")
    # Twice round, a select moves at every octant boundary but the first one up, where the reset state already
    # shows the select that code 1 needs
    assert selects == (15 if direction == 1 else 16)


def test_every_state_with_weight_shows_its_code_selects():
    for state in walk(list(range(pi_code.CODES)) + [0]):
        even, odd = pi_code.selects(state[0])
        weight = pi_code.odd_weight(state[0])
        assert weight == 16 or state[1] == even
        assert weight == 0 or state[2] == odd


def test_step_of_two_codes_fails():
    with pytest.raises(ValueError):
        pi_code.step(pi_code.start(10), 12)


def test_walk_puts_a_select_move_ahead_of_its_weight():
    schedule, steps, end = pi_deck.walk(pi_code.start(15), [16, 17], 1e-9, PERIOD, 3, 8)
    assert [state for _, state in schedule] == [(15, 0, 0), (16, 0, 0), (16, 1, 0), (17, 1, 0)]
    times = [time for time, _ in schedule]
    assert times[0] == 0.0 and times[1] == pytest.approx(1e-9)
    assert times[3] - times[2] == pytest.approx(8 * PERIOD)
    assert steps == pytest.approx([times[1], times[3]])
    assert end == pytest.approx(times[3] + 3 * PERIOD)


def test_line_sources_drive_moving_lines_only():
    schedule = [(0.0, pi_code.start(15)), (1e-9, (16, 0, 0))]
    text = "\n".join(pi_deck.line_sources(2, schedule, pi_deck.LANE_LINES, 1.2))
    assert "x_l2_weight15_drive l2_weight15 l2_weight15_d vdd_lanes 0 sg13g2_buf_1" in text
    assert "v_l2_weight14 l2_weight14 0 1.2" in text
    assert "v_l2_even0 l2_even0 0 1.2" in text
    assert text.count("sg13g2_buf_1") == 1


def clock_waves(delays, cycles=12, points=200, swings=None):
    """Reference and lane sine waves, each lane delayed by its own function of time."""
    time = np.arange(cycles * points) * PERIOD / points
    waves = {"time": time, "v(tap0_p)": np.sin(2 * np.pi * time / PERIOD), "v(tap0_n)": np.zeros_like(time)}
    for lane, delay in enumerate(delays):
        swing = swings[lane](time) if swings else 1.0
        waves[f"v(lane{lane}_p)"] = swing * np.sin(2 * np.pi * (time - delay(time)) / PERIOD)
        waves[f"v(lane{lane}_n)"] = np.zeros_like(time)
    return waves


def test_lane_cycles_read_phase_and_swing():
    late = lambda time: np.where(time < 6 * PERIOD, 100e-12, 110e-12)
    low = lambda time: np.where((time > 6 * PERIOD) & (time < 7 * PERIOD), 0.5, 1.0)
    waves = clock_waves([late], swings=[low])
    phases, swings = pi_deck.lane_cycles(waves, 0, PERIOD, 6 * PERIOD, 10 * PERIOD)
    assert phases[0] == pytest.approx(110e-12, abs=0.5e-12)
    assert phases[-1] == pytest.approx(110e-12, abs=0.5e-12)
    assert swings[0] == pytest.approx(1.5, abs=0.05) and swings[-1] == pytest.approx(2.0, abs=0.01)


def test_lane_cycles_without_edges_fail():
    waves = clock_waves([lambda time: 0 * time])
    waves["v(lane0_p)"] = np.zeros_like(waves["time"])
    with pytest.raises(sim.SimulationError):
        pi_deck.lane_cycles(waves, 0, PERIOD, 2 * PERIOD, 8 * PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_step_figures_pick_the_worst_cycle(order):
    offsets = np.array([1.5, -0.7, 0.2, 0.0])
    phases = 200e-12 + order * offsets * LSB
    excursion, settle, swing = pi_deck.step_figures(phases, np.array([0.9, 0.7, 1.0, 1.0]), PERIOD)
    assert excursion == pytest.approx(1.5)
    assert settle == 2
    assert swing == pytest.approx(0.7)


def test_step_figures_across_the_period_wrap():
    phases = np.array([PERIOD - 0.6 * LSB, 0.1 * LSB, 0.3 * LSB]) % PERIOD
    excursion, settle, _ = pi_deck.step_figures(phases, np.ones(3), PERIOD)
    assert excursion == pytest.approx(0.9)
    assert settle == 1


def test_nonlinearity_of_a_known_turn():
    steps = np.full(pi_code.CODES, LSB)
    steps[10] += 0.3 * LSB
    steps[11] -= 0.3 * LSB
    dnl, inl, closure = pi_deck.nonlinearity(steps, PERIOD)
    assert dnl[10] == pytest.approx(0.3) and dnl[11] == pytest.approx(-0.3)
    assert closure == pytest.approx(0.0, abs=1e-9)
    assert np.max(inl) - np.min(inl) == pytest.approx(0.3)
    assert np.argmax(inl) == 11


def test_nonlinearity_of_a_short_or_open_turn_fails():
    with pytest.raises(sim.SimulationError):
        pi_deck.nonlinearity(np.full(pi_code.CODES - 1, LSB), PERIOD)
    steps = np.full(pi_code.CODES, LSB)
    steps[0] = np.nan
    with pytest.raises(sim.SimulationError):
        pi_deck.nonlinearity(steps, PERIOD)
    with pytest.raises(sim.SimulationError):
        pi_deck.nonlinearity(np.full(pi_code.CODES, 1.01 * LSB), PERIOD)


def test_chain_error_of_known_chains():
    time = np.arange(2400) * PERIOD / 200
    waves = {"time": time, "v(tap0_p)": np.sin(2 * np.pi * time / PERIOD), "v(tap0_n)": 0 * time}
    for delay in (PERIOD / 2 - 3e-12, PERIOD / 2 + 2e-12):
        waves["v(tap4_p)"] = np.sin(2 * np.pi * (time - delay) / PERIOD)
        waves["v(tap4_n)"] = 0 * time
        assert pi_deck.chain_error(waves, PERIOD, 3 * PERIOD) == pytest.approx(delay - PERIOD / 2, abs=0.1e-12)
    waves["v(tap4_p)"] = 0 * time
    with pytest.raises(sim.SimulationError):
        pi_deck.chain_error(waves, PERIOD, 3 * PERIOD)
