"""Jitter estimate: kicks, noise densities and their sums"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dll import jitter
from waves import bench, pair

CASES = Path(__file__).parent / "cases"
PERIOD = 500e-12
BOLTZMANN = 1.380649e-23
CHARGE = 0.2e-15


def known_gamma(tau):
    """A sensitivity with its peak of -2 ps/fC 10 ps before the crossing."""
    return -2e3 * np.exp(-((tau + 10e-12) / 15e-12) ** 2)


def synthetic_run(gamma=known_gamma, square=0.0, cycles=60):
    """Reference, node and output pairs whose output crossing moves by gamma(tau) q (+ square q^2) in each kicked
    cycle, with the kicks that the schedule puts there."""
    site = jitter.Site("block", "b_p", "b_n", ("v(b_p)", "v(b_n)"), (("v(a_p)", "v(a_n)"),), ("v(c_p)", "v(c_n)"),
                       jitter.offsets(60e-12, 30e-12, 20), CHARGE)
    clock = PERIOD * np.arange(1, cycles)
    lags = {"block": 150e-12}
    kicks, clean, _ = jitter.schedule([site], clock, lags, 1e-9)
    shift = np.zeros(len(clock))
    for kick in kicks:
        cycle = int(np.argmin(np.abs(clock - kick.clock)))
        tau = kick.time - (clock[cycle] + lags["block"])
        shift[cycle] = gamma(tau) * kick.charge + square * kick.charge ** 2
    time = np.arange(0, cycles * PERIOD, 0.5e-12)
    waves = {"time": time}
    for name, delay, moved in (("a", 100e-12, 0), ("b", 150e-12, 0), ("c", 180e-12, 1)):
        rises = clock + delay + moved * shift
        waves[f"v({name}_p)"], waves[f"v({name}_n)"] = pair(time, rises, rises + PERIOD / 2, 10e-12)
    return site, kicks, clean, lags, waves


# kicks

def test_kicks_recover_a_known_sensitivity():
    site, kicks, clean, lags, waves = synthetic_run()
    found = jitter.sensitivity(waves, site, kicks, clean, lags["block"], PERIOD)
    assert len(found.tau) == len(site.offsets)
    assert np.allclose(found.tau, site.offsets, atol=0.05e-12)
    assert np.allclose(found.gamma, known_gamma(found.tau), rtol=0.01, atol=20.0)
    assert found.gamma[np.argmin(found.gamma)] < -1.9e3
    assert found.linearity < 0.01


def test_kick_source_carries_each_charge():
    site = jitter.Site("block", "b_p", "b_n", (), (), ())
    kicks = [jitter.Kick("block", 1e-9, CHARGE, 0, 0.9e-9), jitter.Kick("block", 1.5e-9, 2 * CHARGE, 1, 1.4e-9)]
    text = jitter.kick_source("ikick", site, kicks)
    name, minus, plus, shape = text.split(" ", 3)
    assert (name, minus, plus) == ("ikick", "b_n", "b_p")
    values = np.array(shape[4:-1].split(), dtype=float).reshape(-1, 2)
    charge = [np.trapezoid(values[1 + 3 * index:4 + 3 * index, 1], values[1 + 3 * index:4 + 3 * index, 0])
              for index in range(2)]
    assert charge == pytest.approx([CHARGE, 2 * CHARGE], rel=1e-6)


def test_kicks_that_are_not_linear_fail():
    site, kicks, clean, lags, waves = synthetic_run(square=5e18)
    with pytest.raises(jitter.JitterError, match="not small enough"):
        jitter.sensitivity(waves, site, kicks, clean, lags["block"], PERIOD)


def test_window_that_misses_the_edge_fails():
    site, kicks, clean, lags, waves = synthetic_run(lambda tau: -2e3 * np.exp(-((tau - 40e-12) / 15e-12) ** 2))
    with pytest.raises(jitter.JitterError, match="misses part of the edge"):
        jitter.sensitivity(waves, site, kicks, clean, lags["block"], PERIOD)


def test_kick_record_without_its_output_fails():
    site, kicks, clean, lags, waves = synthetic_run()
    del waves["v(c_n)"]
    with pytest.raises(jitter.JitterError, match="no waveform"):
        jitter.sensitivity(waves, site, kicks, clean, lags["block"], PERIOD)


def test_kicks_that_move_nothing_fail():
    site, kicks, clean, lags, waves = synthetic_run(lambda tau: 0.0 * tau)
    with pytest.raises(jitter.JitterError, match="moved no crossing|scatter"):
        jitter.sensitivity(waves, site, kicks, clean, lags["block"], PERIOD)


# noise densities

def test_resistor_noise_is_referred_to_the_test_current(tmp_path):
    simulator = shutil.which("ngspice")
    assert simulator, "ngspice is needed for the noise reader's reference run"
    subprocess.run([simulator, "-b", str(CASES / "jitter_noise.sp")], cwd=tmp_path, check=True, capture_output=True,
                   timeout=60)
    plots = jitter.noise_plots(tmp_path / "jitter_noise.raw")
    spectra = jitter.referred(plots[0], lambda name: name == "r1", "reference run")
    thermal = 4 * BOLTZMANN * 300.15 / 1e3
    assert set(spectra.white) == {"r1"}
    assert np.allclose(spectra.white["r1"], thermal, rtol=0.005)
    assert np.all(spectra.flicker["r1"] == 0)


def noise_raw(folder, devices, points, cut=None):
    """An ASCII .noise output of ngspice with the given device densities, each row (r1, r2, ..., total)."""
    names = ["inoise_spectrum", *[f"onoise_{name}" for name in devices], "onoise_spectrum"]
    lines = ["Title: * noise output", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{index}\t{name}\t{'current' if index == 1 else 'voltage'}-density"
              for index, name in enumerate(names, 1)]
    lines.append("Values:")
    for index, (frequency, values) in enumerate(zip((1e3, 1e4), points)):
        lines += [f" {index}\t{frequency:.15e}", "\t4.0e-12", *[f"\t{value}" for value in values], ""]
    text = "\n".join(lines)
    path = folder / "noise.raw"
    path.write_text(text[:cut] if cut else text)
    return path


def test_garbled_noise_output_fails(tmp_path):
    path = noise_raw(tmp_path, [], [["4.0e-09"], ["four"]])
    with pytest.raises(jitter.JitterError, match="not a number"):
        jitter.read_raw(path)


def test_truncated_or_missing_noise_output_fails(tmp_path):
    whole = noise_raw(tmp_path, [], [["4.0e-09"], ["4.0e-09"]]).read_text()
    path = noise_raw(tmp_path, [], [["4.0e-09"], ["4.0e-09"]], cut=whole.rindex("\t4.0e-09"))
    with pytest.raises(jitter.JitterError, match="numbers"):
        jitter.read_raw(path)
    with pytest.raises(jitter.JitterError, match="not found"):
        jitter.read_raw(tmp_path / "missing.raw")


@pytest.mark.parametrize("row, message", [(["4.0e-09", "-1.0e-09", "3.9e-09"], "negative or non-number"),
                                          (["4.0e-09", "nan", "3.9e-09"], "negative or non-number"),
                                          (["3.0e-09", "3.0e-09", "3.0e-09"], "add up")])
def test_negative_or_inconsistent_densities_fail(tmp_path, row, message):
    plots = jitter.noise_plots(noise_raw(tmp_path, ["r1", "r2"], [row, row]))
    with pytest.raises(jitter.JitterError, match=message):
        jitter.referred(plots[0], lambda name: True, "written case")


def test_white_density_over_a_band():
    frequency = np.geomspace(1e3, 1e10, 36)
    assert jitter.band_integral(frequency, np.full(36, 2e-24), 1e6, 1e9) == pytest.approx(2e-24 * (1e9 - 1e6),
                                                                                           rel=1e-3)


def test_flicker_density_over_a_band():
    frequency = np.geomspace(1e3, 1e10, 36)
    assert jitter.band_integral(frequency, 3e-20 / frequency, 1e6, 1e9) == pytest.approx(3e-20 * math.log(1e3),
                                                                                          rel=2e-3)


def test_band_outside_the_analysis_fails():
    frequency = np.geomspace(1e3, 1e9, 19)
    with pytest.raises(jitter.JitterError, match="outside"):
        jitter.band_integral(frequency, np.ones(19), 1e6, 2e9)


def test_edge_variance_takes_half_the_one_sided_density():
    # A sensitivity of 1 ps/fC held for 20 ps and a one-sided 1e-22 A^2/Hz: 1e6 * 1e-22 / 2 * 20e-12
    tau = np.linspace(-30e-12, 10e-12, 401)
    found = jitter.Sensitivity("block", tau, np.where(np.abs(tau + 10e-12) <= 10e-12, 1e3, 0.0), 0.0, 0.0,
                               np.array([0.0]))
    variance = jitter.edge_variance(found, np.array([-20e-12, 0.0]), np.array([1e-22, 1e-22]))
    assert variance == pytest.approx(1e6 * 1e-22 / 2 * 20e-12, rel=0.01)


def test_white_level_keeps_a_flat_density():
    tau = np.linspace(-50e-12, 5e-12, 56)
    found = jitter.Sensitivity("block", tau, known_gamma(tau), 0.0, 0.0, np.array([0.0]))
    frequency = np.geomspace(1e3, 2e10, 37)
    spectra = jitter.Spectra(frequency, {"r1": np.full((2, 37), 3e-23)}, {"r1": np.zeros((2, 37))}, {"r1": "resistors"})
    assert jitter.white_level(found, spectra)["r1"] == pytest.approx([3e-23, 3e-23], rel=1e-9)


def test_pump_noise_folds_with_its_duty():
    white, flicker = jitter.pump_density(np.array([4e-22]), np.array([1e-20]), np.array([0.0]), np.array([0.0]), 0.14)
    assert white == pytest.approx([0.14 * 4e-22])
    assert flicker == pytest.approx([0.14 ** 2 * 1e-20])
    with pytest.raises(jitter.JitterError):
        jitter.pump_density(np.array([1.0]), np.array([1.0]), np.array([0.0]), np.array([0.0]), 1.2)


# loop and phases

def test_loop_passes_slow_noise_and_stops_fast_noise():
    loop = jitter.Loop(0.05, 2e9, 1e6, 270e-12 / 1.0, 177e-6)
    slow, fast = loop.response(np.array([1e3, 9.99e8]))
    assert abs(slow) == pytest.approx(1.0, rel=1e-3)
    assert abs(fast) < 0.03
    weights = jitter.phase_weights(loop, np.array([1e3, 9.99e8]), 3)
    # within the loop's band a duty error of the receiver comes back doubled at tap 3, and the bias path's goes
    assert weights["rx"][0] == pytest.approx(9.0, rel=1e-3)
    assert weights["bias"][0] < 1e-6 * weights["bias"][1]
    # far beyond the band of a slow loop every stage up to tap 3 counts once
    narrow = jitter.Loop(1e-4, 2e9, 1e6, 270e-12, 177e-6)
    assert jitter.phase_weights(narrow, np.array([5e8]), 3)["stage"][0] == pytest.approx(4.0, rel=1e-3)


def test_phase_counts_its_stages():
    loop = jitter.Loop(0.05, 2e9, 1e6, 270e-12, 177e-6)
    frequency = np.geomspace(1e3, 2e10, 37)
    edges = {"rx": {"a": 1e-28}, "stage": {"b": 1e-28}}
    slow = {"rx": {"a": np.zeros(37)}, "stage": {"b": np.zeros(37)}}
    first, last = (jitter.phase_parts(loop, frequency, edges, slow, {}, phase) for phase in (0, 3))
    inside = 1 - 1e6 / 1e9
    assert first[("rx", "a")][0] == pytest.approx(1e-28 * inside)
    assert first[("stage", "b")][0] == pytest.approx(1e-28 * inside)
    assert last[("stage", "b")][0] == pytest.approx(4e-28 * inside)


@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0], 0), ([1.0, 3.0], 1)])
def test_worst_phase_is_the_largest_in_either_order(values, index):
    assert jitter.worst(values) == (index, values[index])


def test_worst_of_nothing_fails():
    with pytest.raises(jitter.JitterError):
        jitter.worst([1.0, float("nan")])


def test_garbled_or_missing_results_fail(tmp_path):
    with pytest.raises(jitter.JitterError, match="garbled"):
        jitter.read_results(CASES / "jitter_results_garbled.json")
    with pytest.raises(jitter.JitterError, match="no jitter results"):
        jitter.read_results(tmp_path / "none.json")


# bench helpers

def test_line_stage_devices_by_name_and_net():
    module = bench("jitter")
    text = "\n".join([".subckt delay_line in_p in_n tap0_p tap0_n tap1_p tap1_n itail_in vcml vdd vss",
                      "Xstage1_xq_a tap1_n tap0_p xstage1_emitter vss npn13g2 nx=1",
                      "X3 vcml load_gate tap1_p vcml sg13_lv_pmos w=1.5u l=0.13u",
                      "X7 xstage1_source itail_in vss vss sg13_lv_nmos w=4.3u l=0.35u",
                      "X9 vcml tap0_n vss rppd l=8.5u w=1u b=0", ".ends"])
    assert module.stage_devices(1, text) == {"xline.xstage1_xq_a", "xline.x3", "xline.x7"}
    assert module.stage_devices(0, text) == {"xline.x9"}
