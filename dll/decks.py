"""Decks around the DLL core, shared by the line, loop and hop benches."""

import atexit
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import band_bus, measure, pi_code, sim

# Ladder fractions of vdd
X_LO, X_HI = 0.50 / 1.2, 0.70 / 1.2

PORTS_CORE = ("ck_p ck_n iref band0 band1 pd_en pd_hold preset_up preset_dn rst_n "
              "ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n "
              + " ".join(f"l{lane}{name}_{side}" for lane in range(4) for name in ("e0", "e1", "o0", "o1")
                         for side in "pn")
              + " clk_ctrl cmp_hi cmp_lo order_ok clock_lost vctrl nbias vcml vdd vss")

PORTS_TOP = ("ck_p ck_n iref band0 band1 pd_en pd_hold preset_up preset_dn rst_n "
             "ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n "
             + " ".join(f"p{lane}_{line}" for lane in range(4) for line in pi_code.lines(0))
             + " lane0_p lane0_n lane1_p lane1_n lane2_p lane2_n lane3_p lane3_n"
             + " clk_ctrl cmp_hi cmp_lo order_ok clock_lost vctrl nbias vcml vdd vss")

# Waveforms every run keeps: eight phases, the feedback buffer and vctrl
PHASES = ["v(ph0_p)", "v(ph0_n)", "v(ph1_p)", "v(ph1_n)", "v(ph2_p)", "v(ph2_n)", "v(ph3_p)", "v(ph3_n)",
          "v(xdll.ph4_p)", "v(xdll.ph4_n)", "v(vctrl)"]


def window(vdd, x):
    """vctrl at a point x of the control window."""
    return vdd * (X_LO + x * (X_HI - X_LO))


@dataclass
class Deck:
    """A transient deck around dll_core or dll_top, with bench sources only at its ports."""

    corner: sim.Corner
    fclk: float
    stop: float
    top: str = "core"
    step: float = 0.0
    sources: dict = field(default_factory=dict)
    initial: dict = field(default_factory=dict)
    saves: list = field(default_factory=lambda: list(PHASES))
    extra: list = field(default_factory=list)
    control: list = field(default_factory=list)
    # Control lines before the tran line (stop conditions)
    before_tran: list = field(default_factory=list)
    blocks: str = None
    segments: list = None
    # Instances of the transient only, which its own operating point solves around the held core
    late: list = field(default_factory=list)
    # Share of each period for which ck_p is above ck_n
    duty: float = 0.5

    def clock(self, corner, period, edge):
        """The forwarded clock sources, a PWL whose period may change from one segment to the next.

        Both sides start at the crossing, so every CML pair is balanced in the operating point. A pair that
        starts with one side on heats that transistor, and npn13G2 self-heating then settles over far more
        cycles than a run holds.
        """
        segments = self.segments or [(self.stop, period)]
        shortest = min(segment_period for _, segment_period in segments)
        if not edge < min(self.duty, 1 - self.duty) * shortest:
            raise ValueError(f"a duty cycle of {self.duty!r} leaves no flat top between {edge * 1e12:.1f} ps edges")
        high, low = corner.vcml, corner.vcml - 0.6
        middle = (high + low) / 2
        points, time, level = [(0.0, middle), (edge / 2, high)], 0.0, high
        for duration, segment_period in segments:
            end = time + duration
            while time + segment_period <= end + 1e-15:
                for half in (self.duty, 1.0):
                    level = low if level == high else high
                    edge_at = time + half * segment_period
                    points += [(edge_at - edge, points[-1][1]), (edge_at, level)]
                time += segment_period
            time = end
        plus = pwl(points)
        minus = pwl([(at, high + low - value) for at, value in points])
        return [f"vckp ckp_s 0 {plus}", f"vckn ckn_s 0 {minus}"]

    def body(self, title, top_file):
        """Title, models, cells, sources and the instance: everything but the analysis."""
        corner = self.corner
        period = 1.0 / self.fclk
        edge = 30e-12 / 0.8
        lines = [f"* {title}", *sim.header_lines(corner), ".option warn=1", ".param SWSOA=1",
                 *sim.netlist_lines(self.blocks), f'.include "{top_file}"', f'.include "{stdcells()}"',
                 "", "* supplies and bias reference",
                 f"vcml vcml 0 {corner.vcml}", f"vdd vdd 0 {corner.vdd}", "iiref vdd iref 50u",
                 "", "* forwarded clock, 50 ohm each side, 30 ps edges", *self.clock(corner, period, edge),
                 "rckp ckp_s ck_p 50", "rckn ckn_s ck_n 50", "", "* controller outputs"]
        levels = {"band0": 0, "band1": 0, "pd_en": 0, "pd_hold": 0, "preset_up": 0, "preset_dn": 0,
                  "rst_n": corner.vdd} | self.sources
        # Drop a source where a bench drives the port through logic of its own
        lines += [f"v{name} {name} 0 {value}" for name, value in levels.items() if value is not None]
        ports = (PORTS_TOP if self.top == "top" else PORTS_CORE).rsplit(" ", 1)[0] + " 0"
        lines += ["", f"xdll {ports} {SUBCIRCUITS[self.top]}"]
        return lines + self.extra + [OPTIONS]

    def text(self, title, wave_file, initial=None):
        period = 1.0 / self.fclk
        step = self.step or period / 100
        lines = self.body(title, LINE_TOP if self.top == "line" else top_netlist(self.blocks))
        lines[-1:-1] = self.late
        if initial:
            # The interpolators' idle switches sit with their base-emitter junction reversed, and an npn13G2 in that
            # state does not converge from ngspice's first Newton start, so the whole IP goes straight to gmin stepping
            lines += [CLAMPED + (" noopiter" if self.top == "top" or self.late else ""), f'.include "{initial}"']
        if self.initial:
            lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in self.initial.items()))
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                  *self.before_tran, f"tran {step:.4g} {self.stop:.6g} 0 {step:.4g}",
                  f"wrdata {wave_file} {' '.join(self.saves)}", *self.control, "quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, title, name, folder):
        """Find the operating point by parts, then run the transient. Returns the waveforms by name."""
        initial = operating_point(self, name, folder)
        self.step = self.step or 1.0 / self.fclk / 100
        text = self.text(title, f"{name}.txt", initial)
        run_with_retries(text, self.step, name, folder)
        _, time, waves = measure.read_wrdata(folder / f"{name}.txt")
        return dict(waves, time=time)


