"""Detector and pump bench tests."""

import os
import re
from pathlib import Path

import numpy as np
import pytest

import waves
from dll import decks, measure, sim

PS = 1e-12
PERIOD = 500 * PS
STEP = 1 * PS
RAMP = 10 * PS
RESET = 70 * PS
CURRENT = 175e-6
VDD = 1.2
# clock buffer delay, which the vctrl source does not see
BUFFER = 40 * PS
CASES = Path(__file__).resolve().parent / "cases"
PUMP_DECK = Path(__file__).resolve().parents[1] / "benches" / "tb_pump_dc.sp"
MODELS = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice/models"

pd_pump = waves.bench("pd_pump")


def differential(time, rises, falls):
    plus, minus = waves.pair(time, rises, falls, RAMP)
    return plus - minus


def trapezoids(time, pulses, level):
    """A current of the given level inside each (start, end) pulse, with RAMP edges centred on them."""
    points = [(0.0, 0.0)]
    for start, end in pulses:
        points += [(start - RAMP / 2, 0.0), (start + RAMP / 2, level), (end - RAMP / 2, level), (end + RAMP / 2, 0.0)]
    points.append((time[-1], 0.0))
    at, value = zip(*points)
    return np.interp(time, at, value)


def detector_waves(cycle_errors_ps, swap=False, drop=None, extra=0.0, vctrl=0.6):
    """Reference, feedback, late, early, vctrl current and vctrl of an ideal tri-state detector and pump.

    Cycle k pairs reference edge k + 1 with the feedback edge late by its error, both BUFFER after their
    sources. Both pulses end RESET after the later edge; early sources CURRENT, late sinks it. drop leaves out
    one cycle's early pulse, and extra adds a charge in fC to every cycle, 100 ps after its reference edge.
    """
    count = len(cycle_errors_ps)
    time = np.arange(0.0, pd_pump.START + (count + 1.5) * PERIOD, STEP)
    ref_rises = pd_pump.START + BUFFER + PERIOD * np.arange(count + 2)
    fb_rises = np.array([pd_pump.START + BUFFER + (k + 1) * PERIOD + e * PS for k, e in enumerate(cycle_errors_ps)])
    ref = differential(time, ref_rises, ref_rises + PERIOD / 2)
    fb = differential(time, fb_rises, fb_rises + PERIOD / 2)
    late_pulses, early_pulses = [], []
    for k, fb_edge in enumerate(fb_rises):
        ref_edge = ref_rises[k + 1]
        end = max(ref_edge, fb_edge) + RESET
        late_pulses.append((ref_edge, end))
        if k != drop:
            early_pulses.append((fb_edge, end))
    if swap:
        late_pulses, early_pulses = early_pulses, late_pulses
    late = differential(time, *zip(*late_pulses))
    early = differential(time, *zip(*early_pulses))
    current = trapezoids(time, early_pulses, CURRENT) - trapezoids(time, late_pulses, CURRENT)
    kicks = [(edge + 100 * PS, edge + 120 * PS) for edge in ref_rises[1:count + 1]]
    current += trapezoids(time, kicks, extra * 1e-15 / (20 * PS))
    return time, ref, fb, late, early, current, np.full_like(time, vctrl)


def figures(cycle_errors_ps, target=0.6, **options):
    return pd_pump.segment_figures(*detector_waves(cycle_errors_ps, **options), PERIOD, target)


# charge per cycle

def test_charge_of_a_steady_current():
    time = np.arange(0.0, 5e-9, STEP)
    bounds = [0.25e-9, 0.75e-9, 1.25e-9, 1.75e-9]
    assert pd_pump.charge_per_cycle(time, np.full_like(time, 2e-6), bounds) == pytest.approx(1.0, rel=1e-9)
    assert pd_pump.charge_per_cycle(time, np.full_like(time, -2e-6), bounds) == pytest.approx(-1.0, rel=1e-9)


