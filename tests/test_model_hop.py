"""Model hop path tests."""

import dataclasses
import math

import numpy as np
import pytest

from dll import band_bus, blocks, line, model, sim

PS = 1e-12
NS = 1e-9


def pole(tau, stop=12.5 * NS):
    times = np.arange(0.0, stop, 20 * PS)
    return {"time": times.tolist(), "share": (1 - np.exp(-times / tau)).tolist()}


INSTANT = {"time": [0.0, 1e-9], "share": [1.0, 1.0]}


def held(params, **changes):
    """Design parameters with no lag, so the line follows vctrl and the band wave at once."""
    return dataclasses.replace(params, **({"lag_waves": {"rise": INSTANT, "fall": INSTANT}} | changes))


# band path

@pytest.mark.parametrize("old, new", [(1, 2), (2, 1)])
def test_band_step_moves_1_over_d_along_its_wave(old, new):
    params = held(model.design(), band_waves={"up": pole(1.0 * NS), "down": pole(3.0 * NS)})
    fclk = 2.0e9
    core = model.Core(params, fclk, band=old, vctrl=params.v_up)
    x = params.x_of(params.v_up)
    reciprocal = [1 / params.delay[band, 0] + x * (1 / params.delay[band, 1] - 1 / params.delay[band, 0])
                  for band in (old, new)]
    tau = 1.0 * NS if new > old else 3.0 * NS
    core.change_band(new)
    for index in range(1, 12):
        core.step(pd_en=False)
        weight = 1 - math.exp(-index / fclk / tau)
        expected = 1 / (weight * reciprocal[1] + (1 - weight) * reciprocal[0])
        assert core.delay == pytest.approx(expected, rel=2e-3)


def test_band_step_reads_its_wave_from_the_given_time():
    params = held(model.design(), band_waves={"up": pole(1.0 * NS), "down": pole(1.0 * NS)})
    early, late = (model.Core(params, 2.0e9, band=1, vctrl=params.v_up) for _ in range(2))
    early.change_band(2)
    late.change_band(2, elapsed=1.0 * NS)
    for _ in range(2):
        early.step(pd_en=False)
    late.step(pd_en=False)
    # 1.5 ns into the wave either way, less 0.5 ns of the early one
    assert late.delay > early.delay


def test_band_step_without_waves_fails():
    params = dataclasses.replace(model.design(), band_waves=None, join_waves=None, join_lag=None)
    core = model.Core(params, 2.0e9, band=1)
    with pytest.raises(model.ParameterError):
        core.clock_cycle(band=2)


# preset path

@pytest.mark.parametrize("name, up, down, start", [("up", True, False, 0.72), ("dn", False, True, 0.48),
                                                    ("lo", True, True, 0.70)])
def test_preset_moves_vctrl_along_its_wave(name, up, down, start):
    waves = {"up": pole(1.0 * NS), "dn": pole(2.0 * NS), "lo": pole(0.5 * NS)}
    params = held(model.design(), preset_waves=waves)
    core = model.Core(params, 2.0e9, band=1, vctrl=start)
    tap = getattr(params, model.PRESET_TAPS[name])
    core.start_preset(name)
    for index in range(1, 9):
        core.step(pd_en=False)
        made = blocks.share_at(waves[name], index * 0.5 * NS)
        assert core.vctrl == pytest.approx(start + made * (tap - start), abs=1e-6)
    # a whole clk_ctrl cycle, with the wave's own opening step at its end
    core = model.Core(params, 2.0e9, band=1, vctrl=start)
    core.clock_cycle(band=1, preset_up=up, preset_dn=down, pd_en=False)
    opening = blocks.share_at(waves[name], params.preset_strobe + model.PRESET_OPENING) - blocks.share_at(
        waves[name], params.preset_strobe)
    made = blocks.share_at(waves[name], 8.0 * NS) + opening
    assert core.vctrl == pytest.approx(start + made * (tap - start), abs=1e-6)


