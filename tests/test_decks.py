"""Clamps and options of the whole-core decks."""

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from dll import band_bus, decks, sim

TOOLS = Path(__file__).resolve().parents[1] / "tools"
_SPEC = importlib.util.spec_from_file_location("cpu_times_tool", TOOLS / "cpu_times.py")
cpu_times = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(cpu_times)

CORNER = sim.Corner("tt", "tt", 1.2, 2.5, 27.0)


def test_kit_nodes_are_left_free():
    guesses = {"xdll.tap0_p": 2.35, "xdll.xrx.xq_p.t": 8.96, "xdll.xrx.xq_p.s1": 9.2e-8, "xdll.xrx.xr_p.dt": 0.0,
               "ckp_s": 2.2, "ckn_s": 2.2, "xdll.xpd.order_master_p": 2.349, "vctrl": 0.6}
    kept = decks.clamps(guesses)
    assert kept == [("xdll.tap0_p", 2.35), ("xdll.xpd.order_master_p", 2.349), ("vctrl", 0.6)]


def test_names_that_only_end_alike_stay_clamped():
    guesses = {"xdll.xwin.set": 1.2, "xdll.xpd.reset": 2.5, "xdll.xline.tail_s1x": 0.4}
    assert [node for node, _ in decks.clamps(guesses)] == list(guesses)


@pytest.mark.parametrize("top, skipped", [("core", False), ("top", True)])
def test_clamped_deck_solves_with_klu(tmp_path, top, skipped):
    initial = tmp_path / "initial.inc"
    initial.write_text(".ic v(vctrl)=0.6\n")
    text = decks.Deck(CORNER, 2.0e9, 1e-9, top=top).text("trial", "trial.txt", initial)
    options = [line for line in text.split("\n") if line.startswith(".options klu")]
    assert options == [decks.CLAMPED + (" noopiter" if skipped else "")]
    assert text.index(options[0]) < text.index(f'.include "{initial}"')


def test_late_instances_join_the_transient_only(tmp_path):
    initial = tmp_path / "initial.inc"
    initial.write_text(".ic v(vctrl)=0.6\n")
    deck = decks.Deck(CORNER, 2.0e9, 1e-9, late=["xpi0 a b pi"])
    assert "xpi0 a b pi" not in deck.body("trial", decks.TOP)
    text = deck.text("trial", "trial.txt", initial).split("\n")
    assert "xpi0 a b pi" in text
    assert text.index("xpi0 a b pi") < text.index(decks.OPTIONS) < text.index(decks.CLAMPED + " noopiter")


def test_deck_without_clamps_keeps_the_default_solver():
    text = decks.Deck(CORNER, 2.0e9, 1e-9).text("trial", "trial.txt")
    assert "klu" not in text


class Stop(Exception):
    pass


def core_op_runs(tmp_path, monkeypatch, failure, retries_fail=0):
    """The core operating point decks that operating_point runs when the first one, and the given number of
    retries, fail with failure."""
    runs = []

    def fake_run(text, name, folder, analysis="tran"):
        runs.append((name, text))
        if failure and (name == "core_op" or len(runs) <= 1 + retries_fail):
            raise sim.SimulationError(f"{name}: {failure}; see {name}.log")
        raise Stop

    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises((Stop, sim.SimulationError)) as raised:
        decks.operating_point(decks.Deck(CORNER, 2.0e9, 1e-9), "trial", tmp_path)
    return runs, raised


@pytest.mark.parametrize("failure", ["Error: The operating point could not be simulated successfully.",
                                     "Error: Transient op failed, timestep too small"])
