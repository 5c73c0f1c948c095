#!/usr/bin/env python3
"""Power of the whole IP by block, in lock."""

import argparse
import json
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from dll import decks, line, measure, pi_code, sim  # noqa: E402
from tools.results import commit  # noqa: E402

HOLD_LIMIT = 15e-12
# The sum of the blocks must give the loop bench's power row of the run it starts from
AGREEMENT = 0.5e-3
# Current left over on a supply once every block is counted: vdd keeps the bench's 50 uA iref source
IREF = 50e-6
LEFT_OVER = 0.5e-6
RESULT = "power.json"
INSTANCE = re.compile(r"^(x\w+)\s")

# Budget lines of the architecture at tt and 2.0 GHz (mW), with the instances that each holds; cml2cmos is split,
# its input stage on vcml and its output on vdd
BUDGET = [
    ("clk_rx", 5.0, ["xrx"]),
    ("delay line with replica", 10.0, ["xline"]),
    ("phase buffers, six", 30.0, [f"xb{index}" for index in range(5)] + ["xbd"]),
    ("detector with sampler", 10.0, ["xpd"]),
    ("dividers and cml2cmos input", 10.0, ["xd1", "xd2", "xd3", ("xc2c", "vcml")]),
    ("interpolators, four", 50.0, [f"xpi{lane}" for lane in range(4)]),
    ("pump, window and bias", 2.5, ["xcp", "xwin", "xbias"]),
    ("cml2cmos output and div2_cmos", 2.0, [("xc2c", "vdd"), "xdiv"]),
]
# Blocks with no budget line of their own
UNBUDGETED = [("interpolator input stages", ("xi", "xpl")), ("clock monitor", ("xmon",))]
BUDGET_TOTAL = 119.5
SPECIFIED = 160.0


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", default=str(ROOT / "build" / "benches" / "loop_tt_2.00GHz"),
                        help="run folder of the loop bench at tt and 2.0 GHz, whose lock point the run starts from")
    return parser.parse_args()


def lock_point(folder, corner, fclk):
    """Band and final vctrl of a loop bench's settling run, which must end with 100 cycles in lock."""
    deck, waves_file, errors_file = (Path(folder) / name for name in ("loop_settle.sp", "loop_settle.txt",
                                                                       "loop_error.txt"))
    if not all(path.exists() for path in (deck, waves_file, errors_file)):
        raise sim.SimulationError(f"no settling run in {folder}; run python3 benches/loop.py --corner "
                                  f"{corner.name} --fclk {fclk:g} first")
    errors = np.loadtxt(errors_file, ndmin=1) * 1e-12
    if errors.size < 100 or np.any(~(np.abs(errors[-100:]) <= HOLD_LIMIT)):
        raise sim.SimulationError(f"the settling run in {folder} does not end with 100 cycles within 15 ps")
    levels = {}
    for pin in ("band0", "band1"):
        found = re.search(rf"^v{pin} {pin} 0 (\S+)$", deck.read_text(), re.M)
        if not found:
            raise sim.SimulationError(f"{deck} holds no source on {pin}")
        levels[pin] = float(found[1]) > corner.vdd / 2
    band = next(band for band in range(line.BANDS)
                if {pin: value > corner.vdd / 2 for pin, value in line.band_sources(corner, band).items()} == levels)
    return band, float(line.load(waves_file)["v(vctrl)"][-1])


def split_core(text):
    """dll_core with a zero-volt source on every supply pin of every block, and the instances found."""
    out, inside, supplies = [], False, []
    for row in text.split("\n"):
        if row.startswith(".subckt dll_core"):
            inside = True
        elif inside and row.startswith(".ends"):
            out += [f"vs_{name}_{supply} {supply} {supply}_{name} 0" for name, supply in supplies]
            inside = False
        found = INSTANCE.match(row) if inside else None
        if found:
            tokens = row.split()
            name = found[1]
            for supply in ("vcml", "vdd"):
                if supply in tokens[1:-1]:
                    supplies.append((name, supply))
                    tokens = [f"{supply}_{name}" if token == supply else token for token in tokens]
            row = " ".join(tokens)
        out.append(row)
    if not supplies:
        raise sim.SimulationError("no block instance found in dll_core")
    return "\n".join(out), supplies


def block_folders(folder):
    """Block netlists for the run, the extracted line where there is one, in two folders: one with the project's
    top, for the operating point, and one with the split top, for the transient."""
    plain, split = folder / "blocks", folder / "blocks_split"
    for blocks in (plain, split):
        blocks.mkdir(exist_ok=True)
        for name in sim.BLOCKS:
            drawn = sim.EXTRACTED / f"{name}.spice"
            shutil.copyfile(drawn if drawn.exists() else ROOT / "spice" / f"{name}.sp", blocks / f"{name}.sp")
    text, supplies = split_core(decks.TOP.read_text())
    (split / "dll_top.sp").write_text(text)
    source = "extracted" if (sim.EXTRACTED / "delay_line.spice").exists() else "schematic"
    return plain, split, supplies, source