def test_charge_of_pulses_counts_each_cycle_once():
    time = np.arange(0.0, 3e-9, STEP)
    current = trapezoids(time, [(0.5e-9, 0.52e-9), (1.0e-9, 1.02e-9), (1.5e-9, 1.52e-9)], CURRENT)
    # 20 ps of 175 uA in each cycle, boundaries off the time grid
    assert pd_pump.charge_per_cycle(time, current, [0.2505e-9, 0.7505e-9, 1.2505e-9, 1.7505e-9]) == \
        pytest.approx(3.5, abs=1e-6)


@pytest.mark.parametrize("bounds", [[1e-9], [1e-9, 0.5e-9], [1e-9, 9e-9], [-1e-9, 1e-9]])
def test_charge_bad_bounds_fail(bounds):
    time = np.arange(0.0, 3e-9, STEP)
    with pytest.raises(ValueError):
        pd_pump.charge_per_cycle(time, np.zeros_like(time), bounds)


def test_charge_garbled_current_fails():
    time = np.arange(0.0, 3e-9, STEP)
    current = np.zeros_like(time)
    current[100] = np.nan
    with pytest.raises(ValueError):
        pd_pump.charge_per_cycle(time, current, [0.5e-9, 1e-9])
    with pytest.raises(ValueError):
        pd_pump.charge_per_cycle(time, current[:-1], [0.5e-9, 1e-9])


# gain, offset and sign

def test_gain_and_offset_of_a_line():
    errors = np.array(pd_pump.ERRORS_PS, dtype=float)
    gain, offset = pd_pump.gain_and_offset(errors, 0.35 - 0.175 * errors)
    assert gain == pytest.approx(175.0)
    assert offset == pytest.approx(2.0)
    gain, offset = pd_pump.gain_and_offset(errors, -0.35 - 0.35 * errors)
    assert gain == pytest.approx(350.0)
    assert offset == pytest.approx(1.0)


def test_gain_fits_only_the_span():
    errors = np.array(pd_pump.ERRORS_PS, dtype=float)
    charges = -0.175 * errors
    charges[np.abs(errors) > 20] *= 3
    assert pd_pump.gain_and_offset(errors, charges)[0] == pytest.approx(175.0)


def test_gain_of_the_wrong_sign_gives_no_offset():
    errors = np.array(pd_pump.ERRORS_PS, dtype=float)
    gain, offset = pd_pump.gain_and_offset(errors, 0.1 + 0.175 * errors)
    assert gain == pytest.approx(-175.0)
    assert offset is None


@pytest.mark.parametrize("errors", [[-20, -10, 0], [0, 10, 20], [-20, -10, 10, 20], [-10, 0, 0, 10]])
def test_gain_needs_both_signs_and_one_zero(errors):
    with pytest.raises(ValueError):
        pd_pump.gain_and_offset(errors, [-0.175 * e for e in errors])


def test_gain_garbled_charge_fails():
    with pytest.raises(ValueError):
        pd_pump.gain_and_offset([-10, 0, 10], [1.75, np.nan, -1.75])
    with pytest.raises(ValueError):
        pd_pump.gain_and_offset([-10, 0, 10], [1.75, 0.0])


def test_wrong_sign_counts_in_both_orders():
    errors = [-40, -5, 0, 5, 40]
    assert pd_pump.wrong_sign(errors, [7.0, 0.9, 0.1, -0.9, -7.0]) == 0
    assert pd_pump.wrong_sign(errors, [7.0, 0.9, 0.1, 0.2, -7.0]) == 1
    assert pd_pump.wrong_sign(errors[::-1], [-7.0, 0.2, 0.1, 0.9, 7.0]) == 1
    assert pd_pump.wrong_sign(errors, [-7.0, -0.9, 0.1, 0.9, 7.0]) == 4
    assert pd_pump.wrong_sign(errors, [7.0, 0.0, 0.1, -0.9, -7.0]) == 1


def test_wrong_sign_garbled_fails():
    with pytest.raises(ValueError):
        pd_pump.wrong_sign([-5, 5], [1.0, np.nan])


