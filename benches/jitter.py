#!/usr/bin/env python3
"""Random jitter estimate from kicks and .noise."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
from dll import blocks, decks, jitter, line, measure, model, pi_code, pi_deck, sim  # noqa: E402

FCLK = 2.0e9
PERIOD = 1.0 / FCLK
# Time steps a cycle in the kicked runs
STEPS = 200
# Band tried first by process, from the line bench's lock points at 2.0 GHz
FIRST_BAND = {"ss": 0, "tt": 1, "ff": 2}
# Lane code between ph0 and ph1, eight units on each bus
LANE_CODE = 8
# Clean settling before the kicks, and the clean run that times the crossings
SETTLE = 1.5e-9
PILOT = 2.0e-9
KICKS = 16
# Observation band: from 1 MHz, below which a drift is wander rather than jitter, to half the clock
BAND_LOW = 1e6
# Pump on-time in lock, each reset pulse; the pump's follower pull-downs are sized for pulses of 70 ps
RESET_WIDTH = 70e-12
NOISE_SWEEP = "dec 5 1e3 2e10"
# Sites far enough apart along the line that no kick reaches another site's edge: a kick on tap3 reaches tap1 only
# through two stages' base-collector capacitance. b1 is read at lane 0's odd input stage, l0o0.
STAGE = 3
BUFFER = 1


def pair(node):
    return (f"v({node}_p)", f"v({node}_n)")


def chain_sites():
    """Receiver, a line stage and a phase buffer, each read one block downstream, where the kick's step has been
    smoothed into a shifted edge.

    The receiver's kicks get cycles of their own. A kick that moves a rising edge alone changes the pulse width
    that every later stage sees, and the slow line stages, which do not settle within half a period, pass that on
    as a change of their delay: with the receiver kicked in the same cycles, b1's samples at twice the charge were
    25 % of its peak away from the single ones. The stage and the buffer share cycles, since neither lies upstream
    of the other.
    """
    return [jitter.Site("rx", "xdll.rx_p", "xdll.rx_n", pair("xdll.rx"), (pair("ck"),), pair("xdll.tap0"),
                        jitter.offsets(40e-12, 70e-12, 20), 0.2e-15, group=0),
            jitter.Site("stage", f"xdll.tap{STAGE}_p", f"xdll.tap{STAGE}_n", pair(f"xdll.tap{STAGE}"),
                        (pair(f"xdll.tap{STAGE - 1}"),), pair(f"xdll.tap{STAGE + 1}"),
                        jitter.offsets(230e-12, 80e-12, KICKS), 0.2e-15, group=1),
            jitter.Site("buffer", f"ph{BUFFER}_p", f"ph{BUFFER}_n", pair(f"ph{BUFFER}"), (pair(f"xdll.tap{BUFFER}"),),
                        pair(f"l0o{BUFFER // 2}"), jitter.offsets(60e-12, 120e-12, KICKS), 0.1e-15, group=1)]


# Inputs whose level sets each chain site's operating point
CHAIN_INPUTS = {"rx": pair("ck"), "stage": pair(f"xdll.tap{STAGE - 1}"), "buffer": pair(f"xdll.tap{BUFFER}")}


def lane_sites():
    """The lane's summing node and output, in cycles of their own, since both are read at the lane output."""
    return [jitter.Site("sum", "x_lane0.sum_p", "x_lane0.sum_n", pair("x_lane0.sum"), (pair("l0_ev0"), pair("l0_od0")),
                        pair("lane0"), jitter.offsets(240e-12, 40e-12, 16), 0.5e-15, group=0),
            jitter.Site("lane", "lane0_p", "lane0_n", pair("lane0"), (pair("x_lane0.sum"),), pair("lane0"),
                        jitter.offsets(40e-12, 3e-12, 16), 0.05e-15, group=1)]


def saves(sites, extra=()):
    return sorted({name for site in sites for each in (site.node, site.output, *site.reference) for name in each}
                  | {name for each in extra for name in each})


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    return parser.parse_args()


# lock bias

def lock_bias(corner, folder):
    """Band and x at which the line sets half a period, from the band's settled delays at the window ends."""
    band = FIRST_BAND.get(corner.process, 1)
    seen = set()
    while 0 <= band < line.BANDS and band not in seen:
        seen.add(band)
        ends = loop.window_ends(corner, FCLK, band, folder, None)
        x = loop.x_for_delay(ends, PERIOD / 2)
        print(f"jitter: band {band} {ends[0] * 1e12:.2f} to {ends[1] * 1e12:.2f} ps, half a period at x {x:.3f}",
              flush=True)
        if 0.0 <= x <= 1.0:
            return band, x, ends
        band += 1 if x > 1.0 else -1
    raise sim.SimulationError(f"no band sets half a period at {FCLK / 1e9:.1f} GHz")


