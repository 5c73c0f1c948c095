"""Drawn line bench tests"""

import numpy as np
import pytest

import waves
from dll import line, sim

PS = 1e-12
PERIOD = 500 * PS
START = 100 * PS
RAMP = 10 * PS
STEP = 1 * PS
STOP = 4000 * PS
BEGIN = 1000 * PS
END = 3000 * PS

line_alone = waves.bench("line_alone")


def tap_waves(stages, fall_skew=0.0, taps=None):
    """Taps of a line with the given stage delays; each tap's falling edge lands fall_skew * tap late."""
    time = np.arange(0.0, STOP, STEP)
    origins = START + PERIOD * np.arange(int(STOP / PERIOD) + 1)
    arrivals = np.concatenate([[0.0], np.cumsum(stages)])
    found = {"time": time}
    for tap, name in enumerate(taps or line_alone.TAPS):
        rises = origins + arrivals[tap]
        falls = rises + PERIOD / 2 + tap * fall_skew
        found[f"v({name}_p)"], found[f"v({name}_n)"] = waves.pair(time, rises, falls, RAMP)
    return found


def delays(found):
    return line_alone.line_delays(found, BEGIN, END, PERIOD)


# known answers

def test_rising_and_falling_delay():
    found = delays(tap_waves([40 * PS, 42 * PS, 44 * PS, 46 * PS], fall_skew=3 * PS))
    assert found["rise"] == pytest.approx(172 * PS, abs=0.2 * PS)
    assert found["fall"] == pytest.approx(184 * PS, abs=0.2 * PS)


def test_line_longer_than_half_a_period():
    found = delays(tap_waves([70 * PS] * 4))
    assert found["rise"] == pytest.approx(280 * PS, abs=0.2 * PS)
    assert found["fall"] == pytest.approx(280 * PS, abs=0.2 * PS)


def test_every_edge_in_the_window_is_measured():
    crossings = line_alone.tap_crossings(tap_waves([50 * PS] * 4), "rise")
    measured = line_alone.edge_delays(crossings, BEGIN, END, PERIOD)
    assert len(measured) == 4
    assert np.allclose(measured, 200 * PS, atol=0.2 * PS)


def bench_alone(monkeypatch, folder):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(line_alone.sys, "argv", ["line_alone.py"])


def test_figure_is_the_worse_edge(monkeypatch, capsys, tmp_path):
    bench_alone(monkeypatch, tmp_path)
    monkeypatch.setattr(line_alone, "line_run", lambda *_, **__: {"rise": 170 * PS, "fall": 190 * PS})
    line_alone.main()
    assert "delay_short_ps = 190\n" in capsys.readouterr().out


# failures

def test_taps_in_reverse_order_fail():
    with pytest.raises(sim.SimulationError, match="no edge within half a period"):
        delays(tap_waves([45 * PS] * 4, taps=line_alone.TAPS[::-1]))


def test_stopped_tap_fails():
    found = tap_waves([45 * PS] * 4)
    name = line_alone.TAPS[3]
    found[f"v({name}_p)"] = np.full_like(found["time"], waves.MIDDLE + 0.15)
    found[f"v({name}_n)"] = np.full_like(found["time"], waves.MIDDLE - 0.15)
    with pytest.raises(sim.SimulationError, match="tap 3 has no edge"):
        delays(found)


def test_missing_tap_fails():
    found = tap_waves([45 * PS] * 4)
    del found[f"v({line_alone.TAPS[4]}_n)"]
    with pytest.raises(sim.SimulationError, match="wrote no"):
        delays(found)


def test_window_without_edges_fails():
    with pytest.raises(sim.SimulationError, match="no first-tap edge"):
        line_alone.line_delays(tap_waves([45 * PS] * 4), STOP, STOP + PERIOD, PERIOD)


def test_drifting_delay_is_unsettled():
    with pytest.raises(line.Unsettled):
        line_alone.settled(np.array([170, 170, 172, 172]) * PS)


def test_too_few_edges_fail():
    with pytest.raises(sim.SimulationError, match="edges in the window"):
        line_alone.settled(np.array([170, 170]) * PS)


def test_failed_run_exits_without_a_figure(monkeypatch, capsys, tmp_path):
    def failing(*_, **__):
        raise sim.SimulationError("line_alone: Timestep too small")

    bench_alone(monkeypatch, tmp_path)
    monkeypatch.setattr(line_alone, "line_run", failing)
    with pytest.raises(SystemExit) as stop:
        line_alone.main()
    assert stop.value.code == 1
    assert "delay_short_ps" not in capsys.readouterr().out