# schedule and sources

def test_schedule_measures_each_error_in_its_own_cycles():
    cycles, measured = pd_pump.schedule()
    assert cycles[:pd_pump.WARM_CYCLES] == [0] * pd_pump.WARM_CYCLES
    assert sorted(measured) == sorted(pd_pump.ERRORS_PS)
    for error, indices in measured.items():
        assert len(indices) == pd_pump.MEASURE_CYCLES
        assert all(cycles[k] == error for k in range(indices[0] - pd_pump.SETTLE_CYCLES, indices[-1] + 1))
    assert measured[0][-1] == pd_pump.WARM_CYCLES - 1
    with pytest.raises(ValueError):
        pd_pump.schedule([-5, 5])
    with pytest.raises(ValueError):
        pd_pump.schedule([-5, 0, 0, 5])


def test_schedule_plays_a_history_first():
    history = [47.5, 20.25, -3.0]
    cycles, measured = pd_pump.schedule(pd_pump.MODEL_ERRORS_PS, history)
    plain, plain_measured = pd_pump.schedule(pd_pump.MODEL_ERRORS_PS)
    assert cycles[:3] == history and cycles[3:] == plain
    assert all(indices == [index + 3 for index in plain_measured[error]] for error, indices in measured.items())
    assert measured[0][-1] == len(history) + pd_pump.WARM_CYCLES - 1


def test_feedback_edges_follow_the_errors():
    plus, minus = pd_pump.feedback_pwl(PERIOD, [0, -40, 40])
    times = [at for at, _ in plus]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rises = [at for (at, level), (_, before) in zip(plus[1:], plus) if level == 0.0 and before == -0.3]
    assert np.allclose(rises, [pd_pump.START + PERIOD, pd_pump.START + 2 * PERIOD - 40 * PS,
                               pd_pump.START + 3 * PERIOD + 40 * PS])
    assert all(a + b == pytest.approx(-0.3) for (_, a), (_, b) in zip(plus, minus))


def test_vctrl_source_at_each_level():
    assert pd_pump.LEVELS == (0.0, 0.5, 1.0)
    assert pd_pump.vctrl_source(0.0) == "vctrl vctrl 0 {0.416667*vdd}"
    assert pd_pump.vctrl_source(0.5) == "vctrl vctrl 0 {0.5*vdd}"
    assert pd_pump.vctrl_source(1.0) == "vctrl vctrl 0 {0.583333*vdd}"


# whole run

@pytest.mark.parametrize("level, extra", [(0.0, 0.35), (0.5, -0.175), (1.0, 0.7)])
def test_segment_figures_of_an_ideal_detector_at_each_level(level, extra):
    # a different zero-error charge at each level, with vctrl at that level
    cycles, _ = pd_pump.schedule()
    target = decks.window(VDD, level)
    found = figures(cycles, target=target, extra=extra, vctrl=target)
    for error, (applied, charge, late_width, early_width) in zip(pd_pump.ERRORS_PS, found):
        assert applied == pytest.approx(error, abs=0.01)
        assert charge == pytest.approx(extra - CURRENT * error * PS * 1e15, abs=0.002)
        assert late_width - early_width == pytest.approx(error, abs=0.01)
        assert min(late_width, early_width) == pytest.approx(RESET / PS, abs=0.01)
    charges = [charge for _, charge, _, _ in found]
    assert pd_pump.wrong_sign(pd_pump.ERRORS_PS, charges) == 0
    gain, offset = pd_pump.gain_and_offset(pd_pump.ERRORS_PS, charges)
    assert gain == pytest.approx(175.0, rel=1e-3)
    assert offset == pytest.approx(abs(extra) / 0.175, rel=1e-3)