def line_gain(ends, x, vdd):
    """dD/dvctrl at x (s/V), taking 1/D as linear in x, as the model does."""
    inverse = 1.0 / np.asarray(ends)
    delay = 1.0 / (inverse[0] + x * (inverse[1] - inverse[0]))
    return -(inverse[1] - inverse[0]) * delay ** 2 / (decks.window(vdd, 1.0) - decks.window(vdd, 0.0))


# kicked runs

def chain_deck(corner, band, vctrl, stop, extra=()):
    deck = decks.Deck(corner, FCLK, stop, top="line", step=PERIOD / STEPS, sources=line.band_sources(corner, band),
                      initial={"vctrl": vctrl})
    deck.extra += [f"vforce vctrl 0 {vctrl:.6g}", *extra]
    deck.saves = saves(chain_sites(), CHAIN_INPUTS.values())
    return deck


def kicked(sites, clock, lags, run):
    """Kicks at every site after the settling, the run, and each site's sensitivity."""
    kicks, clean, last = jitter.schedule(sites, clock, lags, SETTLE)
    waves = run(last + 2.5 * PERIOD, [jitter.kick_source(f"ikick_{site.name}", site, kicks) for site in sites])
    found = {site.name: jitter.sensitivity(waves, site, kicks, clean, lags[site.name], PERIOD) for site in sites}
    for name, each in found.items():
        peak = int(np.argmax(np.abs(each.gamma)))
        print(f"jitter: {name}: {len(each.tau)} kicks from {each.tau[0] * 1e12:.1f} to {each.tau[-1] * 1e12:.1f} ps, "
              f"peak {each.gamma[peak] * 1e-3:.3f} ps/fC at {each.tau[peak] * 1e12:.1f} ps, twice the charge within "
              f"{each.linearity:.1%} of the peak, clean cycles' scatter {each.floor * 1e15:.2f} fs", flush=True)
    return found, waves


def chain_sensitivities(corner, band, vctrl, folder):
    sites = chain_sites()
    pilot = chain_deck(corner, band, vctrl, PILOT).run("jitter chain, clean", "chain_pilot", folder)
    clock = jitter.crossings_of(pilot, pair("ck"))
    lags = jitter.steady_lags(pilot, sites, clock, PERIOD)
    clock = clock[-1] + PERIOD * np.arange(-len(clock), 400)

    def run(stop, sources):
        return chain_deck(corner, band, vctrl, stop, sources).run("jitter chain, kicked", "chain_kicked", folder)

    return kicked(sites, clock, lags, run)


def lane_text(corner, stop, wave_file, extra=()):
    """One lane at the mid code on the interpolator bench's phase chain, its output loaded as a lane clock."""
    schedule = [[(0.0, pi_code.start(LANE_CODE))]]
    names = saves(lane_sites(), [pair("tap0")])
    text = pi_deck.text(corner, FCLK, pi_deck.start_current(FCLK), schedule, stop, wave_file, names,
                        title="jitter lane", loads=1, steps=STEPS)
    head, options_line, tail = text.partition("\n.options")
    if not options_line:
        raise sim.SimulationError("the lane deck has no options line to place the kicks before")
    return head + "\n" + "\n".join(extra) + options_line + tail


def lane_run(corner, stop, name, folder, extra=()):
    sim.run(lane_text(corner, stop, f"{name}.txt", extra), name, folder)
    _, time, waves = measure.read_wrdata(folder / f"{name}.txt")
    return dict(waves, time=time)


def lane_sensitivities(corner, folder):
    sites = lane_sites()
    pilot = lane_run(corner, PILOT, "lane_pilot", folder)
    clock = jitter.crossings_of(pilot, pair("tap0"))
    lags = jitter.steady_lags(pilot, sites, clock, PERIOD)
    clock = clock[-1] + PERIOD * np.arange(-len(clock), 400)
    return kicked(sites, clock, lags, lambda stop, sources: lane_run(corner, stop, "lane_kicked", folder, sources))


# .noise

