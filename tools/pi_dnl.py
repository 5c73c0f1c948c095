#!/usr/bin/env python3
"""Interpolator DNL from the pi bench's sweep."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dll import measure  # noqa: E402
from dll import soa  # noqa: E402

FREQUENCIES = (1.5e9, 2.0e9)
CODES = 128
LANES = 4
GROUPS = CODES // LANES
CHAIN_LIMIT = 0.5e-12
INDEX = "pi_results.txt"
COLUMNS = ("ref", "far") + tuple(f"lane{lane}" for lane in range(LANES))
MARKER = re.compile(r"^pi bench: clock (\S+) Hz")


class Sweep:
    """What the deck reported for one clock frequency."""

    def __init__(self, frequency):
        self.frequency = frequency
        self.reference_after = None
        self.tuned_error = None
        self.files = {}
        self.failures = []

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def label(self):
        return f"{self.frequency / 1e9:.1f} GHz"

    def fail(self, message):
        self.failures.append(message)


def read_index(path):
    """Sweeps by frequency from the deck's index lines.

    The lines are `clock F reference_after T`, `tuned F chain_error E` and `sweep F GROUP FILE`. Any other
    line, or a frequency outside FREQUENCIES, makes the index unreadable.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: index not found")
    sweeps = {frequency: Sweep(frequency) for frequency in FREQUENCIES}
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise ValueError(f"{path}: empty index")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            sweep = sweeps[_frequency(fields[1])]
            if fields[0] == "clock" and len(fields) == 4 and fields[2] == "reference_after":
                sweep.reference_after = _finite(fields[3])
            elif fields[0] == "tuned" and len(fields) == 4 and fields[2] == "chain_error":
                sweep.tuned_error = _finite(fields[3])
            elif fields[0] == "sweep" and len(fields) == 4:
                group = int(fields[2])
                if not 0 <= group < GROUPS or group in sweep.files:
                    raise ValueError(f"group {fields[2]} out of range or repeated")
                sweep.files[group] = fields[3]
            else:
                raise ValueError("unknown line")
        except (IndexError, KeyError, ValueError) as error:
            raise ValueError(f"{path}, line {number}: cannot read {line.strip()!r} ({error})") from error
    return sweeps


def edge_delays(sweep, folder):
    """Edge time of every code after its reference edge, NaN where it failed; also the worst chain error."""
    period = sweep.period
    delays = np.full(CODES, np.nan)
    chain_worst = math.nan
    window_offset = None
    if sweep.reference_after is None:
        sweep.fail("no clock line, so the sweep never started")
        return delays, chain_worst

    for group in range(GROUPS):
        codes = [LANES * group + lane for lane in range(LANES)]
        name = sweep.files.get(group)
        if name is None:
            sweep.fail(f"codes {codes[0]} to {codes[-1]} were never simulated")
            continue
        try:
            _, time, signals = measure.read_wrdata(Path(folder) / name)
            missing = [column for column in COLUMNS if column not in signals]
            if missing:
                raise ValueError(f"no column {missing[0]}")
        except (OSError, ValueError) as error:
            sweep.fail(f"codes {codes[0]} to {codes[-1]}: {error}")
            continue

        # reference and chain
        ref = measure.crossings(time, signals["ref"], 0.0, "rise")
        ref = ref[ref > sweep.reference_after]
        if ref.size == 0:
            sweep.fail(f"codes {codes[0]} to {codes[-1]}: no reference edge after {sweep.reference_after:.4g} s")
            continue
        reference = ref[0]
        far = measure.crossings(time, signals["far"], 0.0, "rise")
        far = far[far > reference]
        if far.size == 0:
            sweep.fail(f"codes {codes[0]} to {codes[-1]}: the chain has no edge after the reference")
            continue
        chain = far[0] - reference - period / 2
        if math.isnan(chain_worst) or abs(chain) > abs(chain_worst):
            chain_worst = chain

        # Open every window half an LSB before the code 0 edge, so all codes come from the same cycle
        # of the phases and the wrap falls between codes 127 and 0.
        if window_offset is None:
            if group != 0:
                sweep.fail("code 0 has no edge, so no window")
                return delays, chain_worst
            first = measure.crossings(time, signals["lane0"], 0.0, "rise")
            first = first[first > reference + period / 16]
            if first.size == 0:
                sweep.fail("code 0 has no edge, so no window")
                return delays, chain_worst
            window_offset = first[0] - reference - period / (2 * CODES)

        window = reference + window_offset
        for lane, code in enumerate(codes):
            edges = measure.crossings(time, signals[f"lane{lane}"], 0.0, "rise")
            edges = edges[(edges >= window) & (edges < window + period)]
            if edges.size == 0:
                sweep.fail(f"code {code} has no edge in its window")
                continue
            delays[code] = edges[0] - reference
    return delays, chain_worst