def test_opening_step_is_added_when_the_strobe_ends():
    wave = pole(1.0 * NS)
    strobe = 16 / 1.5e9
    shares = np.array(wave["share"])
    # 4 % back towards the start once the switch opens
    shares[np.array(wave["time"]) > strobe + 0.2 * NS] -= 0.04
    wave = {"time": wave["time"], "share": shares.tolist()}
    params = held(model.design(), preset_waves={"up": wave, "dn": wave, "lo": wave})
    core = model.Core(params, 2.0e9, band=1, vctrl=0.72)
    core.clock_cycle(band=1, preset_up=True, pd_en=False)
    tap = params.v_up
    before = 0.72 + (1 - math.exp(-8.0)) * (tap - 0.72)
    assert core.vctrl == pytest.approx(before - 0.04 * (tap - 0.72), abs=1e-5)


def test_pump_charge_fades_through_the_preset():
    params = held(model.design())
    held_core, running = (model.Core(params, 2.0e9, band=1, vctrl=0.72) for _ in range(2))
    for core, hold in ((held_core, True), (running, False)):
        core.offset = 20 * PS
        core.start_preset("up")
        core.step(pd_hold=hold)
    # a late error sinks charge, which the preset buffer has not yet made up after one cycle
    assert running.vctrl < held_core.vctrl


def test_preset_without_waves_fails():
    params = dataclasses.replace(model.design(), preset_waves=None)
    core = model.Core(params, 2.0e9, band=1)
    with pytest.raises(model.ParameterError):
        core.clock_cycle(band=1, preset_up=True, preset_dn=True)


# waves

def test_step_wave_of_an_exponential():
    time = np.linspace(0.0, 12 * NS, 2401)
    value = 0.5 + 0.2 * (time > NS) * (1 - np.exp(-(time - NS) / (2 * NS)))
    times, shares = blocks.step_wave(time, value, NS)
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    wave = {"time": times, "share": shares}
    assert blocks.share_at(wave, 2 * NS) == pytest.approx((1 - math.exp(-1)) / (1 - math.exp(-5.5)), rel=0.01)
    assert model.rise_time({"time": times, "share": shares / shares[-1]}) == pytest.approx(2 * NS, rel=0.02)
    # the same step falling, with its target given
    times, shares = blocks.step_wave(time, 1.0 - value, NS, target=0.3)
    assert blocks.share_at({"time": times, "share": shares}, 2 * NS) == pytest.approx(1 - math.exp(-1), rel=0.01)


@pytest.mark.parametrize("time, value, start", [
    (np.linspace(0, 1e-8, 100), np.full(100, 0.6), 1e-9),
    (np.linspace(0, 1e-8, 100), np.r_[np.zeros(50), np.full(49, 1.0), np.nan], 1e-9),
    (np.linspace(0, 1e-8, 100), np.r_[np.zeros(50), np.ones(50)], 2e-8),
    (np.linspace(1e-8, 0, 100), np.r_[np.zeros(50), np.ones(50)], 1e-9),
])
def test_step_wave_fails_on_garbled_waveforms(time, value, start):
    with pytest.raises(sim.SimulationError):
        blocks.step_wave(time, value, start)


def test_step_share_of_a_band_step():
    period = 500 * PS
    times = np.arange(40) * period
    step_at = 8.2 * NS
    before, after = 250 * PS, 320 * PS
    stamps = times + before / 2
    weight = np.clip(1 - np.exp(-(stamps - step_at) / NS), 0, 1) * (stamps > step_at)
    delays = 1 / (1 / before + weight * (1 / after - 1 / before))
    ends, shares, drift = line.step_share(times, delays, step_at, before, final=1.2 * NS)
    assert ends[0] == 0 and shares[0] == 0
    # each delay stamped half way through the line, later once the delay has grown
    later = times + delays / 2 > step_at
    assert ends[1:] == pytest.approx(times[later] + delays[later] / 2 - step_at, abs=1e-15)
    assert shares[1:] == pytest.approx(weight[later], abs=1e-4)
    assert abs(drift) < 1e-3


