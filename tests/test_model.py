"""Loop model tests."""

import dataclasses
import math

import numpy as np
import pytest

from dll import blocks, model, sim

PS = 1e-12


INSTANT = {"time": [0.0, 1e-9], "share": [1.0, 1.0]}


def quiet(params, **changes):
    """Design parameters with a line that follows vctrl at once, unless changed."""
    return dataclasses.replace(params, **({"lag_waves": {"rise": INSTANT, "fall": INSTANT}} | changes))


def settled_core(params, fclk, error):
    """A core at its lock point in the band deepest in the window, started with a given phase error."""
    _, band, vctrl = min(model.lock_points(params, [fclk]), key=lambda point: abs(params.x_of(point[2]) - 0.5))
    core = model.Core(params, fclk, band=band, vctrl=vctrl)
    core.offset = error
    return core, band, vctrl


# phase step

@pytest.mark.parametrize("fclk", [1.5e9, 2.0e9])
@pytest.mark.parametrize("error", [20 * PS, -20 * PS])
def test_phase_step_decays_by_the_loop_gain(fclk, error):
    params = quiet(model.design())
    core, band, vctrl = settled_core(params, fclk, error)
    gain = params.cycle_gain(band, vctrl, params.temp_ref)
    errors = np.array([core.step() for _ in range(6)])
    assert np.all(np.sign(errors) == np.sign(error))
    ratios = errors[1:] / errors[:-1]
    assert ratios == pytest.approx(np.full(5, 1 - gain), rel=0.01)
    assert 0.02 < gain < 0.2


def test_loop_gain_follows_pump_gain_and_capacitance():
    params = quiet(model.design())
    _, band, vctrl = settled_core(params, 2.0e9, 0.0)
    doubled = quiet(params, gain=2 * params.gain, c_int=params.c_int)
    halved_c = quiet(params, c_int=params.c_int / 2)
    base = params.cycle_gain(band, vctrl, 27.0)
    assert doubled.cycle_gain(band, vctrl, 27.0) == pytest.approx(2 * base, rel=1e-6)
    assert halved_c.cycle_gain(band, vctrl, 27.0) == pytest.approx(2 * base, rel=1e-6)


def test_slow_line_sinks_and_fast_line_sources():
    params = quiet(model.design())
    vctrl = params.v_lo + 0.1
    assert params.charge(20 * PS, vctrl, 0.5e-9) < 0
    assert params.charge(-20 * PS, vctrl, 0.5e-9) > 0
    assert params.charge(20 * PS, vctrl, 0.5e-9) == pytest.approx(-params.charge(-20 * PS, vctrl, 0.5e-9))


# static offset

@pytest.mark.parametrize("source_share", [1.05, 0.95])
def test_pump_mismatch_gives_its_static_offset(source_share):
    base = model.design()
    i_src = base.i_snk * source_share
    factor = base.gain / (0.5 * (i_src + base.i_snk))
    # zero-error charge exactly what the mismatch over the reset width gives, so no injection is left
    params = quiet(base, i_src=i_src, charge_zero=factor * (i_src - base.i_snk) * base.reset_width)
    core, _, _ = settled_core(params, 2.0e9, 10 * PS)
    for _ in range(600):
        core.step()
    # the weaker side's pulse must grow by the other's surplus over the reset width
    expected = (source_share - 1) * base.reset_width / min(source_share, 1.0)
    assert core.errors[-1] == pytest.approx(expected, abs=0.02 * PS)
    assert params.static_offset(core.vctrl, core.period) == pytest.approx(expected, rel=0.01)


def test_leakage_gives_an_early_offset():
    base = model.design()
    params = quiet(base, i_leak=np.full(3, 100e-9))
    core, _, _ = settled_core(params, 1.5e9, 0.0)
    for _ in range(800):
        core.step()
    # the pump must source the leakage over a period: e = -I_leak T / gain
    expected = -100e-9 / 1.5e9 / base.gain[0]
    assert core.errors[-1] == pytest.approx(expected, rel=0.02)