def rating_excesses(log_path, sweeps):
    """Add each rating excess in a transient of the log to the sweep whose clock was running."""
    path = Path(log_path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: log not found")
    text = path.read_text(errors="replace")
    sections = re.split(r"(?m)^(?=pi bench: clock \S+ Hz)", text)
    unassigned = 0
    seen = set()
    for section in sections:
        marker = MARKER.match(section)
        sweep = sweeps.get(_frequency(marker[1])) if marker else None
        parts = soa.transients(section)
        excess = [line.strip() for part in parts for line in part.splitlines() if soa.EXCEEDED.search(line)]
        if sweep is None:
            unassigned += len(excess)
            continue
        if parts:
            seen.add(sweep.frequency)
        for line in excess:
            sweep.fail(f"rating excess in a transient: {line}")
    for sweep in sweeps.values():
        if sweep.frequency not in seen:
            sweep.fail(f"no transient in {path}")
    return unassigned


def judge(folder, log_path=None):
    """Print the DNL and the failures per frequency; return the number of failures."""
    folder = Path(folder)
    try:
        sweeps = read_index(folder / INDEX)
    except (OSError, ValueError) as error:
        print(f"pi_dnl: {error}", flush=True)
        return 1
    try:
        unassigned = rating_excesses(log_path or folder / "run.log", sweeps)
    except OSError as error:
        print(f"pi_dnl: {error}", flush=True)
        return 1
    if unassigned:
        print(f"pi_dnl: {unassigned} rating excesses in transients outside the sweeps", flush=True)

    total = unassigned
    for frequency in FREQUENCIES:
        sweep = sweeps[frequency]
        print(f"pi_dnl: {sweep.label}, reading the sweep", flush=True)
        if sweep.tuned_error is None:
            sweep.fail("the chain tuning reported no result")
        elif not abs(sweep.tuned_error) <= CHAIN_LIMIT:
            sweep.fail(f"the tuned chain is {sweep.tuned_error * 1e12:+.3f} ps from half a period")
        delays, chain = edge_delays(sweep, folder)
        if not math.isnan(chain):
            print(f"pi_dnl: {sweep.label}, chain {chain * 1e12:+.3f} ps from half a period at worst", flush=True)
            if not abs(chain) <= CHAIN_LIMIT:
                sweep.fail(f"the chain is {chain * 1e12:+.3f} ps from half a period in the sweep")
        missing = int(np.count_nonzero(~np.isfinite(delays)))
        if missing and not sweep.failures:
            sweep.fail(f"{missing} codes have no edge time")

        # DNL only from a complete turn
        if missing == 0:
            try:
                dnl, inl = measure.dnl_inl(delays, sweep.period, CODES)
            except ValueError as error:
                sweep.fail(str(error))
            else:
                steps = np.diff(np.concatenate((delays, [delays[0] + sweep.period]))) / (sweep.period / CODES)
                print(f"pi_dnl: {sweep.label}, steps {steps.min():.3f} to {steps.max():.3f} LSB, "
                      f"inl {inl:.3f} LSB", flush=True)
                print(f"dnl_lsb = {dnl:.4f}", flush=True)

        for failure in sweep.failures:
            print(f"pi_dnl: {sweep.label}, {failure}", flush=True)
        print(f"pi_dnl: {sweep.label}, {len(sweep.failures)} failures", flush=True)
        total += len(sweep.failures)
    return total


def _frequency(text):
    value = _finite(text)
    for frequency in FREQUENCIES:
        if abs(value - frequency) <= 1e-6 * frequency:
            return frequency
    raise ValueError(f"clock {text} is not one of the bench's")


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not finite")
    return value


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    failures = judge(folder)
    if failures:
        print(f"pi_dnl: failed, {failures} failures", flush=True)
        return 1
    print("pi_dnl: passed", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
