"""Band hop judge tests."""

import dataclasses

import numpy as np
import pytest

import waves

PS = 1e-12
PERIOD = 500 * PS
START = 100 * PS
RAMP = 10 * PS
STEP = 2 * PS
SWING = waves.SWING
MIDDLE = waves.MIDDLE
STOP = 20e-9
# Away from every phase edge by 30 ps or more
HOP_AT = START + 16 * PERIOD + 30 * PS
# ph0 rises 60.5 ps after the clock, so ph3 falls 2 ps before the next clock edge
INSERTION = 60.5 * PS
PHASES = ["ph0", "ph1", "ph2", "ph3", "xdll.ph4"]

hop = waves.bench("hop")


def pair(time, rises, falls):
    return waves.pair(time, rises, falls, RAMP)


def hop_waves(shifts, common_shift=0.0, missing=None, fall_shifts=None):
    """Forwarded clock and the five taps, moved by common_shift and each tap by shifts[name] after the hop.

    An edge moves when the clock edge before it starts a cycle after HOP_AT.
    fall_shifts moves the falling edges of a tap alone. missing names a tap and a cycle whose pulse is left out.
    """
    fall_shifts = fall_shifts or {}
    time = np.arange(0.0, STOP, STEP)
    origin = START + PERIOD * np.arange(-1, int(STOP / PERIOD) + 2)

    def moved(edges, shift):
        # A clock edge sits on its own cycle start, so round it into that cycle
        cycle_start = START + PERIOD * np.floor((edges - START) / PERIOD + 1e-6)
        return edges + (cycle_start >= HOP_AT) * (shift + common_shift)

    # forwarded clock
    waves = {"time": time}
    waves["v(ck_p)"], waves["v(ck_n)"] = pair(time, moved(origin, 0.0), moved(origin + PERIOD / 2, 0.0))

    # taps
    for tap, name in enumerate(PHASES):
        rises = origin + INSERTION + tap * PERIOD / 8
        if missing and missing[0] == name:
            rises = np.delete(rises, missing[1])
        shift = shifts.get(name, 0.0)
        falls = rises + PERIOD / 2
        falls = moved(falls, shift + fall_shifts.get(name, 0.0))
        waves[f"v({name}_p)"], waves[f"v({name}_n)"] = pair(time, moved(rises, shift), falls)
    return waves


def every_phase(shift):
    return {name: shift for name in PHASES}


def test_no_shift():
    worst, count = hop.judge(hop_waves({}), PERIOD, HOP_AT)
    assert worst / PS == pytest.approx(0.0, abs=0.01)
    assert count == 0


def test_every_phase_late():
    # ph3's falling edge moves across the clock edge and must still read 4 ps
    worst, count = hop.judge(hop_waves(every_phase(4 * PS)), PERIOD, HOP_AT)
    assert worst / PS == pytest.approx(4.0, abs=0.01)
    assert count == 0


def test_every_phase_early():
    worst, _ = hop.judge(hop_waves(every_phase(-4 * PS)), PERIOD, HOP_AT)
    assert worst / PS == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("name", ["ph0", "ph2", "xdll.ph4"])
def test_one_phase_early_among_late(name):
    shifts = every_phase(4 * PS) | {name: -6 * PS}
    worst, count = hop.judge(hop_waves(shifts), PERIOD, HOP_AT)
    assert worst / PS == pytest.approx(6.0, abs=0.01)
    assert count == 0


@pytest.mark.parametrize("name", ["ph0", "xdll.ph4"])
def test_one_phase_late_alone(name):
    worst, _ = hop.judge(hop_waves({name: 3 * PS}), PERIOD, HOP_AT)
    assert worst / PS == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("name", ["ph0", "xdll.ph4"])
def test_falling_edges_alone_late(name):
    # Duty cycle change after the hop
    worst, count = hop.judge(hop_waves(every_phase(2 * PS), fall_shifts={name: 5 * PS}), PERIOD, HOP_AT)
    assert worst / PS == pytest.approx(7.0, abs=0.01)
    assert count == 0


def test_clock_and_phases_moving_together():
    worst, _ = hop.judge(hop_waves({}, common_shift=7 * PS), PERIOD, HOP_AT)
    assert worst / PS == pytest.approx(0.0, abs=0.01)


