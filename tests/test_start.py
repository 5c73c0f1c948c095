"""Cold start bench tests."""

import re

import numpy as np
import pytest

import waves

from dll import sim

PS = 1e-12
NS = 1e-9
MV = 1e-3
VDD = 1.2
PERIOD = 500 * PS
STEP = 2 * PS
V_LO, V_HI = 0.5, 0.7
TAU = 0.5 * NS
RAMP = 10 * PS
# Start of the line's cycles, and its stage delay (four stages, so the detector sees 180 ps)
ORIGIN = 100 * PS
STAGE = 45 * PS
TAPS = ["ph0", "ph1", "ph2", "ph3", "xdll.ph4"]

start = waves.bench("start")

FALL = start.CTRL_DIVIDE * PERIOD
ENABLE_AT = FALL + start.EDGE / 2
STROBE_AT = start.EDGE / 2


def edge(time, begin, low, high):
    """A level that moves from low to high over one strobe edge starting at begin."""
    return low + (high - low) * np.clip((time - begin) / start.EDGE, 0.0, 1.0)


def pulse(time, begin, width):
    """A detector output pair, positive between begin and begin + width."""
    plus, minus = waves.pair(time, [begin], [begin + width], RAMP)
    return plus, minus


def taps(time, stage_at):
    """Line taps whose stage delay is stage_at(cycle start), rising edges on every tap, falls half a period later."""
    origins = ORIGIN + PERIOD * np.arange(0, int(time[-1] / PERIOD) + 2)
    stages = np.array([stage_at(origin) for origin in origins])
    found = {}
    for tap, name in enumerate(TAPS):
        rises = origins + tap * stages
        found[f"v({name}_p)"], found[f"v({name}_n)"] = waves.pair(time, rises, rises + PERIOD / 2, RAMP)
    return found


def cold_start(offset=2 * MV, width_cycles=None, enable_shift=0.0, second_enable=False, kick=8 * MV,
               late_at=8.52 * NS, early_at=8.50 * NS, step=14 * MV, stop=FALL + 2 * PERIOD, stage_at=None,
               start_level=V_HI):
    """Waveforms of a cold start: strobes from 0 for width_cycles periods, pd_en as they fall, vctrl settling
    from start_level towards V_lo + offset, a release kick 50 to 200 ps after pd_en and a pump step during the
    first pulse pair."""
    time = np.arange(0.0, stop, STEP)
    fall = (width_cycles or start.CTRL_DIVIDE) * PERIOD
    strobe = edge(time, 0.0, 0.0, VDD) - edge(time, fall, 0.0, VDD)
    found = {"time": time, "v(preset_up)": strobe, "v(preset_dn)": strobe.copy(), "v(pd_hold)": strobe.copy()}
    enable = edge(time, FALL + enable_shift, 0.0, VDD)
    if second_enable:
        enable = enable - edge(time, FALL + 300 * PS, 0.0, VDD) + edge(time, FALL + 600 * PS, 0.0, VDD)
    found["v(pd_en)"] = enable

    # vctrl: exponential preset, release kick, one pump step
    target = V_LO + offset
    settled = target + (start_level - target) * np.exp(-np.clip(time - STROBE_AT, 0.0, None) / TAU)
    released = kick * np.clip((time - (ENABLE_AT + 50 * PS)) / (150 * PS), 0.0, 1.0)
    pumped = step * np.clip((time - min(late_at, early_at)) / (80 * PS), 0.0, 1.0)
    found["v(vctrl)"] = settled + released + pumped
    found["v(xdll.v_lo)"] = np.full_like(time, V_LO)
    found["v(xdll.xwin.v_hi)"] = np.full_like(time, V_HI)
    found["v(xdll.late_p)"], found["v(xdll.late_n)"] = pulse(time, late_at, 80 * PS)
    found["v(xdll.early_p)"], found["v(xdll.early_n)"] = pulse(time, early_at, 100 * PS)
    found.update(taps(time, stage_at or (lambda origin: STAGE)))
    return found


def settled_error(offset, start_level=V_HI):
    target = V_LO + offset
    return offset + (start_level - target) * np.exp(-(ENABLE_AT - STROBE_AT) / TAU)


# controller strobes

