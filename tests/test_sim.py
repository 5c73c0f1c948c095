"""Simulation runner: rating check, failures and figures."""

import os

import pytest

from dll import sim

HBT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ"


def deck(vce_end):
    return "\n".join(["* rating check", f".lib {HBT}", ".option warn=1", ".param SWSOA=1",
                      f"vc c 0 pwl(0 1.0 1n 1.0 1.1n {vce_end})", "vb b 0 0.85", "xq c b 0 0 npn13G2",
                      ".control", "tran 10p 3n", "print v(c)[100]", ".endc", ".end", ""])


def test_rating_inside_passes(tmp_path):
    text, cpu = sim.run(deck(1.5), "inside", tmp_path)
    assert "Initial Transient Solution" in text
    assert cpu >= 0


def test_rating_exceeded_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="rating exceeded.*Vce"):
        sim.run(deck(2.0), "over", tmp_path)


def test_syntax_error_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run(deck(1.5).replace("xq c b 0 0 npn13G2", "xq c b 0 0 nokit_npn"), "broken", tmp_path)


def test_measured_value_and_missing(tmp_path):
    text = "delay_ps = 12.5\nother = -3e-12\n"
    assert sim.measured(text, "delay_ps") == 12.5
    assert sim.measured(text, "other") == -3e-12
    with pytest.raises(sim.SimulationError):
        sim.measured(text, "absent")


def test_corners_follow_limits():
    corners = sim.corners()
    assert set(corners) == {"tt", "slow", "fast"}
    assert corners["slow"].vdd < corners["tt"].vdd < corners["fast"].vdd
    assert corners["slow"].vcml == pytest.approx(2.375)
    assert corners["fast"].temp == -40


def test_soa_check_reads_transient_only(tmp_path):
    from dll import soa
    log = tmp_path / "run.log"
    log.write_text("Vgs=1400 has exceeded Vgs_max=1.6\nInitial Transient Solution\nnode 1.2\n")
    soa.check(log)
    log.write_text("Initial Transient Solution\nTime: 1e-9 |Vce|=1.7 has exceeded Vce_max=1.6\n")
    with pytest.raises(SystemExit, match="rating excesses"):
        soa.check(log)
    log.write_text("Initial Transient Solution\nnode 1.2\nNo. of Data Rows : 10\nVgd=1.99 has exceeded Vgd_max=1.6\n"
                   "Initial Transient Solution\nnode 1.2\nNo. of Data Rows : 10\n")
    soa.check(log)
    log.write_text("Initial Transient Solution\nNo. of Data Rows : 10\nop 1 has exceeded\nInitial Transient Solution\n"
                   "Time: 2e-9 |Vce|=1.7 has exceeded Vce_max=1.6\nNo. of Data Rows : 10\n")
    with pytest.raises(SystemExit, match="1 rating excesses"):
        soa.check(log)
    # A run that a stop condition ended has no data rows line; the next run's operating point after the reset is
    # left out
    log.write_text("Initial Transient Solution\nnode 1.2\n1 : condition met: stop  when v(a) > 1\n"
                   "Reset re-loads circuit * deck\nVgs=7.9 has exceeded Vgs_max=1.6\nInitial Transient Solution\n"
                   "node 1.2\nNo. of Data Rows : 10\n")
    soa.check(log)
    log.write_text("Initial Transient Solution\nTime: 1e-9 |Vce|=1.7 has exceeded Vce_max=1.6\n"
                   "1 : condition met: stop  when v(a) > 1\nReset re-loads circuit * deck\n"
                   "Initial Transient Solution\nNo. of Data Rows : 10\n")
    with pytest.raises(SystemExit, match="1 rating excesses"):
        soa.check(log)
    # A run that stops and resumes is checked to its end
    log.write_text("Initial Transient Solution\nnode 1.2\n1 : condition met: stop  when v(a) > 1\n"
                   "Time: 3e-9 |Vce|=1.7 has exceeded Vce_max=1.6\n2 : condition met: stop  when time > 4e-9\n")
    with pytest.raises(SystemExit, match="1 rating excesses"):
        soa.check(log)
    log.write_text("no analysis here\n")
    with pytest.raises(SystemExit, match="no transient"):
        soa.check(log)


def test_crossing_corner_from_signoff_variables(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VCML", "2.375")
    corner = sim.from_environment()
    assert (corner.name, corner.process, corner.vdd, corner.temp, corner.vcml) == ("slow_cold", "ss", 1.14, -40.0, 2.375)


def test_unknown_corner_by_hand_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(sim.SimulationError, match="no_such_corner"):
        sim.from_environment("no_such_corner")


def test_netlist_lines_take_a_drawn_block_from_its_extraction(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path)
    (tmp_path / "delay_line.spice").write_text("* extracted\n")
    lines = sim.netlist_lines()
    assert f'.include "{tmp_path / "delay_line.spice"}"' in lines
    assert not any("spice/delay_line.sp" in line for line in lines)
    assert any("spice/clk_rx.sp" in line for line in lines)


def test_netlist_lines_of_another_folder_ignore_the_extraction(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(sim, "EXTRACTED", tmp_path)
    (tmp_path / "delay_line.spice").write_text("* extracted\n")
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / "delay_line.sp").write_text("* behavioural\n")
    assert sim.netlist_lines(blocks) == [f'.include "{blocks / "delay_line.sp"}"']