def noise_control(runs, prefix):
    """Control lines of the noise runs: for each (levels of the drive sources, output, input source), the analysis
    at those levels and both its plots written out."""
    lines = ["set filetype=ascii"]
    for index, (levels, output, test) in enumerate(runs):
        lines += [f"alter {source} dc = {level:.9g}" for source, level in levels.items()]
        lines += [f"noise {output} {test} {NOISE_SWEEP} 1", f"setplot noise{2 * index + 1}", f"write {prefix}_{index}.raw",
                  f"setplot noise{2 * index + 2}", f"write {prefix}_{index}_total.raw"]
    return lines


def noise_runs(lines, runs, prefix, folder, after=()):
    """Run a deck's noise analyses, then any control lines after them, and return their density plots, each with
    its integrated plot checked for a negative value, and the log."""
    text, _ = sim.run("\n".join(lines + [".control", *noise_control(runs, prefix), *after, "quit", ".endc", ".end", ""]),
                      prefix, folder, analysis="op")
    plots = []
    for index in range(len(runs)):
        for _, vectors in jitter.read_raw(folder / f"{prefix}_{index}_total.raw"):
            for name, values in vectors:
                if not np.all(np.isfinite(values)) or np.any(values < 0):
                    raise jitter.JitterError(f"{prefix}_{index}: integrated {name} is negative or not a number")
        found = jitter.noise_plots(folder / f"{prefix}_{index}.raw")
        if len(found) != 1:
            raise jitter.JitterError(f"{prefix}_{index}: {len(found)} density plots, one expected")
        plots.append(found[0])
    return plots, text


def dc_sweeps(sweeps, levels):
    """Sweeps of a drive source, each writing the named differential levels against the drive."""
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for name, (source, low, high, step) in sweeps.items():
        lines += [f"dc {source} {low:.6g} {high:.6g} {step:.6g}"]
        lines += [f"let {label} = v({node}_p) - v({node}_n)" for label, node in levels.items()]
        lines += [f"wrdata {name}.txt {' '.join(levels)}"]
    return lines


def read_sweep(path):
    """Drive and levels of a DC sweep written by wrdata with one scale."""
    path = Path(path)
    if not path.is_file():
        raise jitter.JitterError(f"{path}: sweep output not found")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    try:
        table = np.loadtxt(rows[1:], ndmin=2)
    except ValueError as error:
        raise jitter.JitterError(f"{path}: garbled sweep ({error})") from None
    if table.shape[0] < 3 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise jitter.JitterError(f"{path}: garbled sweep")
    return {name: table[:, index] for index, name in enumerate(names)}


def drive_for(folder, names, column, targets):
    """Drive levels at which a swept level meets each target, from the sweeps. The level must rise across the
    block's swing, and a target past the swept swing takes its end."""
    drive, level = [], []
    for name in names:
        found = read_sweep(folder / f"{name}.txt")
        drive.append(found[next(iter(found))])
        level.append(found[column])
    drive, level = np.concatenate(drive), np.concatenate(level)
    order = np.argsort(drive)
    drive, level = drive[order], np.maximum.accumulate(level[order])
    if level[-1] - level[0] < 0.1:
        raise jitter.JitterError(f"{column} moves only {(level[-1] - level[0]) * 1e3:.1f} mV over the sweep")
    rising = np.concatenate([[True], np.diff(level) > 0])
    return np.interp(np.clip(targets, level[0], level[-1]), level[rising], drive[rising])


def quiet(lines):
    """A deck's lines for operating points and .noise: the default solver, since KLU breaks .noise, and no rating
    report, which an operating point's search would fill with absurd bias points."""
    dropped = (".option warn=1", ".param SWSOA=1")
    return [each for each in lines if each not in dropped]


def noise_head(corner, title):
    return [f"* {title}", *sim.header_lines(corner), *sim.netlist_lines(), f'.include "{decks.stdcells()}"', "",
            "* supplies", f"vcml vcml 0 {corner.vcml}", f"vdd vdd 0 {corner.vdd}"]


def driven(name, pair_levels, resistance, source):
    """A differential input held at levels through a resistance from two sources, each named after its side."""
    return [f"v{name}_{side} s{name}_{side} 0 dc {level:.6g}" for side, level in zip("pn", pair_levels)] + [
        f"r{name}_{side} s{name}_{side} {node} {resistance:g}" for side, node in zip("pn", source)]