def test_failed_core_op_is_solved_again_from_the_line_bias_then_without_the_shunt_then_at_higher_gmin(
        tmp_path, monkeypatch, failure):
    runs, _ = core_op_runs(tmp_path, monkeypatch, failure, retries_fail=2)
    assert [name for name, _ in runs] == ["core_op"] + ["core_op_retry"] * 3
    assert "gmin=1e-10" in runs[0][1] and "gmin=1e-9" not in runs[0][1] and "rshunt=1e12" in runs[0][1]

    # the line's bias levels, with KLU and the 1 pS shunt
    hinted = [line for line in runs[1][1].split("\n") if line.startswith(".nodeset")]
    assert hinted == decks.line_bias_hints(decks.Deck(CORNER, 2.0e9, 1e-9))
    assert "rshunt=1e12" in runs[1][1] and runs[1][1].count(".options klu") == 1 and "gmin=1e-10" in runs[1][1]

    assert runs[0][1].replace("rshunt=1e12 ", "") == runs[2][1]
    assert "gmin=1e-9" in runs[3][1] and "gmin=1e-10" not in runs[3][1]
    assert ".options klu" in runs[3][1] and "klu" not in runs[0][1]
    assert runs[0][1].replace("gmin=1e-10", "gmin=1e-9\n.options klu") == runs[3][1]
    assert ".nodeset" not in runs[2][1] and ".nodeset" not in runs[3][1]


@pytest.mark.parametrize("top, temp, base", [("core", 27.0, 1.40), ("top", 125.0, 1.2334), ("line", -40.0, 1.5139)])
def test_line_bias_hints_put_the_cascode_base_a_vbe_over_the_tail_gate(top, temp, base):
    corner = sim.Corner("trial", "tt", 1.2, 2.5, temp)
    text = " ".join(decks.line_bias_hints(decks.Deck(corner, 2.0e9, 1e-9, top=top)))
    prefix = "xdll.xcore." if top == "top" else "xdll."
    assert f"v({prefix}xline.cascode_base)={base:g}" in text
    assert f"v({prefix}xline.bias_emitter)=0.55" in text and f"v({prefix}iswing)=0.55" in text
    assert f"v({prefix}xline.bias_mirror)=1.4" in text
    assert text.count("v(") == 5


@pytest.mark.parametrize("temp, solver", [(125.0, True), (27.0, False), (-40.0, False)])
def test_core_op_takes_klu_first_only_when_hot(tmp_path, monkeypatch, temp, solver):
    runs = []

    def fake_run(text, name, folder, **keys):
        runs.append(text)
        raise Stop

    monkeypatch.setattr(sim, "run", fake_run)
    corner = sim.Corner("slow", "ss", 1.14, 2.375, temp)
    with pytest.raises(Stop):
        decks.operating_point(decks.Deck(corner, 2.0e9, 1e-9), "trial", tmp_path)
    assert ("\n.options klu" in runs[0]) is solver
    assert "gmin=1e-10" in runs[0] and "rshunt=1e12" in runs[0]


