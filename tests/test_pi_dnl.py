"""Interpolator DNL post script tests."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "pi_dnl.py"
FREQUENCIES = (1.5e9, 2.0e9)
CODES = 128
SETTLE = 4
TRANSIENT = "Initial Transient Solution\nnode voltages\nNo. of Data Rows : 300\n"


def wave(time, rise, period, level=0.0):
    """A sine whose rising zero crossings fall at rise + k period, shifted down by level.

    A level other than zero moves the falling crossings only, so a bench that took falling edges would read
    the wrong times.
    """
    shift = np.arcsin(level) * period / (2 * np.pi)
    return np.sin(2 * np.pi * (time - rise + shift) / period) - level


def write_sweep(folder, frequency, errors=None, chain=None, latency=0.3, flat=None, swallow=None, tuned=0.0):
    """Write the records and index lines of one clock frequency, as the deck does.

    errors[code] moves that code's edge by a fraction of an LSB, chain[group] moves the chain's edge
    in that run (s), flat = (group, lane) holds one lane output still, and swallow = (group, lane) drops
    the one pulse of an even code that falls in the measured cycle.
    """
    period = 1.0 / frequency
    lsb = period / CODES
    start = 0.1 * period
    time = np.arange(0, (SETTLE + 1.1) * period, period / 100)
    megahertz = round(frequency / 1e6)
    lines = [f"clock {frequency:.6g} reference_after {(SETTLE - 1) * period:.6g}",
             f"tuned {frequency:.6g} chain_error {tuned:.6g}"]
    for group in range(CODES // 4):
        columns = {"ref": wave(time, start, period)}
        columns["far"] = wave(time, start + period / 2 + (chain or {}).get(group, 0.0), period)
        for lane in range(4):
            code = 4 * group + lane
            edge = start + latency * period + code * lsb + (errors or {}).get(code, 0.0) * lsb
            columns[f"lane{lane}"] = wave(time, edge, period, 0.3 * (code % 2))
            if flat == (group, lane):
                columns[f"lane{lane}"] = np.full(time.size, 0.3)
            if swallow == (group, lane):
                window = (SETTLE - 1) * period + start + latency * period - lsb / 2
                measured = edge + np.ceil((window - edge) / period) * period
                held = (time > measured - period / 4) & (time < measured + 3 * period / 4)
                columns[f"lane{lane}"][held] = -1.0
        name = f"pi_{megahertz}mhz_{group}.txt"
        header = "time " + " ".join(columns)
        np.savetxt(folder / name, np.column_stack([time, *columns.values()]), header=header, comments="")
        lines.append(f"sweep {frequency:.6g} {group} {name}")
    return lines


def write_run(folder, sweeps=None, log=None):
    """Write a whole run folder: records, index and a log with one transient per clock."""
    sweeps = sweeps if sweeps is not None else {frequency: {} for frequency in FREQUENCIES}
    lines = []
    for frequency, options in sweeps.items():
        lines += write_sweep(folder, frequency, **options)
    (folder / "pi_results.txt").write_text("\n" + "\n".join(lines) + "\n")
    if log is None:
        log = "".join(f"pi bench: clock {frequency:.6g} Hz\n{TRANSIENT}" for frequency in sweeps)
    (folder / "run.log").write_text(log)


def judge(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True,
                            cwd=ROOT, timeout=120)
    print(result.stdout, result.stderr)
    figures = [float(value) for value in re.findall(r"^dnl_lsb = (\S+)$", result.stdout, re.M)]
    counts = dict(re.findall(r"^pi_dnl: (\S+) GHz, (\d+) failures$", result.stdout, re.M))
    return result.returncode, figures, {label: int(count) for label, count in counts.items()}, result.stdout


# known answers

@pytest.mark.parametrize("latency", [0.3, 0.93], ids=["early", "wrapping"])
def test_ideal_ramp_passes_with_zero_dnl(tmp_path, latency):
    # ideal ramp at both clocks
    write_run(tmp_path, {frequency: {"latency": latency} for frequency in FREQUENCIES})
    code, figures, counts, _ = judge(tmp_path)
    assert code == 0
    assert len(figures) == 2
    assert max(figures) < 0.01
    assert counts == {"1.5": 0, "2.0": 0}


@pytest.mark.parametrize("late, expected", [
    pytest.param(1.5e9, [0.3, 0.0], id="step_at_1.5GHz"),
    pytest.param(2.0e9, [0.0, 0.3], id="step_at_2.0GHz"),
])
def test_one_late_code_gives_its_dnl_at_its_clock(tmp_path, late, expected):
    # code 40 late by 0.3 LSB at one clock
    sweeps = {frequency: {"errors": {40: 0.3} if frequency == late else {}} for frequency in FREQUENCIES}
    write_run(tmp_path, sweeps)
    code, figures, _, _ = judge(tmp_path)
    assert code == 0
    assert figures == pytest.approx(expected, abs=0.01)


def test_larger_error_is_the_figure_in_either_order(tmp_path):
    # 0.2 LSB early on code 10, 0.45 LSB late on code 90, then swapped
    for first, second in ((10, 90), (90, 10)):
        folder = tmp_path / f"codes_{first}_{second}"
        folder.mkdir()
        errors = {first: -0.2, second: 0.45}
        write_run(folder, {frequency: {"errors": errors} for frequency in FREQUENCIES})
        code, figures, _, _ = judge(folder)
        assert code == 0
        assert figures == pytest.approx([0.45, 0.45], abs=0.01)


# failures

@pytest.mark.parametrize("frequency, label", [(1.5e9, "1.5"), (2.0e9, "2.0")])
@pytest.mark.parametrize("fault, message", [
    ({"flat": (17, 2)}, "code 70 has no edge"),      # lane 2 of group 17 stopped at one clock
    ({"swallow": (17, 0)}, "code 68 has no edge"),   # code 68 misses the pulse of the measured cycle only
])
def test_lost_edge_fails_its_clock(tmp_path, frequency, label, fault, message):
    sweeps = {other: fault if other == frequency else {} for other in FREQUENCIES}
    write_run(tmp_path, sweeps)
    code, figures, counts, output = judge(tmp_path)
    assert code != 0
    assert len(figures) == 1
    assert counts[label] == 1
    assert sum(counts.values()) == 1
    assert message in output


@pytest.mark.parametrize("frequency", FREQUENCIES)
@pytest.mark.parametrize("offset, passes", [(0.4e-12, True), (-0.4e-12, True), (0.6e-12, False), (-0.6e-12, False)])
def test_chain_off_half_period(tmp_path, frequency, offset, passes):
    # chain moved in one run at one clock
    sweeps = {other: {"chain": {5: offset}} if other == frequency else {} for other in FREQUENCIES}
    write_run(tmp_path, sweeps)
    code, _, counts, _ = judge(tmp_path)
    assert (code == 0) == passes
    assert sum(counts.values()) == (0 if passes else 1)


def test_chain_worst_in_either_order(tmp_path):
    # 0.3 ps and 0.6 ps in two runs, then swapped
    for first, second in ((3, 20), (20, 3)):
        folder = tmp_path / f"runs_{first}_{second}"
        folder.mkdir()
        chain = {first: 0.3e-12, second: -0.6e-12}
        write_run(folder, {1.5e9: {"chain": chain}, 2.0e9: {}})
        code, _, counts, output = judge(folder)
        assert code != 0
        assert counts == {"1.5": 1, "2.0": 0}
        assert "1.5 GHz, chain -0.600 ps" in output


def test_tuned_chain_off_fails(tmp_path):
    # the deck's own tuning result 0.6 ps off
    write_run(tmp_path, {1.5e9: {}, 2.0e9: {"tuned": 0.6e-12}})
    code, figures, counts, _ = judge(tmp_path)
    assert code != 0
    assert counts == {"1.5": 0, "2.0": 1}


def test_missing_clock_fails(tmp_path):
    # the 2.0 GHz sweep never ran
    write_run(tmp_path, {1.5e9: {}})
    code, figures, counts, _ = judge(tmp_path)
    assert code != 0
    assert len(figures) == 1
    assert counts["2.0"] > 0


def test_missing_record_fails(tmp_path):
    # one record deleted after the run
    write_run(tmp_path)
    (tmp_path / "pi_2000mhz_9.txt").unlink()
    code, _, counts, _ = judge(tmp_path)
    assert code != 0
    assert counts == {"1.5": 0, "2.0": 1}


def test_garbled_record_fails(tmp_path):
    # one record replaced by a broken file
    write_run(tmp_path)
    shutil.copy(CASES / "pi_record_garbled.txt", tmp_path / "pi_1500mhz_4.txt")
    code, _, counts, _ = judge(tmp_path)
    assert code != 0
    assert counts == {"1.5": 1, "2.0": 0}


@pytest.mark.parametrize("case", ["pi_results_garbled.txt", "pi_results_unknown_clock.txt", "empty.txt", None])
def test_bad_or_missing_index_fails(tmp_path, case):
    # index replaced or removed
    write_run(tmp_path)
    index = tmp_path / "pi_results.txt"
    if case:
        shutil.copy(CASES / case, index)
    else:
        index.unlink()
    code, figures, _, _ = judge(tmp_path)
    assert code != 0
    assert figures == []


def test_rating_excess_fails_its_clock(tmp_path):
    # one excess in a 2.0 GHz transient, one in an operating point
    log = (f"pi bench: clock 1.5e+09 Hz\n{TRANSIENT}"
           "pi bench: clock 2e+09 Hz\n|Vce|=1.9 has exceeded Vce_max=1.6\n"
           "Initial Transient Solution\n|Vce|=1.7 has exceeded Vce_max=1.6\nNo. of Data Rows : 300\n")
    write_run(tmp_path, log=log)
    code, figures, counts, _ = judge(tmp_path)
    assert code != 0
    assert counts == {"1.5": 0, "2.0": 1}


@pytest.mark.parametrize("log", ["", "pi bench: clock 1.5e+09 Hz\nno transient here\n"])
def test_log_without_transients_fails(tmp_path, log):
    write_run(tmp_path, log=log)
    code, _, counts, _ = judge(tmp_path)
    assert code != 0
    assert counts["2.0"] >= 1
