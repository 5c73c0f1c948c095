"""Line delay against band and control voltage, on the whole core."""

from dataclasses import dataclass

import numpy as np

from . import band_bus, decks, measure, sim

BANDS = 4
TAPS = ["ph0", "ph1", "ph2", "ph3", "xdll.ph4"]

# Design band plan, for first guesses only
BETA = 0.25
X_UP = 0.15
RATIO = (1 - BETA) / (1 - BETA * X_UP)

# Drift allowed between the two halves of a measuring window, as a share of the delay and at least
SETTLED_SHARE = 0.002
SETTLED_PS = 0.4
# Start-up or period change before each measuring window, at least SETTLE_CYCLES cycles, and the cycles measured
SETTLE = 0.6e-9
SETTLE_CYCLES = 2
CYCLES = 4
# Largest distance of a point's lock period from its clock before it is run again
PERIOD_TOLERANCE = 0.03
RUNS = 4
# Least spread of two clocks, as a share of the period, for a secant slope
SECANT_SPAN = 0.01


# Maximum time step of the held-vctrl line runs. At tt, band 1, x = 1 an 8 ps step reads 249.41 ps against 249.29 ps
# with 5 ps, in 11 % less CPU time
POINT_STEP = 8e-12
# Longest lag a step run can resolve, in multiples of the 1061 ps limit
LAG_REACH = 2.5
# Line runs hold vctrl, so they run on the core without detector, pump and divider chain (benches/line_block.sp):
# at tt, band 1, x = 1 its delay differs from the whole core's by 0.04 ps, in less than half the CPU time
POINT_DECK = "line"


class Unsettled(sim.SimulationError):
    pass


@dataclass(frozen=True)
class Window:
    """How a held point is read: cycles of settling (at least SETTLE), cycles measured, cycles run after them for
    the last measured edge to leave the line, and the drift allowed between the measured cycles' halves."""

    settle_cycles: int = SETTLE_CYCLES
    cycles: int = CYCLES
    tail: int = 2
    drift_share: float = SETTLED_SHARE
    drift_ps: float = SETTLED_PS


WINDOW = Window()
# The model bench reads a point in cycles 3 and 4, where it has settled within 0.07 ps from cycle to cycle at every
# corner, and stops one cycle after them: the edges it needs leave the line 0.3 cycles after the window at most.
# Against cycles 2 to 5 the delays move by 0.22 ps at most, towards the settled value, in a quarter fewer time points.
SHORT_WINDOW = Window(settle_cycles=3, cycles=2, tail=1, drift_share=0.0, drift_ps=0.1)


def settle_time(period, cycles=SETTLE_CYCLES):
    """Time from a start or a period change to the measuring window.

    The first cycle after the clock starts at its crossing runs about 1 ps long, so at least two cycles go.
    """
    return max(SETTLE, cycles * period)


def held_time(period, settle, window=WINDOW):
    """Length of a held segment: its settling, the cycles measured and the cycles after them."""
    return np.ceil(settle / period + window.cycles + window.tail) * period


@dataclass
class Sweep:
    """Line delay (b0 to b4 as the detector sees it, seconds) at the window ends of every band."""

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


def tap_edges(waves, edge):
    time = waves["time"]
    return [measure.diff_edges(time, waves[f"v({name}_p)"], waves[f"v({name}_n)"], edge) for name in TAPS]