def pwl_crossings(text, level):
    values = [float(number) for number in re.findall(r"[-+0-9.e]+", text)]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    index = np.flatnonzero((levels[:-1] - level) * (levels[1:] - level) < 0)
    slope = (times[index + 1] - times[index]) / (levels[index + 1] - levels[index])
    return times[index] + (level - levels[index]) * slope


def test_strobes_last_one_controller_period_and_pd_en_rises_as_they_fall():
    sources = start.sources(VDD, PERIOD)
    assert set(sources) == {"preset_up", "preset_dn", "pd_hold", "pd_en"}
    for name in start.STROBES:
        rise, fall = pwl_crossings(sources[name], VDD / 2)
        assert fall - rise == pytest.approx(16 * PERIOD, abs=0.01 * PS)
        (enable,) = pwl_crossings(sources["pd_en"], VDD / 2)
        assert enable == pytest.approx(fall, abs=0.01 * PS)


def test_enable_time_of_a_cold_start():
    enable_at, strobe_at = start.enable_time(cold_start(), VDD, PERIOD)
    assert enable_at == pytest.approx(ENABLE_AT, abs=0.1 * PS)
    assert strobe_at == pytest.approx(STROBE_AT, abs=0.1 * PS)


@pytest.mark.parametrize("cycles", [15, 17])
def test_strobes_of_another_length_fail(cycles):
    with pytest.raises(sim.SimulationError, match="not 16 periods"):
        start.enable_time(cold_start(width_cycles=cycles), VDD, PERIOD)


@pytest.mark.parametrize("shift", [50 * PS, -50 * PS])
def test_pd_en_away_from_the_strobes_fall_fails(shift):
    with pytest.raises(sim.SimulationError, match="from pd_en"):
        start.enable_time(cold_start(enable_shift=shift), VDD, PERIOD)


def test_pd_en_rising_twice_fails():
    with pytest.raises(sim.SimulationError, match="pd_en rose 2 times"):
        start.enable_time(cold_start(second_enable=True), VDD, PERIOD)


def test_missing_strobe_fails():
    found = cold_start()
    del found["v(pd_hold)"]
    with pytest.raises(sim.SimulationError, match="no v.pd_hold."):
        start.enable_time(found, VDD, PERIOD)


# preset error

@pytest.mark.parametrize("offset", [3 * MV, -3 * MV])
def test_preset_error_keeps_its_sign(offset):
    found = start.preset_error(cold_start(offset=offset), ENABLE_AT, STROBE_AT)
    assert found == pytest.approx(settled_error(offset), abs=0.01 * MV)


def test_preset_error_reads_v_lo_of_the_same_run():
    found = cold_start(offset=0.0)
    found["v(xdll.v_lo)"] = found["v(xdll.v_lo)"] - 4 * MV
    assert start.preset_error(found, ENABLE_AT, STROBE_AT) == pytest.approx(settled_error(0.0) + 4 * MV, abs=0.01 * MV)


def test_preset_error_is_read_before_the_release_kick():
    quiet = start.preset_error(cold_start(kick=0.0), ENABLE_AT, STROBE_AT)
    kicked = start.preset_error(cold_start(kick=8 * MV), ENABLE_AT, STROBE_AT)
    assert kicked == pytest.approx(quiet, abs=0.001 * MV)


def test_preset_that_did_not_start_from_v_hi_fails():
    with pytest.raises(sim.SimulationError, match="from V_hi"):
        start.preset_error(cold_start(start_level=V_LO), ENABLE_AT, STROBE_AT)


def test_preset_without_v_lo_fails():
    found = cold_start()
    del found["v(xdll.v_lo)"]
    with pytest.raises(sim.SimulationError, match="no v.xdll.v_lo."):
        start.preset_error(found, ENABLE_AT, STROBE_AT)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_garbled_vctrl_fails(garble):
    found = cold_start()
    if garble == "nan":
        found["v(vctrl)"][100] = np.nan
    else:
        found["v(vctrl)"] = found["v(vctrl)"][:-5]
    with pytest.raises(sim.SimulationError, match="finite value"):
        start.preset_error(found, ENABLE_AT, STROBE_AT)


def test_enable_outside_the_run_fails():
    with pytest.raises(sim.SimulationError, match="outside the run"):
        start.preset_error(cold_start(), 20 * NS, STROBE_AT)


# first pulse and first step