def test_staircase_reads_each_step_against_the_one_before():
    # 250 ps, then 320 ps after 10 ns and 280 ps after 20 ns, each reached along a 1 ns pole of 1/D
    period = 500 * PS
    times = np.arange(60) * period
    starts, holds = [0.0, 10 * NS, 20 * NS], [10 * NS, 10 * NS, 10 * NS]
    levels = [250 * PS, 320 * PS, 280 * PS]
    reciprocal = np.full(times.size, 1 / levels[0])
    for index in (1, 2):
        made = np.clip(1 - np.exp(-(times + 140 * PS - starts[index]) / NS), 0, 1) * (times + 140 * PS > starts[index])
        reciprocal += made * (1 / levels[index] - 1 / levels[index - 1])
    found = line.staircase_shares(times, 1 / reciprocal, starts, holds)
    assert len(found) == 2
    for ends, shares, _ in found:
        index = np.argmin(np.abs(ends - 2 * NS))
        assert shares[index] == pytest.approx(1 - math.exp(-ends[index] / NS), abs=0.03)
        assert shares[-1] == pytest.approx(1.0, abs=0.01)
    # the second step falls in delay, and reads as a rising share of its own step all the same
    assert found[1][1][-1] > 0.9


def test_staircase_without_delays_before_a_step_fails():
    times = np.arange(10) * 500 * PS
    with pytest.raises(sim.SimulationError):
        line.staircase_shares(times, np.full(10, 250 * PS), [0.0, 20 * NS], [20 * NS, 5 * NS])


@pytest.mark.parametrize("delays", [np.full(40, 250 * PS), np.r_[np.full(39, 250 * PS), np.nan], np.full(3, 250 * PS)])
def test_step_share_fails_on_garbled_delays(delays):
    times = np.arange(delays.size) * 500 * PS
    with pytest.raises(sim.SimulationError):
        line.step_share(times, delays, 8.2 * NS, 250 * PS)


@pytest.mark.parametrize("wave", [{"time": [0, 1e-9]}, {"time": [1e-10, 1e-9], "share": [0, 1]},
                                  {"time": [0, 1e-9, 5e-10], "share": [0, 1, 1]}, "lag"])
def test_garbled_wave_fails(wave):
    with pytest.raises(model.ParameterError):
        model.check_wave("wave", wave)


# band bus

def test_band_bus_round_trip_and_one_bit_hops():
    codes = [band_bus.code(band) for band in range(4)]
    assert codes == [0, 1, 3, 2]
    assert [band_bus.number(code) for code in codes] == [0, 1, 2, 3]
    for low, high in zip(codes, codes[1:]):
        assert bin(low ^ high).count("1") == 1
    assert band_bus.levels(2, 1.2) == {"band0": 1.2, "band1": 1.2}
    assert band_bus.levels(3, 1.2) == {"band0": 0.0, "band1": 1.2}


@pytest.mark.parametrize("value", [-1, 4])
def test_band_bus_out_of_range_fails(value):
    with pytest.raises(ValueError):
        band_bus.code(value)
    with pytest.raises(ValueError):
        band_bus.number(value)


# vctrl path

def test_line_follows_vctrl_along_the_step_response_of_its_direction():
    slow, fast = pole(2.0 * NS), pole(0.5 * NS)
    params = dataclasses.replace(model.design(), lag_waves={"rise": slow, "fall": fast})
    fclk = 2.0e9
    for direction, target in (("rise", params.v_dn), ("fall", params.v_up)):
        core = model.Core(params, fclk, band=1, vctrl=0.6)
        core.vctrl = target
        core.step(pd_en=False)
        core.step(pd_en=False)
        tau = 2.0 * NS if direction == "rise" else 0.5 * NS
        # the change is read a quarter period after it, and once more a period later
        expected = 0.6 + (target - 0.6) * (1 - math.exp(-1.25 * 0.5 * NS / tau))
        assert core.drive == pytest.approx(expected, abs=2e-5)


def test_overshoot_of_the_step_response_reaches_the_line():
    wave = {"time": [0.0, 1.0 * NS, 2.0 * NS, 4.0 * NS, 8.0 * NS], "share": [0.0, 0.8, 1.1, 1.0, 1.0]}
    params = dataclasses.replace(model.design(), lag_waves={"rise": wave, "fall": wave})
    core = model.Core(params, 2.0e9, band=1, vctrl=0.55)
    core.vctrl = 0.65
    drives = [core.drive]
    for _ in range(12):
        core.step(pd_en=False)
        drives.append(core.drive)
    assert max(drives) == pytest.approx(0.55 + 0.1 * 1.1, abs=2e-3)
    assert drives[-1] == pytest.approx(0.65, abs=1e-6)