def run_with_retries(text, step, name, folder, minutes=60):
    """Run a transient deck whose tran line and options use this step and trap, falling back where the time step
    stalls: to gear, then to gear with a 30 % finer step. Each fallback is printed and kept in the run folder.
    """
    attempts = [(1.0, "trap"), (1.0, "gear"), (0.7, "gear")]
    reason = None
    for index, (scale, method) in enumerate(attempts):
        if reason:
            record_fallback(folder, name, method + (" with a 30 % finer maximum step" if scale < 1 else ""), reason)
        retry = text.replace(f"tran {step:.4g} ", f"tran {scale * step:.4g} ").replace(
            f" 0 {step:.4g}\n", f" 0 {scale * step:.4g}\n").replace(OPTIONS, OPTIONS.replace("method=trap", f"method={method}"))
        try:
            # Each attempt keeps its own deck, log and time line; all write the same waveform file
            return sim.run(retry, name if index == 0 else f"{name}_{method}{index}", folder, minutes=minutes)
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or index == len(attempts) - 1:
                raise
            reason = f"{method} stalled, " + stall(str(error))


# Fallbacks of one bench, a line each in its run folder, so that runs in other processes count too
FALLBACK_LOG = "fallbacks.txt"
STALL = re.compile(r"time = ([-+0-9.eE]+).*?trouble with ([^:\s]+)")


def stall(message):
    """Where a time step stalled, from ngspice's 'Timestep too small' line."""
    found = STALL.search(message)
    if not found:
        return "time step too small"
    return f"time step too small at {float(found[1]) * 1e9:.3f} ns, trouble with {found[2]}"


def record_fallback(folder, name, method, reason):
    """Print a fallback from trap and add it to the run folder's record."""
    print(f"fallback: {name} runs again with {method} integration ({reason})", flush=True)
    with open(Path(folder) / FALLBACK_LOG, "a") as stream:
        stream.write(f"{name}\t{method}\t{reason}\n")


