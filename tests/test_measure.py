"""Measurement library tests."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dll.measure import (crossings, cycle_errors, diff_edges, dnl_inl, gaps, glitches,
                         held_cycles, phase_errors, read_wrdata, static_error)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
T2G = 500 * PS
T15G = 2e-9 / 3
EDGE = 30 * PS
VCML = 2.5
SWING = 0.3


def clock_shape(t, period, delay=0.0, edge=EDGE):
    """Trapezoid from -1 to +1 whose rising zero crossings are at delay + n*T."""
    x = np.mod((t - delay) / period + 0.25, 1.0)
    triangle = 1.0 - 4.0 * np.abs(x - 0.5)
    return np.clip(triangle * period / (2 * edge), -1.0, 1.0)


def cml_pair(shape):
    """CML levels around vcml - swing/2 for a shape between -1 and +1."""
    middle = VCML - SWING / 2
    return middle + SWING / 2 * shape, middle - SWING / 2 * shape


def write_wrdata(path, time, signals):
    """Write a file laid out as ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = ["time", *signals]
    columns = [time, *signals.values()]
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f" {value:.8e} " for value in row).rstrip() + " \n")


def phase_edge_set(period, cycles, offsets, start=1e-9):
    """Rising edges of the eight phases, phase k displaced by offsets[k]."""
    origin = start + period * np.arange(cycles)
    return [origin + k * period / 8 + offsets[k] for k in range(8)]


# read_wrdata

def test_read_ngspice_output(tmp_path):
    simulator = shutil.which("ngspice")
    assert simulator, "ngspice is needed to make the parser's reference file"
    subprocess.run([simulator, "-b", str(CASES / "clock_pair.sp")], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    names, time, signals = read_wrdata(tmp_path / "clock_pair.txt")
    assert names == ["v(a)", "v(b)", "v(c)", "v(d)"]
    assert time[0] == 0.0 and time[-1] / PS == pytest.approx(1200)

    # check source edges
    rises = diff_edges(time, signals["v(a)"], signals["v(b)"], "rise")
    falls = diff_edges(time, signals["v(a)"], signals["v(b)"], "fall")
    np.testing.assert_allclose(rises / PS, [115, 615, 1115], atol=0.01)
    np.testing.assert_allclose(falls / PS, [365, 865], atol=0.01)

    # check the RC-delayed pair
    # The first edge starts from a settled low level, so its zero crossing is where
    # the ramp response 1 - (tau/tr)(exp(tr/tau) - 1) exp(-t/tau) reaches one half.
    tau, ramp = 50 * PS, 30 * PS
    expected = 100 * PS + tau * math.log(2 * (tau / ramp) * math.expm1(ramp / tau))
    delayed = diff_edges(time, signals["v(c)"], signals["v(d)"], "rise")
    assert delayed[0] / PS == pytest.approx(expected / PS, abs=0.5)
    print(f"RC pair crosses at {delayed[0] / PS:.2f} ps, expected {expected / PS:.2f} ps")


def test_read_committed_case():
    names, time, signals = read_wrdata(CASES / "ramp_pair.txt")
    assert names == ["v(a)", "v(b)"]
    np.testing.assert_allclose(time, np.arange(7) * 5 * PS)
    np.testing.assert_allclose(signals["v(a)"], 2.2 + 0.05 * np.arange(7))
    np.testing.assert_allclose(signals["v(b)"], 2.5 - 0.05 * np.arange(7))
    edge = diff_edges(time, signals["v(a)"], signals["v(b)"], "rise")
    np.testing.assert_allclose(edge / PS, [15.0], atol=1e-6)


def test_read_round_trip(tmp_path):
    time = np.arange(0, 2e-9, 1 * PS)
    vp, vn = cml_pair(clock_shape(time, T2G, delay=40 * PS))
    write_wrdata(tmp_path / "clock.txt", time, {"v(ph0_p)": vp, "v(ph0_n)": vn})
    names, read_time, signals = read_wrdata(tmp_path / "clock.txt")
    assert names == ["v(ph0_p)", "v(ph0_n)"]
    np.testing.assert_allclose(read_time, time, rtol=1e-8)
    np.testing.assert_allclose(signals["v(ph0_p)"], vp, rtol=1e-8)
    rises = diff_edges(read_time, signals["v(ph0_p)"], signals["v(ph0_n)"], "rise")
    np.testing.assert_allclose(rises / PS, [40, 540, 1040, 1540], atol=0.01)


@pytest.mark.parametrize("case, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "fewer than two"),
    ("no_header.txt", "no header"),
    ("header_short.txt", "header names 2 columns"),
    ("row_truncated.txt", "columns"),
    ("field_text.txt", "1l"),
    ("time_repeat.txt", "does not increase at data row 6"),
    ("time_backwards.txt", "does not increase at data row 3"),
    ("value_nan.txt", "non-finite value in data row 6"),
    ("comment_line.txt", "could not convert"),
    ("no_singlescale.txt", "repeated column names"),
])
def test_read_garbled(case, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / case)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_read_wrong_scale(tmp_path):
    (tmp_path / "frequency.txt").write_text(" frequency v(a)\n 1.0 2.0\n 2.0 3.0\n")
    with pytest.raises(ValueError, match="expected time"):
        read_wrdata(tmp_path / "frequency.txt")


