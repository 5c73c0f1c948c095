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

    def __post_init__(self):
        self.delay = np.asarray(self.delay, dtype=float)
        if self.delay.shape != (BANDS, 2) or not np.all(np.isfinite(self.delay)) or np.any(self.delay <= 0):
            raise sim.SimulationError(f"line delays must be {BANDS} x 2 positive numbers, got {self.delay!r}")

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
    """Mean delay from ph0 to ph4 in each held segment, as the sum of the four stage delays.

    Each stage delay is far below a period, so pairing every edge with the next edge of the following tap
    never skips a cycle, even where the whole line is longer than a period.
    """
    time = waves["time"]
    names = ["ph0", "ph1", "ph2", "ph3", "xdll.ph4"]
    edges = [measure.diff_edges(time, waves[f"v({name}_p)"], waves[f"v({name}_n)"], "rise") for name in names]
    found = []
    for start in starts:
        total = 0.0
        for first, second in zip(edges, edges[1:]):
            chosen = first[(first > start + settle) & (first < start + hold - period)]
            if len(chosen) < 2:
                raise sim.SimulationError(f"too few edges in the segment at {start * 1e9:.1f} ns")
            delays = []
            for edge in chosen:
                later = second[second > edge]
                if len(later) == 0:
                    raise sim.SimulationError(f"no tap edge after {edge * 1e9:.3f} ns")
                delays.append(later[0] - edge)
            total += np.mean(delays)
        found.append(total)
    return np.array(found)


def sweep(corner, folder, blocks=None, fclk=1.75e9, hold=4.5e-9, settle=2.5e-9, periods=None, name="line_sweep"):
    """Hold every band at both window ends in one run and measure the line delay in each.

    The delay depends a little on the clock period, so a caller that needs the lock frequency of every band
    runs it again with each segment clocked at twice the delay that the first run found.
    """
    points = [(band, x) for band in range(BANDS) for x in (0.0, 1.0)]
    vctrl = [decks.window(corner.vdd, x) for _, x in points]
    band0 = [corner.vdd * (band & 1) for band, _ in points]
    band1 = [corner.vdd * (band >> 1) for band, _ in points]
    periods = list(periods) if periods is not None else [1.0 / fclk] * len(points)
    # Whole clock cycles in every segment, so that no segment starts on a runt pulse
    holds = [np.ceil(max(hold, settle + 3 * period) / period) * period for period in periods]
    starts = np.concatenate([[0.0], np.cumsum(holds)[:-1]])
    deck = decks.Deck(corner, fclk, float(np.sum(holds)), blocks=blocks, step=5e-12,
                      segments=list(zip(holds, periods)),
                      sources={"band0": decks.pwl(staircase(band0, starts)),
                               "band1": decks.pwl(staircase(band1, starts))})
    # Hold vctrl from the bench: this run measures the line alone, with the pump idle.
    deck.extra.append(f"vforce vctrl 0 {decks.pwl(staircase(vctrl, starts))}")
    waves = deck.run("line sweep", name, folder)
    delays = [line_delays(waves, period, [start], held, settle)[0]
              for period, start, held in zip(periods, starts, holds)]
    return Sweep(corner, np.array(delays).reshape(BANDS, 2))


def refined(corner, folder, blocks=None):
    """The sweep run twice, the second time with every segment clocked at its own lock frequency."""
    first = sweep(corner, folder, blocks, name="line_sweep_first")
    return sweep(corner, folder, blocks, periods=2.0 * first.delay.ravel(), name="line_sweep")


def staircase(levels, starts, edge=100e-12):
    if len(levels) != len(starts):
        raise ValueError(f"{len(levels)} levels for {len(starts)} segments")
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(starts[index], levels[index - 1]), (starts[index] + edge, levels[index])]
    return points
