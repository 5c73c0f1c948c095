"""Forwarded clock duty cycle and the duty sweep."""

import importlib.util
import re

import numpy as np
import pytest

import waves
from dll import decks, sim

CORNER = sim.Corner("tt", "tt", 1.2, 2.5, 27.0)
PS = 1e-12
FCLK = 2.0e9
PERIOD = 1 / FCLK
EDGE = 30e-12 / 0.8

loop = waves.bench("loop")
spec = importlib.util.spec_from_file_location("duty_sweep_tool", waves.ROOT / "tools" / "duty_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)


def clock_waves(deck, step=0.5 * PS):
    """ck_p and ck_n of a deck's clock sources, sampled on a fine grid."""
    sources = {}
    for line in deck.clock(CORNER, 1 / deck.fclk, EDGE):
        name, text = line.split()[0], re.search(r"pwl\((.*)\)", line)[1]
        numbers = np.array(text.split(), dtype=float).reshape(-1, 2)
        sources[name] = numbers
    time = np.arange(0.0, sources["vckp"][-1, 0], step)
    return time, np.interp(time, *sources["vckp"].T), np.interp(time, *sources["vckn"].T)


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_clock_is_high_for_its_duty(duty):
    print(f"clock at {duty * 100:g} %")
    time, plus, minus = clock_waves(decks.Deck(CORNER, FCLK, 10e-9, duty=duty))
    assert sweep.duty_at(time, plus, minus, begin=PERIOD) == pytest.approx(duty, abs=0.05 * PS / PERIOD)
    high = time[(plus > minus) & (time > PERIOD / 4) & (time < 5 * PERIOD + PERIOD / 4)]
    assert high.size * 0.5 * PS == pytest.approx(5 * duty * PERIOD, abs=2 * PS)


def test_segments_keep_the_duty_at_each_period():
    deck = decks.Deck(CORNER, FCLK, 12e-9, duty=0.55, segments=[(6e-9, PERIOD), (6e-9, 0.6e-9)])
    time, plus, minus = clock_waves(deck)
    assert sweep.duty_at(time[time < 6e-9], plus[time < 6e-9], minus[time < 6e-9], PERIOD) == pytest.approx(0.55, abs=1e-4)
    assert sweep.duty_at(time, plus, minus, 7e-9) == pytest.approx(0.55, abs=1e-4)


def test_half_duty_is_the_default_clock():
    default = decks.Deck(CORNER, FCLK, 5e-9).clock(CORNER, PERIOD, EDGE)
    assert decks.Deck(CORNER, FCLK, 5e-9, duty=0.5).clock(CORNER, PERIOD, EDGE) == default
    points = np.array(re.search(r"pwl\((.*)\)", default[0])[1].split(), dtype=float).reshape(-1, 2)
    # Each edge ends at a whole or a half period
    ends = points[3::2, 0] / (PERIOD / 2)
    assert np.allclose(ends, np.arange(1, ends.size + 1), rtol=0, atol=1e-9)


@pytest.mark.parametrize("duty", [55.0, 0.0, 1.0, -0.1, float("nan"), 0.04, 0.96])
def test_duty_without_a_flat_top_fails(duty):
    with pytest.raises(ValueError, match="no flat top"):
        decks.Deck(CORNER, FCLK, 5e-9, duty=duty).clock(CORNER, PERIOD, EDGE)


@pytest.mark.parametrize("text", ["55", "0", "1", "half"])
def test_loop_takes_duty_as_a_fraction(text):
    with pytest.raises(Exception):
        loop.duty_cycle(text)
    assert loop.duty_cycle("0.45") == 0.45


@pytest.mark.parametrize("duty, lock", [(0.5, 250 * PS), (0.55, 225 * PS), (0.45, 275 * PS)])
def test_loop_start_aims_at_the_duty_lock_point(monkeypatch, duty, lock):
    ends = np.array([200 * PS, 300 * PS])
    monkeypatch.setattr(loop, "window_ends", lambda *arguments: ends)
    band, x_lock, x_start, sign, _ = loop.start_point(CORNER, FCLK, -1, None, None, duty)
    assert x_lock == pytest.approx(loop.x_for_delay(ends, lock), rel=1e-12)
    assert x_start == pytest.approx(loop.x_for_delay(ends, lock - loop.START_ERROR), rel=1e-12)
    if duty == 0.5:
        assert x_lock == loop.x_for_delay(ends, PERIOD / 2)
    assert band == loop.FIRST_BAND[FCLK] and sign == -1


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_duty_of_a_pair_and_its_swap(duty):
    cycle = np.arange(12)
    rises = 100 * PS + cycle * PERIOD
    time = np.arange(0.0, rises[-1] + PERIOD, 0.25 * PS)
    plus, minus = waves.pair(time, rises, rises + duty * PERIOD, 10 * PS)
    print(f"pair at {duty * 100:g} %")
    assert sweep.duty_at(time, plus, minus) == pytest.approx(duty, abs=1e-6)
    assert sweep.duty_at(time, minus, plus) == pytest.approx(1 - duty, abs=1e-6)


def test_flat_or_garbled_pair_fails():
    time = np.arange(0.0, 5e-9, 1 * PS)
    with pytest.raises(ValueError, match="rising edges"):
        sweep.duty_at(time, np.full_like(time, 2.4), np.full_like(time, 2.3))
    with pytest.raises(ValueError):
        sweep.duty_at(time, np.zeros(10), np.zeros(10))


def test_sweep_records_a_point_without_waves(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "OUT", tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "loop_settle.txt").write_text(" time v(ph0_p)\n 0 2.3\n 1e-9 nan\n")
    log = tmp_path / sweep.log_name("tt", FCLK, 0.45)
    log.write_text(f"loop: corner tt, 2.000 GHz, runs in {folder}\nloop: band 1, lock expected at x 0.4\n"
                   "loop_settle: cpu time 120.0 s, wall time 130.0 s\nfailed: loop_settle: Timestep too small\n")
    point = sweep.collect("tt", FCLK, 0.45, sweep.logged_status(log))
    assert point["status"] == 1 and point["band"] == 1 and point["cpu_min"] == pytest.approx(2.0)
    assert "non-finite" in point["waves"] and point["failure"].startswith("loop_settle")
    assert sweep.logged_status(tmp_path / "missing.txt") == 1
    point = sweep.collect("tt", FCLK, 0.55, 1)
    assert point["waves"].endswith("names no run folder")


def write_loop_waves(folder, feedback_late, cycles=130, lost=0):
    """A settling run's wave file: eight ideal phases at 50 % duty and b4 late by feedback_late, its last lost
    pulses missing."""
    origin = 100 * PS + PERIOD * np.arange(cycles)
    time = np.arange(0.0, origin[-1] + 15 * PERIOD / 16, 2 * PS)
    columns = {}
    for k in range(4):
        rises = origin + k * PERIOD / 8
        columns[f"v(ph{k}_p)"], columns[f"v(ph{k}_n)"] = waves.pair(time, rises, rises + PERIOD / 2, 10 * PS)
    kept = origin[:cycles - lost] if lost else origin
    columns["v(xdll.ph4_p)"], columns["v(xdll.ph4_n)"] = waves.pair(
        time, kept + PERIOD / 2 + feedback_late, kept + PERIOD + feedback_late, 10 * PS)
    columns["v(vctrl)"] = np.full_like(time, 0.6)
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(folder / "loop_settle.txt", rows, header=" ".join(["time", *columns]), comments="", fmt="%.9g")


def test_sweep_reads_a_held_loop(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "OUT", tmp_path)
    write_loop_waves(tmp_path, 3 * PS)
    (tmp_path / sweep.log_name("tt", FCLK, 0.5)).write_text(f"loop: corner tt, 2.000 GHz, runs in {tmp_path}\n")
    point = sweep.collect("tt", FCLK, 0.5, 0)
    print(f"held {point['held_detector']}, static {point['static'] / PS:.2f} ps")
    assert point["waves"] is None and point["unpaired"] == 0
    assert point["static"] == pytest.approx(3 * PS, abs=0.01 * PS)
    assert point["held_detector"] == point["held"] > 100
    assert point["spacing"] == pytest.approx(0.0, abs=0.01 * PS)
    assert all(point[f"duty_{name}"] == pytest.approx(0.5, abs=1e-5) for name, _ in sweep.BUFFERS)
    assert point["x_end"] == pytest.approx(0.5)


def test_sweep_reads_a_loop_whose_feedback_stops(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "OUT", tmp_path)
    write_loop_waves(tmp_path, 3 * PS, lost=5)
    (tmp_path / sweep.log_name("tt", FCLK, 0.45)).write_text(f"loop: corner tt, 2.000 GHz, runs in {tmp_path}\n")
    point = sweep.collect("tt", FCLK, 0.45, 1)
    assert point["unpaired"] == 4 and point["held_detector"] == 0
    assert "held" not in point and "judge" in point["waves"]
    assert "| 45 % |" in sweep.table([point], FCLK)[0]