def fallbacks(folder):
    """The fallbacks recorded in a run folder, as (run, method, reason)."""
    path = Path(folder) / FALLBACK_LOG
    if not path.exists():
        return []
    rows = [line.split("\t") for line in path.read_text().splitlines() if line.strip()]
    if any(len(row) != 3 for row in rows):
        raise sim.SimulationError(f"{path}: unreadable fallback record")
    return [tuple(row) for row in rows]


def fallback_summary(folder):
    """One line giving how many runs fell back from trap, and which."""
    found = fallbacks(folder)
    if not found:
        return "runs that fell back from trap integration: 0"
    runs = ", ".join(f"{name} to {method}" for name, method, _ in found)
    return f"runs that fell back from trap integration: {len({name for name, _, _ in found})} ({runs})"


def count_fallbacks(folder, bench):
    """Clear the run folder's fallback record and print its summary when the bench ends, whether it passes or not."""
    (Path(folder) / FALLBACK_LOG).unlink(missing_ok=True)
    atexit.register(lambda: print(f"{bench}: {fallback_summary(folder)}", flush=True))


CORE_GMIN = "gmin=1e-10"
RETRY_GMIN = "gmin=1e-9"
# Operating points of other decks tried in turn as nodesets
RETRY_STARTS = 3
OP_FAILURES = ("operating point could not be simulated", "Transient op failed")
# The drawn line's extraction holds nets of capacitors alone (its resistor bodies), so a 1 pS shunt gives each
# node a path for the operating point
SHUNT = "rshunt=1e12 "
OPTIONS = ".options method=trap reltol=1e-3 abstol=1e-11 chgtol=1e-16 vntol=1e-5 " + SHUNT + CORE_GMIN
NODESET_OPTIONS = OPTIONS.replace(CORE_GMIN, RETRY_GMIN)
RETRY_OPTIONS = NODESET_OPTIONS + "\n.options klu"
# Options of a deck started from clamped nodes. At 125 C every npn13G2 fails the direct Newton start, and the gmin
# stepping that follows takes about 60 iterations with KLU against 250 with the default solver. KLU accepts an .ic
# only on a node with a diagonal element, which a node between two kit resistors lacks, so a 1 fS shunt gives
# every node one.
CLAMPED = ".options klu rshunt=1e15"
HOT = 100
TOP = sim.ROOT / "spice" / "dll_top.sp"
# The core without detector, pump and divider chain, for line measurements with vctrl held
LINE_TOP = sim.ROOT / "benches" / "line_block.sp"
SUBCIRCUITS = {"core": "dll_core", "top": "dll_top", "line": "line_block"}
OP_FILES = {"core": "core.txt", "top": "core.txt", "line": "line_op.txt"}

# Line bias guesses: the tail mirror's gate, and an npn13G2's Vbe at 27 C and its fall with temperature
TAIL_GATE = 0.55
VBE_27 = 0.85
VBE_SLOPE = 1.7e-3
# Blocks whose latches and servos keep ngspice from an operating point of the whole core
SEPARATE = ("xpd", "xcp")
# Detector power-up: supply ramp, and the time after which its state is read, several time constants of its
# hold nodes and its transistors' heating
POWER_UP = 5e-9
POWERED = 50e-9
# Thermal and substrate nodes of the kit's npn13G2 and thermal nodes of its resistors
KIT_NODES = (".t", ".s1", ".dt")


def top_netlist(blocks=None):
    """The top netlist: a block folder's own copy where it has one, else the project's."""
    own = Path(blocks).resolve() / "dll_top.sp" if blocks else None
    return own if own and own.exists() else TOP


def stdcells():
    return sim.STDCELLS.replace("$PDK_ROOT", sim.os.environ.get("PDK_ROOT", "/opt/pdk"))


def read_op(path):
    """Node voltages of an operating point written by 'wrdata FILE all'."""
    lines = path.read_text().split("\n")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values) or len(names) < 4:
        raise sim.SimulationError(f"{path}: unreadable operating point")
    return {name: float(value) for name, value in zip(names[1::2], values[1::2]) if "#" not in name}


def op_control(out):
    return [".control", "op", "set wr_vecnames", f"wrdata {out} all", "quit", ".endc", ".end", ""]


def turned_over(options):
    """The options with the 1 pS shunt taken out, or put in."""
    return options.replace(SHUNT, "") if SHUNT in options else options + "\n.options " + SHUNT.strip()


