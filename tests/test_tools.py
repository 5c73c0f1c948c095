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
    """The rows of the longest simulations, before the totals by bench."""
    end = next(index for index, line in enumerate(lines) if line.startswith("core-minutes by bench"))
    return [line.split() for line in lines[:end] if " cpu " in line and "wall" in line]


def totals(lines):
    """Core-minutes and budget of every budget line, from the totals by bench."""
    start = next(index for index, line in enumerate(lines) if line.startswith("core-minutes by bench"))
    found = {}
    for line in lines[start + 1:]:
        if not line.startswith("  "):
            break
        name, rest = line.strip().rsplit(" of ", 1)
        owner, minutes = name.rsplit(None, 1)
        found[owner.strip()] = (minutes, rest.split())
    return found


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


def signoff_tree(root, settle, hop):
    """Run folders as signoff leaves them: two command benches, a deck bench and two fault runs."""
    for where, text in ((root / "spec" / "hop" / "tt", HOP_LOG.format(hop=hop)),
                        (root / "spec" / "loop" / "tt_fclk2e9", LOOP_LOG.format(settle=settle)),
                        (root / "faults" / "integrator_quarter_area" / "spec" / "pump" / "tt", None),
                        (root / "spec" / "pi" / "slow", None)):
        where.mkdir(parents=True)
        if text is not None:
            (where / "command.log").write_text(text)
    (root / "spec" / "pi" / "slow" / "run.log").write_text("pi bench: clock 2e9 Hz\nTotal elapsed time (seconds) = 1500.0 \n")
    (root / "faults" / "integrator_quarter_area" / "spec" / "pump" / "tt" / "run.log").write_text(
        "Total elapsed time (seconds) = 30.0 \n")


@pytest.mark.parametrize("settle, hop", [
    pytest.param(900.2, 300.0, id="longest_in_last_log"),
    pytest.param(300.0, 900.2, id="longest_in_first_log"),
])
def test_cpu_times_longest_first(tmp_path, monkeypatch, capsys, settle, hop):
    signoff_tree(tmp_path, settle, hop)
    lines = run(cpu_times, monkeypatch, capsys, tmp_path)

    # order
    rows = simulations(lines)
    assert [row[0] for row in rows] == ["1500.0", "900.2", "300.0", "120.5", "42.0", "30.0"]
    longest = "loop_settle" if settle > hop else "hop_up"
    assert rows[1][4] == longest
    assert rows[1][2] == ("905.0" if settle > hop else "310.0")


@pytest.mark.parametrize("settle, hop", [(900.2, 300.0), (300.0, 900.2)])
def test_cpu_times_by_bench_against_the_budget(tmp_path, monkeypatch, capsys, settle, hop):
    signoff_tree(tmp_path, settle, hop)
    lines = run(cpu_times, monkeypatch, capsys, tmp_path)
    found = totals(lines)
    assert found["loop"] == (f"{(settle + 120.5) / 60:.1f}", ["80", "within"])
    assert found["hop"][0] == f"{(hop + 42.0) / 60:.1f}"
    assert found["hop"][1] == ["22", "over" if hop + 42.0 > 22 * 60 else "within"]
    # a deck's elapsed time, marked, counts against the interpolator line
    assert found["pi"] == ("25.0*", ["22", "over"])
    assert found["model fault run"] == ("0.5*", ["4", "within"])
    total = (settle + hop + 120.5 + 42.0 + 1500.0 + 30.0) / 60
    assert any(line.startswith(f"core-minutes of every bench simulation: {total:.1f}") for line in lines)


def test_cpu_times_without_logs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", [cpu_times.__file__, str(tmp_path)])
    assert cpu_times.main() == 1
    assert capsys.readouterr().out.splitlines() == [f"cpu times: no simulation log found under {tmp_path}"]


