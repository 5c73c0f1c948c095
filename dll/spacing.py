"""Phase spacing with the line held at half a period."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, line, measure, sim

PHASES = measure.PHASES
# Search: windows of delay readings, at most STEPS moves of vctrl between them, and the residual that ends it
CYCLES = 3
STEPS = 4
TOLERANCE = 0.2e-12
# Wait after a move before the next window. The delay follows a vctrl move with the line's lag (789 ps at tt), then
# overshoots by 20 % of the move at 2.0 GHz and 38 % at 1.5 GHz (band 2), and recovers with 1.3 ns and then about
# 4 ns (seeds 3 and 4, moves of 14 to 15 ps, whether vctrl steps or ramps over 2.5 ns). A window that starts w
# after a move of m reads less than OVERSHOOT m exp(-w / RECOVERY) of it still to come, and the wait keeps that
# under BIAS, within three lags and LONG_WAIT. The long moves come at 2.0 GHz, where 0.7 % of a 14 ps move was
# left 6 ns after it. In seed 23 a window 3.2 ns after a 1.7 ps move at 1.5 GHz still read 0.6 ps of overshoot,
# so OVERSHOOT is half as large again as the mean of the step responses.
OVERSHOOT = 0.6
RECOVERY = 2.6e-9
BIAS = 0.2e-12
SHORT_WAIT = 3 * 789e-12
LONG_WAIT = 6e-9
# The b4 edge of a window's last cycle comes a period after its b0 edge, and a little later while the line is long
TAIL = 50e-12
# A secant through two readings closer than this is noise, so the slope before it is kept
SECANT_SPAN = 1e-12
# Largest single move of vctrl, about a third of the window
LARGEST_MOVE = 0.06
# Least spread of the search's delays for a gain or an edge slope of their own
FIT_SPAN = 1e-12
# Thermal node of an npn13G2 instance
THERMAL = ".t"
NPN = "npn13g2"
NUMBER = r"[-+0-9.eE]+"
SEARCH_LINE = re.compile(rf"^spacing search: window (\d+) start ({NUMBER}) first ({NUMBER}) vctrl ({NUMBER}) "
                         rf"delay ({NUMBER}) ps$", re.M)
END_LINE = re.compile(r"^spacing search: (converged|not converged) after (\d+) steps$", re.M)


class SearchError(sim.SimulationError):
    pass


@dataclass(frozen=True)
class Search:
    """The in-run search for the vctrl that sets the detector's delay to half a period: its start, its windows
    and its waits."""

    period: float
    vctrl: float
    slope: float
    cycles: int = CYCLES
    steps: int = STEPS
    tolerance: float = TOLERANCE

    def __post_init__(self):
        if not (self.period > 0 and self.slope > 0 and self.cycles >= 2 and self.steps >= 1):
            raise ValueError(f"a search needs a period, a positive slope, two cycles a window and a step: {self}")

    @property
    def target(self):
        return self.period / 2

    def first(self):
        """Start of the first window, once the line has settled from its operating point."""
        return line.settle_time(self.period)

    def end(self, start, aligned=True):
        """Where the run stops to read the window that starts at start. A later window starts a quarter period
        before a b0 rising edge, so it ends a period sooner than the first, which starts anywhere in a cycle."""
        return start + (self.cycles + (0.25 if aligned else 1)) * self.period + TAIL

    def wait(self, residual):
        """Time from a move to the next window, by the size of the residual that the move corrects."""
        if residual == 0:
            return SHORT_WAIT
        return float(np.clip(RECOVERY * np.log(OVERSHOOT * abs(residual) / BIAS), SHORT_WAIT, LONG_WAIT))

    def next_start(self, first, end, residual):
        """Start of the window after a move: a quarter period before the first b0 rising edge that falls a
        quarter period or more after the wait, counted in whole periods from the last window's first edge."""
        count = np.ceil((end + self.wait(residual) - first + self.period / 4) / self.period)
        return first + count * self.period - self.period / 4

    def stop(self):
        """End of the run's longest schedule, every move waiting long."""
        end = self.end(self.first(), aligned=False)
        for _ in range(self.steps):
            end = self.end(end + LONG_WAIT + self.period)
        return end