def lanes(vdd):
    """The loop bench's four lane interpolators, each with supply sources of its own."""
    found = loop.lane_instances(vdd, lambda lane: (f"vcml_xpi{lane}", f"vdd_xpi{lane}"))
    supplies = []
    for lane in range(len(loop.LANE_CODES)):
        for supply in ("vcml", "vdd"):
            found.append(f"vs_xpi{lane}_{supply} {supply} {supply}_xpi{lane} 0")
            supplies.append((f"xpi{lane}", supply))
    return found, supplies


def loop_power(folder, corner, fclk):
    """The loop bench's power row (W), read from its in-lock run as the bench reads it."""
    waves_file = Path(folder) / "loop_lock.txt"
    if not waves_file.exists():
        raise sim.SimulationError(f"no in-lock run in {folder}; run python3 benches/loop.py --corner {corner.name} "
                                  f"--fclk {fclk:g} first")
    return loop.supply_power(line.load(waves_file), corner, fclk)


def agreement(total, loop_row):
    """Check the sum over the blocks against the loop bench's power row (W), and give the difference."""
    if not abs(total - loop_row) <= AGREEMENT:
        raise sim.SimulationError(f"the blocks add up to {total * 1e3:.2f} mW, the loop bench's run to "
                                  f"{loop_row * 1e3:.2f} mW, more than {AGREEMENT * 1e3:g} mW apart")
    return total - loop_row


def current_name(name, supply):
    """The waveform of a block's supply source, inside dll_core or at the top."""
    return f"i(vs_{name}_{supply})" if name.startswith("xpi") else f"i(v.xdll.vs_{name}_{supply})"


def members_of(members, current):
    """The (instance, supply) pins of a budget line's members; a bare name takes every supply of its instance."""
    chosen = []
    for member in members:
        name, supply = member if isinstance(member, tuple) else (member, None)
        found = [key for key in current if key[0] == name and supply in (None, key[1])]
        if not found:
            raise sim.SimulationError(f"no supply pin of {name} in the run")
        chosen += found
    return chosen


def group_power(group, budget, chosen, current, level):
    """Power of a group of supply pins from each supply, mW."""
    power = {supply: sum(current[key] for key in chosen if key[1] == supply) * level[supply] * 1e3 for supply in level}
    return {"group": group, "budget_mw": budget, "blocks": sorted({name for name, _ in chosen}),
            "vcml_mw": power["vcml"], "vdd_mw": power["vdd"]}


def grouped(current, level, iref, termination):
    """Power by budget line, then the blocks with none, then the bench's iref source; every pin in one group.

    The current that vcml sends through the receiver's termination into the clock source (termination) is taken
    out of clk_rx and given apart.
    """
    groups, rest = [], set(current)
    for group, budget, members in BUDGET:
        chosen = members_of(members, current)
        if not rest.issuperset(chosen):
            raise sim.SimulationError(f"{group} takes a supply pin that another group holds")
        groups.append(group_power(group, budget, chosen, current, level))
        rest -= set(chosen)
    receiver = next(group for group in groups if group["group"] == "clk_rx")
    if not 0 <= termination * level["vcml"] * 1e3 <= receiver["vcml_mw"]:
        raise sim.SimulationError(f"a termination current of {termination * 1e3:.3f} mA does not fit clk_rx's "
                                  f"{receiver['vcml_mw']:.2f} mW from vcml")
    receiver["vcml_mw"] -= termination * level["vcml"] * 1e3
    groups.insert(groups.index(receiver) + 1, {"group": "clk_rx termination, into the clock source", "budget_mw": None,
                                               "blocks": ["xrx"], "vcml_mw": termination * level["vcml"] * 1e3,
                                               "vdd_mw": 0.0})
    for group, prefixes in UNBUDGETED:
        chosen = [key for key in sorted(rest) if key[0].startswith(prefixes)]
        groups.append(group_power(group, None, chosen, current, level))
        rest -= set(chosen)
    if rest:
        raise sim.SimulationError(f"supply pins in no group: {sorted(rest)}")
    groups.append({"group": "iref source", "budget_mw": None, "blocks": [], "vcml_mw": 0.0,
                   "vdd_mw": iref * level["vdd"] * 1e3})
    return groups