def test_zero_error_charge_that_outweighs_a_small_error_is_counted():
    # 1.2 fC a cycle outweighs the 0.875 fC of a 5 ps error
    cycles, _ = pd_pump.schedule()
    charges = [charge for _, charge, _, _ in figures(cycles, extra=-1.2)]
    assert pd_pump.wrong_sign(pd_pump.ERRORS_PS, charges) == 1
    charges = [charge for _, charge, _, _ in figures(cycles, extra=1.2)]
    assert pd_pump.wrong_sign(pd_pump.ERRORS_PS, charges) == 1


def test_segment_figures_catch_swapped_outputs():
    cycles, _ = pd_pump.schedule()
    charges = [charge for _, charge, _, _ in figures(cycles, swap=True)]
    assert pd_pump.wrong_sign(pd_pump.ERRORS_PS, charges) == len(pd_pump.ERRORS_PS) - 1
    assert pd_pump.gain_and_offset(pd_pump.ERRORS_PS, charges)[0] < 0


def test_segment_figures_missing_pulse_fails():
    cycles, measured = pd_pump.schedule()
    with pytest.raises(ValueError, match="pulses"):
        figures(cycles, drop=measured[10][-1])


def test_segment_figures_short_run_fails():
    cycles, _ = pd_pump.schedule()
    time, *signals = detector_waves(cycles)
    keep = time < time[-1] - 2 * PERIOD
    with pytest.raises(ValueError, match="falling reference edges"):
        pd_pump.segment_figures(time[keep], *(signal[keep] for signal in signals), PERIOD, 0.6)


def test_segment_figures_with_the_pump_on_its_own_time_axis():
    # the pump's current and vctrl resampled on another, offset grid give the same charges
    cycles, _ = pd_pump.schedule()
    time, ref, fb, late, early, current, vctrl = detector_waves(cycles, extra=0.35)
    pump_time = np.arange(0.3 * PS, time[-1], 0.5 * STEP)
    pump_current = np.interp(pump_time, time, current)
    found = pd_pump.segment_figures(time, ref, fb, late, early, pump_current, np.full_like(pump_time, 0.6), PERIOD,
                                    0.6, pump_time=pump_time)
    for error, (applied, charge, _, _) in zip(pd_pump.ERRORS_PS, found):
        assert applied == pytest.approx(error, abs=0.01)
        assert charge == pytest.approx(0.35 - CURRENT * error * PS * 1e15, abs=0.002)


def test_segment_figures_pump_axis_of_another_length_fails():
    cycles, _ = pd_pump.schedule()
    time, ref, fb, late, early, current, vctrl = detector_waves(cycles)
    with pytest.raises(ValueError, match="length"):
        pd_pump.segment_figures(time, ref, fb, late, early, current, vctrl, PERIOD, 0.6, pump_time=time[:-10])


@pytest.mark.parametrize("vctrl", [0.598, 0.602, 0.5, 0.7])
def test_segment_figures_vctrl_off_its_level_fails(vctrl):
    cycles, _ = pd_pump.schedule()
    with pytest.raises(ValueError, match="vctrl"):
        figures(cycles, target=0.6, vctrl=vctrl)


def test_segment_figures_vctrl_moving_in_a_measured_cycle_fails():
    cycles, measured = pd_pump.schedule()
    time, ref, fb, late, early, current, vctrl = detector_waves(cycles)
    first = measured[-40][0]
    moved = (time > pd_pump.START + (first + 1) * PERIOD) & (time < pd_pump.START + (first + 2) * PERIOD)
    vctrl[moved] += 0.005
    with pytest.raises(ValueError, match="error -40 ps: vctrl"):
        pd_pump.segment_figures(time, ref, fb, late, early, current, vctrl, PERIOD, 0.6)


def test_windows_reject_a_missing_reference_cycle():
    time = np.arange(0.0, 5e-9, STEP)
    rises = pd_pump.START + PERIOD * np.array([0, 1, 2, 4, 5, 6, 7])
    with pytest.raises(ValueError, match="period"):
        pd_pump.cycle_windows(time, differential(time, rises, rises + PERIOD / 2), PERIOD, 5)


# playback of the detector outputs