def first_slope(slope, delay, target):
    """The slope of the first move. 1/D is linear in vctrl, so the secant of D from delay to target goes with
    their product."""
    return slope * delay / target


def next_vctrl(points, slope, target, largest=LARGEST_MOVE, span=SECANT_SPAN):
    """The next vctrl and the slope it used, from the (vctrl, delay) readings so far.

    The secant through the last two readings serves once they are at least span apart, and the slope before
    it otherwise. A move is at most largest volts.
    """
    if not points:
        raise ValueError("the search has no reading to move from")
    if not slope > 0:
        raise ValueError(f"the slope of delay against vctrl must be positive, not {slope}")
    vctrl, delay = points[-1]
    if len(points) > 1:
        before, delay_before = points[-2]
        if abs(delay - delay_before) >= span and vctrl != before:
            secant = (delay - delay_before) / (vctrl - before)
            if not secant > 0:
                raise SearchError(f"the delay moved against vctrl ({secant * 1e9:.3f} ps per mV)")
            slope = secant
    move = float(np.clip((target - delay) / slope, -largest, largest))
    return vctrl + move, slope


def control(search, source="vforce", feedback="xdll.ph4"):
    """Stop line before the tran line, and the control lines after it that run the search.

    Each window reads the detector's delay (b0 rising to b4 falling, less half a period) over its cycles. A
    reading within the tolerance ends the run there. Otherwise vctrl moves by the rule of next_vctrl, the next
    window is set after the wait that the residual asks for, and the run resumes, up to the last window.
    """
    windows = search.steps + 1
    first = search.first()
    lines = ["* search for the vctrl that sets tap 4 half a period after tap 0",
             f"let spacing_half = {search.target:.9g}", f"let spacing_vctrl = {search.vctrl:.6f}",
             f"let spacing_slope = {search.slope:.9g}", "let spacing_before = 0", "let spacing_delay_before = 0",
             f"let spacing_start = {first:.9g}", f"let spacing_end = {search.end(first, aligned=False):.9g}",
             "let spacing_window = 0", "let spacing_done = 0",
             f"while spacing_window < {windows}",
             "  * read the window",
             "  let spacing_ref = v(ph0_p) - v(ph0_n)",
             f"  let spacing_fb = v({feedback}_p) - v({feedback}_n)",
             "  * meas misplaces a crossing within a time step of its td, so the first edge is found again from a",
             "  * quarter period before it",
             "  meas tran spacing_rise when spacing_ref=0 rise=1 td=$&spacing_start",
             f"  let spacing_at = spacing_rise - {search.period / 4:.9g}",
             "  meas tran spacing_rise when spacing_ref=0 rise=1 td=$&spacing_at",
             "  let spacing_first = spacing_rise",
             "  let spacing_at = spacing_first - spacing_half / 2",
             "  let spacing_sum = 0",
             "  let spacing_cycle = 0",
             f"  while spacing_cycle < {search.cycles}",
             "    meas tran spacing_rise when spacing_ref=0 rise=1 td=$&spacing_at",
             "    let spacing_at = spacing_rise + spacing_half",
             "    meas tran spacing_fall when spacing_fb=0 fall=1 td=$&spacing_at",
             "    let spacing_sum = spacing_sum + spacing_fall - spacing_rise - spacing_half",
             "    let spacing_cycle = spacing_cycle + 1",
             "  end",
             f"  let spacing_ps = spacing_sum / {search.cycles} * 1e12",
             "  echo \"spacing search: window $&spacing_window start $&spacing_start first $&spacing_first "
             "vctrl $&spacing_vctrl delay $&spacing_ps ps\"",
             "  let spacing_reading = $&spacing_ps * 1e-12",
             "  let spacing_first = $&spacing_first",
             f"  if abs(spacing_reading - spacing_half) < {search.tolerance:.6g}",
             "    let spacing_done = 1",
             "    break",
             "  end",
             f"  if spacing_window = {windows - 1}",
             "    break",
             "  end",
             *_move_lines(search),
             f"  alter {source} dc = $&spacing_vctrl",
             "  stop when time = $&spacing_end",
             "  let spacing_window = spacing_window + 1",
             "  resume",
             "end",
             "if spacing_done = 1",
             "  echo \"spacing search: converged after $&spacing_window steps\"",
             "else",
             "  echo \"spacing search: not converged after $&spacing_window steps\"",
             "end"]
    return [f"stop when time = {search.end(first, aligned=False):.9g}"], lines