# bandwidth

def pole_kernel(tau, period=0.5e-9, count=model.KERNEL_CYCLES):
    return 1 - np.exp(-(np.arange(count) + 1) * period / tau)


def test_bandwidth_of_a_first_order_loop():
    share, margin = model.closed_loop_bandwidth(0.05, np.ones(model.KERNEL_CYCLES))
    assert share == pytest.approx(0.05 / (2 * math.pi), rel=0.05)
    assert margin > 85


def test_lag_costs_phase_margin():
    _, without = model.closed_loop_bandwidth(0.1, np.ones(model.KERNEL_CYCLES))
    _, lagging = model.closed_loop_bandwidth(0.1, pole_kernel(1.5e-9))
    assert lagging < without - 5


def test_dead_time_and_overshoot_cost_phase_margin():
    # a step response that waits a cycle and overshoots by 10 % before it settles
    kernel = np.r_[0.0, 0.6, 1.1, 1.05, np.ones(model.KERNEL_CYCLES - 4)]
    _, smooth = model.closed_loop_bandwidth(0.2, pole_kernel(0.5e-9))
    _, ringing = model.closed_loop_bandwidth(0.2, kernel)
    assert ringing < smooth - 5


def test_bandwidth_rejects_an_unstable_gain():
    with pytest.raises(model.ParameterError):
        model.closed_loop_bandwidth(2.5, np.ones(4))
    with pytest.raises(model.ParameterError):
        model.closed_loop_bandwidth(-0.1, np.ones(4))
    with pytest.raises(model.ParameterError):
        model.closed_loop_bandwidth(0.1, [0.5, float("nan")])


def test_design_bandwidths_sit_in_the_plan():
    found = model.bandwidths(model.design(), np.linspace(1.5e9, 2.0e9, 11))
    widths = [row[3] for row in found]
    assert 15e6 < min(widths) < max(widths) < 35e6


# parameters

@pytest.mark.parametrize("change", [
    {"gain": np.array([1.8e-4, np.nan, 1.8e-4])},
    {"c_int": np.array([1e-12, 1e-12])},
    {"c_int": np.array([1e-12, -1e-12, 1e-12])},
    {"delay": np.ones((3, 2)) * 1e-10},
    {"delay": np.array([[2e-10, 1.5e-10]] * 4)},
    {"lag_waves": {"rise": {"time": [0, 1e-9], "share": [0, float("nan")]}, "fall": INSTANT}},
    {"lag_waves": {"rise": INSTANT}},
    {"preset_strobe": 0.0},
    {"preset_waves": {"up": {"time": [0, 1e-9], "share": [0, 1]}}},
    {"band_waves": {"up": {"time": [0, 1e-9], "share": [0, 1]}, "down": {"time": [1e-9, 0], "share": [0, 1]}}},
    {"band_waves": {"up": {"time": [0, 1e-9], "share": [0, float("nan")]},
                    "down": {"time": [0, 1e-9], "share": [0, 1]}}},
    {"reset_width": "60p"},
    {"temp_coeff": (1e-3,)},
    {"v_up": 0.9},
    {"clocks": np.array([4e-10, np.nan, 6e-10, 8e-10])},
    {"period_slope": None},
])
def test_garbled_parameter_fails(change):
    with pytest.raises(model.ParameterError):
        dataclasses.replace(model.design(), **change)


def test_missing_parameter_fails():
    fields = {field.name: getattr(model.design(), field.name) for field in dataclasses.fields(model.Params)}
    fields.pop("lag_waves")
    with pytest.raises(TypeError):
        model.Params(**fields)