# crossings

def test_crossings_on_triangle():
    t = np.array([0, 10, 20, 30, 40]) * PS
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise") / PS, [2.5, 22.5])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall") / PS, [17.5, 37.5])
    np.testing.assert_allclose(crossings(t, v, 0.25, "both") / PS, [2.5, 17.5, 22.5, 37.5])


def test_crossings_level_on_a_sample():
    t = np.array([0, 10, 20, 30, 40, 50]) * PS
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.5, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.5, "rise") / PS, [10.0])
    np.testing.assert_allclose(crossings(t, v, 0.5, "fall") / PS, [30.0])

    # touch the level without crossing
    touch = np.array([0.0, 0.5, 0.0, 0.5, 0.0, 0.0])
    assert crossings(t, touch, 0.5, "both").size == 0


def test_crossings_rejects_bad_input():
    t = np.arange(5) * PS
    with pytest.raises(ValueError, match="edge"):
        crossings(t, t, 0.5, "up")
    with pytest.raises(ValueError, match="equal length"):
        crossings(t, t[:-1], 0.5)


def test_diff_edges_polarity():
    time = np.arange(0, 3e-9, 2 * PS)
    vp, vn = cml_pair(clock_shape(time, T2G, delay=123 * PS))
    rises = diff_edges(time, vp, vn, "rise")
    falls = diff_edges(time, vp, vn, "fall")
    np.testing.assert_allclose(rises / PS, 123 + 500 * np.arange(6), atol=1e-6)
    np.testing.assert_allclose(falls / PS, 373 + 500 * np.arange(6), atol=1e-6)

    # swap the inputs
    np.testing.assert_allclose(diff_edges(time, vn, vp, "rise"), falls)
    with pytest.raises(ValueError):
        diff_edges(time, vp, vn[:-1])


# cycle_errors and static_error

@pytest.mark.parametrize("shift", [7 * PS, -7 * PS])
def test_cycle_errors_sign(shift):
    time = np.arange(0, 10e-9, 1 * PS)
    ref = diff_edges(time, *cml_pair(clock_shape(time, T2G, delay=200 * PS)), "rise")
    fb = diff_edges(time, *cml_pair(clock_shape(time, T2G, delay=200 * PS + shift)), "rise")
    errors = cycle_errors(ref, fb, T2G)
    assert errors.size == ref.size == 20
    assert np.all(np.abs(errors - shift) < 0.1 * PS)
    print(f"shift {shift / PS:+.0f} ps measured {errors.mean() / PS:+.4f} ps")