def test_clock_moving_alone():
    # Clock late, taps unmoved
    worst, _ = hop.judge(hop_waves(every_phase(-5 * PS), common_shift=5 * PS), PERIOD, HOP_AT)
    assert worst / PS == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("name", ["ph0", "ph2", "xdll.ph4"])
def test_missing_pulse_after_hop(name):
    worst, count = hop.judge(hop_waves(every_phase(4 * PS), missing=(name, 24)), PERIOD, HOP_AT)
    assert count >= 1
    assert worst / PS == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("name", ["v(ck_n)", "v(xdll.ph4_p)", "v(ph1_n)"])
def test_missing_trace_fails(name):
    waves = hop_waves({})
    del waves[name]
    with pytest.raises(KeyError):
        hop.judge(waves, PERIOD, HOP_AT)


def test_hop_after_the_record_fails():
    with pytest.raises((ValueError, RuntimeError)):
        hop.judge(hop_waves({}), PERIOD, STOP + 1e-9)


def test_hop_before_any_edge_fails():
    # No edge before the hop leaves nothing to measure the shift against
    with pytest.raises((ValueError, RuntimeError)):
        hop.judge(hop_waves({}), PERIOD, 50 * PS)


def test_stopped_phase_fails():
    waves = hop_waves({})
    flat = np.ones_like(waves["time"])
    waves["v(ph2_p)"], waves["v(ph2_n)"] = (MIDDLE - SWING / 2) * flat, (MIDDLE + SWING / 2) * flat
    with pytest.raises((ValueError, RuntimeError)):
        hop.judge(waves, PERIOD, HOP_AT)


NS = 1e-9
VDD = 1.2
CORNER = hop.sim.Corner("tt", "tt", VDD, 2.5, 27.0)


def level_wave(time, high_spans):
    """A logic level, high in each (start, end) span, with 50 ps ramps."""
    level = np.zeros_like(time)
    for start, end in high_spans:
        level = np.maximum(level, np.clip((time - start) / (50 * PS), 0, 1) * np.clip((end - time) / (50 * PS), 0, 1))
    return VDD * level


def strobe_waves(spans):
    time = np.arange(0.0, 24 * NS, 10 * PS)
    return {"time": time, "v(preset_up)": level_wave(time, [(a * NS, b * NS) for a, b in spans]),
            "v(preset_dn)": np.zeros_like(time)}


def test_strobe_time_and_width():
    rise, width = hop.strobe_time(strobe_waves([(4, 12)]), CORNER, "up")
    assert rise == pytest.approx(4 * NS, abs=30 * PS) and width == pytest.approx(8 * NS, abs=60 * PS)


@pytest.mark.parametrize("spans, direction", [([], "up"), ([(20, 30)], "up"), ([(4, 12)], "down")])
def test_run_without_a_whole_strobe_fails(spans, direction):
    with pytest.raises(hop.sim.SimulationError):
        hop.strobe_time(strobe_waves(spans), CORNER, direction)


def test_two_strobes_fail():
    with pytest.raises(hop.sim.SimulationError):
        hop.strobe_time(strobe_waves([(2, 6), (10, 14)]), CORNER, "up")


def test_strobe_high_from_the_start_fails():
    with pytest.raises(hop.sim.SimulationError):
        hop.strobe_time(strobe_waves([(-1, 6)]), CORNER, "up")


# null window and the detector error through a hop

def test_null_window_ends_before_the_hop():
    # A shift after the window's end is not the null's
    waves = hop_waves(every_phase(6 * PS))
    worst, count = hop.judge(waves, PERIOD, HOP_AT - 4 * NS, until=HOP_AT)
    assert worst / PS == pytest.approx(0.0, abs=0.01)
    assert count == 0
    worst, _ = hop.judge(waves, PERIOD, HOP_AT - 4 * NS)
    assert worst / PS == pytest.approx(6.0, abs=0.01)


def loop_waves(shift):
    """b0 and b4 whose falling edge meets the next b0 rising edge, b4 late by shift after HOP_AT."""
    waves = hop_waves({"xdll.ph4": 0.0})
    time = waves["time"]
    origin = START + PERIOD * np.arange(-1, int(STOP / PERIOD) + 2)
    rises = origin + INSERTION
    falls = rises + PERIOD + (rises + PERIOD >= HOP_AT) * shift
    waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"] = pair(time, falls - PERIOD / 2, falls)
    return waves