def test_unmeasured_band_fails_when_entered():
    delay = model.design().delay.copy()
    clocks = model.design().clocks.copy()
    delay[2] = clocks[2] = np.nan
    params = dataclasses.replace(model.design(), delay=delay, clocks=clocks)
    assert params.settled_delay(1, params.v_lo, 27.0, 0.5e-9) > 0
    with pytest.raises(model.ParameterError):
        params.settled_delay(2, params.v_lo, 27.0, 0.5e-9)


# agreement

def test_agreement_is_the_largest_difference_over_the_first_error():
    measured = np.array([40.0, 30.0, 20.0, 10.0]) * PS
    modelled = np.array([40.0, 28.0, 22.0, 14.0]) * PS
    assert model.agreement(modelled, measured, measured[0]) == pytest.approx(10.0)
    assert model.agreement(measured, modelled, measured[0]) == pytest.approx(10.0)
    assert model.agreement(-modelled, -measured, -measured[0]) == pytest.approx(10.0)


@pytest.mark.parametrize("modelled", [np.zeros(3), np.array([1.0, np.nan, 0.0, 0.0]), np.array([])])
def test_agreement_fails_on_garbled_trajectories(modelled):
    with pytest.raises(model.ParameterError):
        model.agreement(modelled, np.zeros(4), 40 * PS)


def test_step_response_starts_at_the_given_error():
    params = quiet(model.design())
    _, band, vctrl = settled_core(params, 2.0e9, 0.0)
    errors = model.step_response(params, 2.0e9, band, vctrl + 0.05, 40, 3, first_error=45 * PS, first_at=5)
    assert errors[5] == pytest.approx(45 * PS, abs=0.05 * PS)
    assert abs(errors[-1]) < abs(errors[5])


# block figures

def test_time_constant_of_an_exponential():
    time = np.linspace(0, 12e-9, 1201)
    start, tau = 1e-9, 1.4e-9
    value = 0.5 + 0.03 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    assert blocks.time_constant(time, value, start) == pytest.approx(tau, rel=0.01)
    assert blocks.time_constant(time, 1.0 - value, start) == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("value", [np.full(50, 0.5), np.array([0.5] * 49 + [np.nan]), np.array([])])
def test_time_constant_fails_without_a_step(value):
    with pytest.raises(sim.SimulationError):
        blocks.time_constant(np.linspace(0, 1e-8, value.size), value, 1e-9)


def test_temperature_fit_through_three_points():
    temps = [-40.0, 27.0, 125.0]
    delays = [200e-12 * (1 + 1e-3 * (t - 27) + 2e-6 * (t - 27) ** 2) for t in temps]
    first, second = blocks.fit_temperature(temps, delays, 27.0)
    assert first == pytest.approx(1e-3, rel=1e-6)
    assert second == pytest.approx(2e-6, rel=1e-6)
    shifted = blocks.fit_temperature(temps, delays, 125.0)
    assert shifted[0] > first


@pytest.mark.parametrize("delays", [[1e-10, 1.1e-10], [1e-10, float("nan"), 1e-10], [1e-10, -1e-10, 1e-10]])
def test_temperature_fit_fails_on_garbled_delays(delays):
    with pytest.raises(sim.SimulationError):
        blocks.fit_temperature([-40.0, 27.0, 125.0][:len(delays)], delays, 27.0)


def test_delay_follows_the_clock_about_the_band_clock():
    params = dataclasses.replace(model.design(), period_slope=0.05)
    clock = params.clocks[1]
    at_clock = params.settled_delay(1, params.v_lo, 27.0, clock)
    assert at_clock == pytest.approx(params.delay[1, 0], rel=1e-9)
    assert params.settled_delay(1, params.v_lo, 27.0, clock + 100 * PS) == pytest.approx(at_clock + 5 * PS, rel=1e-9)
    vctrl = params.lock_vctrl(1, clock * 1.1, 27.0)
    assert params.settled_delay(1, vctrl, 27.0, clock * 1.1) == pytest.approx(clock * 0.55, rel=1e-9)
