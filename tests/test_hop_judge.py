"""Band hop judge tests."""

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


def test_run_that_ends_before_a_whole_strobe_has_none():
    assert hop.strobe_time(strobe_waves([]), CORNER, "up") is None
    assert hop.strobe_time(strobe_waves([(20, 30)]), CORNER, "up") is None
    assert hop.strobe_time(strobe_waves([(4, 12)]), CORNER, "down") is None


def test_two_strobes_fail():
    with pytest.raises(hop.sim.SimulationError):
        hop.strobe_time(strobe_waves([(2, 6), (10, 14)]), CORNER, "up")


def test_strobe_high_from_the_start_fails():
    with pytest.raises(hop.sim.SimulationError):
        hop.strobe_time(strobe_waves([(-1, 6)]), CORNER, "up")
