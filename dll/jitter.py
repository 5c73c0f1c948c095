"""Random jitter from charge kicks and device noise"""

import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, sim

# Kick shape: a triangle this wide, its corners on the time step's breakpoints
KICK_WIDTH = 2e-12
# Largest share of the peak sensitivity allowed at the late end of a kick window, and at its early end, which
# stops near half a period before the crossing where a slow stage still holds a quarter of its peak (the part
# left out is a few per cent of its variance)
EDGE_SHARE = 0.1
EARLY_SHARE = 0.3
# Largest difference of the sensitivities at the two kick sizes, as a share of the peak
LINEARITY = 0.1
# Least ratio of the largest kicked shift to the scatter of the clean cycles
FLOOR_RATIO = 10.0
# Kicks repeated at twice the charge, none within this time of the crossing, where the sensitivity falls away
REPEATS = 4
REPEAT_CLEAR = 3e-12

FLICKER_NAMES = re.compile(r"flicker|1overf|1/f", re.I)
# Device kinds by the kit model's internal name in a noise vector
KINDS = {"qnpn13g2": "npn13G2", "rsub": "npn13G2", "rt": "npn13G2", "nsg13_lv_nmos": "MOS", "nsg13_lv_pmos": "MOS",
         "nr1": "resistors"}
# Agreement of the device densities with ngspice's own total, at every frequency
TOTAL_TOLERANCE = 0.02
# The white level is read from this frequency up, where every flicker source has fallen below it
WHITE_FROM = 100e6


class JitterError(sim.SimulationError):
    pass


# kicks

@dataclass(frozen=True)
class Kick:
    """A charge kick into a site's plus node (out of its minus node), centred at a time, in the clock cycle that
    starts at clock; index names its offset."""

    site: str
    time: float
    charge: float
    index: int
    clock: float


@dataclass
class Site:
    """A node pair that takes kicks, and how their effect is timed.

    node is the kicked pair, whose unkicked crossing the offsets count from. The shift is read at output, one
    block downstream where the kick's step has been smoothed into a clean edge, against the mean crossing of the
    reference pairs, which lie upstream of every kick of the cycle. Each pair holds two waveform names.
    """

    name: str
    plus: str
    minus: str
    node: tuple
    reference: tuple
    output: tuple
    offsets: tuple = ()
    charge: float = 0.2e-15
    group: int = 0


def kick_source(name, site, kicks, width=KICK_WIDTH):
    """A PWL current source with a triangle of each kick's charge, centred on its time."""
    own = sorted((kick for kick in kicks if kick.site == site.name), key=lambda kick: kick.time)
    if not own:
        raise JitterError(f"no kick at site {site.name}")
    points = [(0.0, 0.0)]
    for kick in own:
        start = kick.time - width / 2
        if start <= points[-1][0]:
            raise JitterError(f"kicks at {site.name} overlap at {kick.time * 1e9:.4f} ns")
        points += [(start, 0.0), (kick.time, 2 * kick.charge / width), (start + width, 0.0)]
    text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    # A source drives current from its first node to its second, here into the plus node
    return f"{name} {site.minus} {site.plus} pwl({text})"


def offsets(before, after, count):
    """Kick times from the node's crossing, from before it to after it: a quarter of them early, where the
    sensitivity rises slowly, half of them close to the crossing, where it peaks, and a quarter late, where the
    next block still integrates the kick."""
    early, late = count // 4, count // 4
    parts = [np.linspace(-before, -before / 4, early, endpoint=False),
             np.linspace(-before / 4, after / 4, count - early - late, endpoint=False),
             np.linspace(after / 4, after, late)]
    return tuple(float(value) for value in np.concatenate(parts))


def repeated(values, count=REPEATS):
    """Indices of the offsets repeated at twice the charge: every other one of those before the crossing, from the
    closest in, where the sensitivity peaks."""
    values = np.asarray(values, dtype=float)
    before = [int(index) for index in np.argsort(-values) if values[index] <= -REPEAT_CLEAR]
    if len(before) < 2 * count - 1:
        raise JitterError(f"too few kick offsets before the crossing to repeat {count}")
    return sorted(before[::2][:count])