# the two shares at their join

def pole_from(start, tau, times):
    return np.where(times >= start, 1 - np.exp(-(times - start) / tau), 0.0)


def seen_through(lag_start, lag_tau, current_tau, stamps):
    """1/D shares at the stamps of a current share along a pole, through a lag that is a pole starting at lag_start."""
    fine = np.arange(-2 * NS, 20 * NS, 1 * PS)
    impulse = np.diff(pole_from(lag_start, lag_tau, fine), prepend=0.0)
    return np.array([np.sum(impulse * pole_from(0.0, current_tau, stamp - fine)) for stamp in stamps])


@pytest.mark.parametrize("lag_start, lag_tau", [(-0.1 * NS, 0.2 * NS), (0.1 * NS, 0.4 * NS)])
def test_lag_after_the_join_from_two_steps(lag_start, lag_tau):
    # two band steps, one fast and one slow, read once a cycle at unequal phases
    grid = np.arange(0.0, 12 * NS, 20 * PS)
    pairs = []
    for current_tau, phase in ((1.8 * NS, 0.13 * NS), (3.2 * NS, 0.41 * NS)):
        stamps = np.concatenate([[0.0], phase + np.arange(22) * 0.55 * NS])
        current = {"time": grid.tolist(), "share": pole_from(0.0, current_tau, grid).tolist()}
        delay = {"time": stamps.tolist(), "share": seen_through(lag_start, lag_tau, current_tau, stamps).tolist()}
        pairs.append((current, delay))
    lag, misfits = blocks.join_lag(pairs)
    assert max(misfits) < 4e-3
    # 63 % of the lag where the pole makes it, within a tenth of its time constant
    assert model.rise_time(lag) == pytest.approx(lag_start + lag_tau, abs=0.1 * NS)
    assert lag["share"][-1] == pytest.approx(1.0) and lag["time"][0] < 0


def test_lag_fit_reports_a_step_it_was_not_fitted_to():
    grid = np.arange(0.0, 12 * NS, 20 * PS)
    stamps = np.concatenate([[0.0], 0.2 * NS + np.arange(22) * 0.55 * NS])
    current = {"time": grid.tolist(), "share": pole_from(0.0, 1.8 * NS, grid).tolist()}
    fitted = {"time": stamps.tolist(), "share": seen_through(0.0, 0.2 * NS, 1.8 * NS, stamps).tolist()}
    # the same current seen through a lag four times longer
    other = {"time": stamps.tolist(), "share": seen_through(0.0, 0.8 * NS, 1.8 * NS, stamps).tolist()}
    _, misfits = blocks.join_lag([(current, fitted)], [(current, other)])
    assert misfits[0] < 4e-3 < 0.02 < misfits[1]


@pytest.mark.parametrize("broken", ["nan", "unordered", "short"])
def test_lag_fit_of_garbled_steps_fails(broken):
    grid = np.arange(0.0, 12 * NS, 20 * PS)
    stamps = np.concatenate([[0.0], 0.2 * NS + np.arange(22) * 0.55 * NS])
    shares = pole_from(0.0, 1.8 * NS, stamps)
    if broken == "nan":
        shares[5] = np.nan
    elif broken == "unordered":
        stamps[[4, 5]] = stamps[[5, 4]]
    else:
        stamps, shares = stamps[:4], shares[:4]
    current = {"time": grid.tolist(), "share": pole_from(0.0, 1.8 * NS, grid).tolist()}
    with pytest.raises(sim.SimulationError):
        blocks.join_lag([(current, {"time": stamps.tolist(), "share": shares.tolist()})])