def test_recorded_sources_play_back_the_recording(tmp_path):
    # uneven steps, as a transient writes them, and a step between two points 0.1 fs apart
    time = np.concatenate([[0.0], np.cumsum(np.linspace(0.3, 7.0, 400)) * PS])
    time = np.insert(time, 200, time[199] + 1e-4 * PS)
    plus = 2.35 + 0.15 * np.sin(time / (70 * PS))
    minus = np.where(time > time[199], 2.2, 2.5)
    recorded = {"v(late_p)": plus, "v(late_n)": minus}
    lines = ["* playback", *pd_pump.recorded_sources(time, recorded, ("late_p", "late_n")),
             "rp late_p 0 1k", "rn late_n 0 1k", ".control", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=10", f"tran 1p {time[-1]:.6g} 0 1p", "wrdata playback.txt v(late_p) v(late_n)", "quit",
             ".endc", ".end", ""]
    sim.run("\n".join(lines), "playback", tmp_path)
    _, played, signals = measure.read_wrdata(tmp_path / "playback.txt")
    assert played[-1] == pytest.approx(time[-1], rel=1e-6)
    assert np.max(np.abs(signals["v(late_p)"] - np.interp(played, time, plus))) < 1e-6
    assert np.max(np.abs(signals["v(late_n)"] - np.interp(played, time, minus))) < 1e-6


@pytest.mark.parametrize("fault", ["nan", "short", "backwards", "absent"])
def test_recorded_sources_garbled_fail(fault):
    time = np.arange(0.0, 1e-9, STEP)
    value = np.full_like(time, 2.35)
    if fault == "nan":
        value[10] = np.nan
    if fault == "short":
        value = value[:-1]
    if fault == "backwards":
        time[10] = time[9]
    recorded = {} if fault == "absent" else {"v(nbias)": value}
    with pytest.raises((ValueError, KeyError)):
        pd_pump.recorded_sources(time, recorded, ("nbias",))


# start-up pairs

def test_first_pair_and_its_check():
    time = np.arange(0.0, 3e-9, STEP)
    late = differential(time, [1.0e-9], [1.11e-9])
    early = differential(time, [1.04e-9], [1.11e-9])
    pair = pd_pump.first_pair(time, late, early, 0.5e-9)
    assert pair == pytest.approx((1.0e-9, 110 * PS, 1.04e-9, 70 * PS), abs=0.01 * PS)
    assert pd_pump.pairing_error(40 * PS, pair, 8 * PS) is None
    assert "wrong sign" in pd_pump.pairing_error(-40 * PS, pair, 8 * PS)
    assert "width" in pd_pump.pairing_error(20 * PS, pair, 8 * PS)


def test_pairing_with_the_wrong_reference_edge_fails():
    # early pairs the feedback edge with the reference a period on, as the old mask did
    time = np.arange(0.0, 3e-9, STEP)
    late = differential(time, [1.5e-9], [1.57e-9])
    early = differential(time, [1.1e-9], [1.57e-9])
    pair = pd_pump.first_pair(time, late, early, 0.5e-9)
    assert pd_pump.pairing_error(-100 * PS, pair, 20 * PS) is not None


def test_pair_from_state_left_before_pd_en_fails():
    # the designed pair starts 0.9 T after pd_en, and a pulse 2 ps after it is state left from before pd_en fell
    enabled = 0.5e-9
    designed = (enabled + 0.9 * PERIOD, 110 * PS, enabled + 0.9 * PERIOD + 40 * PS, 70 * PS)
    left = (enabled + 0.9 * PERIOD, 110 * PS, enabled + 2 * PS, 70 * PS)
    assert pd_pump.release_error(designed, enabled, PERIOD) is None
    assert "before the mask" in pd_pump.release_error(left, enabled, PERIOD)
    assert "before the mask" in pd_pump.release_error(left[2:] + left[:2], enabled, PERIOD)