def schedule(sites, clock, lags, start, clean_every=4):
    """Kicks by group, one group a cycle: each site's offsets at its charge, then some repeated at twice it, near
    each site's crossing.

    clock holds the rising clock crossings and lags each site's node crossing after them. Every clean_every-th
    cycle from start on is left clean for the baseline, and so is one cycle after the last kick. Returns the kicks,
    the clean cycles' clock crossings and the last kicked cycle's.
    """
    edges = np.asarray(clock, dtype=float)
    edges = edges[edges >= start]
    kicks, clean, cycle = [], [], 0
    for group in sorted({site.group for site in sites}):
        members = [site for site in sites if site.group == group]
        counts = {len(site.offsets) for site in members}
        if len(counts) != 1 or not counts.pop():
            raise JitterError(f"the sites of kick group {group} need the same number of offsets, at least one")
        share = max(2, REPEATS // len(members))
        plan = [(index, 1.0) for index in range(len(members[0].offsets))]
        plan += [(index, 2.0) for index in sorted(set().union(*(repeated(site.offsets, share) for site in members)))]
        for index, scale in plan:
            while (cycle + 1) % clean_every == 0:
                clean.append(cycle)
                cycle += 1
            if cycle + 1 >= len(edges):
                raise JitterError("the run holds too few cycles for the kicks")
            kicks += [Kick(site.name, float(edges[cycle] + lags[site.name] + site.offsets[index]),
                           scale * site.charge, index, float(edges[cycle])) for site in members]
            cycle += 1
    clean.append(cycle)
    return kicks, [float(edges[index]) for index in clean], float(edges[cycle - 1])


def crossings_of(waves, pair):
    if pair[0] not in waves or pair[1] not in waves:
        raise JitterError(f"the run holds no waveform {pair[0]} or {pair[1]}")
    return measure.diff_edges(waves["time"], waves[pair[0]], waves[pair[1]], "rise")


def steady_lags(waves, sites, clock, period, cycles=2):
    """Each site's node crossing after the clock's crossing, from the last cycles of a clean run."""
    found = {}
    clock = np.asarray(clock, dtype=float)
    for site in sites:
        node = crossings_of(waves, site.node)
        edges = clock[clock < node[-1]][-cycles:] if len(node) else []
        lags = np.array([node[node > edge][0] - edge for edge in edges])
        if len(lags) < cycles or np.ptp(lags) > 0.01 * period:
            raise JitterError(f"{site.name}: the clean run has too few cycles or has not settled "
                              f"({np.round(lags * 1e12, 2)} ps)")
        found[site.name] = float(np.mean(lags))
    return found


@dataclass
class Sensitivity:
    """Edge shift per charge (s/C) against the kick's time from the node's unkicked crossing (s), at one site, and
    the node's unkicked crossings in the clean cycles."""

    site: str
    tau: np.ndarray
    gamma: np.ndarray
    linearity: float
    floor: float
    crossings: np.ndarray
    repeats: list = field(default_factory=list)


def cycles_of(waves, site, period):
    """Per output crossing: the mean reference crossing before it, and the node's crossing between the two."""
    output = crossings_of(waves, site.output)
    node = crossings_of(waves, site.node)
    inputs = [crossings_of(waves, pair) for pair in site.reference]
    rows = []
    for edge in output:
        starts = [edges[(edges < edge) & (edges > edge - period / 2)] for edges in inputs]
        own = node[(node <= edge) & (node > edge - period / 2)]
        if all(len(each) for each in starts) and len(own):
            rows.append((float(np.mean([each[-1] for each in starts])), float(own[-1]), float(edge)))
    return np.array(rows).reshape(-1, 3)


def sensitivity(waves, site, kicks, clean, lag, period):
    """The site's sensitivity from a run's kicked and clean cycles.

    clean holds the clock crossings of the cycles without a kick, and lag the site's node crossing after the
    clock. The delay from the reference to the output is held against the clean cycles either side of each kicked
    cycle, since it drifts as the transistors warm, and each kicked cycle's shift over the kick's charge is one
    sample. The kicks repeated at twice the charge give the linearity: the largest difference of the two sizes'
    samples as a share of the largest sample.
    """
    own = [kick for kick in kicks if kick.site == site.name]
    if not own:
        raise JitterError(f"{site.name}: no kick at this site")
    rows = cycles_of(waves, site, period)
    if len(rows) < 8:
        raise JitterError(f"{site.name}: too few paired crossings in the run")
    reference, node, output = rows.T
    delays, lags = output - reference, node - reference
    cycle = node - lag

    def row_of(clock):
        index = int(np.argmin(np.abs(cycle - clock)))
        return index if abs(cycle[index] - clock) < period / 4 else None

    steady = [row_of(clock) for clock in clean]
    steady = np.array(sorted(index for index in steady if index is not None))
    if len(steady) < 4:
        raise JitterError(f"{site.name}: fewer than four clean cycles among the kicks")
    baseline = np.interp(output, output[steady], delays[steady])
    node_lag = np.interp(output, output[steady], lags[steady])
    settled = delays[steady]
    floor = float(np.std(settled[1:-1] - 0.5 * (settled[:-2] + settled[2:])) / math.sqrt(1.5))

    samples = {}
    for kick in own:
        index = row_of(kick.clock)
        if index is None:
            raise JitterError(f"{site.name}: no crossing in the cycle of the kick at {kick.time * 1e9:.4f} ns")
        tau = kick.time - (reference[index] + node_lag[index])
        samples.setdefault(kick.index, []).append((kick.charge, tau, (delays[index] - baseline[index]) / kick.charge))
    single = {index: min(entries)[1:] for index, entries in samples.items()}
    tau = np.array([value[0] for value in single.values()])
    gamma = np.array([value[1] for value in single.values()])
    order = np.argsort(tau)
    tau, gamma = tau[order], gamma[order]
    peak = float(np.max(np.abs(gamma)))
    if not np.isfinite(peak) or peak <= 0:
        raise JitterError(f"{site.name}: the kicks moved no crossing")
    largest = peak * min(kick.charge for kick in own)
    if largest < FLOOR_RATIO * floor:
        raise JitterError(f"{site.name}: the largest kicked shift {largest * 1e15:.1f} fs is within "
                          f"{FLOOR_RATIO:g} times the clean cycles' scatter {floor * 1e15:.2f} fs")
    repeats = [(min(entries)[1], min(entries)[2], max(entries)[2]) for entries in samples.values() if len(entries) > 1]
    if not repeats:
        raise JitterError(f"{site.name}: no kick repeated at a second size for the linearity check")
    linearity = max(abs(second - first) for _, first, second in repeats) / peak
    if linearity > LINEARITY:
        raise JitterError(f"{site.name}: kicks of twice the charge differ by {linearity:.0%} of the peak "
                          "sensitivity, so the kicks are not small enough to be linear")
    early, late = abs(gamma[0]) / peak, abs(gamma[-1]) / peak
    if early > EARLY_SHARE or late > EDGE_SHARE:
        raise JitterError(f"{site.name}: the sensitivity at the ends of the kick window is {early:.0%} and {late:.0%} "
                          f"of its peak, so the window misses part of the edge ({tau[0] * 1e12:.1f} to "
                          f"{tau[-1] * 1e12:.1f} ps)")
    return Sensitivity(site.name, tau, gamma, linearity, floor, (reference + node_lag)[steady], repeats)


def levels_at(waves, pairs, crossings, times):
    """Mean differential level of each pair at the given times from the node's clean crossings (one row a pair)."""
    found = []
    for pair in pairs:
        if pair[0] not in waves or pair[1] not in waves:
            raise JitterError(f"the run holds no waveform {pair[0]} or {pair[1]}")
        level = waves[pair[0]] - waves[pair[1]]
        found.append([float(np.mean(np.interp(crossings + time, waves["time"], level))) for time in times])
    return np.array(found)


def bias_times(sensitivity, count=3):
    """Times from the crossing at which the operating point is solved for .noise: the crossing, and the points that
    split the sensitivity's square into equal shares."""
    weight = np.concatenate([[0.0], np.cumsum(0.5 * (sensitivity.gamma[1:] ** 2 + sensitivity.gamma[:-1] ** 2)
                                              * np.diff(sensitivity.tau))])
    if weight[-1] <= 0:
        raise JitterError(f"{sensitivity.site}: the sensitivity is zero everywhere")
    shares = (np.arange(count) + 0.5) / count
    times = np.interp(shares * weight[-1], weight, sensitivity.tau)
    return np.unique(np.round(np.concatenate([times, [0.0]]), 15))


# noise

def read_raw(path):
    """Plots of an ngspice ASCII raw file: a list of (plot name, [(vector name, values)]) in file order."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: noise output not found")
    lines = path.read_text(errors="replace").split("\n")
    plots, row = [], 0
    while row < len(lines):
        if not lines[row].startswith("Plotname:"):
            row += 1
            continue
        name = lines[row].split(":", 1)[1].strip()
        head = {}
        while row < len(lines) and not lines[row].startswith("Variables:"):
            key, _, value = lines[row].partition(":")
            head[key.strip()] = value.strip()
            row += 1
        try:
            count, points = int(head["No. Variables"]), int(head["No. Points"])
        except (KeyError, ValueError):
            raise JitterError(f"{path}: plot {name!r} has no variable or point count") from None
        if "complex" in head.get("Flags", ""):
            raise JitterError(f"{path}: plot {name!r} is complex, a noise plot is real")
        names = []
        for line in lines[row + 1:row + 1 + count]:
            parts = line.split("\t")
            if len(parts) < 3 or not parts[1].strip().isdigit():
                raise JitterError(f"{path}: garbled variable line {line!r}")
            names.append(parts[2])
        row += 1 + count
        if row >= len(lines) or not lines[row].startswith("Values:"):
            raise JitterError(f"{path}: plot {name!r} has no values")
        row += 1
        tokens = []
        while row < len(lines) and not lines[row].startswith(("Title:", "Plotname:")):
            tokens += lines[row].split()
            row += 1
        if len(tokens) != points * (count + 1):
            raise JitterError(f"{path}: plot {name!r} holds {len(tokens)} numbers, {points * (count + 1)} expected")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise JitterError(f"{path}: plot {name!r} holds a value that is not a number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise JitterError(f"{path}: plot {name!r} has its points out of order")
        plots.append((name, [(vector, table[:, index + 1]) for index, vector in enumerate(names)]))
    if not plots:
        raise JitterError(f"{path}: no plot in the file")
    return plots


@dataclass
class Spectra:
    """Device noise referred to a site's differential current (A^2/Hz, one-sided), white and flicker apart."""

    frequency: np.ndarray
    white: dict
    flicker: dict
    kinds: dict


def device_of(vector):
    """(instance, kit model's internal name) of a per-device noise vector, or None for anything else."""
    match = re.match(r"onoise_[a-z]\.(.+)\.([^.]+)$", vector)
    if match:
        return match[1], match[2]
    plain = re.match(r"onoise_([a-z][^.\s]*)$", vector)
    if not plain or vector == "onoise_spectrum":
        return None
    return plain[1], plain[1]


def referred(vectors, keep, where, refer="each"):
    """Split a noise plot's per-device densities by instance, and refer them to the analysis's input source: at
    each frequency ("each"), through the gain at the lowest frequency ("low"), or not at all ("none").

    Every vector must be finite and non-negative (a negative thermal density reads as a negative or NaN value),
    and the devices' densities must add up to ngspice's own output total. keep selects the instances to return.
    """
    table = {}
    for name, values in vectors:
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise JitterError(f"{where}: {name} holds a negative or non-number density")
        table.setdefault(name, []).append(values)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in table:
            raise JitterError(f"{where}: the noise plot has no {name}")
    frequency = table.pop("frequency")[0]
    if refer not in ("each", "low", "none"):
        raise JitterError(f"unknown referral {refer!r}")
    gain = (table.pop("inoise_spectrum")[0] / table.pop("onoise_spectrum")[0]) ** 2
    factor = {"each": gain, "low": gain[0], "none": 1.0}[refer]
    names = set(table)
    sources = {name: [index for index, letter in enumerate(name) if letter == "_" and name[:index] in names]
               for name in names}
    totals = sorted(name for name in names if not sources[name])
    if not totals:
        raise JitterError(f"{where}: the noise plot has no per-device density")
    children = {}
    for name, cuts in sources.items():
        for cut in cuts:
            children.setdefault(name[:cut], []).append(name)
    white, flicker, kinds, summed = {}, {}, {}, np.zeros_like(frequency)
    for name in totals:
        found = device_of(name)
        if found is None:
            raise JitterError(f"{where}: unexpected noise vector {name}")
        instance, model = found
        power = sum(values ** 2 for values in table[name])
        summed = summed + power
        slow = sum((values ** 2 for source in children.get(name, ()) if FLICKER_NAMES.search(source)
                    for values in table[source]), np.zeros_like(frequency))
        if np.any(slow > power * (1 + TOTAL_TOLERANCE)):
            raise JitterError(f"{where}: the flicker density of {name} exceeds its total")
        if keep(instance):
            white[instance] = white.get(instance, 0.0) + np.maximum(power - slow, 0.0) * factor
            flicker[instance] = flicker.get(instance, 0.0) + slow * factor
            kinds[instance] = KINDS.get(model.lower(), kinds.get(instance, "other"))
    output = np.asarray(vectors_named(vectors, "onoise_spectrum")) ** 2
    if np.any(np.abs(summed - output) > TOTAL_TOLERANCE * output):
        worst = float(np.max(np.abs(summed - output) / output))
        raise JitterError(f"{where}: the device densities add up to {worst:.1%} off ngspice's total")
    if not white:
        raise JitterError(f"{where}: no device of the block in the noise plot")
    return Spectra(frequency, white, flicker, kinds)


def vectors_named(vectors, name):
    for vector, values in vectors:
        if vector == name:
            return values
    raise JitterError(f"no vector {name}")


def noise_plots(path):
    """The noise density plots of a raw file, each a list of vectors, in the order of the analyses."""
    plots = [vectors for name, vectors in read_raw(path) if name.lower().startswith("noise spectral density")]
    if not plots:
        raise JitterError(f"{path}: no noise density plot")
    return plots


# jitter

def spectrum_weight(sensitivity, frequency):
    """|Gamma(f)|^2 of a sensitivity at the given frequencies, its Fourier integral over its samples."""
    order = np.argsort(sensitivity.tau)
    tau, gamma = sensitivity.tau[order], sensitivity.gamma[order]
    phase = np.exp(-2j * np.pi * np.outer(frequency, tau))
    return np.abs(np.trapezoid(phase * gamma, tau, axis=1)) ** 2


def white_level(sensitivity, spectra):
    """Each device's white density at each bias point, averaged over frequency with the weight |Gamma(f)|^2, since
    a density referred from inside the block falls off where the block's own nodes do."""
    frequency = spectra.frequency
    band = frequency >= WHITE_FROM
    if np.count_nonzero(band) < 3:
        raise JitterError("the noise analysis stops below the white region")
    weight = spectrum_weight(sensitivity, frequency[band])
    total = np.trapezoid(weight, frequency[band])
    return {device: np.trapezoid(values[..., band] * weight, frequency[band], axis=-1) / total
            for device, values in spectra.white.items()}


def edge_variance(sensitivity, times, density):
    """Variance of one edge (s^2) from white noise of one-sided density S(t) (A^2/Hz) known at the given times
    from the crossing: the integral of Gamma^2 S / 2, since the two-sided density is half the one-sided one."""
    level = np.interp(sensitivity.tau, times, density)
    return float(np.trapezoid(sensitivity.gamma ** 2 * level / 2, sensitivity.tau))


def edge_flicker(sensitivity, times, density):
    """One-sided density (s^2/Hz) of the edge times that a slow source gives, at each frequency: the square of the
    integral of |Gamma| sqrt(S(t, f)). Taking |Gamma| keeps every part of the edge in phase, a bound from above."""
    level = np.array([np.interp(sensitivity.tau, times, density[:, index]) for index in range(density.shape[1])])
    return np.trapezoid(np.abs(sensitivity.gamma) * np.sqrt(np.maximum(level, 0.0)), sensitivity.tau, axis=1) ** 2


def band_integral(frequency, density, low, high):
    """Integral of a density over [low, high], linear in log frequency between the given points."""
    frequency = np.asarray(frequency, dtype=float)
    if low < frequency[0] or high > frequency[-1]:
        raise JitterError(f"the band {low:.3g} to {high:.3g} Hz lies outside the noise analysis")
    grid = np.geomspace(low, high, 400)
    values = np.interp(np.log(grid), np.log(frequency), density)
    return float(np.trapezoid(values, grid))


def loop_response(gain, frequency, fref):
    """Closed-loop response H of the sampled loop, L(z) = G z^-1 / (1 - z^-1), from the detector's input to the
    line delay. The line's lag behind vctrl is left out."""
    z = np.exp(2j * np.pi * np.asarray(frequency) / fref)
    return gain / (z - 1 + gain)


def corner_frequency(spectra, device, bias):
    """Frequency at which a device's flicker density meets its white density at one bias point, or None."""
    white, slow = spectra.white[device][bias], spectra.flicker[device][bias]
    above = np.flatnonzero(slow >= white)
    if not len(above) or white[0] <= 0:
        return None
    last = above[-1]
    if last + 1 >= len(white):
        return float(spectra.frequency[-1])
    ratio = np.log(slow / np.maximum(white, 1e-300))
    share = ratio[last] / (ratio[last] - ratio[last + 1])
    return float(np.exp(np.log(spectra.frequency[last]) + share * np.log(spectra.frequency[last + 1] /
                                                                            spectra.frequency[last])))


def worst(values):
    """Index and value of the largest of a list."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise JitterError(f"no finite value to pick the worst of: {values}")
    index = max(range(len(values)), key=lambda each: values[each])
    return index, values[index]


def write_results(path, results):
    Path(path).write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no jitter results")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise JitterError(f"{path}: garbled jitter results ({error})") from None
    for key in ("corner", "commit", "phases", "sources"):
        if key not in results:
            raise JitterError(f"{path}: the results hold no {key}")
    return results


# phases

@dataclass
class Loop:
    """What the loop does to each source: its gain a cycle, the clock, the band's low edge, the line's gain
    dD/dvctrl (s/V) and the detector and pump's charge a cycle per second of error (A)."""

    gain: float
    fref: float
    low: float
    line_gain: float
    pump_gain: float

    @property
    def high(self):
        return self.fref / 2

    def response(self, frequency):
        return loop_response(self.gain, frequency, self.fref)


def phase_weights(loop, frequency, phase):
    """Weights of each source's slow density at a phase that passes phase + 1 line stages.

    A slow differential current at a block's output moves its rising crossings one way and its falling ones the
    other, a duty error. The detector pairs b0's rising edge with b4's falling one and vctrl moves every stage
    alike, so within its band the loop moves the line by what the error moves b4's falling edge against b0's
    rising one, and tap k by (k + 1) / 4 of that: twice the error for the receiver and stage 0, once for a stage
    beyond tap 0 and for b0 and b4. The bias path moves every stage's delay alike, so the loop takes it out, and the
    pump's noise reaches the line through the loop alone.
    """
    response = loop.response(frequency)
    stages = phase + 1
    follow = stages * response / 4
    line = np.abs(1 + 2 * follow) ** 2
    for stage in range(1, 5):
        line = line + np.abs((1.0 if stage <= phase else 0.0) + follow) ** 2
    buffer = np.abs(1 + follow) ** 2 + np.abs(follow) ** 2 if phase == 0 else 1 + 2 * np.abs(follow) ** 2
    share = (stages / 4) ** 2
    return {"rx": np.abs(1 + 2 * follow) ** 2, "stage": line, "buffer": buffer, "sum": np.ones_like(frequency),
            "lane": np.ones_like(frequency), "bias": share * loop.line_gain ** 2 * np.abs(1 - response) ** 2,
            "pump": share * np.abs(response) ** 2 / (loop.pump_gain * loop.fref) ** 2}


# White edge noise repeats by the number of stages a phase passes
EDGE_COUNT = {"rx": lambda phase: 1, "stage": lambda phase: phase + 1, "buffer": lambda phase: 1,
              "sum": lambda phase: 1, "lane": lambda phase: 1}


def phase_parts(loop, frequency, edges, slow, densities, phase):
    """Variance (s^2) of each (source, device) at one phase, white and flicker apart, over the band.

    edges maps each edge source to its devices' white variance of one edge, slow to their edge-time densities
    (s^2/Hz) from flicker. densities maps bias and pump to their devices' (white, flicker) densities (V^2/Hz on
    vctrl, A^2/Hz into it). The white edge noise of one edge spreads evenly up to half the clock.
    """
    weights = phase_weights(loop, frequency, phase)
    inside = (loop.high - loop.low) / loop.high
    parts = {}
    for source, devices in edges.items():
        for device, variance in devices.items():
            flicker = band_integral(frequency, slow[source][device] * weights[source], loop.low, loop.high)
            parts[(source, device)] = (variance * inside * EDGE_COUNT[source](phase), flicker)
    for source, devices in densities.items():
        for device, (white, flicker) in devices.items():
            parts[(source, device)] = tuple(band_integral(frequency, density * weights[source], loop.low, loop.high)
                                            for density in (white, flicker))
    return parts


def pump_density(white_on, flicker_on, white_idle, flicker_idle, duty):
    """Pump noise averaged over a cycle in which its sources conduct for a share duty: white noise folds in with
    the duty and flicker with its square."""
    if not 0 < duty < 1:
        raise JitterError(f"the pump's on-time share {duty:.3f} lies outside (0, 1)")
    return duty * white_on + (1 - duty) * white_idle, duty ** 2 * flicker_on + (1 - duty) ** 2 * flicker_idle