def levels_from(waves, pair_names, crossings, times, convert=lambda value: value):
    """Each side's level of a pair at the times from the clean crossings, as (p, n) per time."""
    sides = [np.array([np.mean(np.interp(crossings + time, waves["time"], waves[name])) for time in times])
             for name in pair_names]
    if any(name not in waves for name in pair_names):
        raise jitter.JitterError(f"the run holds no waveform {pair_names}")
    return [(convert(p), convert(n)) for p, n in zip(*sides)]


# Drive resistance of the line's stage-0 input (the receiver's load) and of a phase buffer's input (a line
# stage's output, its rppd load in parallel with the triode PMOS)
RX_LOAD = 167.0
STAGE_LOAD = 700.0


def chain_noise(corner, band, vctrl, sensitivities, waves, folder):
    """Device noise of the chain sites at their operating points, and the bias path's noise on vctrl.

    Each block is held in a deck of its own with its inputs at the kicked run's levels at each bias time. Line
    stage 0 stands for the kicked stage: it has the same load, and its input can be held from outside the drawn
    line.
    """
    times = {name: jitter.bias_times(sensitivities[name]) for name in ("rx", "stage", "buffer")}
    spectra = {}

    # receiver, its source 50 ohm into the termination
    rx = [*quiet(noise_head(corner, "jitter receiver noise")), "iiref vdd nbias 50u",
          "xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u",
          *driven("ck", (corner.vcml, corner.vcml), 50, ("ck_p", "ck_n")),
          "xrx ck_p ck_n rx_p rx_n nbias vcml vdd 0 clk_rx",
          "xbd rx_p rx_n div_p div_n nbias vcml vdd 0 phase_buf", "xload rx_p rx_n load_p load_n nbias vcml vdd 0 phase_buf",
          "itest_rx rx_n rx_p dc 0 ac 1", decks.OPTIONS]
    levels = levels_from(waves, CHAIN_INPUTS["rx"], sensitivities["rx"].crossings, times["rx"],
                         lambda pin: 2 * pin - corner.vcml)
    runs = [({"vck_p": p, "vck_n": n}, "v(rx_p,rx_n)", "itest_rx") for p, n in levels]
    plots, _ = noise_runs(rx, runs, "rx_noise", folder)
    spectra["rx"] = stacked([jitter.referred(plot, lambda name: name.startswith("xrx."), "rx_noise") for plot in plots])

    # phase buffer b1 with the interpolator input stages and the detector's load on its output
    buffer = [*quiet(noise_head(corner, "jitter phase buffer noise")), "iiref vdd nbias 50u",
              "xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u",
              *driven("tap", (corner.vcml, corner.vcml), STAGE_LOAD, ("tap_p", "tap_n")),
              "xb1 tap_p tap_n ph_p ph_n nbias vcml vdd 0 phase_buf",
              *[f"xi{index} ph_p ph_n l{index}_p l{index}_n nbias vcml vdd 0 pi_input" for index in range(5)],
              "itest_buffer ph_n ph_p dc 0 ac 1", decks.OPTIONS]
    levels = levels_from(waves, CHAIN_INPUTS["buffer"], sensitivities["buffer"].crossings, times["buffer"])
    runs = [({"vtap_p": p, "vtap_n": n}, "v(ph_p,ph_n)", "itest_buffer") for p, n in levels]
    plots, _ = noise_runs(buffer, runs, "buffer_noise", folder)
    spectra["buffer"] = stacked([jitter.referred(plot, lambda name: name.startswith("xb1."), "buffer_noise")
                                 for plot in plots])

    # the drawn line with its bias, stage 0 driven through the receiver's load
    bits = line.band_sources(corner, band)
    line_deck = [*quiet(noise_head(corner, "jitter line noise")), "iiref vdd iref 50u", "vclk clk_ctrl 0 0",
                 f"vband0 band0 0 {bits['band0']}", f"vband1 band1 0 {bits['band1']}", "vpreset_up preset_up 0 0",
                 "vpreset_dn preset_dn 0 0", f"vforce vctrl 0 dc {vctrl:.6g} ac 1",
                 "xwin vctrl clk_ctrl preset_up preset_dn cmp_hi cmp_lo v_lo v_ref nbias vdd 0 vc_window",
                 "xbias iref band0 band1 vctrl v_lo v_ref itail iswing nbias vcml vdd 0 tail_bias",
                 *driven("in", (corner.vcml, corner.vcml), RX_LOAD, ("in_p", "in_n")),
                 "xline in_p in_n tap0_p tap0_n tap1_p tap1_n tap2_p tap2_n tap3_p tap3_n tap4_p tap4_n itail iswing vcml vdd 0 "
                 "delay_line", *[f"xb{tap} tap{tap}_p tap{tap}_n ph{tap}_p ph{tap}_n nbias vcml vdd 0 phase_buf"
                                 for tap in range(5)],
                 "itest_stage tap0_n tap0_p dc 0 ac 1", decks.OPTIONS]
    levels = levels_from(waves, CHAIN_INPUTS["stage"], sensitivities["stage"].crossings, times["stage"])
    runs = [({"vin_p": p, "vin_n": n}, "v(tap0_p,tap0_n)", "itest_stage") for p, n in levels]
    balanced = np.mean(levels)
    runs.append(({"vin_p": balanced, "vin_n": balanced}, "v(xline.load_gate)", "vforce"))
    plots, _ = noise_runs(line_deck, runs, "line_noise", folder)
    stage = stage_devices(0)
    spectra["stage"] = stacked([jitter.referred(plot, lambda name: name in stage or name.startswith("xline.xstage0."),
                                                "line_noise") for plot in plots[:-1]])
    staged = every_stage()
    # The stages' delay follows their load gate, which the replica loop sets from the tail current, so the bias
    # path's noise is read there, within the loop's own bandwidth, and referred to vctrl through the gain at low
    # frequency
    bias = jitter.referred(plots[-1], lambda name: name.startswith(("xbias.", "xwin.")) or (
        name.startswith("xline.") and name not in staged and not name.startswith("xline.xstage")), "line_noise bias",
        refer="low")
    return spectra, times, bias