def main():
    args = options()
    corner = sim.corners()["tt"]
    fclk = 2.0e9
    period = 1.0 / fclk
    folder = sim.bench_folder("power", corner, fclk)
    # Take the commit before the runs, since a commit made while they run must not name them
    run_commit = commit()
    decks.count_fallbacks(folder, "power")
    try:
        band, vctrl = lock_point(args.loop, corner, fclk)
        print(f"power: lock point of {args.loop}: band {band}, vctrl {vctrl:.4f} V", flush=True)
        plain, split, supplies, source = block_folders(folder)
        late, lane_supplies = lanes(corner.vdd)
        supplies += lane_supplies
        print(f"power: {len(supplies)} supply pins on their own sources, {source} delay line, runs in {folder}",
              flush=True)

        # Run the whole IP from the lock point, as the loop bench's in-lock run does. The operating point is solved
        # on the project's top: with a source on every supply pin, the core's first operating point ran over
        # two minutes into source stepping at tt.
        sources = line.band_sources(corner, band) | {"pd_en": corner.vdd}
        deck = decks.Deck(corner, fclk, loop.IN_LOCK_CYCLES * period, blocks=str(plain), sources=sources,
                          initial={"vctrl": vctrl}, late=late)
        initial = decks.operating_point(deck, "power_lock", folder)
        deck.blocks = str(split)
        deck.step = period / 100
        deck.saves = (["i(vcml)", "i(vdd)", "i(vckp)", "i(vckn)", *decks.PHASES]
                      + [current_name(name, supply) for name, supply in supplies]
                      + [f"v(lane{lane}_{side})" for lane in range(4) for side in "pn"])
        text = deck.text("whole IP in lock, every block on its own supply sources", "power_lock.txt", initial)
        decks.run_with_retries(text, deck.step, "power_lock", folder)
        waves = line.load(folder / "power_lock.txt")

        # Read each source over the last cycles
        time = waves["time"]
        late_part = time > time[-1] - loop.POWER_CYCLES * period
        _, errors = loop.detector_errors(waves, fclk)
        if not np.all(np.abs(errors[-loop.POWER_CYCLES:]) <= HOLD_LIMIT):
            raise sim.SimulationError(f"the run left lock: errors {errors[-loop.POWER_CYCLES:] * 1e12} ps")
        for lane in range(4):
            edges = measure.diff_edges(time, waves[f"v(lane{lane}_p)"], waves[f"v(lane{lane}_n)"], "rise")
            if len(edges) < 10:
                raise sim.SimulationError(f"lane {lane} is not toggling: {len(edges)} edges")
        level = {"vcml": corner.vcml, "vdd": corner.vdd}
        current = {(name, supply): float(np.mean(waves[current_name(name, supply)][late_part]))
                   for name, supply in supplies}
        totals = {supply: -float(np.mean(waves[f"i({supply})"][late_part])) for supply in level}
        left = {supply: totals[supply] - sum(value for (_, each), value in current.items() if each == supply)
                for supply in level}
        expected = {"vcml": 0.0, "vdd": IREF}
        for supply in level:
            print(f"power: {supply} {totals[supply] * 1e3:.3f} mA in all, {left[supply] * 1e6:.2f} uA outside the "
                  f"blocks", flush=True)
            if abs(left[supply] - expected[supply]) > LEFT_OVER:
                raise sim.SimulationError(f"{supply} carries {left[supply] * 1e6:.2f} uA outside the blocks, "
                                          f"{expected[supply] * 1e6:.0f} uA expected")
        # The clock sources sink what vcml sends through the termination
        termination = float(np.mean(waves["i(vckp)"][late_part] + waves["i(vckn)"][late_part]))
        print(f"power: {termination * 1e3:.3f} mA from vcml through the receiver's termination into the clock source",
              flush=True)
        groups = grouped(current, level, left["vdd"], termination)

        # Check the blocks against the loop bench's power row
        total = sum(group["vcml_mw"] + group["vdd_mw"] for group in groups)
        loop_row = loop_power(args.loop, corner, fclk)
        difference = agreement(total * 1e-3, loop_row)
        print(f"power: the blocks add up to {total:.2f} mW, the loop bench's run gives {loop_row * 1e3:.2f} mW, "
              f"{difference * 1e3:+.3f} mW apart (at most {AGREEMENT * 1e3:g} mW)", flush=True)
    except (sim.SimulationError, ValueError, OSError) as error:
        sim.fail(str(error))

    whole = sum(totals[supply] * level[supply] for supply in level) * 1e3
    result = {"corner": corner.name, "fclk_ghz": fclk / 1e9, "commit": run_commit, "line": source,
              "loop_run": str(args.loop), "band": band, "vctrl_v": vctrl, "termination_ma": termination * 1e3,
              "groups": groups, "total_mw": whole, "loop_power_mw": loop_row * 1e3, "agreement_mw": AGREEMENT * 1e3,
              "budget_total_mw": BUDGET_TOTAL, "specified_mw": SPECIFIED,
              "blocks": [{"block": name, "supply": supply, "ma": value * 1e3, "mw": value * level[supply] * 1e3}
                         for (name, supply), value in sorted(current.items())]}
    (folder / RESULT).write_text(json.dumps(result, indent=1) + "\n")
    for group in groups:
        budget = f"{group['budget_mw']:g} mW budget" if group["budget_mw"] is not None else "no budget line"
        print(f"power: {group['group']}: {group['vcml_mw']:.2f} mW from vcml, {group['vdd_mw']:.2f} mW from vdd, "
              f"{budget}", flush=True)
    print(f"power: {whole:.2f} mW in all ({total:.2f} mW by group), budget {BUDGET_TOTAL:g}, specification "
          f"{SPECIFIED:g}", flush=True)
    print(f"power: wrote {folder / RESULT}", flush=True)


if __name__ == "__main__":
    main()