def test_first_pair_without_a_pulse_fails():
    time = np.arange(0.0, 3e-9, STEP)
    late = differential(time, [1.0e-9], [1.11e-9])
    with pytest.raises(ValueError):
        pd_pump.first_pair(time, late, -np.ones_like(time), 0.5e-9)


def test_first_pair_ignores_pulses_after_pd_en_falls():
    # the early pulse of this window is missing, and the next window's must not stand in for it
    time = np.arange(0.0, 3e-9, STEP)
    late = differential(time, [1.0e-9, 2.0e-9], [1.11e-9, 2.11e-9])
    early = differential(time, [2.04e-9], [2.11e-9])
    with pytest.raises(ValueError):
        pd_pump.first_pair(time, late, early, 0.5e-9, 1.5e-9)
    assert pd_pump.first_pair(time, late, early, 1.5e-9)[2] == pytest.approx(2.04e-9, abs=0.01 * PS)


def test_startup_schedule_timing():
    errors = (-130e-12, -40e-12, 2e-12, 40e-12)
    cycle_errors, cases = pd_pump.startup_schedule(PERIOD, errors)
    assert len(cases) == 16
    assert [(error, phase) for error, phase, _, _ in cases[:5]] == [(-130e-12, 0.1), (-130e-12, 0.3),
                                                                    (-130e-12, 0.45), (-130e-12, 0.7), (-40e-12, 0.1)]
    lead, size = pd_pump.STARTUP_LEAD, pd_pump.STARTUP_CYCLES
    for index, (error, phase, rise, fall) in enumerate(cases):
        first = lead + size * index
        assert (rise - pd_pump.START) / PERIOD == pytest.approx(first + phase)
        assert (fall - pd_pump.START) / PERIOD == pytest.approx(first + 2.4)
        # the case's own error on the feedback edges of reference edges first to first + 2
        assert cycle_errors[first - 1:first + 2] == [pytest.approx(error * 1e12)] * 3
        # low for at least 0.7 periods before each rise
        if index:
            assert rise - cases[index - 1][3] >= 0.7 * PERIOD - 1e-15
    assert len(cycle_errors) == lead + size * 16 - 1
    assert cycle_errors[:lead - 1] == [pytest.approx(-130.0)] * (lead - 1)


@pytest.mark.parametrize("phases", [(), (0.1, 1.0), (-0.1,)])
def test_startup_schedule_bad_phases_fail(phases):
    with pytest.raises(ValueError):
        pd_pump.startup_schedule(PERIOD, (2e-12,), phases)


def startup_waves(cases, swap=(), drop=()):
    """pd_en, late and early of an ideal detector whose first pair after pd_en comes at the second reference edge
    after it, or the third where pd_en rises less than 0.2 periods before the falling reference edge.

    swap exchanges late and early in the cases listed, and drop leaves out their early pulse.
    """
    time = np.arange(0.0, cases[-1][3] + PERIOD, STEP)
    points = [(0.0, 0.0)]
    late_pulses, early_pulses = [], []
    for index, (error, phase, rise, fall) in enumerate(cases):
        points += [(rise, 0.0), (rise + 50 * PS, VDD), (fall, VDD), (fall + 50 * PS, 0.0)]
        first = pd_pump.STARTUP_LEAD + pd_pump.STARTUP_CYCLES * index
        ref_edge = pd_pump.START + BUFFER + (first + 1 + (phase > 0.3)) * PERIOD
        end = max(ref_edge, ref_edge + error) + RESET
        pulses = [(ref_edge, end), (ref_edge + error, end)]
        if index in swap:
            pulses.reverse()
        late_pulses.append(pulses[0])
        if index not in drop:
            early_pulses.append(pulses[1])
    at, level = zip(*points)
    signals = {"v(pd_en)": np.interp(time, at, level)}
    for name, found in (("late", late_pulses), ("early", early_pulses)):
        signals[f"v({name}_p)"], signals[f"v({name}_n)"] = waves.pair(time, *zip(*found), RAMP)
    return time, signals