def test_cycle_errors_pairs_nearest_edge():
    ref = np.arange(10) * T2G
    np.testing.assert_allclose(cycle_errors(ref, ref + 0.4 * T2G, T2G), 0.4 * T2G)
    errors = cycle_errors(ref, ref + 0.6 * T2G, T2G)
    np.testing.assert_allclose(errors[1:], -0.4 * T2G)

    # expect no partner for the first edge
    assert np.isnan(errors[0])


def test_cycle_errors_missing_feedback():
    ref = np.arange(10) * T2G
    fb = np.delete(ref + 5 * PS, 4)
    errors = cycle_errors(ref, fb, T2G)
    assert np.isnan(errors[4])
    np.testing.assert_allclose(np.delete(errors, 4), 5 * PS)

    # reject unsorted edges
    with pytest.raises(ValueError, match="time order"):
        cycle_errors(ref[::-1], fb, T2G)
    with pytest.raises(ValueError, match="period"):
        cycle_errors(ref, fb, 0.0)


def test_static_error_uses_the_last_cycles():
    errors = np.concatenate([np.full(100, 5 * PS), np.full(100, -2 * PS)])
    assert static_error(errors) / PS == pytest.approx(-2)
    assert static_error(errors, n_last=200) / PS == pytest.approx(1.5)
    assert static_error(errors[::-1]) / PS == pytest.approx(5)


def test_static_error_rejects_short_or_broken_runs():
    with pytest.raises(ValueError, match="only 50 cycles"):
        static_error(np.zeros(50))
    errors = np.zeros(150)
    errors[20] = np.nan
    assert static_error(errors) == 0.0
    errors[120] = np.nan
    with pytest.raises(ValueError, match="no paired edge"):
        static_error(errors)


# phase_errors and gaps

def test_phase_errors_known_offsets():
    offsets = np.array([0, 2, 0, -3, 0, 0, 1, 0]) * PS
    errors = phase_errors(phase_edge_set(T2G, 12, offsets), T2G)
    assert errors.shape == (12, 8)
    np.testing.assert_allclose(errors, np.tile(offsets, (12, 1)), atol=1e-16)


def test_phase_errors_wrap_and_truncation():
    offsets = np.array([0, 0, 0, 0, 0, 0, 0, -4]) * PS
    edges = phase_edge_set(T2G, 6, offsets)

    # shift phase 7 back one edge
    edges[7] = np.concatenate(([edges[7][0] - T2G], edges[7][:-1]))
    errors = phase_errors(edges, T2G)
    np.testing.assert_allclose(errors[:, 7], -4 * PS, atol=1e-16)


def test_phase_errors_stopped_phase():
    edges = phase_edge_set(T2G, 10, np.zeros(8))
    edges[5] = edges[5][:4]
    errors = phase_errors(edges, T2G)
    assert not np.isnan(errors[:5]).any()
    assert np.isnan(errors[5:, 5]).all()
    with pytest.raises(ValueError, match="phase 5 has no edge near cycle 5"):
        gaps(edges, T2G)
    with pytest.raises(ValueError, match="8 expected"):
        phase_errors(edges[:7], T2G)


@pytest.mark.parametrize("period, gap_ps", [(T2G, 62.5), (T15G, 83.333)])
def test_gaps_uniform(period, gap_ps):
    mean_gaps, spacing = gaps(phase_edge_set(period, 8, np.zeros(8)), period)
    np.testing.assert_allclose(mean_gaps / PS, gap_ps, atol=1e-3)
    assert spacing < 1e-3 * PS


def test_gaps_worst_first():
    offsets = np.array([0, 3, 2, 0, 0, 0, 0, 0]) * PS
    mean_gaps, spacing = gaps(phase_edge_set(T2G, 8, offsets), T2G)
    np.testing.assert_allclose(mean_gaps / PS, [65.5, 61.5, 60.5] + [62.5] * 5, atol=1e-6)
    assert spacing / PS == pytest.approx(3)


