"""CPU time and results parser tests."""

import importlib.util
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_tool", TOOLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cpu_times = load("cpu_times")
results = load("results")


def run(module, monkeypatch, capsys, *arguments):
    monkeypatch.setattr(sys, "argv", [module.__file__, *map(str, arguments)])
    module.main()
    return capsys.readouterr().out.splitlines()


def simulations(lines):
    """The rows of the per-simulation list, before the per-run totals."""
    end = next(index for index, line in enumerate(lines) if line.startswith("longest bench simulation"))
    return [line.split() for line in lines[:end] if " cpu " in line and "wall" in line]


def runs(lines):
    """The rows of the per-run totals."""
    start = next(index for index, line in enumerate(lines) if line.startswith("longest bench simulation"))
    return [line.split() for line in lines[start:] if " cpu " in line and "wall" in line]


# cpu_times

LOOP_LOG = """loop: corner tt, 2.000 GHz, runs in build/signoff/loop
line_sweep: cpu time 120.5 s, wall time 130.0 s
loop: band 0 delay 200.0 to 250.0 ps
loop_settle: cpu time {settle} s, wall time 905.0 s
held_cycles = 129
"""
HOP_LOG = """hop_up: cpu time {hop} s, wall time 310.0 s
hop_down: cpu time 42.0 s, wall time 44.0 s
"""


@pytest.mark.parametrize("settle, hop", [
    pytest.param(900.2, 300.0, id="longest_in_last_log"),
    pytest.param(300.0, 900.2, id="longest_in_first_log"),
])
def test_cpu_times_longest_first(tmp_path, monkeypatch, capsys, settle, hop):
    # two bench folders
    (tmp_path / "hop").mkdir()
    (tmp_path / "loop").mkdir()
    (tmp_path / "hop" / "command.log").write_text(HOP_LOG.format(hop=hop))
    (tmp_path / "loop" / "command.log").write_text(LOOP_LOG.format(settle=settle))
    lines = run(cpu_times, monkeypatch, capsys, tmp_path)

    # order
    rows = simulations(lines)
    assert [float(row[0]) for row in rows] == sorted([settle, hop, 120.5, 42.0], reverse=True)
    assert [row[0] for row in rows] == ["900.2", "300.0", "120.5", "42.0"]

    # longest run
    longest = "loop_settle" if settle > hop else "hop_up"
    assert rows[0][4] == longest
    assert rows[0][5] == ("loop" if settle > hop else "hop")
    assert rows[0][2] == ("905.0" if settle > hop else "310.0")
    assert "longest bench simulation: 900 s cpu (15.0 min)" in lines


def test_cpu_times_without_logs(tmp_path, monkeypatch, capsys):
    lines = run(cpu_times, monkeypatch, capsys, tmp_path)
    assert lines == [f"cpu times: no simulation log found under {tmp_path}"]


def test_cpu_times_skips_other_lines(tmp_path, monkeypatch, capsys):
    (tmp_path / "command.log").write_text("loop: corner tt, 2.000 GHz\n"
                                          "loop_settle: cpu time soon\n"
                                          "line_sweep: cpu time 7.5 s, wall time 8.0 s\n")
    lines = run(cpu_times, monkeypatch, capsys, tmp_path)
    rows = simulations(lines)
    assert [(row[0], row[4]) for row in rows] == [("7.5", "line_sweep")]


# results

def test_figures_parse(tmp_path):
    path = tmp_path / "loop_tt.txt"
    path.write_text("loop: corner tt, 2.000 GHz\n"
                    "held_cycles = 129\n"
                    "static_phase_error_ps = 0.0593\n"
                    "  power_mw = 12.5  \n"
                    "gap0_ps = -1.5e-01\n"
                    "loop: lane clock edges [24, 24, 24, 24]\n")
    assert results.figures(path) == {"held_cycles": 129.0, "static_phase_error_ps": 0.0593,
                                     "power_mw": 12.5, "gap0_ps": -0.15}


def test_results_table(tmp_path, monkeypatch, capsys):
    (tmp_path / "tt.txt").write_text("held_cycles = 129\nstatic_phase_error_ps = 0.25\n")
    (tmp_path / "ss.txt").write_text("held_cycles = 87\npower_mw = 14.5\n")
    lines = run(results, monkeypatch, capsys, tmp_path / "tt.txt", tmp_path / "ss.txt")
    assert lines == ["| figure | tt | ss |",
                     "|---|---|---|",
                     "| held_cycles | 129 | 87 |",
                     "| static_phase_error_ps | 0.25 |  |",
                     "| power_mw |  | 14.5 |"]


def test_results_without_figures_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "failed.txt"
    path.write_text("loop: corner tt\nfailed: no band locks at 2.000 GHz\n")
    with pytest.raises(SystemExit) as error:
        run(results, monkeypatch, capsys, path)
    assert error.value.code not in (None, 0)
    assert "no figures" in str(error.value.code)


def test_results_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(SystemExit, match="no figures"):
        results.figures(path)


def test_results_garbled_figure_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("held_cycles = many\n")
    with pytest.raises(ValueError):
        results.figures(path)


def test_results_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results.figures(tmp_path / "absent.txt")


def test_cpu_times_sums_each_run(tmp_path, monkeypatch, capsys):
    for where, text in (("loop/tt", "line_sweep: cpu time 100.0 s, wall time 110.0 s\nloop_settle: cpu time 50.5 s, wall time 60.0 s\n"),
                        ("hop/tt", "hop_up: cpu time 120.0 s, wall time 121.0 s\n")):
        (tmp_path / where).mkdir(parents=True)
        (tmp_path / where / "command.log").write_text(text)
    lines = run(cpu_times, monkeypatch, capsys, tmp_path)
    assert [(row[0], row[4]) for row in runs(lines)] == [("150.5", "loop/tt"), ("120.0", "hop/tt")]
    assert lines[-1].startswith("longest bench run: 150 s cpu")