@pytest.mark.parametrize("shift", [5 * PS, -3 * PS])
def test_loop_shift_reads_the_feedback_move(shift):
    ref, shifts = hop.loop_shift(loop_waves(shift), PERIOD, HOP_AT, HOP_AT + 5 * NS)
    assert ref[0] >= HOP_AT and ref[-1] < HOP_AT + 5 * NS
    assert shifts[-1] / PS == pytest.approx(shift / PS, abs=0.05)
    assert np.min(np.abs(shifts)) / PS == pytest.approx(0.0, abs=0.05) or shifts[0] / PS == pytest.approx(shift / PS, abs=0.05)


def test_loop_shift_without_a_reference_window_fails():
    with pytest.raises(hop.sim.SimulationError):
        hop.loop_shift(loop_waves(5 * PS), PERIOD, 0.5 * NS, 5 * NS)


def test_difference_is_a_share_of_the_largest_shift():
    measured = np.array([0.0, 20.0, -10.0, 2.0]) * PS
    modelled = np.array([0.0, 16.0, -10.0, 2.0]) * PS
    assert hop.difference(modelled, measured) == pytest.approx(20.0)
    # The same difference in the other order
    assert hop.difference(measured, modelled) == pytest.approx(25.0)


def test_difference_of_a_small_hop_is_a_share_of_15_ps():
    measured = np.array([0.0, 6.0, -3.0]) * PS
    modelled = np.array([0.0, 3.0, -3.0]) * PS
    assert hop.difference(modelled, measured) == pytest.approx(20.0)


@pytest.mark.parametrize("modelled, measured", [
    ([], []), ([1e-12, 2e-12], [1e-12]), ([1e-12, float("nan")], [1e-12, 2e-12])])
def test_difference_fails_on_garbled_trajectories(modelled, measured):
    with pytest.raises(hop.sim.SimulationError):
        hop.difference(modelled, measured)


def test_lock_clocks_put_each_hop_past_its_threshold():
    delays = np.full((4, 2), np.nan)
    delays[1] = (240 * PS, 320 * PS)
    delays[2] = (300 * PS, 400 * PS)
    clocks = hop.lock_clocks(delays)
    # 1/D linear in x: band 1 at x = 1.1 and band 2 at x = -0.1
    assert 1 / (2 * clocks["up"]) == pytest.approx(1 / (1 / 240 + 1.1 * (1 / 320 - 1 / 240)) * PS, rel=1e-9)
    assert 1 / (2 * clocks["down"]) == pytest.approx(1 / (1 / 300 - 0.1 * (1 / 400 - 1 / 300)) * PS, rel=1e-9)
    assert clocks["up"] < 1 / (2 * 320 * PS) and clocks["down"] > 1 / (2 * 300 * PS)


def two_poles(first, second):
    """A step through two cascaded poles, on the model's wave grid."""
    times = np.arange(0.0, 12.5 * NS, 20 * PS)
    share = 1 - (first * np.exp(-times / first) - second * np.exp(-times / second)) / (first - second)
    return {"time": times.tolist(), "share": share.tolist()}


def hop_clock(params, direction):
    old, _, x = hop.HOPS[direction]
    inverse = 1 / params.delay[old]
    return (inverse[0] + x * (inverse[1] - inverse[0])) / 2


@pytest.mark.parametrize("direction, sign", [("up", 1), ("down", -1)])
def test_model_hop_with_a_fast_band_step_leads_the_preset(direction, sign):
    # The band current moves ahead of vctrl: less current and a late line going up, more current and an early one
    # going down, before the preset catches up
    params = hop.model.design()
    shifts = hop.model_shift(params, hop_clock(params, direction), direction, 40, 100 * PS, 6)
    assert shifts.size == 40
    assert np.max(sign * shifts[:5]) > 3 * PS


@pytest.mark.parametrize("direction, sign", [("up", 1), ("down", -1)])
def test_model_hop_with_a_slow_band_step_lags_the_preset(direction, sign):
    params = hop.model.design()
    slow = two_poles(3.0 * NS, 1.0 * NS)
    params = dataclasses.replace(params, band_waves={"up": slow, "down": slow})
    shifts = hop.model_shift(params, hop_clock(params, direction), direction, 40, 100 * PS, 6)
    assert np.max(-sign * shifts[:8]) > 5 * PS