def test_gaps_worst_last():
    offsets = np.array([0, 0, 0, 0, 0, 0, -2, -3]) * PS
    mean_gaps, spacing = gaps(phase_edge_set(T2G, 8, offsets), T2G)
    np.testing.assert_allclose(mean_gaps / PS, [62.5] * 5 + [60.5, 61.5, 65.5], atol=1e-6)
    assert spacing / PS == pytest.approx(3)


def test_gaps_follow_the_clock():
    offsets = np.zeros(8)
    mean_gaps, spacing = gaps(phase_edge_set(501 * PS, 8, offsets), T2G)
    np.testing.assert_allclose(mean_gaps / PS, 62.625, atol=1e-6)
    assert spacing / PS == pytest.approx(0.125)


def test_gaps_from_waveforms():
    time = np.arange(0, 6e-9, 1 * PS)
    offsets = np.array([0, 0, 0, 0, 5, 0, 0, 0]) * PS
    edges = [diff_edges(time, *cml_pair(clock_shape(time, T2G, 100 * PS + k * T2G / 8 + offsets[k])))
             for k in range(8)]
    mean_gaps, spacing = gaps(edges, T2G)
    np.testing.assert_allclose(mean_gaps[3:5] / PS, [67.5, 57.5], atol=1e-3)
    assert spacing / PS == pytest.approx(5, abs=1e-3)


# held_cycles

@pytest.mark.parametrize("position, held", [(0, 49), (20, 29), (49, 0), (None, 50)])
def test_held_cycles_one_dimension(position, held):
    errors = np.full(50, 2 * PS)
    if position is not None:
        errors[position] = -6 * PS
    assert held_cycles(errors, 5 * PS) == held


def test_held_cycles_limit_and_nan():
    errors = np.full(40, 5 * PS)
    assert held_cycles(errors, 5 * PS) == 40
    errors[30] = np.nan
    assert held_cycles(errors, 5 * PS) == 9


@pytest.mark.parametrize("column, row, value, held", [(0, 10, -6, 39), (7, 15, 6, 34)])
def test_held_cycles_over_phases(column, row, value, held):
    errors = np.tile(np.linspace(-3, 3, 8) * PS, (50, 1))
    errors[row, column] = value * PS
    errors[5, 7 - column] = 5.5 * PS
    assert held_cycles(errors, 5 * PS) == held


# glitches

def clock_with_faults(runt=None, missing=None, extra=None, cycles=20, step=1 * PS):
    """Differential 2 GHz clock with faults placed in the given cycles.

    A runt high half reaches only a sixth of the swing, a missing pulse stays
    low for its whole cycle, and an extra pulse of 30 ps sits mid low half.
    """
    time = np.arange(0, cycles * T2G, step)
    delay = 100 * PS
    shape = clock_shape(time, T2G, delay)
    cycle = np.floor((time - delay) / T2G)
    if runt is not None:
        high = (cycle == runt) & (shape > 0)
        shape[high] /= 6
    if missing is not None:
        shape[(cycle == missing) & (shape > 0)] *= -1
    if extra is not None:
        middle = delay + (extra + 0.75) * T2G
        pulse = np.clip((15 * PS - np.abs(time - middle)) / (5 * PS), -1, 1)
        window = np.abs(time - middle) < 40 * PS
        shape[window] = np.maximum(shape[window], pulse[window])
    return time, *cml_pair(shape)


def test_glitches_clean_clock():
    assert glitches(*clock_with_faults(), T2G) == 0


@pytest.mark.parametrize("fault", ["runt", "missing", "extra"])
@pytest.mark.parametrize("cycle", [1, 10, 18])
def test_glitches_single_fault(fault, cycle):
    assert glitches(*clock_with_faults(**{fault: cycle}), T2G) == 1


def test_glitches_all_three():
    time, vp, vn = clock_with_faults(runt=4, missing=9, extra=14)
    assert glitches(time, vp, vn, T2G) == 3


def test_glitches_missing_at_end():
    time, vp, vn = clock_with_faults(missing=19)
    assert glitches(time, vp, vn, T2G) == 1