def operating_point(deck, name, folder):
    """Initial conditions for the whole deck from three smaller operating points.

    The core without detector and pump comes first, with vctrl held at its start value. The detector then
    gets the buffer levels that it found, and the pump the detector's outputs. ngspice finds no operating
    point with the latches and servos of all three in one matrix.
    """
    parts = folder / f"{name}_parts"
    parts.mkdir(exist_ok=True)
    prefix = "xdll.xcore." if deck.top == "top" else "xdll."
    vctrl = deck.initial.get("vctrl", window(deck.corner.vdd, 0.5))
    held = any(line.startswith("vforce vctrl") for line in deck.extra)
    if deck.top == "line":
        top = LINE_TOP
    else:
        top = parts / "dll_top_core.sp"
        full = top_netlist(deck.blocks).read_text().split("\n")
        top.write_text("\n".join(line for line in full if not line.startswith(SEPARATE)))
    lines = deck.body(f"{name} operating point without detector and pump", top)
    if not held:
        lines.append(f"vforce vctrl 0 {vctrl}")
    # The line block's nodes are a subset of the core's, so each keeps its own operating points for retries
    out = OP_FILES[deck.top]
    # The line block's operating point outside the window at the fast corner spent 3 minutes failing at
    # gmin 0.1 nS and then passed with KLU at 1 nS in 10 s, so it starts there
    # With the extracted line, the core's operating point at 125 C spent 140 to 170 s failing with the default
    # solver and passed with KLU at 0.1 nS in 3 s, which fails at tt and fast
    if deck.top == "line":
        first = RETRY_OPTIONS.replace(SHUNT, "")
    elif deck.corner.temp > HOT:
        first = OPTIONS + "\n.options klu"
    else:
        first = OPTIONS
    # At 125 C a point started from the newest one's nodesets took 3.6 to 4.0 s against 2.0 s on its own (line block,
    # slow corner), since the hot npn13G2 fails the first Newton start either way
    nearby = deck.top == "line" and deck.corner.temp <= HOT
    try:
        if not (nearby and near_start(lines, folder, parts, out)):
            sim.run("\n".join([first if line == OPTIONS else line for line in lines] + op_control(out)), "core_op",
                    parts, analysis="op")
    except sim.SimulationError as error:
        if not op_failed(error):
            raise
        # Some points of the core end in NaN or a stalled time step at gmin 0.1 nS, and pass with KLU at 1 nS,
        # or from the operating point of another point of the same run. With the extracted line, some pass only
        # with the 1 pS shunt and others only without it, so the first retry turns it over.
        print("core_op: no operating point, solve it again from the line's bias, with the shunt turned over, then "
              "with KLU at gmin 1 nS", flush=True)
        hints = band_hints(deck)
        starts = ["line bias", "shunt", None] + (["band decode"] if hints else [])
        starts += others(folder, parts, out)[:RETRY_STARTS]
        for index, start in enumerate(starts):
            # KLU takes a nodeset only on a node with a diagonal element, so nodesets go with the default solver
            # unless a shunt gives every node one
            if start == "line bias":
                print("core_op: starting from the line's bias levels", flush=True)
                options = (first if SHUNT in first else turned_over(first)).replace("\n.options klu", "")
                options, hinted = options + "\n.options klu", line_bias_hints(deck)
            elif start == "shunt":
                options, hinted = turned_over(first), []
            elif start == "band decode":
                print("core_op: starting from the band decoder's logic levels", flush=True)
                options, hinted = RETRY_OPTIONS + "\n.options rshunt=1e15", hints
            else:
                options, hinted = (RETRY_OPTIONS if start is None else NODESET_OPTIONS), nodesets(start)
            retry = [options if line == OPTIONS else line for line in lines]
            try:
                sim.run("\n".join(retry + hinted + op_control(out)), "core_op_retry", parts, analysis="op")
                break
            except sim.SimulationError as error:
                if index == len(starts) - 1 or not op_failed(error):
                    raise
    core = read_op(parts / out)
    if deck.top == "line":
        # no detector or pump to solve apart
        return write_initial(parts, core)

    models = [*sim.header_lines(deck.corner), *sim.netlist_lines(deck.blocks), f'.include "{stdcells()}"']
    head = [*models, f"vcml vcml 0 {deck.corner.vcml}", f"vdd vdd 0 {deck.corner.vdd}",
            f"vnbias nbias 0 {core['nbias']}", OPTIONS]
    inputs = {"ref_p": "ph0_p", "ref_n": "ph0_n", "fb_p": f"{prefix}ph4_n", "fb_n": f"{prefix}ph4_p",
              "smp_p": "ph2_p", "smp_n": "ph2_n"}
    found = detector_state(deck.corner, models, {port: core[node] for port, node in inputs.items()} | {
        "nbias": core["nbias"]}, parts)

    levels = {port: found[port] for port in ("late_p", "late_n", "early_p", "early_n")}
    pump = ["* pump operating point", *head, *(f"v{port} {port} 0 {value}" for port, value in levels.items()),
            "vpd_hold pd_hold 0 0", f"vctrl vctrl 0 {vctrl}",
            "xcp late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd 0 charge_pump"]
    sim.run("\n".join(pump + op_control("pump.txt")), "pump_op", parts, analysis="op")
    pumped = read_op(parts / "pump.txt")

    guesses = dict(core)
    guesses |= {prefix + node: value for node, value in found.items() if node.startswith("xpd.")}
    guesses |= {prefix + node: value for node, value in pumped.items() if node.startswith("xcp.")}
    guesses |= {prefix + port: value for port, value in levels.items()}
    guesses["order_ok"] = found["order_ok"]
    return write_initial(parts, guesses)