def test_core_op_retry_starts_from_another_point_of_the_run(tmp_path, monkeypatch):
    other = tmp_path / "line_band2_x0_parts"
    other.mkdir()
    (other / "core.txt").write_text(" vcml vctrl vcml xdll.tap0_p vcml xdll.xrx.xq_p.t\n 2.5 0.6 2.5 2.35 2.5 8.9\n")
    runs, _ = core_op_runs(tmp_path, monkeypatch, "Error: Transient op failed, timestep too small",
                           retries_fail=4)
    assert [name for name, _ in runs] == ["core_op"] + ["core_op_retry"] * 5
    assert ".nodeset" not in runs[2][1] and ".nodeset" not in runs[3][1]
    # band 0's decoder levels next, with KLU and a shunt on every node
    decode = [line for line in runs[4][1].split("\n") if line.startswith(".nodeset")]
    assert decode == [".nodeset v(xdll.xbias.en10)=1.2 v(xdll.xbias.en13)=1.2 v(xdll.xbias.en17)=1.2"]
    assert "klu" in runs[4][1] and "rshunt=1e15" in runs[4][1]
    nodesets = [line for line in runs[5][1].split("\n") if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(vctrl)=0.6 v(xdll.tap0_p)=2.35"]
    assert "gmin=1e-9" in runs[5][1] and "klu" not in runs[5][1]


def test_other_core_op_errors_are_not_retried(tmp_path, monkeypatch):
    runs, raised = core_op_runs(tmp_path, monkeypatch, "ngspice exited with 1")
    assert [name for name, _ in runs] == ["core_op"]
    assert raised.type is sim.SimulationError


STALL_LINE = ("doAnalyses: TRAN:  Timestep too small; time = 3.02318e-09, timestep = 1.38875e-23: trouble with "
              "xdll.xd3.xq_master_cp:npn13g2_nx_vbic-instance q.xdll.xd3.xq_master_cp.qnpn13g2")


def transient_runs(tmp_path, monkeypatch, stalls):
    """Names and texts of the transient runs when the first stalls runs stall."""
    runs = []

    def fake_run(text, name, folder, analysis="tran", minutes=60):
        runs.append((name, text))
        if len(runs) <= stalls:
            raise sim.SimulationError(f"{name}: {STALL_LINE}; see {name}.log")
        # Every attempt writes the waveform file that the deck names, whatever the attempt's own name
        wave = next(line.split()[1] for line in text.split("\n") if line.startswith("wrdata "))
        (folder / wave).write_text(" time v(vctrl)\n 0 0.6\n 1e-9 0.6\n")

    monkeypatch.setattr(decks, "operating_point", lambda deck, name, folder: None)
    monkeypatch.setattr(sim, "run", fake_run)
    deck = decks.Deck(CORNER, 2.0e9, 1e-9, step=5e-12)
    try:
        deck.run("trial", "trial", tmp_path)
    except sim.SimulationError:
        pass
    return runs


@pytest.mark.parametrize("stalls, methods, steps", [
    (0, ["trap"], ["5e-12"]), (1, ["trap", "gear"], ["5e-12", "5e-12"]),
    (2, ["trap", "gear", "gear"], ["5e-12", "5e-12", "3.5e-12"]),
    (3, ["trap", "gear", "gear"], ["5e-12", "5e-12", "3.5e-12"])])
def test_stalled_transient_runs_with_gear_then_finer(tmp_path, monkeypatch, stalls, methods, steps):
    runs = transient_runs(tmp_path, monkeypatch, stalls)
    assert ["gear" if "method=gear" in text else "trap" for _, text in runs] == methods
    assert [line.split()[1] for _, text in runs for line in text.split("\n") if line.startswith("tran ")] == steps


def fallback_runs(tmp_path, monkeypatch, capsys, stalls):
    """The attempts, the fallback record and the printed lines of a deck whose first stalls attempts stall."""
    runs = transient_runs(tmp_path, monkeypatch, stalls)
    return [name for name, _ in runs], decks.fallbacks(tmp_path), capsys.readouterr().out


def test_trap_run_records_no_fallback(tmp_path, monkeypatch, capsys):
    attempts, found, printed = fallback_runs(tmp_path, monkeypatch, capsys, 0)
    assert attempts == ["trial"] and found == [] and "fallback" not in printed
    assert decks.fallback_summary(tmp_path) == "runs that fell back from trap integration: 0"


def test_each_fallback_is_printed_with_its_method_and_stall(tmp_path, monkeypatch, capsys):
    attempts, found, printed = fallback_runs(tmp_path, monkeypatch, capsys, 2)
    assert attempts == ["trial", "trial_gear1", "trial_gear2"]
    stall = "time step too small at 3.023 ns, trouble with xdll.xd3.xq_master_cp"
    assert found == [("trial", "gear", f"trap stalled, {stall}"),
                     ("trial", "gear with a 30 % finer maximum step", f"gear stalled, {stall}")]
    assert printed.count("fallback: trial runs again with gear") == 2
    assert decks.fallback_summary(tmp_path) == ("runs that fell back from trap integration: 1 "
                                                "(trial to gear, trial to gear with a 30 % finer maximum step)")


def test_fallbacks_of_two_runs_count_two(tmp_path):
    decks.record_fallback(tmp_path, "hop_up", "gear", "trap stalled")
    decks.record_fallback(tmp_path, "hop_down", "gear", "trap stalled")
    assert decks.fallback_summary(tmp_path).startswith("runs that fell back from trap integration: 2 (hop_up")


def test_garbled_fallback_record_fails(tmp_path):
    (tmp_path / decks.FALLBACK_LOG).write_text("hop_up gear\n")
    with pytest.raises(sim.SimulationError, match="unreadable fallback record"):
        decks.fallbacks(tmp_path)


def test_stall_without_a_time_still_reads(tmp_path):
    assert decks.stall("doAnalyses: TRAN:  Timestep too small") == "time step too small"
    assert decks.stall(STALL_LINE).startswith("time step too small at 3.023 ns")


def test_count_fallbacks_starts_a_fresh_record(tmp_path, monkeypatch):
    decks.record_fallback(tmp_path, "old", "gear", "trap stalled")
    registered = []
    monkeypatch.setattr(decks.atexit, "register", registered.append)
    decks.count_fallbacks(tmp_path, "hop")
    assert decks.fallbacks(tmp_path) == [] and len(registered) == 1


def test_every_attempt_keeps_a_time_line_that_cpu_times_counts(tmp_path, monkeypatch, capsys):
    """A stalled trap attempt and its gear rerun each print a time line, and both count against the bench."""
    calls = []

    def fake_ngspice(command, cwd, env, stdout, stderr, timeout):
        calls.append(command[-1])
        if len(calls) == 1:
            stdout.write(f"Initial Transient Solution\n{STALL_LINE}\n")
        else:
            stdout.write("Initial Transient Solution\nNo. of Data Rows : 10\n")
            (Path(cwd) / "trial.txt").write_text(" time v(vctrl)\n 0 0.6\n 1e-9 0.6\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(decks, "operating_point", lambda deck, name, folder: None)
    monkeypatch.setattr(sim.subprocess, "run", fake_ngspice)
    decks.Deck(CORNER, 2.0e9, 1e-9, step=5e-12).run("trial", "trial", tmp_path)
    printed = capsys.readouterr().out
    assert calls == ["trial.sp", "trial_gear1.sp"]
    counted = [name for name, _, _ in cpu_times.SIMULATION.findall(printed)]
    assert counted == ["trial", "trial_gear1"]


def test_core_op_retry_tries_the_newest_points_in_turn(tmp_path, monkeypatch):
    for index, name in enumerate(["line_band0_x0", "line_band0_x1", "line_band1_x0", "line_band1_x1"]):
        other = tmp_path / f"{name}_parts"
        other.mkdir()
        (other / "core.txt").write_text(f" vcml vctrl vcml band0\n 2.5 0.{index + 5} 2.5 0\n")
        os.utime(other / "core.txt", (1000 + index, 1000 + index))
    runs = []

    def fake_run(text, name, folder, analysis="tran"):
        runs.append([line for line in text.split("\n") if line.startswith(".nodeset")])
        raise sim.SimulationError(f"{name}: Error: Transient op failed, timestep too small; see {name}.log")

    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises(sim.SimulationError):
        decks.operating_point(decks.Deck(CORNER, 2.0e9, 1e-9), "trial", tmp_path)
    hints = decks.line_bias_hints(decks.Deck(CORNER, 2.0e9, 1e-9))
    assert runs == [[], hints, [], [], [".nodeset v(xdll.xbias.en10)=1.2 v(xdll.xbias.en13)=1.2 v(xdll.xbias.en17)=1.2"],
                    [".nodeset v(vctrl)=0.8 v(band0)=0"], [".nodeset v(vctrl)=0.7 v(band0)=0"],
                    [".nodeset v(vctrl)=0.6 v(band0)=0"]]


def line_op_runs(tmp_path, monkeypatch, near_fails, corner=CORNER):
    """Names and texts of the line block's operating point decks, with another point's operating point beside."""
    other = tmp_path / "line_band1_x0_parts"
    other.mkdir()
    (other / "line_op.txt").write_text(" vcml vctrl vcml band0\n 2.5 0.5 2.5 0\n")
    runs = []

    def fake_run(text, name, folder, analysis="tran"):
        runs.append((name, text))
        if name == "core_op_near" and near_fails:
            raise sim.SimulationError(f"{name}: Error: The operating point could not be simulated successfully.")
        raise Stop

    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises(Stop):
        decks.operating_point(decks.Deck(corner, 2.0e9, 1e-9, top="line"), "trial", tmp_path)
    return runs


@pytest.mark.parametrize("temp, names", [(125.0, ["core_op"]), (100.0, ["core_op_near"]), (-40.0, ["core_op_near"])])
def test_hot_line_op_is_solved_on_its_own(tmp_path, monkeypatch, temp, names):
    corner = sim.Corner("slow", "ss", 1.14, 2.375, temp)
    runs = line_op_runs(tmp_path, monkeypatch, near_fails=False, corner=corner)
    assert [name for name, _ in runs] == names
    assert (".nodeset" in runs[0][1]) is (names == ["core_op_near"])


def test_line_op_starts_from_the_newest_other_point(tmp_path, monkeypatch):
    runs = line_op_runs(tmp_path, monkeypatch, near_fails=False)
    assert [name for name, _ in runs] == ["core_op_near"]
    text = runs[0][1]
    assert ".nodeset v(vctrl)=0.5 v(band0)=0" in text
    assert "rshunt=1e15" in text and ".options klu" in text


def test_line_op_from_a_nearby_point_that_fails_is_solved_on_its_own(tmp_path, monkeypatch):
    runs = line_op_runs(tmp_path, monkeypatch, near_fails=True)
    assert [name for name, _ in runs] == ["core_op_near", "core_op"]
    assert ".nodeset" not in runs[1][1] and "rshunt" not in runs[1][1] and ".options klu" in runs[1][1]


def test_first_line_op_of_a_run_has_no_nodesets(tmp_path, monkeypatch):
    runs = []

    def fake_run(text, name, folder, analysis="tran"):
        runs.append((name, text))
        raise Stop

    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises(Stop):
        decks.operating_point(decks.Deck(CORNER, 2.0e9, 1e-9, top="line"), "trial", tmp_path)
    assert [name for name, _ in runs] == ["core_op"] and ".nodeset" not in runs[0][1]


# band decode hints

@pytest.mark.parametrize("band, off", [(0, []), (1, ["17"]), (2, ["13", "17"]), (3, ["10", "13", "17"])])
def test_band_hints_follow_the_gray_code(band, off):
    corner = sim.Corner("tt", "tt", 1.2, 2.5, 27.0)
    levels = band_bus.levels(band, corner.vdd)
    deck = decks.Deck(corner, 2.0e9, 1e-9, top="line", sources=dict(levels))
    text = " ".join(decks.band_hints(deck))
    for group in ("10", "13", "17"):
        on = group not in off
        assert f"v(xdll.xbias.en{group})={1.2 if on else 0:g}" in text
        assert (f"v(xdll.xbias.cg{group})=1.2" in text) == (not on)


def test_band_hints_read_a_pwl_start_and_the_top_prefix():
    corner = sim.Corner("tt", "tt", 1.2, 2.5, 27.0)
    deck = decks.Deck(corner, 2.0e9, 1e-9, top="top", sources={"band0": "pwl(0 0 1e-9 1.2)", "band1": "pwl(0 1.2 2e-9 0)"})
    # 10 is band 3 at the start
    assert "v(xdll.xcore.xbias.en10)=0" in " ".join(decks.band_hints(deck))


def test_band_hints_leave_a_band_driven_by_logic():
    corner = sim.Corner("tt", "tt", 1.2, 2.5, 27.0)
    deck = decks.Deck(corner, 2.0e9, 1e-9, sources={"band0": None, "band1": None},
                      extra=["vband0 band0 0 1.2", "xband1 band1 hop_n vdd 0 sg13g2_buf_1"])
    assert decks.band_hints(deck) == []


def test_failed_first_line_op_is_solved_again_with_the_shunt_from_the_line_bias(tmp_path, monkeypatch):
    runs = []

    def fake_run(text, name, folder, analysis="tran"):
        runs.append((name, text))
        if name == "core_op":
            raise sim.SimulationError(f"{name}: Error: Transient op failed, timestep too small; see {name}.log")
        raise Stop

    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises(Stop):
        decks.operating_point(decks.Deck(CORNER, 2.0e9, 1e-9, top="line"), "trial", tmp_path)
    assert [name for name, _ in runs] == ["core_op", "core_op_retry"]
    assert "rshunt" not in runs[0][1] and "\n.options rshunt=1e12" in runs[1][1]

    # the retry is the first deck with the shunt and the line's bias levels as nodesets
    hints = decks.line_bias_hints(decks.Deck(CORNER, 2.0e9, 1e-9, top="line"))
    retry = [line for line in runs[1][1].split("\n") if line not in hints]
    assert [line for line in runs[1][1].split("\n") if line.startswith(".nodeset")] == hints
    assert "\n".join(retry).replace("\n.options rshunt=1e12", "") == runs[0][1]