def cycle_delays(waves, period, begin, end, least=4):
    """Line delay of every cycle whose b0 rising edge lies in [begin, end), as the detector sees it, at least least.

    The detector pairs b0 rising with b4 falling, so the delay is the falling-edge delay of the line plus b0's
    high time less half a period. The falling edge is followed tap by tap: each stage is far below a period, so
    pairing an edge with the next edge of the following tap never skips a cycle, even where the whole line is
    longer than a period.
    """
    rises = tap_edges(waves, "rise")[0]
    falls = tap_edges(waves, "fall")
    chosen = rises[(rises >= begin) & (rises < end)]
    if len(chosen) < least:
        raise sim.SimulationError(f"too few edges between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    delays = []
    for rise in chosen:
        edge = rise
        for tap, edges in enumerate(falls):
            later = edges[edges > edge]
            if len(later) == 0:
                raise sim.SimulationError(f"no tap edge after {edge * 1e9:.3f} ns")
            if tap == 0 and later[0] - rise > period:
                raise sim.SimulationError(f"b0 stays high {(later[0] - rise) * 1e12:.0f} ps at {rise * 1e9:.2f} ns")
            edge = later[0]
        delays.append(edge - rise - period / 2)
    return np.array(delays)


def cycle_times(waves, begin, end):
    """The b0 rising edges that cycle_delays measures in [begin, end)."""
    rises = tap_edges(waves, "rise")[0]
    return rises[(rises >= begin) & (rises < end)]


def lag(times, delays, step_at, before, after):
    """Time after step_at at which the delay has made 1 - 1/e of its way from before to after.

    Each delay is stamped half way along its edge's path through the line, and the crossing is interpolated
    between cycles.
    """
    if abs(after - before) < 2e-12:
        raise sim.SimulationError(f"the line delay moved only {(after - before) * 1e12:.2f} ps with vctrl")
    stamps = np.asarray(times) + np.asarray(delays) / 2
    share = (np.asarray(delays) - before) / (after - before)
    later = stamps > step_at
    stamps, share = stamps[later], share[later]
    crossed = np.flatnonzero(share >= 1 - np.exp(-1))
    if len(crossed) == 0:
        raise sim.SimulationError("the line delay did not follow the vctrl step within the run")
    index = crossed[0]
    if index == 0:
        return stamps[0] - step_at
    fraction = (1 - np.exp(-1) - share[index - 1]) / (share[index] - share[index - 1])
    return stamps[index - 1] + fraction * (stamps[index] - stamps[index - 1]) - step_at


def settled_delay(waves, period, begin, end, window=WINDOW):
    """Mean line delay over a window of at least the window's cycles, which must not drift between its halves."""
    delays = cycle_delays(waves, period, begin, end, least=window.cycles)
    half = len(delays) // 2
    drift = np.mean(delays[half:]) - np.mean(delays[:half])
    if abs(drift) > max(window.drift_share * np.mean(delays), window.drift_ps * 1e-12):
        raise Unsettled(f"line delay still moving {drift * 1e12:+.2f} ps between the halves of "
                        f"{begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    return float(np.mean(delays))


def line_delays(waves, period, starts, hold, settle):
    """Settled delay of each held segment of a staircase run, measured from settle after its start."""
    periods = np.broadcast_to(period, len(starts))
    holds = np.broadcast_to(hold, len(starts))
    return np.array([settled_delay(waves, each, start + settle, start + held - 2 * each)
                     for each, start, held in zip(periods, starts, holds)])


def guess(known, band, x):
    """Delay at (band, x) from the points measured so far.

    The other end of a measured band scales by that band's measured span, else by the span of the band measured
    last. A band's x = 0 follows the band below at x = 1, since the hop keeps the tail current across
    I_band(k + 1) (1 - beta x_up) = I_band(k) (1 - beta). With nothing to scale from, the design currents serve.
    """
    spans = {k: known[(k, 1.0)] / known[(k, 0.0)] for k in range(BANDS) if (k, 0.0) in known and (k, 1.0) in known}
    span = spans[max(spans)] if spans else 1 / (1 - BETA)
    beta = 1 - 1 / span
    if x == 1.0 and (band, 0.0) in known:
        return known[(band, 0.0)] * span
    if x == 0.0 and (band, 1.0) in known:
        return known[(band, 1.0)] / span
    if x == 0.0 and (band - 1, 1.0) in known:
        return known[(band - 1, 1.0)] * (1 - beta * X_UP)
    current = lambda k, at: RATIO ** k * (1 - BETA * at)  # noqa: E731
    (near_band, near_x), delay = min(known.items(), key=lambda item: abs(np.log(
        current(*item[0]) / current(band, x))))
    return delay * current(near_band, near_x) / current(band, x)


def band_sources(corner, band):
    return band_bus.levels(band, corner.vdd)


def point_run(corner, folder, band, x, periods, blocks=None, name="line_point", longer=False, top=POINT_DECK,
              window=WINDOW):
    """Delays at one (band, x), from its own operating point, clocked at each of the given periods in turn.

    The clock starts at its crossing, so every pair is balanced in the operating point and no transistor starts
    hot on one side. Each period gets its own settling time before its measuring window, which the window sets. A
    run that has not settled is run once more with twice the settling time.
    """
    settles = [(2 if longer else 1) * settle_time(period, window.settle_cycles) for period in periods]
    durations = [held_time(period, settle, window) for settle, period in zip(settles, periods)]
    vctrl = decks.window(corner.vdd, x)
    deck = decks.Deck(corner, 1.0 / periods[0], float(np.sum(durations)), top=top, blocks=blocks, step=POINT_STEP,
                      segments=list(zip(durations, periods)), sources=band_sources(corner, band),
                      initial={"vctrl": vctrl})
    deck.extra.append(f"vforce vctrl 0 {vctrl:.6g}")
    waves = deck.run(f"line at band {band}, x {x:g}", name, folder)
    found, start = [], 0.0
    try:
        for settle, duration, period in zip(settles, durations, periods):
            found.append(settled_delay(waves, period, start + settle, start + duration - window.tail * period,
                                       window))
            start += duration
    except Unsettled as error:
        if longer:
            raise
        # A clock far from the point's lock period takes the line a few cycles more to settle. A window shorter
        # than the line bench's reads again with the line bench's: its 0.1 ps between two cycles took an
        # alternation of 0.15 ps from cycle to cycle for drift (slow, band 2, x = 1).
        print(f"{name}: {error}, run again with twice the settling time", flush=True)
        return point_run(corner, folder, band, x, periods, blocks, f"{name}_longer", longer=True, top=top,
                         window=window if window.cycles >= WINDOW.cycles else WINDOW)
    return np.array(found)


def lock_delay(periods, delays):
    """The delay at which the line sets itself to half the clock period, from delays at two periods.

    Returns the delay, that period and the slope of the delay against the period.
    """
    (first, second), (d_first, d_second) = periods, delays
    slope = (d_second - d_first) / (second - first)
    return extrapolate(first, d_first, slope) + (slope,)


def extrapolate(period, delay, slope):
    """Lock delay and period from one delay at one period and the slope of delay against period."""
    if not np.isfinite(slope) or 1 - 2 * slope <= 0:
        raise sim.SimulationError(f"line delay follows the clock period with slope {slope:.2f}")
    locked = (2 * delay - 2 * slope * period) / (1 - 2 * slope)
    return locked / 2, locked


def settled_point(corner, folder, band, x, estimate, blocks=None, name="line_point", slope=None):
    """The line delay at (band, x) with the clock at twice that delay, as in lock, and the delay's slope.

    Without a slope the point is clocked at two periods in one run, which gives the slope too. With the slope of
    an earlier point one period serves. A point whose lock period lies too far from its clock is run again
    there, and from then on the slope is the secant through the last two clocks, since far from lock the delay
    follows the period more steeply than near it.
    """
    seen = []
    for attempt in range(RUNS):
        centre = 2 * estimate
        periods = [0.98 * centre, 1.02 * centre] if slope is None else [centre]
        delays = point_run(corner, folder, band, x, periods, blocks, f"{name}_{attempt}")
        seen += list(zip(periods, delays))
        (first, d_first), (last, d_last) = seen[-2:] if len(seen) > 1 else seen * 2
        if abs(last - first) >= SECANT_SPAN * last:
            delay, period, slope = lock_delay([first, last], [d_first, d_last])
        else:
            delay, period = extrapolate(last, d_last, slope)
        print(f"line: band {band} x {x:g}: " + ", ".join(f"{each * 1e12:.2f} ps at {clock * 1e12:.1f} ps"
                                                        for each, clock in zip(delays, periods))
              + f", {delay * 1e12:.2f} ps in lock", flush=True)
        if abs(period - centre) <= PERIOD_TOLERANCE * centre:
            return delay, slope
        estimate = delay
    raise sim.SimulationError(f"band {band} x {x:g}: no period within {PERIOD_TOLERANCE:.0%} after {RUNS} runs")


def step_lag(corner, folder, band, step, period, blocks=None, name="line_lag", after=None, top=POINT_DECK):
    """Time constant with which the line delay follows a step of vctrl (through the V-to-I and replica loops).

    The delay before the step is read in the same run, settled from its operating point, and the delay after it
    from a run of its own at the new vctrl, unless it is given (settled at that vctrl with the same clock).
    """
    if after is None:
        after = fixed_point(corner, folder, band, step[1], period, blocks, f"{name}_after", top)
    waves, step_at = step_run(corner, folder, band, step, period, blocks, name, top)
    return delay_lag(waves, period, step_at, after, name)


def step_run(corner, folder, band, step, period, blocks=None, name="line_lag", top=POINT_DECK, saves=(),
             length=None):
    """A run that holds vctrl at step[0] from its operating point and steps it to step[1] in 20 ps.

    The run lasts length after the step, by default long enough for a lag of LAG_REACH times the limit, and keeps
    the phases, vctrl and the given saves (node voltages or device parameters). Returns the waves and the step time.
    """
    step_at = held_time(period, settle_time(period))
    stop = step_at + (length or LAG_REACH * 1061e-12 * 2) + 2 * period
    low, high = (decks.window(corner.vdd, x) for x in step)
    deck = decks.Deck(corner, 1.0 / period, stop, top=top, blocks=blocks, step=POINT_STEP,
                      sources=band_sources(corner, band), initial={"vctrl": low})
    keep(deck, saves)
    deck.extra.append(f"vforce vctrl 0 {decks.pwl([(0, low), (step_at, low), (step_at + 20e-12, high)])}")
    return deck.run("line lag", name, folder), step_at


def keep(deck, saves):
    """Add node voltages or device parameters to the vectors that a deck writes."""
    deck.saves = deck.saves + list(saves)

    # Keep a device parameter only when it is saved before the run
    devices = [save for save in saves if save.startswith("@")]
    if devices:
        deck.before_tran.append("save all " + " ".join(devices))


def delay_lag(waves, period, step_at, after, name="line_lag"):
    """The lag of the line delay in a step run, against the delay settled after the step."""
    before = settled_delay(waves, period, settle_time(period), step_at - 2 * period)
    end = waves["time"][-1] - 2 * period
    times = cycle_times(waves, settle_time(period), end)
    delays = cycle_delays(waves, period, settle_time(period), end)
    print(f"{name}: {before * 1e12:.2f} ps before the step, {after * 1e12:.2f} ps settled after it, "
          f"{delays[-1] * 1e12:.2f} ps at the end", flush=True)
    return lag(times, delays, step_at, before, after)


def step_responses(corner, folder, steps, period, blocks=None, name="line_steps", top=POINT_DECK, start=None,
                   saves=()):
    """1/D after each step of a staircase of (band, x, hold) in one run, as its share of the step by time from it.

    The first step is where the run starts and settles. The delay before each later step is the mean over the
    last 2 ns of the one before it, and the delay after it that over its own last 2 ns. Each delay is stamped half
    way along its edge's path through the line, as in the lag. Returns (times, shares, drift) for each later step,
    the drift being that of the delay over its last 2 ns against the whole step, the settled delay of the first
    step read with the window start as a point run would read it (None without start), and the waveforms, which
    hold the vectors named in saves as well (device quantities among them).
    """
    starts, holds = staircase_times(steps, period)
    first = holds[0]
    bits = [band_sources(corner, band) for band, _, _ in steps]
    vctrl = [decks.window(corner.vdd, x) for _, x, _ in steps]
    deck = decks.Deck(corner, 1.0 / period, float(np.sum(holds)), top=top, blocks=blocks, step=POINT_STEP,
                      sources={pin: decks.pwl(staircase([level[pin] for level in bits], starts, edge=30e-12))
                               for pin in ("band0", "band1")}, initial={"vctrl": vctrl[0]})
    deck.extra.append(f"vforce vctrl 0 {decks.pwl(staircase(vctrl, starts, edge=20e-12))}")
    keep(deck, saves)
    waves = deck.run("line step responses", name, folder)
    end = waves["time"][-1] - 2 * period
    times = cycle_times(waves, settle_time(period), end)
    delays = cycle_delays(waves, period, settle_time(period), end)
    return staircase_shares(times, delays, starts, holds), start_delay(waves, period, first, start), waves


def staircase_times(steps, period):
    """Start and length of each held step of a staircase, the first long enough to settle from the operating point."""
    holds = [held_time(period, settle_time(period))] + [hold for _, _, hold in steps[1:]]
    return np.concatenate([[0.0], np.cumsum(holds)[:-1]]), holds


def start_delay(waves, period, first, window):
    """The settled delay of a run's first held segment, read as a point run with the window reads it.

    The segment's deck is that of the point run up to its end, so the two give the same delay. None without a
    window, or where the segment has not settled, for the point to run on its own.
    """
    if window is None:
        return None
    settle = settle_time(period, window.settle_cycles)
    if held_time(period, settle, window) > first + 1e-15:
        raise sim.SimulationError(f"the first segment of {first * 1e9:.2f} ns is too short for the point's window")
    try:
        return settled_delay(waves, period, settle, held_time(period, settle, window) - window.tail * period, window)
    except Unsettled as error:
        print(f"line: the staircase's first segment has not settled ({error})", flush=True)
        return None


def staircase_shares(times, delays, starts, holds):
    """(times, shares, drift) of every step of a staircase after the first, each against the mean delay over the
    last 2 ns before it (see step_share)."""
    times, delays = np.asarray(times, dtype=float), np.asarray(delays, dtype=float)
    if times.shape != delays.shape:
        raise sim.SimulationError("the staircase's cycle times and delays differ in length")
    stamps = times + delays / 2
    found = []
    for index in range(1, len(starts)):
        window = (stamps > starts[index] - 2e-9) & (stamps < starts[index] + holds[index])
        before = window & (stamps < starts[index])
        if np.count_nonzero(before) < 2:
            raise sim.SimulationError(f"step {index} of the staircase has too few delays before it")
        found.append(step_share(times[window], delays[window], starts[index], float(np.mean(delays[before]))))
    return found


def step_share(times, delays, step_at, before, final=2e-9):
    """Share of a step of 1/D by time from the step, the new value being the mean over the last 2 ns, and the
    drift of the delay over those 2 ns as a share of the step."""
    stamps = np.asarray(times, dtype=float) + np.asarray(delays, dtype=float) / 2
    delays = np.asarray(delays, dtype=float)
    if stamps.size < 4 or not np.all(np.isfinite(delays)) or np.any(delays <= 0) or np.any(np.diff(stamps) <= 0):
        raise sim.SimulationError("the band step run gives too few or garbled line delays")
    last = stamps > stamps[-1] - final
    if np.count_nonzero(last) < 2 or stamps[0] >= step_at:
        raise sim.SimulationError("the band step run holds no delay before the step or too few at its end")
    after = float(np.mean(delays[last]))
    if abs(1 / after - 1 / before) < 0.01 / before:
        raise sim.SimulationError(f"the band step moved the line delay only from {before * 1e12:.2f} to "
                                  f"{after * 1e12:.2f} ps")
    share = (1 / delays - 1 / before) / (1 / after - 1 / before)
    later = stamps > step_at
    half = np.count_nonzero(last) // 2
    drift = (np.mean(delays[last][half:]) - np.mean(delays[last][:half])) / (after - before)
    return np.concatenate([[0.0], stamps[later] - step_at]), np.concatenate([[0.0], share[later]]), float(drift)


def fixed_point(corner, folder, band, x, period, blocks=None, name="line_point", top=POINT_DECK, window=WINDOW):
    """The settled line delay at (band, x) with the clock at a given period."""
    return point_run(corner, folder, band, x, [period], blocks, name, top=top, window=window)[0]


def sweep(corner, folder, blocks=None, first_estimate=170e-12):
    """Settled delays of every band at both window ends, each clocked at its own lock frequency."""
    known, slope = {}, None
    for band, x in [(band, x) for band in range(BANDS) for x in (0.0, 1.0)]:
        estimate = guess(known, band, x) if known else first_estimate
        known[(band, x)], slope = settled_point(corner, folder, band, x, estimate, blocks,
                                                f"line_band{band}_x{x:g}", slope)
    return Sweep(corner, np.array([[known[(band, x)] for x in (0.0, 1.0)] for band in range(BANDS)]))


def staircase(levels, starts, edge=100e-12):
    if len(levels) != len(starts):
        raise ValueError(f"{len(levels)} levels for {len(starts)} segments")
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        points += [(starts[index], levels[index - 1]), (starts[index] + edge, levels[index])]
    return points


def staircase_sweep(corner, folder, periods, settle, blocks=None, reverse=False, name="line_staircase"):
    """Every band at both window ends held in turn in one run, forward or in reverse order.

    This is the order check of the point sweep: each segment is measured settle after its step, so with
    settle at five lags or more the two orders and the point sweep agree.
    """
    points = [(band, x) for band in range(BANDS) for x in (0.0, 1.0)]
    order = list(range(len(points)))[::-1] if reverse else list(range(len(points)))
    chosen = [points[index] for index in order]
    chosen_periods = [periods[index] for index in order]
    holds = [held_time(period, settle) for period in chosen_periods]
    starts = np.concatenate([[0.0], np.cumsum(holds)[:-1]])
    vctrl = [decks.window(corner.vdd, x) for _, x in chosen]
    bits = [band_sources(corner, band) for band, _ in chosen]
    deck = decks.Deck(corner, 1.0 / chosen_periods[0], float(np.sum(holds)), blocks=blocks, step=POINT_STEP,
                      segments=list(zip(holds, chosen_periods)),
                      sources={key: decks.pwl(staircase([bit[key] for bit in bits], starts))
                               for key in ("band0", "band1")},
                      initial={"vctrl": vctrl[0]})
    deck.extra.append(f"vforce vctrl 0 {decks.pwl(staircase(vctrl, starts))}")
    waves = deck.run("line staircase", name, folder)
    delays = line_delays(waves, np.array(chosen_periods), starts, np.array(holds), settle)
    found = np.empty(len(points))
    found[order] = delays
    return found.reshape(BANDS, 2)