def test_startup_pairs_of_an_ideal_detector():
    _, cases = pd_pump.startup_schedule(PERIOD, (-130e-12, -40e-12, 2e-12, 40e-12))
    assert pd_pump.startup_pairs(*startup_waves(cases), cases, VDD, PERIOD) == 0


def test_startup_pairs_count_each_wrong_case_once():
    _, cases = pd_pump.startup_schedule(PERIOD, (-130e-12, -40e-12, 2e-12, 40e-12))
    # a swapped pair of 2 ps stays within the tolerance
    assert pd_pump.startup_pairs(*startup_waves(cases, swap=(0, 5, 9, 15)), cases, VDD, PERIOD) == 3
    assert pd_pump.startup_pairs(*startup_waves(cases, drop=(6, 15)), cases, VDD, PERIOD) == 2


def test_startup_pairs_need_a_rise_of_pd_en_for_every_case():
    _, cases = pd_pump.startup_schedule(PERIOD, (-40e-12, 40e-12))
    time, found = startup_waves(cases)
    with pytest.raises(ValueError, match="pd_en rose"):
        pd_pump.startup_pairs(time, found, cases[:-1], VDD, PERIOD)
    found["v(pd_en)"][time > cases[-1][2] - PERIOD] = 0.0
    with pytest.raises(ValueError, match="pd_en rose"):
        pd_pump.startup_pairs(time, found, cases, VDD, PERIOD)


# operating point clamps

def test_initial_lines_leave_supplies_and_kit_nodes_free():
    part = {"vcml": 2.5, "vdd": 1.2, "vctrl": 0.6, "pd_hold": 0.0, "late_p": 2.205, "xpd.xq_hold_n.t": 2.67,
            "xpd.xq_hold_n.s1": 8e-8, "xpump.xr_late_shift_p.dt": 0.0, "xpump.source_gate": 0.612}
    assert pd_pump.initial_lines(part) == [".ic v(late_p)=2.205 v(xpump.source_gate)=0.612"]


# power-up state

def test_final_state_reads_the_last_row():
    state = decks.final_state(CASES / "pd_pump_state.txt")
    assert state == {"xpump.source_gate": 0.612, "late_p": 2.205}


@pytest.mark.parametrize("name", ["pd_pump_state_truncated.txt", "empty.txt", "absent.txt"])
def test_final_state_garbled_or_missing_fails(name):
    with pytest.raises((sim.SimulationError, FileNotFoundError, IndexError)):
        decks.final_state(CASES / name)


# settled start under mismatch

def test_held_sources_keep_each_pulse_at_its_first_value():
    lines = pd_pump.clock_lines(PERIOD)
    held = pd_pump.held_sources(lines)
    assert "vref_p ref_source_p vcml -0.3" in held
    assert "vref_n ref_source_n vcml 0" in held
    assert "vfb_p fb_source_p vcml -0.3" in held
    assert not any("pulse(" in line for line in held)
    assert len(held) == len(lines)
    assert [line for line in held if not line.startswith("v")] == [line for line in lines if not line.startswith("v")]


@pytest.mark.parametrize("line", ["vx a b pulse(oops)", "vx a b pulse()", "vx a pulse(0 1 0 1p 1p 1n 2n)"])
def test_held_sources_garbled_pulse_fails(line):
    with pytest.raises(ValueError):
        pd_pump.held_sources([line])


def test_settled_start_at_several_levels_fails(tmp_path):
    with pytest.raises(ValueError):
        pd_pump.charge_runs(sim.corners()["tt"], 2.0e9, tmp_path, levels=(0.0, 0.5), settle=True)


# capacitance on vctrl in the pump deck