@pytest.mark.parametrize("before, after", [(1.0e-3, 0.8e-3), (0.8e-3, 1.0e-3)])
def test_tail_current_share_of_a_step(before, after):
    time = np.arange(0.0, 24 * NS, 10 * PS)
    current = before + (after - before) * pole_from(8 * NS, 1.5 * NS, time)
    wave = blocks.join_share(time, current, 8 * NS, 16 * NS)
    assert wave["time"][0] == 0 and wave["share"][0] == pytest.approx(0.0, abs=1e-9)
    assert blocks.share_at(wave, 1.5 * NS) == pytest.approx((1 - math.exp(-1)) / (1 - math.exp(-16 / 1.5)), rel=1e-3)


def test_tail_current_share_of_a_hold_that_ends_just_past_its_waveform():
    time = np.linspace(0.0, 24 * NS - 20 * 1e-15, 2401)
    current = 1e-3 - 0.2e-3 * pole_from(8 * NS, 1.5 * NS, time)
    wave = blocks.join_share(time, current, 8 * NS, 16 * NS)
    assert blocks.share_at(wave, 1.5 * NS) == pytest.approx((1 - math.exp(-1)) / (1 - math.exp(-16 / 1.5)), rel=1e-3)


@pytest.mark.parametrize("case", ["flat", "outside", "short", "nan"])
def test_tail_current_share_of_a_garbled_step_fails(case):
    time = np.arange(0.0, 24 * NS, 10 * PS)
    current = 1e-3 + 0.2e-3 * pole_from(8 * NS, 1.5 * NS, time)
    step_at, hold = 8 * NS, 16 * NS
    if case == "flat":
        current = np.full_like(time, 1e-3)
    elif case == "outside":
        hold = 20 * NS
    elif case == "short":
        time, current = time[:-10], current[:-10]
    else:
        current[100] = np.nan
    with pytest.raises(sim.SimulationError):
        blocks.join_share(time, current, step_at, hold)


def two_point_lag(late):
    """Half of the tail current's move reaches the line at once and half a given time later."""
    return {"time": [0.0, late - 1 * PS, late], "share": [0.5, 0.5, 1.0]}


def joined(late):
    """Design parameters whose band step and vctrl reach the tail current at once, with the lag after the join."""
    return held(model.design(), band_waves={"up": INSTANT, "down": INSTANT},
                join_waves={name: INSTANT for name in ("rise", "fall", "up", "down")}, join_lag=two_point_lag(late))


def test_cross_term_of_a_lag_after_the_join():
    # the band steps with vctrl 40 mV lower at once; a lag of two halves, 2 ns apart, sees both moves half-way for
    # 2 ns: L(w u) - L(w) L(u) = (w0 - w1)(u0 - u1) / 4
    params = joined(2 * NS)
    core = model.Core(params, 2.0e9, band=1, vctrl=0.66)
    core.change_band(2)
    core.vctrl = 0.62
    core.step(pd_en=False)
    assert core.cross_term() == pytest.approx(0.25 * (1 - 0) * (0.62 - 0.66), rel=1e-6)
    span = model.X_HI - model.X_LO
    slopes = [1 / params.delay[band, 1] - 1 / params.delay[band, 0] for band in (1, 2)]
    plain = params.settled_delay(2, core.drive, core.temp, core.period, 1, 1.0)
    shift = 0.25 * -0.04 / (params.vdd * span) * (slopes[1] - slopes[0])
    assert 1 / core.delay == pytest.approx(1 / plain + shift, rel=1e-9)
    # once the later half has passed, the product and the products of each share agree again
    for _ in range(4):
        core.step(pd_en=False)
    assert core.cross_term() == pytest.approx(0.0, abs=1e-12)


def test_no_cross_term_without_a_lag_after_the_join():
    params = joined(2 * NS)
    params = dataclasses.replace(params, join_lag=INSTANT)
    core = model.Core(params, 2.0e9, band=1, vctrl=0.66)
    core.change_band(2)
    core.vctrl = 0.62
    core.step(pd_en=False)
    assert core.cross_term() == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("missing", ["join_waves", "join_lag"])
def test_band_waves_without_the_join_fail(missing):
    with pytest.raises(model.ParameterError):
        dataclasses.replace(model.design(), **{missing: None})
