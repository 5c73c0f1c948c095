"""Loop bench judge tests."""

import numpy as np
import pytest

import waves

PS = 1e-12
FCLK = 2e9
PERIOD = 1 / FCLK
START = 100 * PS
RAMP = 10 * PS
STEP = 2 * PS
SWING = waves.SWING
MIDDLE = waves.MIDDLE
CYCLES = 140
# First ph0 edge after 2 ns, the first cycle the judge counts
FIRST_JUDGED = 4

loop = waves.bench("loop")


def pair(time, rises, falls):
    return waves.pair(time, rises, falls, RAMP)


def loop_waves(feedback_error, cycles=CYCLES, shifts=None):
    """Eight phases on their ideal grid and b4, whose falling edge is late by feedback_error[n] on cycle n.

    shifts maps a name ("ph2 rise", "xdll.ph4 fall", ...) to extra delay per cycle.
    The record ends after the last cycle's 315 degree edge and before the next ph0 edge.
    """
    shifts = shifts or {}
    cycle = np.arange(cycles)
    origin = START + PERIOD * cycle
    time = np.arange(0.0, origin[-1] + 15 * PERIOD / 16, STEP)
    waves = {"time": time}

    def shift(name):
        return np.asarray(shifts.get(name, np.zeros(cycles)))

    # eight phases
    for k in range(4):
        rises = origin + k * PERIOD / 8 + shift(f"ph{k} rise")
        falls = origin + (k + 4) * PERIOD / 8 + shift(f"ph{k} fall")
        waves[f"v(ph{k}_p)"], waves[f"v(ph{k}_n)"] = pair(time, rises, falls)

    # b4 buffer
    falls = origin + np.asarray(feedback_error) + shift("xdll.ph4 fall")
    rises = origin + PERIOD / 2 + np.asarray(feedback_error)
    waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"] = pair(time, rises, falls)
    return waves


def decaying_error(cycles=CYCLES):
    """2 ps static error plus 40 ps that decays by 0.9 a cycle; above 15 ps up to cycle 10."""
    return (2.0 + 40.0 * 0.9 ** np.arange(cycles)) * PS


def one_cycle(value, at, cycles=CYCLES):
    extra = np.zeros(cycles)
    extra[at] = value
    return extra


# eight_phases

def test_eight_phases_in_order():
    waves = loop_waves(np.zeros(20), cycles=20)
    phases = loop.eight_phases(waves)
    assert len(phases) == 8
    for k, edges in enumerate(phases):
        assert len(edges) == 20
        np.testing.assert_allclose((edges - START) / PS, (PERIOD * np.arange(20) + k * PERIOD / 8) / PS,
                                   atol=0.01)


# judge

def test_decaying_error():
    error = decaying_error()
    held, static, gaps, spacing, loop_error = loop.judge(loop_waves(error), FCLK)

    # held cycles
    # Cycles 4 to 10 are above the limit, so cycles 11 to 139 are held
    assert held == CYCLES - 11 == 129

    # static error
    assert static / PS == pytest.approx(np.mean(error[-100:]) / PS, abs=0.01)
    # 2 ps and what is left of the decay, 40 * 0.9**40 * (1 - 0.9**100) / 10 = 0.059 ps
    assert static / PS == pytest.approx(2.059, abs=0.01)

    # error per cycle
    assert len(loop_error) == CYCLES - FIRST_JUDGED
    np.testing.assert_allclose(loop_error / PS, error[FIRST_JUDGED:] / PS, atol=0.01)

    # even spacing
    np.testing.assert_allclose(gaps / PS, np.full(8, PERIOD / 8 / PS), atol=0.01)
    assert spacing / PS == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("error_ps", [3.0, -3.0])
def test_static_error_sign(error_ps):
    # Positive when b4 falls after the reference edge
    held, static, _, _, _ = loop.judge(loop_waves(np.full(CYCLES, error_ps * PS)), FCLK)
    assert static / PS == pytest.approx(error_ps, abs=0.01)
    assert held == CYCLES - FIRST_JUDGED


@pytest.mark.parametrize("name", ["ph0 rise", "ph2 rise", "ph1 fall", "ph3 fall", "xdll.ph4 fall"])
def test_violation_in_a_middle_cycle(name):
    waves = loop_waves(np.full(CYCLES, 1 * PS), shifts={name: one_cycle(20 * PS, 70)})
    held, _, _, _, _ = loop.judge(waves, FCLK)
    assert held == CYCLES - 1 - 70