def band_hints(deck):
    """Nodesets at the tail bias's band decode and the gates of the groups that its band turns off.

    The decoder's gates and the shaping capacitors on the group gates settle the operating point's last Newton
    steps. At the fast corner the line block at band 1, x = 0 found no operating point with KLU at 1 nS, and
    did with these levels as nodesets. Returns no lines when the deck's band pins are not constant at its start.
    """
    levels = {}
    for pin in ("band0", "band1"):
        value = deck.sources.get(pin, 0) if pin in deck.sources else 0
        if value is None:
            found = [line.split()[3] for line in deck.extra if line.startswith(f"v{pin} {pin} 0 ")]
            value = found[0] if found else None
        if isinstance(value, str) and value.startswith("pwl("):
            value = value[4:].split()[1]
        try:
            levels[pin] = float(value)
        except (TypeError, ValueError):
            return []
    high = deck.corner.vdd
    band = band_bus.number((levels["band1"] > high / 2) * 2 + (levels["band0"] > high / 2))
    prefix = "xdll.xcore.xbias." if deck.top == "top" else "xdll.xbias."
    enables = {"10": band != 3, "13": band <= 1, "17": band == 0}
    items = [(f"{prefix}en{group}", high if on else 0.0) for group, on in enables.items()]
    items += [(f"{prefix}cg{group}", high) for group, on in enables.items() if not on]
    return cards(".nodeset", items)


def line_bias_hints(deck):
    """Nodesets at the drawn line's cascode and swing bias, one Vbe over the mirror gates, with KLU.

    At the slow corner the extracted line's core found no operating point from any other start. These levels
    solved it with KLU and the 1 pS shunt, but not with the default solver or the 1 fS shunt.
    """
    core = "xdll.xcore." if deck.top == "top" else "xdll."
    vbe = VBE_27 - VBE_SLOPE * (deck.corner.temp - 27)
    levels = {"xline.cascode_base": TAIL_GATE + vbe, "xline.bias_emitter": TAIL_GATE, "xline.swing_sink": TAIL_GATE,
              "iswing": TAIL_GATE, "xline.bias_mirror": deck.corner.vcml - 1.1}
    return cards(".nodeset", [(core + node, value) for node, value in levels.items()])


def near_start(lines, folder, parts, out):
    """Solve a line block point from the newest other point of the run as nodesets; whether it passed.

    At tt, band 1, x = 1 started from x = 0 this takes 1.6 s against 5.2 s for gmin stepping, and every analog node
    lands within 1 uV of it. Only the window block's flip-flops, which no clock reaches in the line block, may come
    up in another state. KLU takes a nodeset only on a node with a diagonal element, which the 1 fS shunt gives.
    """
    newest = others(folder, parts, out)[:1]
    if not newest:
        return False
    start = [RETRY_OPTIONS + "\n.options rshunt=1e15" if line == OPTIONS else line for line in lines]
    try:
        sim.run("\n".join(start + nodesets(newest[0]) + op_control(out)), "core_op_near", parts, analysis="op")
        return True
    except sim.SimulationError as error:
        if not op_failed(error):
            raise
        print("core_op: no operating point from the nearby point, solve it on its own", flush=True)
        return False