def _move_lines(search):
    """next_vctrl and Search.wait in ngspice's control language, on the readings as echoed (six digits)."""
    span = search.end(0.0)
    return ["  * move vctrl: the first slope scaled with the delay, then the secant",
            "  let spacing_read = $&spacing_vctrl",
            "  if spacing_window = 0",
            "    let spacing_slope = spacing_slope * spacing_reading / spacing_half",
            "  else",
            f"    if abs(spacing_reading - spacing_delay_before) >= {SECANT_SPAN:.6g}",
            "      let spacing_slope = (spacing_reading - spacing_delay_before) / (spacing_read - spacing_before)",
            "    end",
            "  end",
            "  let spacing_move = (spacing_half - spacing_reading) / spacing_slope",
            f"  if spacing_move > {LARGEST_MOVE}",
            f"    let spacing_move = {LARGEST_MOVE}",
            "  end",
            f"  if spacing_move < {-LARGEST_MOVE}",
            f"    let spacing_move = {-LARGEST_MOVE}",
            "  end",
            "  let spacing_before = spacing_read",
            "  let spacing_delay_before = spacing_reading",
            "  let spacing_vctrl = spacing_read + spacing_move",
            "  * wait by the size of the residual",
            f"  let spacing_wait = {SHORT_WAIT:.9g}",
            "  if spacing_reading <> spacing_half",
            f"    let spacing_wait = {RECOVERY:.9g} * ln({OVERSHOOT} * abs(spacing_reading - spacing_half) / {BIAS:.9g})",
            "  end",
            f"  if spacing_wait < {SHORT_WAIT:.9g}",
            f"    let spacing_wait = {SHORT_WAIT:.9g}",
            "  end",
            f"  if spacing_wait > {LONG_WAIT:.9g}",
            f"    let spacing_wait = {LONG_WAIT:.9g}",
            "  end",
            "  * next window a quarter period before a b0 rising edge",
            f"  let spacing_count = ceil((spacing_end + spacing_wait - spacing_first + {search.period / 4:.9g}) / "
            f"{search.period:.9g})",
            f"  let spacing_start = spacing_first + spacing_count * {search.period:.9g} - {search.period / 4:.9g}",
            f"  let spacing_end = spacing_start + {span:.9g}"]


@dataclass
class Reading:
    """One window of the search: its start, its first b0 rising edge, vctrl and the mean delay read."""

    window: int
    start: float
    first: float
    vctrl: float
    delay: float

    def begin(self, period):
        """A time a quarter period before the window's first edge, from which the window's cycles are counted."""
        return self.first - period / 4


def read_search(text):
    """The readings the search echoed, and whether it converged. A log without them, or out of order, fails."""
    readings = [Reading(int(window), float(start), float(first), float(vctrl), float(delay) * 1e-12)
                for window, start, first, vctrl, delay in SEARCH_LINE.findall(text)]
    ends = END_LINE.findall(text)
    if not readings or len(ends) != 1:
        raise SearchError("the run's log holds no complete search")
    if [reading.window for reading in readings] != list(range(len(readings))):
        raise SearchError("the search's windows are not in order")
    if not all(np.isfinite([reading.start, reading.first, reading.vctrl, reading.delay]).all() and reading.delay > 0
               for reading in readings):
        raise SearchError("a search reading is not a positive number")
    status, steps = ends[0]
    if int(steps) != len(readings) - 1:
        raise SearchError(f"the search reports {steps} steps after {len(readings)} windows")
    return readings, status == "converged"