@pytest.mark.parametrize("first, second", [
    pytest.param(25, 70, id="larger_last"),
    pytest.param(70, 25, id="larger_first"),
])
def test_held_counts_from_the_last_violation(first, second):
    shifts = {"ph2 rise": one_cycle(first * PS, 40) + one_cycle(second * PS, 90)}
    held, _, _, _, _ = loop.judge(loop_waves(np.zeros(CYCLES), shifts=shifts), FCLK)
    assert held == CYCLES - 1 - 90


def test_error_inside_limit_is_held():
    waves = loop_waves(np.full(CYCLES, 1 * PS), shifts={"ph2 rise": one_cycle(10 * PS, 70)})
    held, _, _, _, _ = loop.judge(waves, FCLK)
    assert held == CYCLES - FIRST_JUDGED


@pytest.mark.parametrize("late_1, late_7", [(5.0, 3.0), (3.0, 5.0)])
def test_gaps_and_spacing(late_1, late_7):
    # Phase 1 is ph1 rising, phase 7 is ph3 falling
    shifts = {"ph1 rise": np.full(CYCLES, late_1 * PS), "ph3 fall": np.full(CYCLES, late_7 * PS)}
    _, _, gaps, spacing, _ = loop.judge(loop_waves(np.zeros(CYCLES), shifts=shifts), FCLK)
    step = PERIOD / 8 / PS
    expected = [step + late_1, step - late_1, step, step, step, step, step + late_7, step - late_7]
    np.testing.assert_allclose(gaps / PS, expected, atol=0.01)
    assert spacing / PS == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("name", ["v(xdll.ph4_n)", "v(ph3_p)", "time"])
def test_missing_trace_fails(name):
    waves = loop_waves(np.zeros(CYCLES))
    del waves[name]
    with pytest.raises(KeyError):
        loop.judge(waves, FCLK)


def test_garbled_trace_fails():
    waves = loop_waves(np.zeros(CYCLES))
    waves["v(ph1_n)"] = waves["v(ph1_n)"][:-1]
    with pytest.raises(ValueError):
        loop.judge(waves, FCLK)


def test_run_too_short_fails():
    with pytest.raises(ValueError, match="100 needed"):
        loop.judge(loop_waves(np.zeros(60), cycles=60), FCLK)


def test_stopped_phase_fails():
    waves = loop_waves(np.zeros(CYCLES))
    waves["v(ph2_p)"], waves["v(ph2_n)"] = pair(waves["time"], [], [])
    with pytest.raises(ValueError, match="no edge"):
        loop.judge(waves, FCLK)


# settled error of the model against the transistors

@pytest.mark.parametrize("measured, modelled", [pytest.param(0.4, -1.2, id="model_early"),
                                                pytest.param(-1.2, 0.4, id="model_late")])
def test_offset_difference_of_the_last_cycles(measured, modelled):
    # a decay that has not quite settled, then 20 cycles at the settled errors
    transistors = np.concatenate([decaying_error(120), np.full(20, measured * PS)])
    model = np.concatenate([np.full(120, 40 * PS), np.full(20, modelled * PS)])
    assert loop.offset_difference(transistors, model) / PS == pytest.approx(1.6, abs=1e-9)


def test_offset_difference_takes_the_mean_over_20_cycles():
    transistors = np.zeros(40)
    model = np.concatenate([np.full(20, 5 * PS), np.full(10, 1 * PS), np.full(10, 3 * PS)])
    assert loop.offset_difference(transistors, model) / PS == pytest.approx(2.0)


@pytest.mark.parametrize("measured, modelled", [
    pytest.param(np.zeros(19), np.zeros(19), id="short"),
    pytest.param(np.zeros(40), np.zeros(39), id="unequal"),
    pytest.param(np.zeros(40), np.concatenate([np.zeros(39), [np.nan]]), id="not_a_number"),
    pytest.param(np.zeros((2, 20)), np.zeros((2, 20)), id="two_dimensions"),
])
def test_offset_difference_of_garbled_trajectories_fails(measured, modelled):
    with pytest.raises(loop.sim.SimulationError):
        loop.offset_difference(measured, modelled)