@pytest.mark.parametrize("late_at, early_at", [(8.52 * NS, 8.50 * NS), (8.50 * NS, 8.52 * NS)])
def test_first_pulse_is_the_earlier_side(late_at, early_at):
    found = cold_start(late_at=late_at, early_at=early_at)
    assert start.first_pulse(found, ENABLE_AT) == pytest.approx(8.50 * NS, abs=0.5 * PS)


def test_pulse_before_pd_en_is_left_out():
    found = cold_start()
    time = found["time"]
    early_p, early_n = waves.pair(time, [7.5 * NS, 8.53 * NS], [7.6 * NS, 8.63 * NS], RAMP)
    found["v(xdll.early_p)"], found["v(xdll.early_n)"] = early_p, early_n
    assert start.first_pulse(found, ENABLE_AT) == pytest.approx(8.52 * NS, abs=0.5 * PS)


def test_no_pulse_after_pd_en_fails():
    found = cold_start(late_at=7.0 * NS, early_at=7.2 * NS)
    with pytest.raises(sim.SimulationError, match="no pulse after pd_en"):
        start.first_pulse(found, ENABLE_AT)


@pytest.mark.parametrize("step", [14 * MV, -7 * MV])
def test_first_step_leaves_out_the_release_kick(step):
    first, rise, began = start.judge(cold_start(step=step), PERIOD, ENABLE_AT)
    assert first == pytest.approx(step, abs=0.01 * MV)
    assert began == pytest.approx(8.50 * NS - ENABLE_AT, abs=0.5 * PS)
    assert rise == pytest.approx(8 * MV + step, abs=0.01 * MV)


def test_run_ending_inside_the_first_pulse_fails():
    with pytest.raises(sim.SimulationError, match="before the first pump pulse was over"):
        start.judge(cold_start(stop=8.6 * NS), PERIOD, ENABLE_AT)


# expected step and minimum delay

def test_expected_step_of_one_early_pulse():
    assert start.expected_step(PERIOD, 180 * PS) == pytest.approx(175e-6 * 70 * PS / 1e-12)
    with pytest.raises(sim.SimulationError, match="not under half a period"):
        start.expected_step(PERIOD, 250 * PS)


def test_minimum_delay_after_the_preset_has_settled():
    # stage 60 ps during the preset, 45 ps from 4 ns on
    found = cold_start(stage_at=lambda origin: 60 * PS if origin < 4 * NS else STAGE)
    assert start.minimum_delay(found, PERIOD, ENABLE_AT) == pytest.approx(4 * STAGE, abs=0.05 * PS)


def test_minimum_delay_reads_the_cycles_just_before_pd_en():
    # the last cycle at the preset's stage starts half a period before the four cycles read
    found = cold_start(stage_at=lambda origin: 47 * PS if origin < ENABLE_AT - 5.5 * PERIOD else STAGE)
    assert start.minimum_delay(found, PERIOD, ENABLE_AT) == pytest.approx(4 * STAGE, abs=0.05 * PS)


@pytest.mark.parametrize("rate", [1.0 * PS / NS, -1.0 * PS / NS])
def test_line_still_moving_before_pd_en_fails(rate):
    # 4 ps/ns of delay moves the halves of the window 4 ps apart, over 2 % of the 70 ps early pulse
    found = cold_start(stage_at=lambda origin: STAGE + rate * origin)
    with pytest.raises(sim.SimulationError, match="not settled the line"):
        start.minimum_delay(found, PERIOD, ENABLE_AT)


@pytest.mark.parametrize("rate", [0.05 * PS / NS, -0.05 * PS / NS])
def test_line_creeping_before_pd_en_reads_its_mean(rate):
    # 0.2 ps/ns of delay: the halves 0.2 ps apart, and the mean of the four cycles taken
    found = cold_start(stage_at=lambda origin: STAGE + rate * origin)
    delay = start.minimum_delay(found, PERIOD, ENABLE_AT)
    assert abs(delay - 4 * STAGE) < 4 * abs(rate) * ENABLE_AT


def test_line_without_b4_fails():
    found = cold_start()
    del found["v(xdll.ph4_p)"]
    with pytest.raises(sim.SimulationError, match="no v.xdll.ph4_p."):
        start.minimum_delay(found, PERIOD, ENABLE_AT)