def pump_deck(capacitance, extra="", drop=None, tempco=0.0):
    """The pump deck with the kit's model files by full path and a stand-in pump: steered 175 uA, 1 Mohm and a
    capacitor on vctrl, the current and the resistor moving by tempco a kelvin from 27 C."""
    current = f"175u * (1 + {tempco:g} * (temper - 27))"
    stand_in = [".subckt charge_pump late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd vss",
                f"b_steer vctrl vss i = (v(late_p) > v(late_n) ? {current} : 0) - "
                f"(v(early_p) > v(early_n) ? {current} : 0)",
                f"r_leak vctrl vss 1meg tc1={tempco:g}", f"c_int vctrl vss {capacitance:g}", extra, ".ends charge_pump"]
    lines = []
    for line in PUMP_DECK.read_text().split("\n"):
        if line.startswith(".lib "):
            _, name, section = line.split()
            line = f".lib {MODELS}/{name} {section}"
        elif line.startswith(".include"):
            line = "\n".join(stand_in)
        elif drop and line.strip().startswith(drop):
            continue
        lines.append(line)
    return "\n".join(lines)


def capacitances(text):
    return [float(value) for value in re.findall(r"(?m)^c_vctrl_pf\s*=\s*(\S+)", text)]


@pytest.mark.parametrize("capacitance", [1e-12, 0.25e-12])
def test_pump_deck_reads_the_capacitance_at_each_level(tmp_path, capacitance):
    text, _ = sim.run(pump_deck(capacitance), "pump_deck", tmp_path, analysis="op")
    assert capacitances(text) == pytest.approx([capacitance * 1e12] * 3, rel=2e-3)
    assert sim.measured(text, "i_src_min_ua") == pytest.approx(175.0, rel=0.01)


def test_pump_deck_reads_v_lo_mid_window_and_v_hi_in_turn(tmp_path):
    # a charge of 1 pF/V x vctrl^2 adds 2 pF/V x vctrl, at 0.5, 0.6 and 0.7 V
    varying = "c_var vctrl vss q='1p * v(vctrl) * v(vctrl)'"
    text, _ = sim.run(pump_deck(0.5e-12, extra=varying), "pump_deck_varying", tmp_path, analysis="op")
    assert capacitances(text) == pytest.approx([1.5, 1.7, 1.9], rel=2e-3)


def test_pump_deck_fails_when_an_ac_reading_fails(tmp_path):
    # the stand-in has no solution with both inputs idle at V_hi, which only the reading at x = 1 meets
    fault = ("b_fail vctrl vss i = (v(late_n) - v(late_p) > 0.1 && v(early_n) - v(early_p) > 0.1 && v(vctrl) > 0.65)"
             " ? 1/0 : 0")
    with pytest.raises(sim.SimulationError, match="exited with 1"):
        sim.run(pump_deck(1e-12, extra=fault), "pump_deck_fault", tmp_path, analysis="op")
    assert len(capacitances((tmp_path / "pump_deck_fault.log").read_text())) < 3


def test_pump_deck_without_its_ac_run_prints_no_capacitance(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run(pump_deck(1e-12, drop="ac lin"), "pump_deck_no_ac", tmp_path, analysis="op")
    assert capacitances((tmp_path / "pump_deck_no_ac.log").read_text()) == []


def test_pump_deck_reads_the_pump_and_leakage_over_temperature(tmp_path):
    # at 0.1 %/K the current moves +9.8 % at 125 C and -6.7 % at -40 C, and the 1 Mohm leak falls to
    # 0.933 Mohm at -40 C, where the idle pump draws its most
    text, _ = sim.run(pump_deck(1e-12, tempco=1e-3), "pump_deck_temperature", tmp_path, analysis="op")
    assert sim.measured(text, "pump_temp_pct") == pytest.approx(9.8, rel=0.01)
    assert sim.measured(text, "leak_hot_na") == pytest.approx(0.6 / (1e6 * (1 - 1e-3 * 67)) * 1e9, rel=0.01)


def test_pump_deck_without_temperature_dependence_reads_no_change(tmp_path):
    text, _ = sim.run(pump_deck(1e-12), "pump_deck_flat", tmp_path, analysis="op")
    assert sim.measured(text, "pump_temp_pct") == pytest.approx(0.0, abs=1e-3)
    assert sim.measured(text, "leak_hot_na") == pytest.approx(600.0, rel=0.01)