def stacked(spectra):
    """Spectra at several bias points joined into one, each density a bias x frequency array."""
    first = spectra[0]
    devices = set(first.white)
    if any(set(each.white) != devices for each in spectra):
        raise jitter.JitterError("the bias points hold different devices")
    return jitter.Spectra(first.frequency, {name: np.array([each.white[name] for each in spectra]) for name in devices},
                          {name: np.array([each.flicker[name] for each in spectra]) for name in devices},
                          first.kinds)


def line_netlist():
    """The delay line's subcircuit text, from the netlist the run includes."""
    for entry in sim.netlist_lines():
        path = Path(os.path.expandvars(entry.split('"')[1]))
        text = path.read_text(errors="replace")
        match = re.search(r"^\.subckt\s+delay_line\b.*?^\.ends", text, re.M | re.S | re.I)
        if match:
            return match[0]
    raise sim.SimulationError("no delay_line subcircuit in the netlist")


def stage_devices(stage, text=None):
    """Noise instances (xline.NAME, lower case) of one line stage: named for it, on its internal nets, or on its
    tap, whose loads are the stage's own."""
    text = text if text is not None else line_netlist()
    found = set()
    own = (f"xstage{stage}.", f"xstage{stage}_")
    taps = {f"tap{stage}_p", f"tap{stage}_n"}
    for row in text.split("\n"):
        fields = row.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        name = fields[0].lower()
        nets = {field.lower() for field in fields[1:] if "=" not in field}
        if name.startswith(own) or any(net.startswith(f"xstage{stage}_") for net in nets) or (
                nets & taps and not name.startswith("xstage")):
            found.add(f"xline.{name}")
    if not found:
        raise sim.SimulationError(f"no device of line stage {stage} in the netlist")
    return found


def every_stage():
    return set().union(*(stage_devices(stage) for stage in range(6)))


