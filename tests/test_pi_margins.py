"""Interpolator headroom and selector voltage measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from dll import sim  # noqa: E402
from waves import bench  # noqa: E402

margins = bench("pi_margins")
PERIOD = 500e-12
TIME = np.linspace(0.0, 4 * PERIOD, 4001)


def lane_waves(tails, bus_even=0.3, bus_odd=0.6):
    """One lane's inner nodes: tails as (pair, level), every other tail at 1.0 V."""
    waves = {"time": TIME, "v(x_lane0.bus_even)": np.full_like(TIME, bus_even),
             "v(x_lane0.bus_odd)": np.full_like(TIME, bus_odd)}
    for pair in range(8):
        waves[f"v(x_lane0.tail{pair})"] = np.full_like(TIME, 1.0)
    for pair, level in tails:
        waves[f"v(x_lane0.tail{pair})"] = level
    return waves


# lowest cycle mean

def test_cycle_mean_of_an_offset_sine():
    wave = 0.25 + 0.05 * np.sin(2 * np.pi * TIME / PERIOD)
    assert margins.lowest_cycle_mean(TIME, wave, PERIOD, 0.0, 4 * PERIOD) == pytest.approx(0.25, abs=1e-6)


def test_cycle_mean_picks_the_lowest_cycle_in_either_order():
    steps = np.where(TIME < 2 * PERIOD, 0.30, 0.20)
    assert margins.lowest_cycle_mean(TIME, steps, PERIOD, 0.0, 4 * PERIOD) == pytest.approx(0.20, abs=1e-3)
    assert margins.lowest_cycle_mean(TIME, steps[::-1], PERIOD, 0.0, 4 * PERIOD) == pytest.approx(0.20, abs=1e-3)


def test_cycle_mean_needs_a_whole_period():
    with pytest.raises(sim.SimulationError):
        margins.lowest_cycle_mean(TIME, np.zeros_like(TIME), PERIOD, 0.0, 0.5 * PERIOD)


# selector voltage

def test_selector_maps_tail_to_its_own_bus():
    # tail 3 feeds odd selector 1 on the odd bus: 1.9 - 0.6 V
    vce, name = margins.largest_selector_vce(lane_waves([(3, np.full_like(TIME, 1.9))]), 0, 0.0, 4 * PERIOD)
    assert (vce, name) == (pytest.approx(1.3), "odd1")
    # tail 4 feeds even selector 2 on the even bus: 1.5 - 0.3 V
    vce, name = margins.largest_selector_vce(lane_waves([(4, np.full_like(TIME, 1.5))]), 0, 0.0, 4 * PERIOD)
    assert (vce, name) == (pytest.approx(1.2), "even2")


@pytest.mark.parametrize("order", [1, -1])
def test_selector_takes_the_peak_inside_the_window_in_either_order(order):
    spike = np.where((TIME > 1.0 * PERIOD) & (TIME < 1.2 * PERIOD), 1.8, 1.0)
    waves = lane_waves([(0, spike), (6, np.full_like(TIME, 1.7))][::order])
    assert margins.largest_selector_vce(waves, 0, 0.0, 4 * PERIOD) == (pytest.approx(1.5), "even0")
    assert margins.largest_selector_vce(waves, 0, 2 * PERIOD, 4 * PERIOD) == (pytest.approx(1.4), "even3")


def test_selector_fails_on_a_missing_node():
    waves = lane_waves([])
    del waves["v(x_lane0.tail5)"]
    with pytest.raises(sim.SimulationError):
        margins.largest_selector_vce(waves, 0, 0.0, 4 * PERIOD)


# unit margin

DRAIN = np.linspace(0.05, 0.6, 111)
CURRENT = 60e-6 * np.minimum(DRAIN / 0.2, 1.0) + 10e-6 * DRAIN
SATURATION = np.full_like(DRAIN, 0.19)


def test_unit_margin_of_a_known_curve():
    headroom, share = margins.unit_margin(DRAIN, CURRENT, SATURATION, 0.25)
    assert headroom == pytest.approx(0.06)
    assert share == pytest.approx((60e-6 + 2.5e-6) / (60e-6 + 3e-6))
    # below the knee the share falls in proportion
    _, share = margins.unit_margin(DRAIN, CURRENT, SATURATION, 0.1)
    assert share == pytest.approx((30e-6 + 1e-6) / (60e-6 + 3e-6))


def test_unit_margin_outside_the_sweep_fails():
    with pytest.raises(sim.SimulationError):
        margins.unit_margin(DRAIN, CURRENT, SATURATION, 0.7)


def test_sweep_file_reads_sign_and_columns(tmp_path):
    path = tmp_path / "unit_curve.txt"
    names = ["i(v_drain)", "@n.xm_unit.nsg13_lv_nmos[vdss]"]
    path.write_text(" v-sweep i(v_drain) @n.xm_unit.nsg13_lv_nmos[vdss]\n"
                    " 0.1 -5e-05 0.19\n 0.2 -6e-05 0.19\n 0.3 -6.5e-05 0.20\n")
    drain, current, saturation = margins.read_sweep(path, names)
    np.testing.assert_allclose(drain, [0.1, 0.2, 0.3])
    np.testing.assert_allclose(current, [5e-5, 6e-5, 6.5e-5])
    np.testing.assert_allclose(saturation, [0.19, 0.19, 0.20])


@pytest.mark.parametrize("text", ["", " v-sweep i(v_drain)\n 0.1 -5e-05\n 0.2 -6e-05\n",
                                  " v-sweep i(v_drain) @n.xm_unit.nsg13_lv_nmos[vdss]\n 0.1 -5e-05 0.19\n",
                                  " v-sweep i(v_drain) @n.xm_unit.nsg13_lv_nmos[vdss]\n 0.2 -5e-05 0.19\n"
                                  " 0.1 -6e-05 0.19\n 0.3 nan 0.2\n"])
def test_sweep_file_garbled_fails(tmp_path, text):
    path = tmp_path / "unit_curve.txt"
    path.write_text(text)
    with pytest.raises((sim.SimulationError, ValueError)):
        margins.read_sweep(path, ["i(v_drain)", "@n.xm_unit.nsg13_lv_nmos[vdss]"])
