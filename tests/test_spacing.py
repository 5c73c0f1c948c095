"""Spacing bench measurement tests."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dll import spacing
from tests.waves import pair

CASES = Path(__file__).parent / "cases"
PS = 1e-12
T2G = 500 * PS
RAMP = 15 * PS


def phase_waves(period, cycles, rise_offsets, fall_offsets, start=1e-9, step=1 * PS):
    """ph0 to ph3 pairs whose rising edge k sits at k T/8 + rise_offsets[k] and falling edge at T/2 + k T/8 +
    fall_offsets[k] after each cycle's start."""
    time = np.arange(0, start + (cycles + 2) * period, step)
    waves = {"time": time}
    origin = start + period * np.arange(cycles + 1)
    for index in range(4):
        rises = origin + index * period / 8 + rise_offsets[index]
        falls = origin + period / 2 + index * period / 8 + fall_offsets[index]
        waves[f"v(ph{index}_p)"], waves[f"v(ph{index}_n)"] = pair(time, rises, falls, RAMP)
    return waves


def tap_waves(period, cycles, delay, start=1e-9, step=1 * PS):
    """ph0 to ph3 and xdll.ph4 of a line whose four stages each take delay/4 and keep a 50 % duty cycle, so that
    b4 falls delay + T/2 after b0 rises."""
    time = np.arange(0, start + (cycles + 3) * period, step)
    waves = {"time": time}
    origin = start + period * np.arange(cycles + 2)
    for index, name in enumerate(["ph0", "ph1", "ph2", "ph3", "xdll.ph4"]):
        rises = origin + index * delay / 4
        waves[f"v({name}_p)"], waves[f"v({name}_n)"] = pair(time, rises, rises + period / 2, RAMP)
    return waves


def edges_of(waves):
    return spacing.eight_phases(waves)


# phase deviations and gaps

def test_planted_deviations_read_back():
    rises = [0, 3 * PS, -2 * PS, 5 * PS]
    falls = [1 * PS, -4 * PS, 0, 2 * PS]
    waves = phase_waves(T2G, 4, rises, falls)
    deviations, gaps = spacing.window_phases(edges_of(waves), T2G, 0.9e-9, 3)
    print("deviations (ps):", np.round(deviations / PS, 3))
    np.testing.assert_allclose(deviations / PS, [0, 3, -2, 5, 1, -4, 0, 2], atol=0.01)
    expected = np.diff(np.array([0, 3, -2, 5, 1, -4, 0, 2, 0]) * PS + np.arange(9) * T2G / 8)
    np.testing.assert_allclose(gaps / PS, expected / PS, atol=0.01)
    assert np.sum(gaps) == pytest.approx(T2G, abs=0.01 * PS)
    assert spacing.worst(deviations) / PS == pytest.approx(5, abs=0.01)


def test_swapped_edge_shows_as_its_own_deviation():
    # ph1's falling edge where ph2's should be, and the other way round
    falls = [0, T2G / 8, -T2G / 8, 0]
    waves = phase_waves(T2G, 4, [0, 0, 0, 0], falls)
    deviations, gaps = spacing.window_phases(edges_of(waves), T2G, 0.9e-9, 3)
    assert deviations[5] / PS == pytest.approx(62.5, abs=0.05)
    assert deviations[6] / PS == pytest.approx(-62.5, abs=0.05)
    assert gaps[5] / PS == pytest.approx(-62.5, abs=0.05)


def test_deviation_is_not_doubled_or_halved():
    waves = phase_waves(T2G, 4, [0, 0, 4 * PS, 0], [0, 0, 0, 0])
    deviations, _ = spacing.window_phases(edges_of(waves), T2G, 0.9e-9, 3)
    assert spacing.worst(deviations) / PS == pytest.approx(4.0, abs=0.01)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert spacing.worst([5 * PS, -7 * PS]) / PS == pytest.approx(7)
    assert spacing.worst([-7 * PS, 5 * PS]) / PS == pytest.approx(7)
    assert spacing.worst([7 * PS, -5 * PS]) / PS == pytest.approx(7)
    with pytest.raises(ValueError):
        spacing.worst([])
    with pytest.raises(ValueError):
        spacing.worst([1 * PS, np.nan])