def check_moves(search, readings):
    """Each move and window start of the run against next_vctrl and Search.wait on the same readings."""
    slope = search.slope
    if abs(readings[0].start - search.first()) > 1e-13 or abs(readings[0].vctrl - search.vctrl) > 2e-6:
        raise SearchError("the search's first window is not where the schedule puts it")
    for index in range(1, len(readings)):
        points = [(reading.vctrl, reading.delay) for reading in readings[:index]]
        if index == 1:
            slope = first_slope(slope, points[0][1], search.target)
        expected, slope = next_vctrl(points, slope, search.target)
        if abs(expected - readings[index].vctrl) > 2e-6:
            raise SearchError(f"move {index} set vctrl to {readings[index].vctrl:.6f} V, the rule gives {expected:.6f} V")
        last = readings[index - 1]
        end = search.end(last.start, aligned=index > 1)
        start = search.next_start(last.first, end, last.delay - search.target)
        if abs(start - readings[index].start) > 1e-13:
            raise SearchError(f"window {index} starts at {readings[index].start * 1e9:.4f} ns, the schedule says "
                              f"{start * 1e9:.4f} ns")


def sample_shift(search, readings, span=SECANT_SPAN):
    """What a clock's search found of its sample: the delay's relative excess at the start, and the ratio of the
    secant over the first move to the slope that the move took."""
    first = readings[0]
    shift = first.delay / search.target - 1
    if len(readings) < 2 or abs(readings[1].delay - first.delay) < span or readings[1].vctrl == first.vctrl:
        return shift, 1.0
    secant = (readings[1].delay - first.delay) / (readings[1].vctrl - first.vctrl)
    ratio = secant / first_slope(search.slope, first.delay, search.target)
    if not ratio > 0:
        raise SearchError(f"the first move of the search changed the delay against vctrl ({ratio:.2f})")
    return shift, ratio


def carried_start(vctrl, slope, target, shift, ratio):
    """The start of another clock's search: its typical vctrl moved by the delay excess and slope ratio that the
    first clock found, since mismatch scales the line's tail current and the V-to-I alike for both bands."""
    slope = slope * ratio
    delay = target * (1 + shift)
    return vctrl + (target - delay) / first_slope(slope, delay, target), slope


# measurements

def eight_phases(waves):
    """Differential edges of the eight buffered phases, 0 to 315 degrees: ph0 to ph3 rising, then falling."""
    time = waves["time"]
    return [measure.diff_edges(time, waves[f"v(ph{index}_p)"], waves[f"v(ph{index}_n)"], edge)
            for edge in ("rise", "fall") for index in range(4)]


def window_phases(edges, period, begin, cycles):
    """Deviation of each phase from ph0 + k T/8, mean over the cycles whose ph0 rising edge lies from begin on,
    and the mean gaps between adjacent phases over the same cycles."""
    origin = np.asarray(edges[0], dtype=float)
    chosen = origin[origin >= begin][:cycles + 1]
    if chosen.size < cycles + 1:
        raise ValueError(f"{chosen.size} ph0 edges after {begin * 1e9:.3f} ns, {cycles + 1} needed")
    errors = measure.phase_errors([chosen[:-1], *edges[1:]], period)
    if np.isnan(errors).any():
        raise ValueError("a phase has no edge near its place in the window")
    gaps, _ = measure.gaps([chosen, *edges[1:]], period)
    return errors.mean(axis=0), gaps


def high_times(waves, nodes, period, begin, cycles):
    """High time less half a period of each differential node (name of its _p and _n sides), mean over the
    cycles whose rising edge lies from begin on. A stage or buffer adds to it where its own offset skews its
    output's crossings."""
    time, found = waves["time"], []
    for node in nodes:
        rises = measure.diff_edges(time, waves[f"v({node}_p)"], waves[f"v({node}_n)"], "rise")
        falls = measure.diff_edges(time, waves[f"v({node}_p)"], waves[f"v({node}_n)"], "fall")
        chosen = rises[rises >= begin][:cycles]
        if chosen.size < cycles:
            raise ValueError(f"{node}: {chosen.size} rising edges after {begin * 1e9:.3f} ns, {cycles} needed")
        following = falls[np.searchsorted(falls, chosen)[:cycles]] if falls.size else np.array([])
        if following.size < cycles or np.any(following - chosen > period):
            raise ValueError(f"{node}: a rising edge has no falling edge within a period")
        found.append(float(np.mean(following - chosen)) - period / 2)
    return np.array(found)


def worst(deviations):
    """Largest magnitude of a set of deviations."""
    deviations = np.asarray(deviations, dtype=float)
    if deviations.size == 0 or not np.all(np.isfinite(deviations)):
        raise ValueError("deviations must be finite and not empty")
    return float(np.max(np.abs(deviations)))


