"""1/D against x within a band."""

import numpy as np
import pytest

import waves

from dll import sim

curve = waves.bench("line_curve")

PS = 1e-12
XS = [0.0, 0.15, 0.5, 0.883, 1.0]


def test_a_straight_1_over_d_lies_on_its_chord():
    delays = 1.0 / (1.0 / (200 * PS) + np.array(XS) * (1.0 / (150 * PS) - 1.0 / (200 * PS)))
    straight, offsets, slopes = curve.chord(XS, delays)
    assert straight == pytest.approx(delays, rel=1e-12)
    assert np.max(np.abs(offsets)) < 1e-6 * PS
    assert slopes == pytest.approx(np.ones(4), rel=1e-9)


def test_a_bowed_1_over_d_reads_its_offset_and_slopes():
    # 1/D steeper at low x: x + 0.2 x (1 - x) of the chord's rise
    low, high = 1.0 / (200 * PS), 1.0 / (150 * PS)
    xs = np.array(XS)
    delays = 1.0 / (low + (xs + 0.2 * xs * (1 - xs)) * (high - low))
    straight, offsets, slopes = curve.chord(XS, delays)
    expected = delays - 1.0 / (low + xs * (high - low))
    assert offsets == pytest.approx(expected, abs=1e-6 * PS)
    # at x = 0.5 the bow adds 0.05 of the chord's rise to 1/D, so D sits below the chord
    assert offsets[2] < -2 * PS
    assert slopes[0] > 1.1 > 0.9 > slopes[-1]
    assert slopes[0] == pytest.approx(1 + 0.2 * (1 - 0.15), rel=1e-9)


def test_a_bow_the_other_way_changes_the_sign():
    low, high = 1.0 / (200 * PS), 1.0 / (150 * PS)
    xs = np.array(XS)
    delays = 1.0 / (low + (xs - 0.2 * xs * (1 - xs)) * (high - low))
    _, offsets, slopes = curve.chord(XS, delays)
    assert offsets[2] > 2 * PS
    assert slopes[0] < 0.9 < 1.1 < slopes[-1]


@pytest.mark.parametrize("xs, delays", [
    ([0.0, 0.5, 1.0], [200 * PS, np.nan, 150 * PS]),
    ([0.0, 0.5, 1.0], [200 * PS, -1 * PS, 150 * PS]),
    ([0.0, 1.0, 0.5], [200 * PS, 150 * PS, 170 * PS]),
    ([0.0, 0.5, 0.9], [200 * PS, 170 * PS, 150 * PS]),
    ([0.0, 1.0], [200 * PS, 150 * PS]),
    ([0.0, 0.5, 1.0], [200 * PS, 170 * PS]),
])
def test_garbled_points_fail(xs, delays):
    with pytest.raises(sim.SimulationError):
        curve.chord(xs, delays)