def write_initial(parts, guesses):
    """The .ic file that clamps the whole deck's nodes at the parts' values."""
    guesses = {node: value for node, value in guesses.items() if node != "vforce"}
    out = parts / "initial.inc"
    out.write_text("\n".join(cards(".ic", clamps(guesses))) + "\n")
    return out


def others(folder, parts, out="core.txt"):
    """Core operating points that other decks of the run found, newest first."""
    return sorted((path for path in folder.glob(f"*_parts/{out}") if path.parent != parts),
                  key=lambda path: path.stat().st_mtime, reverse=True)


def nodesets(path):
    """Nodesets from an operating point, none without one."""
    if path is None:
        return []
    print(f"core_op: starting from {path.parent.name}", flush=True)
    return cards(".nodeset", clamps(read_op(path)))


def cards(kind, items):
    """.ic or .nodeset lines setting each (node, voltage) pair, eight to a line."""
    return [f"{kind} " + " ".join(f"v({node})={value:.6g}" for node, value in items[index:index + 8])
            for index in range(0, len(items), 8)]


def op_failed(error):
    """Whether a simulation error is ngspice giving up on an operating point."""
    return any(failure in str(error) for failure in OP_FAILURES)


def detector_state(corner, models, levels, folder):
    """Node voltages of the detector, disabled, with its inputs and nbias at the given levels.

    ngspice finds no operating point of the detector at every corner, so the detector is powered up instead:
    supplies, inputs and nbias rise from zero, vdd ahead of vcml, and its state is read once it has settled.
    With uic there is no operating-point search, so every rating line in the log comes from the power-up. A
    power-up whose time step stalls is run once more with a ramp twice as slow and half the step.
    """
    for ramp, step in ((POWER_UP, 100e-12), (2 * POWER_UP, 50e-12)):
        ramps = {"vcml": (corner.vcml, ramp), "vdd": (corner.vdd, 0.8 * ramp)}
        ramps |= {node: (level, ramp) for node, level in levels.items()}
        detector = ["* detector power-up", *models,
                    *(f"v{node} {node} 0 pwl(0 0 {time:.4g} {level:.9g})" for node, (level, time) in ramps.items()),
                    "vpd_en pd_en 0 0",
                    "xpd ref_p ref_n fb_p fb_n smp_p smp_n pd_en late_p late_n early_p early_n order_ok nbias vcml vdd 0 pd",
                    OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                    f"tran {step:.4g} {POWERED:.4g} {POWERED - 1e-9:.4g} {step:.4g} uic", "wrdata detector.txt all",
                    "quit", ".endc", ".end", ""]
        try:
            text, _ = sim.run("\n".join(detector), "detector_up", folder, analysis="op")
            break
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error) or ramp != POWER_UP:
                raise
            print("detector_up: time step stalled, power up again with a slower ramp", flush=True)
    excess = [line.strip() for line in text.splitlines() if sim.SOA.search(line)]
    if excess:
        raise sim.SimulationError(f"detector_up: device rating exceeded at power-up ({excess[0]})")
    return final_state(folder / "detector.txt")


def final_state(path):
    """Node voltages in the last row of a transient written by 'wrdata FILE all' with one time column."""
    lines = Path(path).read_text().strip().split("\n")
    names, values = lines[0].split(), lines[-1].split()
    if len(lines) < 3 or len(names) != len(values) or names[0] != "time":
        raise sim.SimulationError(f"{path}: unreadable power-up state")
    return {name: float(value) for name, value in zip(names[1:], values[1:]) if "#" not in name and name != "time"}


def clamps(guesses):
    """The nodes that the whole deck's operating point holds at their parts' values, with those values.

    As nodesets these still failed now and then. The kit's own nodes follow from their terminals and are left free.
    A clamped npn13G2 thermal node sends the model to gmin stepping, and every clamp adds to the cost of each
    iteration of the operating point.
    """
    return [(node, value) for node, value in guesses.items()
            if not node.startswith(("ckp_s", "ckn_s")) and not node.endswith(KIT_NODES)]


def pwl(points):
    """A PWL source text from (time, value) pairs."""
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"