def test_glitches_stopped_clock():
    time, vp, vn = clock_with_faults()
    stop = time > 5e-9
    vp[stop] = VCML - SWING
    vn[stop] = VCML
    assert glitches(time, vp, vn, T2G) == 10
    high = np.full_like(time, VCML)
    assert glitches(time, high, high - SWING, T2G) == 19


def test_glitches_chatter_counts_once():
    time, vp, vn = clock_with_faults()
    ring = np.abs(time - (100 * PS + 7 * T2G + 20 * PS)) < 3 * PS
    vp[ring], vn[ring] = vn[ring], vp[ring]
    assert glitches(time, vp, vn, T2G) == 1


def test_glitches_thresholds():
    time, vp, vn = clock_with_faults(extra=10)
    assert glitches(time, vp, vn, T2G, min_width_frac=0.3) == 1
    assert glitches(time, vp, vn, T2G, min_width_frac=0.1) == 0

    # lower the limit below the 50 mV runt
    time, vp, vn = clock_with_faults(runt=10)
    assert glitches(time, vp, vn, T2G, min_swing=0.15) == 1
    assert glitches(time, vp, vn, T2G, min_swing=0.04) == 0


# dnl_inl

def code_edges(displacement_lsb, period=T2G, offset=0.7, direction=1):
    """Edge time of each code, displaced from the ideal ramp and reduced mod T."""
    codes = len(displacement_lsb)
    lsb = period / codes
    ideal = direction * np.arange(codes) * lsb + offset * period
    return list(np.mod(ideal + direction * np.asarray(displacement_lsb) * lsb, period))


def test_dnl_ideal_ramp():
    dnl, inl = dnl_inl(code_edges(np.zeros(128)), T2G)
    assert dnl < 1e-9 and inl < 1e-9


def test_dnl_alternating_steps():
    displacement = np.tile([0.0, 0.2], 64)
    dnl, inl = dnl_inl(code_edges(displacement), T2G)
    assert dnl == pytest.approx(0.2, abs=1e-9)
    assert inl == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("period", [T2G, T15G])
@pytest.mark.parametrize("direction", [1, -1])
def test_dnl_sine_bow(period, direction):
    displacement = 2.0 * np.sin(2 * np.pi * np.arange(128) / 128)
    dnl, inl = dnl_inl(code_edges(displacement, period, direction=direction), period)
    assert dnl == pytest.approx(2.0 * math.sin(2 * math.pi / 128), abs=1e-9)
    assert inl == pytest.approx(2.0, abs=1e-9)
    print(f"sine bow: dnl {dnl:.5f} lsb, inl {inl:.5f} lsb")


def test_dnl_worst_step_first():
    displacement = np.zeros(128)
    displacement[1:3] = [0.4, 0.3]
    dnl, _ = dnl_inl(code_edges(displacement), T2G)
    assert dnl == pytest.approx(0.4, abs=1e-9)


def test_dnl_worst_step_wraps_to_code_zero():
    displacement = np.zeros(128)
    displacement[126:] = [-0.3, -0.4]
    dnl, inl = dnl_inl(code_edges(displacement), T2G)
    assert dnl == pytest.approx(0.4, abs=1e-9)
    assert inl == pytest.approx(0.4 - 0.7 / 128, abs=1e-9)


def test_dnl_edges_over_several_cycles():
    displacement = np.tile([0.0, 0.2], 64)
    single = code_edges(displacement)
    several = [edge + T2G * np.arange(3, 8) for edge in single]
    assert dnl_inl(several, T2G) == pytest.approx(dnl_inl(single, T2G), abs=1e-9)


def test_dnl_rejects_bad_sets():
    with pytest.raises(ValueError, match="128 expected"):
        dnl_inl(code_edges(np.zeros(64)), T2G)
    with pytest.raises(ValueError, match="turns"):
        dnl_inl([0.3 * T2G] * 128, T2G)
    with pytest.raises(ValueError, match="finite"):
        dnl_inl([np.nan] * 128, T2G)