def lane_noise(corner, sensitivities, waves, folder):
    """Device noise of the lane at operating points with both active inputs at one level, chosen so that the summing
    node sits where the kicked run has it at each time from the crossing."""
    current = pi_deck.start_current(FCLK)
    load = 0.3 / current
    middle = corner.vcml - 0.15
    lines = ["* jitter lane noise", *sim.header_lines(corner), *sim.netlist_lines(), f'.include "{decks.stdcells()}"',
             "", "* supplies and bias", f"v_vcml vcml 0 {corner.vcml}", f"v_vdd vdd 0 {corner.vdd}",
             "i_ref vdd nbias 50u", "xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u", "",
             "* active phases at one level, idle phases low, each through a chain stage's load", "vdrive drive 0 dc 0"]
    for tap in range(4):
        if tap < 2:
            levels = (f"v = {middle:.6g} + v(drive) / 2", f"v = {middle:.6g} - v(drive) / 2")
            lines += [f"b_tap{tap}_{side} s_tap{tap}_{side} 0 {level}" for side, level in zip("pn", levels)]
        else:
            lines += [f"v_tap{tap}_p s_tap{tap}_p 0 {corner.vcml - 0.3:.6g}", f"v_tap{tap}_n s_tap{tap}_n 0 {corner.vcml:.6g}"]
        lines += [f"r_tap{tap}_{side} s_tap{tap}_{side} tap{tap}_{side} {load:.6g}" for side in "pn"]
    phases = (("ev0", 0), ("od0", 1), ("ev1", 2), ("od1", 3))
    lines += [f"x_in0{index} tap{tap}_p tap{tap}_n l0_{phase}_p l0_{phase}_n nbias vcml vdd 0 pi_input"
              for index, (phase, tap) in enumerate(phases)]
    lines += pi_deck.line_sources(0, [(0.0, pi_code.start(LANE_CODE))], pi_deck.LANE_LINES, corner.vdd)
    inputs = " ".join(f"l0_{phase}_{side}" for phase in ("ev0", "ev1", "od0", "od1") for side in "pn")
    codes = " ".join(f"l0_{name}" for name in pi_deck.LANE_LINES.names)
    lines += [f"x_lane0 {inputs}", f"+ {codes}", "+ lane0_p lane0_n nbias vcml vdd 0 pi",
              f"c_load_p lane0_p 0 {pi_deck.LANE_LOAD:g}", f"c_load_n lane0_n 0 {pi_deck.LANE_LOAD:g}"]
    sites = {site.name: site for site in lane_sites()}
    lines += [f"itest_{name} {site.minus} {site.plus} dc 0 ac 1" for name, site in sites.items()]
    # The idle selectors sit with their base-emitter junction reversed and need the shunt to converge
    lines += [decks.OPTIONS, ".options rshunt=1e15"]
    sweeps = {"lane_sweep": ("vdrive", -0.3, 0.3, 0.005)}
    sim.run("\n".join(lines + [".control", *dc_sweeps(sweeps, {"sum_in": "x_lane0.sum"}), "quit", ".endc", ".end", ""]),
            "lane_sweep", folder, analysis="op")
    runs, times = [], {}
    for name, site in sites.items():
        found = sensitivities[name]
        times[name] = jitter.bias_times(found)
        targets = jitter.levels_at(waves, [pair("x_lane0.sum")], found.crossings, times[name])[0]
        runs += [({"vdrive": level}, f"v({site.plus},{site.minus})", f"itest_{name}")
                 for level in drive_for(folder, sweeps, "sum_in", targets)]
    plots, _ = noise_runs(lines, runs, "lane_noise", folder)
    # The output stage drives the lane nodes, every other device the summing node
    output = ("x_lane0.xq_out", "x_lane0.xm_out", "x_lane0.xr_out")
    keeps = {"sum": lambda name: name.startswith(("x_in0", "x_lane0.")) and not name.startswith(output),
             "lane": lambda name: name.startswith(output)}
    spectra, start = {}, 0
    for name in sites:
        count = len(times[name])
        spectra[name] = stacked([jitter.referred(plot, keeps[name], f"lane_noise {name}")
                                 for plot in plots[start:start + count]])
        start += count
    return spectra, times


def pump_noise(corner, vctrl, folder):
    """The pump's output current noise with both sources on, as in each reset pulse, and idle, and its source and
    sink currents, all at the lock point's vctrl."""
    lines = [*quiet(blocks.head(corner, "jitter pump noise")), "iiref vdd nbias 50u",
             "xm_bias nbias nbias 0 0 sg13_lv_nmos w=5u l=1u", *blocks.idle_inputs(sink=True, source=True),
             f"vctrl vctrl 0 dc {vctrl:.6g} ac 1", "hsense sense 0 vctrl 1",
             "xpump late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd 0 charge_pump", decks.OPTIONS]
    high, low = corner.vcml, corner.vcml - 0.3
    ports = ("vlate_p", "vlate_n", "vearly_p", "vearly_n")
    states = {"both": (high, low, high, low), "idle": (low, high, low, high), "source": (low, high, high, low),
              "sink": (high, low, low, high)}
    runs = [(dict(zip(ports, states[state])), "v(sense)", "vctrl") for state in ("both", "idle")]
    after = []
    for state in ("source", "sink"):
        after += [f"alter {port} dc = {level:.6g}" for port, level in zip(ports, states[state])]
        after += ["op", f"let i_{state} = i(vctrl)", f"print i_{state}"]
    plots, text = noise_runs(lines, runs, "pump_noise", folder, after)
    currents = {state: abs(sim.measured(text, f"i_{state}")) for state in ("source", "sink")}
    keep = lambda name: name.startswith("xpump.")  # noqa: E731
    on, idle = (jitter.referred(plot, keep, f"pump_noise {state}", refer="none")
                for plot, state in zip(plots, ("both", "idle")))
    return on, idle, currents


