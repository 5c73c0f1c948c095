"""Delay of the line against band and control voltage, on the whole core."""

from dataclasses import dataclass

import numpy as np

from . import decks, measure, sim

BANDS = 4


@dataclass
class Sweep:
    """Line delay (b0 to b4, seconds) at the window ends of every band."""

    corner: sim.Corner
    delay: np.ndarray  # bands x 2, at x = 0 and x = 1

    def frequency(self, band, x):
        """The clock frequency at which the band locks at x, taking 1/D as linear in x."""
        inverse = np.interp(x, [0.0, 1.0], 1.0 / self.delay[band])
        return inverse / 2.0

    def lock_point(self, fclk):
        """The band whose lock point lies deepest inside the window, and that point x."""
        best = None
        for band in range(BANDS):
            inverse = 1.0 / self.delay[band]
            x = (2.0 * fclk - inverse[0]) / (inverse[1] - inverse[0])
            margin = min(x, 1.0 - x)
            if best is None or margin > best[2]:
                best = (band, x, margin)
        if best[2] < 0:
            raise sim.SimulationError(f"no band locks at {fclk / 1e9:.3f} GHz (best x {best[1]:.2f} in band {best[0]})")
        return best[0], best[1]

    def x_for_delay(self, band, delay):
        inverse = 1.0 / self.delay[band]
        return (1.0 / delay - inverse[0]) / (inverse[1] - inverse[0])

    def edges(self):
        """Lowest and highest locking frequency and the smallest overlap of adjacent bands (%)."""
        low = 1.0 / (2.0 * self.delay[:, 1])
        high = 1.0 / (2.0 * self.delay[:, 0])
        overlaps = []
        for band in range(BANDS - 1):
            shared = high[band + 1] - low[band]
            narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
            overlaps.append(100.0 * shared / narrower)
        return low.min(), high.max(), min(overlaps), low, high

    def beta(self):
        """Span of each band, from the delay ratio at the window ends."""
        return 1.0 - self.delay[:, 0] / self.delay[:, 1]


def load(path):
    """Waveforms of a run by name, with its time axis under 'time'."""
    _, time, waves = measure.read_wrdata(path)
    return dict(waves, time=time)


def line_delays(waves, period, starts, hold, settle):
    """Mean delay from ph0 to ph4 (rising differential edges) in each held segment."""
    time = waves["time"]
    ref = measure.diff_edges(time, waves["v(ph0_p)"], waves["v(ph0_n)"], "rise")
    feedback = measure.diff_edges(time, waves["v(xdll.ph4_p)"], waves["v(xdll.ph4_n)"], "rise")
    found = []
    for start in starts:
        chosen = ref[(ref > start + settle) & (ref < start + hold - period)]
        if len(chosen) < 2:
            raise sim.SimulationError(f"too few reference edges in the segment at {start * 1e9:.1f} ns")
        delays = []
        for edge in chosen:
            later = feedback[feedback > edge]
            if len(later) == 0:
                raise sim.SimulationError(f"no feedback edge after {edge * 1e9:.3f} ns")
            delays.append(later[0] - edge)
        found.append(np.mean(delays))
    return np.array(found)


def sweep(corner, folder, blocks=None, fclk=1.0e9, hold=6e-9, settle=3e-9):
    """Hold every band at both window ends in one run and measure the line delay in each."""
    points = [(band, x) for band in range(BANDS) for x in (0.0, 1.0)]
    vctrl = [decks.window(corner.vdd, x) for _, x in points]
    band0 = [corner.vdd * (band & 1) for band, _ in points]
    band1 = [corner.vdd * (band >> 1) for band, _ in points]
    stop = hold * len(points)
    deck = decks.Deck(corner, fclk, stop, blocks=blocks, step=2e-12,
                      sources={"band0": decks.pwl(decks.steps(band0, hold)),
                               "band1": decks.pwl(decks.steps(band1, hold))})
    # Hold vctrl from the bench: this run measures the line alone, with the pump idle.
    deck.extra.append(f"vforce vctrl 0 {decks.pwl(decks.steps(vctrl, hold))}")
    text, cpu = sim.run(deck.text("line sweep", "line_sweep.txt"), "line_sweep", folder)
    waves = load(folder / "line_sweep.txt")
    delays = line_delays(waves, 1.0 / fclk, [index * hold for index in range(len(points))], hold, settle)
    return Sweep(corner, delays.reshape(BANDS, 2)), cpu