def test_window_needs_its_cycles_and_every_phase():
    waves = phase_waves(T2G, 4, [0] * 4, [0] * 4)
    with pytest.raises(ValueError):
        spacing.window_phases(edges_of(waves), T2G, 2.6e-9, 3)
    edges = edges_of(waves)
    edges[6] = np.array([])
    with pytest.raises(ValueError):
        spacing.window_phases(edges, T2G, 0.9e-9, 3)


def test_window_delays_follow_the_detector_pairing():
    for delay in (240 * PS, 262 * PS):
        waves = tap_waves(T2G, 6, delay)
        found = spacing.window_delays(waves, T2G, [0.9e-9, 1.9e-9], 3)
        np.testing.assert_allclose(found / PS, delay / PS, atol=0.01)


def test_high_times_read_each_node_duty():
    waves = phase_waves(T2G, 4, [0, 2 * PS, 0, 0], [3 * PS, 0, -1 * PS, 0])
    found = spacing.high_times(waves, ["ph0", "ph1", "ph2"], T2G, 0.9e-9, 3)
    np.testing.assert_allclose(found / PS, [3, -2, -1], atol=0.01)
    with pytest.raises(ValueError):
        spacing.high_times(waves, ["ph0"], T2G, 2.9e-9, 3)


# search rule and schedule

def test_first_move_scales_the_slope_with_the_delay():
    vctrl, slope = spacing.next_vctrl([(0.6, 260 * PS)], spacing.first_slope(0.3e-9, 260 * PS, 250 * PS), 250 * PS)
    assert slope == pytest.approx(0.312e-9)
    assert vctrl == pytest.approx(0.6 - 10 * PS / 0.312e-9)


def test_later_moves_take_the_secant():
    points = [(0.6, 260 * PS), (0.57, 251 * PS)]
    vctrl, slope = spacing.next_vctrl(points, 0.5e-9, 250 * PS)
    assert slope == pytest.approx(9 * PS / 0.03)
    assert vctrl == pytest.approx(0.57 - 1 * PS / slope)


def test_close_readings_keep_the_slope_before():
    points = [(0.6, 250.5 * PS), (0.599, 250.3 * PS)]
    vctrl, slope = spacing.next_vctrl(points, 0.3e-9, 250 * PS)
    assert slope == 0.3e-9
    assert vctrl == pytest.approx(0.599 - 0.3 * PS / 0.3e-9)


def test_moves_are_bounded_and_a_reversed_slope_fails():
    vctrl, _ = spacing.next_vctrl([(0.6, 350 * PS)], 0.3e-9, 250 * PS)
    assert vctrl == pytest.approx(0.6 - spacing.LARGEST_MOVE)
    vctrl, _ = spacing.next_vctrl([(0.6, 150 * PS)], 0.3e-9, 250 * PS)
    assert vctrl == pytest.approx(0.6 + spacing.LARGEST_MOVE)
    with pytest.raises(spacing.SearchError):
        spacing.next_vctrl([(0.6, 260 * PS), (0.59, 262 * PS)], 0.3e-9, 250 * PS)
    with pytest.raises(ValueError):
        spacing.next_vctrl([], 0.3e-9, 250 * PS)
    with pytest.raises(ValueError):
        spacing.next_vctrl([(0.6, 260 * PS)], -0.3e-9, 250 * PS)


def test_wait_grows_with_the_residual_within_its_bounds():
    search = spacing.Search(T2G, 0.6, 0.3e-9)
    waits = [search.wait(residual * PS) for residual in (0, 0.3, 1, 3, 15, 40)]
    assert waits[0] == waits[1] == spacing.SHORT_WAIT
    assert waits == sorted(waits)
    assert waits[-1] == spacing.LONG_WAIT
    assert search.wait(3 * PS) == pytest.approx(spacing.RECOVERY * np.log(9))
    assert search.wait(-3 * PS) == search.wait(3 * PS)


def test_schedule_of_windows():
    search = spacing.Search(T2G, 0.6, 0.3e-9)
    assert search.first() == pytest.approx(1e-9)
    assert search.end(1e-9, aligned=False) == pytest.approx(1e-9 + 4 * T2G + spacing.TAIL)
    assert search.end(1e-9) == pytest.approx(1e-9 + 3.25 * T2G + spacing.TAIL)
    assert search.next_start(1.1e-9, 3.15e-9, 0.0) == pytest.approx(1.1e-9 + 10 * T2G - T2G / 4)
    longest = 1e-9 + 4 * T2G + spacing.TAIL + 4 * (spacing.LONG_WAIT + 4.25 * T2G + spacing.TAIL)
    assert search.stop() == pytest.approx(longest)
    with pytest.raises(ValueError):
        spacing.Search(T2G, 0.6, 0.0)