# estimate

def edge_parts(sensitivities, spectra, times):
    """White variance of one edge and the slow edge-time density of every device of every edge source."""
    edges, slow, kinds = {}, {}, {}
    for name, found in sensitivities.items():
        levels = jitter.white_level(found, spectra[name])
        edges[name] = {device: jitter.edge_variance(found, times[name], level) for device, level in levels.items()}
        slow[name] = {device: jitter.edge_flicker(found, times[name], values)
                      for device, values in spectra[name].flicker.items()}
        kinds[name] = spectra[name].kinds
    return edges, slow, kinds


def flicker_corners(spectra, times, count=3):
    """The flicker corner of the devices with the most white noise at the crossing, for each edge source."""
    found = {}
    for name, each in spectra.items():
        crossing = int(np.argmin(np.abs(times[name])))
        ranked = sorted(each.white, key=lambda device: -np.median(each.white[device][crossing][
            each.frequency >= jitter.WHITE_FROM]))
        found[name] = {device: jitter.corner_frequency(each, device, crossing) for device in ranked[:count]}
    return found


SOURCES = {"rx": "rx", "stage": "line", "bias": "bias", "buffer": "buffer", "sum": "pi", "lane": "pi", "pump": "pump"}


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT, capture_output=True, text=True,
                              timeout=10)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=sim.ROOT,
                               capture_output=True, text=True, timeout=10)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    name = done.stdout.strip() or "unknown"
    return name + ("+" if dirty.stdout.strip() else "")


def main():
    args = options()
    corner = sim.from_environment(args.corner)
    folder = sim.bench_folder("jitter", corner)
    run_commit = commit()
    print(f"jitter: corner {corner.name}, {FCLK / 1e9:.1f} GHz, runs in {folder}", flush=True)
    print("jitter: an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise "
          "analysis and its devices are silent in transient", flush=True)
    try:
        band, x, ends = lock_bias(corner, folder)
        vctrl = decks.window(corner.vdd, x)
        print(f"jitter: lock point band {band}, x {x:.3f}, vctrl {vctrl:.4f} V", flush=True)
        chain, chain_waves = chain_sensitivities(corner, band, vctrl, folder)
        lane, lane_waves = lane_sensitivities(corner, folder)
        spectra, times, bias = chain_noise(corner, band, vctrl, chain, chain_waves, folder)
        lane_spectra, lane_times = lane_noise(corner, lane, lane_waves, folder)
        pump = pump_noise(corner, vctrl, folder)
        loads, _ = blocks.vctrl_loads(corner, folder, levels=(x,))
        found = estimate(corner, (band, x, ends), chain | lane, spectra | lane_spectra, times | lane_times, bias, pump,
                         float(loads["c_int"][0]))
    except (sim.SimulationError, ValueError) as error:
        sim.fail(str(error))
    report(corner, found, folder, run_commit)


def estimate(corner, lock, sensitivities, spectra, times, bias, pump, capacitance):
    """Jitter of each phase by (source, device), white and flicker apart, and what it rests on."""
    band, x, ends = lock
    on, idle, currents = pump
    slope = line_gain(ends, x, corner.vdd)
    pump_gain = 0.5 * (currents["source"] + currents["sink"])
    cycle_gain = pump_gain * slope / capacitance
    bandwidth, _ = model_bandwidth(cycle_gain)
    print(f"jitter: line gain {slope * 1e12:.1f} ps/V, pump {pump_gain * 1e6:.1f} uA, vctrl {capacitance * 1e12:.3f} pF, "
          f"loop gain {cycle_gain:.4f} a cycle, bandwidth {bandwidth / 1e6:.2f} MHz with the line's lag left out",
          flush=True)
    the_loop = jitter.Loop(cycle_gain, FCLK, BAND_LOW, slope, pump_gain)
    edges, slow, kinds = edge_parts(sensitivities, spectra, times)
    frequency = spectra["rx"].frequency
    if any(not np.array_equal(each.frequency, frequency) for each in (*spectra.values(), bias, on, idle)):
        raise jitter.JitterError("the noise analyses do not share one frequency grid")
    duty = RESET_WIDTH * FCLK
    densities = {"bias": {device: (bias.white[device], bias.flicker[device]) for device in bias.white},
                 "pump": {device: jitter.pump_density(on.white[device], on.flicker[device], idle.white.get(device, 0.0),
                                                      idle.flicker.get(device, 0.0), duty) for device in on.white}}
    kinds |= {"bias": bias.kinds, "pump": on.kinds}
    phases = [jitter.phase_parts(the_loop, frequency, edges, slow, densities, phase) for phase in range(4)]
    return {"lock": lock, "phases": phases, "kinds": kinds, "sensitivities": sensitivities,
            "corners": flicker_corners(spectra, times), "bandwidth": bandwidth}