def window_delays(waves, period, starts, cycles):
    """Mean detector delay (line.cycle_delays) over each window's cycles."""
    found = []
    for start in starts:
        delays = line.cycle_delays(waves, period, start, start + cycles * period, least=cycles)
        found.append(float(np.mean(delays[:cycles])))
    return np.array(found)


def fit_slope(delays, values, span=FIT_SPAN):
    """Least-squares slope of values (one row per delay, or one value) against the delays."""
    delays = np.asarray(delays, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape[0] != delays.size or not np.all(np.isfinite(values)) or not np.all(np.isfinite(delays)):
        raise ValueError("delays and values differ in count or hold a non-finite value")
    if delays.size < 2 or np.ptp(delays) < span:
        raise ValueError(f"the delays span {np.ptp(delays) * 1e12:.2f} ps, under {span * 1e12:.1f} ps")
    return np.polyfit(delays, values, 1)[0]


def lock_shift(charge, gain):
    """How far the loop would set the delay from the held one: the charge per cycle into vctrl there over the
    gain, the charge's fall per second of delay. Charge into vctrl slows the line, so the loop settles later."""
    if not np.isfinite(charge) or not gain > 0:
        raise ValueError(f"no shift from a charge of {charge} C and a gain of {gain} C/s")
    return charge / gain


def tap_shares():
    """Slope of each phase's deviation against the line delay when every stage scales with it: a rising tap k
    moves by k/4 of the delay, and so does its falling edge, which follows ph0's falling edge."""
    return np.tile(np.arange(4) / 4, 2)


def shifted(deviations, slopes, shift):
    """Phase deviations with the line delay moved by shift, each along its own slope against the delay."""
    deviations = np.asarray(deviations, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if deviations.shape != (PHASES,) or slopes.shape != (PHASES,):
        raise ValueError("eight deviations and eight slopes are needed")
    return deviations + slopes * shift


# operating point

# Power-up of the held line: supply ramp, and the time after which its state is read. nbias settles last, through
# its filter and the gates of every tail (about 80 ns), and gear takes the long steps that this allows.
RAMP = 5e-9
POWERED = 1e-6
POWER_STEP = 20e-9
SOURCE = re.compile(r"^([vi]\S*) (\S+) (\S+) (?:pwl\((\S+) (\S+).*\)|(\S+))$")


def ramped(lines, ramp=RAMP):
    """A deck's lines with every source rising from zero to its value at time zero, vdd ahead of the rest."""
    found = []
    for text in lines:
        match = SOURCE.match(text)
        if not match:
            found.append(text)
            continue
        name, plus, minus = match[1], match[2], match[3]
        level = match[5] if match[4] is not None else match[6]
        end = 0.8 * ramp if name == "vdd" else ramp
        found.append(f"{name} {plus} {minus} pwl(0 0 {end:.4g} {level})")
    return found


def powered_initial(deck, name, folder):
    """Initial conditions of a held line deck from a power-up, with each pair at its mean temperature.

    With the kit's mismatch models ngspice found no operating point of the line block in three samples of four
    (seeds 2 to 4 at 1.5 GHz, every retry of dll/decks.py, and 75 s without KLU), where a power-up of the same deck
    takes 4 s. In seed 1, whose operating point the retries found, the two agree within 0.25 mV on every node
    but the unclocked window comparators and the isolated nets of the drawn line. A power-up can't start from
    another clock's state: under uic the kit's capacitors and the npn13G2 thermal nodes start empty whatever the
    .ic lines say. Ratings are not judged here, since the ramp is no state of the product, but in the transient.
    """
    if deck.top != "line":
        raise ValueError(f"a power-up is made for the line block, not for the deck top {deck.top!r}")
    parts = Path(folder) / f"{name}_parts"
    parts.mkdir(exist_ok=True)
    body = deck.body(f"{name} power-up", decks.LINE_TOP)
    body = [text.replace("method=trap", "method=gear") if text == decks.OPTIONS else text for text in body]
    # A power-up whose time step stalls is run once more with a ramp twice as slow and a quarter of the step
    for attempt, (ramp, step) in enumerate(((RAMP, POWER_STEP), (2 * RAMP, POWER_STEP / 4))):
        lines = ramped(body, ramp) + [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                                      f"tran {step:.4g} {POWERED:.4g} {POWERED - 3 * step:.4g} {step:.4g} uic",
                                      "wrdata powered.txt all", "quit", ".endc", ".end", ""]
        try:
            sim.run("\n".join(lines), "power_up" if attempt == 0 else "power_up_slower", parts, analysis="op")
            break
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == 1:
                raise
            print("power_up: time step stalled, power up again with a slower ramp and a shorter step", flush=True)
    state = decks.final_state(parts / "powered.txt")
    groups = pairs(subcircuits(netlist_files(deck.blocks) + [decks.LINE_TOP]), decks.SUBCIRCUITS["line"],
                   (decks.PORTS_CORE.rsplit(" ", 1)[0] + " 0").split())
    initial = decks.write_initial(parts, state)
    with open(initial, "a") as handle:
        handle.write("\n".join(decks.cards(".ic", balanced(state, groups))) + "\n")
    return initial


def netlist_files(blocks=None):
    """The block netlists that a deck includes."""
    return [Path(match) for text in sim.netlist_lines(blocks) for match in re.findall(r'"([^"]+)"', text)]


def subcircuits(paths):
    """Subcircuit definitions by name (lower case): (ports, instance lines), from netlist files and their
    includes. Continuation lines are joined and comments dropped."""
    found, seen = {}, set()

    def read(path):
        path = Path(path).resolve()
        if path in seen:
            return
        seen.add(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path}: netlist not found")
        statements = []
        for raw in path.read_text(errors="replace").lower().split("\n"):
            text = raw.split(";")[0].split("$ ")[0].rstrip()
            if text.startswith("+") and statements:
                statements[-1] += " " + text[1:]
            elif text.strip() and not text.lstrip().startswith("*"):
                statements.append(text.strip())
        name = None
        for statement in statements:
            words = statement.split()
            if words[0] == ".include":
                read(path.parent / words[1].strip("\"'"))
            elif words[0] == ".subckt":
                name = words[1]
                found[name] = ([word for word in words[2:] if "=" not in word and word != "params:"], [])
            elif words[0] == ".ends":
                name = None
            elif name and words[0].startswith("x"):
                found[name][1].append(words)

    for path in paths:
        read(path)
    return found


def emitters(definitions, subcircuit, nodes, path):
    """(instance path, emitter node) of every npn13G2 below an instance of a subcircuit, with flattened names."""
    ports, instances = definitions[subcircuit]
    if len(ports) != len(nodes):
        raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {subcircuit}")
    mapped = dict(zip(ports, nodes))
    for words in instances:
        pins = [word for word in words[1:] if "=" not in word]
        model, pins = pins[-1], [mapped.get(pin, pin if pin == "0" else f"{path}.{pin}") for pin in pins[:-1]]
        name = f"{path}.{words[0]}"
        if model == NPN:
            yield name, pins[2]
        elif model in definitions:
            yield from emitters(definitions, model, pins, name)


def pairs(definitions, top, ports, keep=()):
    """Thermal nodes of the npn13G2 pairs below the top instance xdll, two devices on one emitter node. The
    instances under the paths in keep are left out."""
    groups = {}
    for name, emitter in emitters(definitions, top, ports, "xdll"):
        if not name.startswith(keep):
            groups.setdefault(emitter, []).append(name + THERMAL)
    return [tuple(names) for names in groups.values() if len(names) == 2]


def balanced(op, groups):
    """Each pair's thermal nodes at the pair's mean temperature, as .ic items.

    A CML pair switches fully, so each device carries the tail current half the time. With mismatch, offsets
    add up along the line until pairs sit fully on one side at the clock's crossing, and the device left on runs
    up to 16 K hotter than its partner. Started from there (seed 1, 2.0 GHz), the line delay fell by 6.6 ps over
    36 ns as the pairs cooled towards each other, and started from the pairs' mean temperatures by 0.4 ps.
    """
    items = []
    for group in groups:
        missing = [node for node in group if node not in op]
        if missing:
            raise ValueError(f"no thermal node {missing[0]} in the operating point")
        mean = float(np.mean([op[node] for node in group]))
        items += [(node, mean) for node in group]
    return items