# the search's log

def test_read_search_and_check_its_moves():
    readings, converged = spacing.read_search((CASES / "spacing_search.txt").read_text())
    assert converged and len(readings) == 2
    assert readings[1].delay / PS == pytest.approx(250.004)
    assert readings[1].begin(T2G) == pytest.approx(9.5545e-9 - T2G / 4)
    spacing.check_moves(spacing.Search(T2G, 0.6364, 2.71e-10), readings)

    # a move the rule would not make
    readings[1].vctrl += 1e-4
    with pytest.raises(spacing.SearchError):
        spacing.check_moves(spacing.Search(T2G, 0.6364, 2.71e-10), readings)


@pytest.mark.parametrize("case", ["spacing_search_order.txt", "spacing_search_truncated.txt",
                                  "spacing_search_nan.txt", "empty.txt"])
def test_garbled_search_logs_fail(case):
    with pytest.raises(spacing.SearchError):
        spacing.read_search((CASES / case).read_text())


def run_search(tmp_path, delay_at, slope):
    """The search's control lines on a deck whose feedback delay follows vctrl at once, run in ngspice."""
    simulator = shutil.which("ngspice")
    assert simulator, "ngspice is needed for the search's known-answer test"
    search = spacing.Search(T2G, 0.6, 0.3e-9)
    before, control = spacing.control(search, feedback="fb")
    delay = f"({delay_at:.6g} + {slope:.6g} * (v(vctrl) - 0.6))"
    deck = ["* search on an ideal line", "vforce vctrl 0 0.6", "rload vctrl 0 1k",
            "bref_p ph0_p 0 v = 0.15 * sin(2 * pi * 2e9 * time)", "bref_n ph0_n 0 v = -v(ph0_p)",
            f"bfb_p fb_p 0 v = 0.15 * sin(2 * pi * 2e9 * (time - {delay}))", "bfb_n fb_n 0 v = -v(fb_p)",
            ".control", *before, f"tran 5p {search.stop():.6g} 0 5p", *control, "quit", ".endc", ".end", ""]
    (tmp_path / "search.sp").write_text("\n".join(deck))
    done = subprocess.run([simulator, "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return search, done.stdout + done.stderr


def test_search_in_ngspice_finds_the_known_vctrl(tmp_path):
    # 10 ps long at 0.6 V with 0.3 ps/mV: lock at 0.6 V less 33.3 mV
    search, log = run_search(tmp_path, 260 * PS, 0.3e-9)
    readings, converged = spacing.read_search(log)
    for reading in readings:
        print(f"window {reading.window}: vctrl {reading.vctrl:.6f} V, delay {reading.delay / PS:.3f} ps")
    assert converged and 1 <= len(readings) - 1 <= 2
    spacing.check_moves(search, readings)
    assert readings[-1].vctrl == pytest.approx(0.6 - 10 * PS / 0.3e-9, abs=1e-3)
    assert readings[0].delay / PS == pytest.approx(260, abs=0.05)
    assert abs(readings[-1].delay - T2G / 2) < spacing.TOLERANCE


def test_search_in_ngspice_reports_a_line_that_does_not_follow(tmp_path):
    search, log = run_search(tmp_path, 260 * PS, 0.0)
    readings, converged = spacing.read_search(log)
    assert not converged and len(readings) == search.steps + 1
    spacing.check_moves(search, readings)


# offset and slopes

def test_fit_slope_known_and_refused():
    delays = np.array([250, 255, 262]) * PS
    values = np.column_stack([0.25 * delays, -0.5 * delays])
    np.testing.assert_allclose(spacing.fit_slope(delays, values), [0.25, -0.5])
    with pytest.raises(ValueError):
        spacing.fit_slope(np.array([250, 250.5]) * PS, [1, 2])
    with pytest.raises(ValueError):
        spacing.fit_slope(delays, [1, 2])
    with pytest.raises(ValueError):
        spacing.fit_slope(delays, [1, np.nan, 2])


def test_lock_shift_signs_and_size():
    # 0.172 fC/ps: 0.86 fC into vctrl slows the line, so the loop settles 5 ps late, and the reverse
    gain = 0.172e-15 / PS
    assert spacing.lock_shift(0.86e-15, gain) / PS == pytest.approx(5.0)
    assert spacing.lock_shift(-0.86e-15, gain) / PS == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        spacing.lock_shift(0.86e-15, 0.0)
    with pytest.raises(ValueError):
        spacing.lock_shift(np.nan, gain)


def test_shift_moves_each_phase_along_its_slope():
    deviations = np.array([0, 1, 2, 3, 0, 1, 2, 3]) * PS
    moved = spacing.shifted(deviations, spacing.tap_shares(), 4 * PS)
    np.testing.assert_allclose(moved / PS, [0, 2, 4, 6, 0, 2, 4, 6])
    with pytest.raises(ValueError):
        spacing.shifted(deviations[:7], spacing.tap_shares(), PS)


def test_a_static_error_moves_the_135_to_180_gap_by_three_quarters():
    deviations = spacing.shifted(np.zeros(8), spacing.tap_shares(), 4 * PS)
    gap = (T2G / 2 + deviations[4]) - (3 * T2G / 8 + deviations[3])
    assert (gap - T2G / 8) / PS == pytest.approx(-3.0)


def test_second_clock_starts_from_the_first_clocks_findings():
    readings = [spacing.Reading(0, 1e-9, 1.05e-9, 0.6364, 265 * PS), spacing.Reading(1, 9e-9, 9.05e-9, 0.58, 250.5 * PS)]
    search = spacing.Search(T2G, 0.6364, 2.71e-10)
    shift, ratio = spacing.sample_shift(search, readings)
    assert shift == pytest.approx(0.06)
    secant = 14.5 * PS / (0.6364 - 0.58)
    assert ratio == pytest.approx(secant / (2.71e-10 * 265 / 250))
    vctrl, slope = spacing.carried_start(0.655, 3.97e-10, 1e-9 / 3, shift, ratio)
    delay = 1e-9 / 3 * 1.06
    assert slope == pytest.approx(3.97e-10 * ratio)
    assert vctrl == pytest.approx(0.655 - (delay - 1e-9 / 3) / (slope * delay / (1e-9 / 3)))
    assert spacing.sample_shift(search, readings[:1]) == (pytest.approx(0.06), 1.0)


# operating point

def test_pairs_are_found_by_their_shared_emitter():
    definitions = spacing.subcircuits([CASES / "spacing_netlist.sp"])
    groups = spacing.pairs(definitions, "top", ["in_p", "in_n", "out_p", "out_n", "vdd", "0"], keep=("xdll.xpd.",))
    assert sorted(groups) == [("xdll.xq_p.t", "xdll.xq_n.t"), ("xdll.xs1.xq_a.t", "xdll.xs1.xq_b.t")]


def test_pairs_need_every_port_and_a_readable_file(tmp_path):
    definitions = spacing.subcircuits([CASES / "spacing_netlist.sp"])
    with pytest.raises(ValueError):
        list(spacing.emitters(definitions, "top", ["a", "b"], "xdll"))
    with pytest.raises(FileNotFoundError):
        spacing.subcircuits([tmp_path / "missing.sp"])


def test_balanced_sets_each_pair_to_its_mean():
    op = {"x.q1.t": 16.0, "x.q2.t": 0.0, "x.q3.t": 9.0, "x.q4.t": 10.0}
    items = dict(spacing.balanced(op, [("x.q1.t", "x.q2.t"), ("x.q3.t", "x.q4.t")]))
    assert items == {"x.q1.t": 8.0, "x.q2.t": 8.0, "x.q3.t": 9.5, "x.q4.t": 9.5}
    with pytest.raises(ValueError):
        spacing.balanced(op, [("x.q1.t", "x.q9.t")])


def test_ramped_sources_rise_from_zero():
    lines = ["* title", "vcml vcml 0 2.5", "vdd vdd 0 1.2", "iiref vdd iref 50u",
             "vckp ckp_s 0 pwl(0 2.2 1.875e-11 2.5 3e-10 1.9)", "xdll a b c line_block", ".options klu"]
    found = spacing.ramped(lines, 5e-9)
    assert found[0] == "* title" and found[-2:] == lines[-2:]
    assert found[1] == "vcml vcml 0 pwl(0 0 5e-09 2.5)"
    assert found[2] == "vdd vdd 0 pwl(0 0 4e-09 1.2)"
    assert found[3] == "iiref vdd iref pwl(0 0 5e-09 50u)"
    assert found[4] == "vckp ckp_s 0 pwl(0 0 5e-09 2.2)"