def model_bandwidth(cycle_gain):
    share, margin = model.closed_loop_bandwidth(cycle_gain, [1.0])
    return share * FCLK, margin


def by_source(parts):
    """(white, flicker) variance of each source of the figures at one phase."""
    found = {}
    for (source, _), (white, flicker) in parts.items():
        entry = found.setdefault(SOURCES[source], [0.0, 0.0])
        entry[0] += white
        entry[1] += flicker
    return found


def report(corner, found, folder, run_commit):
    """Print the figures and write the results file that tools/plot_jitter.py reads."""
    phases, kinds, sensitivities = found["phases"], found["kinds"], found["sensitivities"]
    band, x, _ = found["lock"]
    for name, devices in found["corners"].items():
        for device, frequency in devices.items():
            text = "below the analysis" if frequency is None else f"{frequency / 1e6:.3g} MHz"
            print(f"jitter: {name}: flicker corner of {device} at the crossing: {text}", flush=True)
    totals = [sum(white + flicker for white, flicker in parts.values()) for parts in phases]
    worst_phase, worst_variance = jitter.worst(totals)
    sources = by_source(phases[worst_phase])
    groups = {}
    for (source, device), values in phases[worst_phase].items():
        key = (SOURCES[source], kinds[source].get(device, "other"))
        groups[key] = [sum(pair) for pair in zip(groups.get(key, (0.0, 0.0)), values)]

    print("jitter: every figure below is an estimate from simulated sensitivities and device noise, not the jitter "
          "of a noisy run", flush=True)
    for phase, total in enumerate(totals):
        shares = ", ".join(f"{name} {np.sqrt(sum(values)) * 1e15:.0f}" for name, values in by_source(phases[phase]).items())
        print(f"jitter: phase {phase} (tap {phase}, {45 * phase} and {45 * phase + 180} deg, {phase + 1} stages) at a "
              f"lane clock: {np.sqrt(total) * 1e15:.1f} fs rms estimated; by source (fs) {shares}", flush=True)
    for total in totals:
        sim.figure("rj_fs", np.sqrt(total) * 1e15)
    print(f"jitter: shares of the worst phase's variance, phase {worst_phase}, estimated:", flush=True)
    for name in ("rx", "line", "bias", "buffer", "pi", "pump"):
        sim.figure(f"share_{name}_pct", 100 * sum(sources.get(name, (0.0, 0.0))) / worst_variance)
    sim.figure("share_flicker_pct", 100 * sum(flicker for _, flicker in sources.values()) / worst_variance)

    results = {"corner": corner.name, "commit": run_commit, "fclk": FCLK, "band": band, "x": x,
               "bandwidth_hz": found["bandwidth"], "band_low_hz": BAND_LOW, "reset_width_s": RESET_WIDTH,
               "phases": [float(np.sqrt(total)) for total in totals], "worst_phase": worst_phase,
               "sources": [{name: values for name, values in by_source(parts).items()} for parts in phases],
               "groups": [[source, kind, *values] for (source, kind), values in sorted(groups.items())],
               "edges": {name: float(np.sqrt(sum(white for (source, _), (white, _) in phases[0].items()
                                                 if source == name))) for name in ("rx", "stage", "buffer", "sum", "lane")},
               "linearity": {name: each.linearity for name, each in sensitivities.items()},
               "sensitivity": {name: [each.tau.tolist(), each.gamma.tolist()] for name, each in sensitivities.items()}}
    jitter.write_results(folder / "jitter_results.json", results)
    print(f"jitter: results in {folder / 'jitter_results.json'}", flush=True)


if __name__ == "__main__":
    main()