def test_cpu_times_skips_other_lines(tmp_path, monkeypatch, capsys):
    where = tmp_path / "spec" / "line" / "tt"
    where.mkdir(parents=True)
    (where / "command.log").write_text("loop: corner tt, 2.000 GHz\n"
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


def loop_log(fclk_ghz, text, corner="tt"):
    return f"loop: corner {corner}, {fclk_ghz:.3f} GHz, runs in build/benches\n" + text


def test_results_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(results, "PENDING", tmp_path / "absent")
    (tmp_path / "slow.txt").write_text(loop_log(1.5, "held_cycles = 129\nstatic_phase_error_ps = 0.25\n"))
    (tmp_path / "fast.txt").write_text(loop_log(2.0, "held_cycles = 87\npower_mw = 161.5\n"))
    lines = run(results, monkeypatch, capsys, tmp_path / "slow.txt", tmp_path / "fast.txt")

    # figures side by side
    assert lines[:5] == ["| figure | 1.5 GHz | 2.0 GHz |",
                         "|---|---|---|",
                         "| held_cycles | 129 | 87 |",
                         "| static_phase_error_ps | 0.25 |  |",
                         "| power_mw |  | 161.5 |"]

    # rows judged, power at 2.0 GHz only
    judged = {tuple(cell.strip() for cell in line.split("|")[1:3]): line.split("|")[5].strip()
              for line in lines if line.startswith("| ") and "GHz |" in line and "loop tt" in line}
    assert judged[("lock_typical", "loop tt 1.5 GHz")] == "met"
    assert judged[("lock_typical", "loop tt 2.0 GHz")] == "not met"
    assert judged[("static_phase_error", "loop tt 1.5 GHz")] == "met"
    assert judged[("static_phase_error", "loop tt 2.0 GHz")] == "missing"
    assert judged[("power", "loop tt 2.0 GHz")] == "not met"
    assert ("power", "loop tt 1.5 GHz") not in judged
    assert lines[-1].startswith("Figures of the extracted delay line and the other blocks' schematics, from")


def test_results_name_rows_held_open(tmp_path, monkeypatch, capsys):
    pending = tmp_path / "pending"
    pending.write_text("# open items\ndll:spec:static_phase_error   a reason\nmodel   not built yet\n")
    monkeypatch.setattr(results, "PENDING", pending)
    (tmp_path / "run.txt").write_text(loop_log(2.0, "held_cycles = 87\n"))
    lines = run(results, monkeypatch, capsys, tmp_path / "run.txt")
    verdicts = {line.split("|")[1].strip(): line.split("|")[5].strip() for line in lines if "loop tt" in line}
    assert verdicts["static_phase_error"] == "missing, open in signoff/pending"
    assert verdicts["lock_typical"] == "not met"


def test_results_rows_by_corner(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.txt").write_text(loop_log(2.0, "held_cycles = 120\npower_mw = 150\n", corner="slow"))
    lines = run(results, monkeypatch, capsys, tmp_path / "run.txt")
    names = [line.split("|")[1].strip() for line in lines if "loop slow" in line]
    # lock_typical and power hold at the typical corner only
    assert "lock_corners" in names and "lock_typical" not in names and "power" not in names


def test_results_without_header_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.txt").write_text("held_cycles = 120\n")
    with pytest.raises(SystemExit, match="names no bench"):
        run(results, monkeypatch, capsys, tmp_path / "run.txt")


def test_results_without_figures_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "failed.txt"
    path.write_text("loop: corner tt, 2.000 GHz, runs in build\nfailed: no band locks at 2.000 GHz\n")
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


# usage

usage = load("usage")


def test_usage_counts_children_and_keeps_status(monkeypatch, capsys):
    # a child that burns about 0.3 s of CPU and exits 3
    burn = "import sys, time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\nsys.exit(3)"
    monkeypatch.setattr(sys, "argv", ["usage.py", sys.executable, "-c", burn])
    with pytest.raises(SystemExit) as error:
        usage.main()
    assert error.value.code == 3
    line = capsys.readouterr().out.strip().splitlines()[-1]
    seconds = float(line.split(" core-minutes (")[1].split()[0])
    assert 0.25 <= seconds <= 1.0
    assert line.endswith("exit status 3")


def test_usage_without_command_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["usage.py"])
    with pytest.raises(SystemExit, match="usage"):
        usage.main()
