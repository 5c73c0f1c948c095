"""Power bench and datasheet plot tests."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

import waves
from test_datasheet import rows

from dll import sim

ROOT = Path(__file__).resolve().parents[1]


power = waves.bench("power")
plot_power = waves.tool("plot_power")


def test_every_block_supply_gets_its_own_source():
    text, supplies = power.split_core((ROOT / "spice" / "dll_top.sp").read_text())
    core = text[text.index(".subckt dll_core"):text.index(".ends dll_core")]
    instances = [row.split() for row in core.split("\n") if row.startswith("x")]
    assert len(instances) == 40
    assert not any(token in ("vcml", "vdd") for row in instances for token in row[1:-1])
    assert len(supplies) == 78 and len(set(supplies)) == 78
    for name, supply in supplies:
        assert f"vs_{name}_{supply} {supply} {supply}_{name} 0" in core
    assert ("xwin", "vdd") in supplies and ("xwin", "vcml") not in supplies
    assert "+ clk_ctrl cmp_hi cmp_lo order_ok clock_lost vctrl nbias vcml vdd vss dll_core" in text


def test_power_groups_known_answer():
    _, supplies = power.split_core((ROOT / "spice" / "dll_top.sp").read_text())
    _, lane_supplies = power.lanes(1.2)
    current = {key: 1e-3 if key[1] == "vcml" else 2e-3 for key in supplies + lane_supplies}
    groups = {group["group"]: group for group in power.grouped(current, {"vcml": 2.5, "vdd": 1.2}, 50e-6, 0.4e-3)}
    assert groups["clk_rx"]["vcml_mw"] == pytest.approx(1.5)
    assert groups["clk_rx termination, into the clock source"]["vcml_mw"] == pytest.approx(1.0)
    assert groups["phase buffers, six"]["vcml_mw"] == pytest.approx(15.0)
    assert groups["phase buffers, six"]["vdd_mw"] == pytest.approx(14.4)
    assert groups["dividers and cml2cmos input"]["vdd_mw"] == pytest.approx(3 * 2.4)
    assert groups["cml2cmos output and div2_cmos"]["vcml_mw"] == 0.0
    assert groups["cml2cmos output and div2_cmos"]["vdd_mw"] == pytest.approx(2 * 2.4)
    assert len(groups["interpolator input stages"]["blocks"]) == 22
    assert groups["iref source"]["vdd_mw"] == pytest.approx(0.06)


def test_power_pin_outside_every_group_fails():
    _, supplies = power.split_core((ROOT / "spice" / "dll_top.sp").read_text())
    current = {key: 1e-3 for key in supplies + [("xnew", "vcml")]}
    with pytest.raises(sim.SimulationError, match="no supply pin of xpi0"):
        power.grouped(current, {"vcml": 2.5, "vdd": 1.2}, 50e-6, 0.0)
    _, lane_supplies = power.lanes(1.2)
    current |= {key: 1e-3 for key in lane_supplies}
    with pytest.raises(sim.SimulationError, match="xnew"):
        power.grouped(current, {"vcml": 2.5, "vdd": 1.2}, 50e-6, 0.0)
    with pytest.raises(sim.SimulationError, match="does not fit"):
        power.grouped(current, {"vcml": 2.5, "vdd": 1.2}, 50e-6, 2e-3)


def power_result(tmp_path, total, loop_power=4.56):
    groups = [{"group": "clk_rx", "budget_mw": 5.0, "blocks": ["xrx"], "vcml_mw": 4.0, "vdd_mw": 0.5},
              {"group": "iref source", "budget_mw": None, "blocks": [], "vcml_mw": 0.0, "vdd_mw": 0.06}]
    path = tmp_path / "power.json"
    path.write_text(json.dumps({"commit": "commit 1234567", "line": "extracted", "groups": groups, "total_mw": total,
                                "budget_total_mw": 119.5, "specified_mw": 160.0, "band": 1, "vctrl_v": 0.63,
                                "loop_power_mw": loop_power, "agreement_mw": 0.5}))
    return path


def test_power_table_known_answer(tmp_path):
    result = plot_power.read(power_result(tmp_path, 4.56))
    plot_power.plot(result, tmp_path / "power.png")
    plot_power.power_table(result, tmp_path / "power.rst")
    found = rows(tmp_path / "power.rst")
    assert found["clk_rx"] == ["``xrx``", "4.00", "0.50", "4.50", "5"]
    assert found["iref source"] == ["bench source", "0.00", "0.06", "0.06", "none"]
    assert found["total"][-2:] == ["4.56", "119.5 (specification 160)"]
    assert "the loop bench's in-lock run that the power run starts from gives 4.56 mW" in (tmp_path / "power.rst"
                                                                                          ).read_text()


def test_power_groups_that_miss_the_total_fail(tmp_path):
    with pytest.raises(SystemExit, match="add up to 4.560 mW"):
        plot_power.read(power_result(tmp_path, 5.0))


def test_power_run_off_the_loop_row_fails(tmp_path):
    assert plot_power.read(power_result(tmp_path, 4.56, 4.2))["loop_power_mw"] == 4.2
    for loop_power in (4.0, 5.1):
        with pytest.raises(SystemExit, match="the loop bench's run"):
            plot_power.read(power_result(tmp_path, 4.56, loop_power))


def test_power_agreement_with_the_loop_row():
    assert power.agreement(131.2e-3, 131.0e-3) == pytest.approx(0.2e-3)
    assert power.agreement(131.0e-3, 131.2e-3) == pytest.approx(-0.2e-3)
    for total, loop_row in ((131.2e-3, 65.6e-3), (65.6e-3, 131.2e-3), (131.2e-3, 130.6e-3), (131.2e-3, float("nan"))):
        with pytest.raises(sim.SimulationError, match="apart"):
            power.agreement(total, loop_row)


def test_loop_power_reads_the_last_cycles():
    corner = sim.corners()["tt"]
    time = np.linspace(0.0, 12e-9, 2401)
    # 40 mA from vcml and 10 mA from vdd over the last 10 cycles at 2.0 GHz, twice that before
    late = time > 7e-9
    waves_by_name = {"time": time, "i(vcml)": np.where(late, -40e-3, -80e-3), "i(vdd)": np.where(late, -10e-3, -20e-3)}
    assert power.loop.supply_power(waves_by_name, corner, 2.0e9) == pytest.approx(0.112, rel=2e-3)


def test_loop_power_without_a_run_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="no in-lock run"):
        power.loop_power(tmp_path, sim.corners()["tt"], 2.0e9)


def test_power_lanes_are_the_loop_lanes_on_their_own_supplies():
    shared = power.loop.lane_instances(1.2)
    own, supplies = power.lanes(1.2)
    assert len(supplies) == 8 and ("xpi3", "vdd") in supplies
    assert [row for row in own if row.startswith("vp")] == [row for row in shared if row.startswith("vp")]
    assert shared[-1].endswith(" lane3_p lane3_n nbias vcml vdd 0 pi")
    lane3 = next(row for row in own if row.startswith("xpi3 "))
    assert lane3.endswith(" lane3_p lane3_n nbias vcml_xpi3 vdd_xpi3 0 pi")
    assert "vs_xpi3_vcml vcml vcml_xpi3 0" in own


plot_lock = waves.tool("plot_lock")


def test_lock_cycles_must_match_the_bench(tmp_path):
    period = 500e-12
    time = np.arange(0.0, 20e-9, 2e-12)
    rises = np.arange(100e-12, 20e-9, period)
    waves_by_name = {"time": time}
    waves_by_name["v(ph0_p)"], waves_by_name["v(ph0_n)"] = waves.pair(time, rises, rises + period / 2, 10e-12)
    waves_by_name["v(xdll.ph4_p)"], waves_by_name["v(xdll.ph4_n)"] = waves.pair(time, rises - 3e-12, rises + 247e-12,
                                                                                10e-12)
    measured = rises[(rises > 2e-9) & (rises < time[-1] - period / 2)]
    assert plot_lock.cycle_times(waves_by_name, 2.0e9, measured.size) == pytest.approx(measured, abs=1e-13)
    with pytest.raises(SystemExit, match="in loop_error.txt"):
        plot_lock.cycle_times(waves_by_name, 2.0e9, measured.size + 1)


plot_pi_linearity = waves.tool("plot_pi_linearity")


def test_pi_linearity_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plot_pi_linearity.py", "--folder", str(tmp_path), "--out",
                                      str(tmp_path / "pi.png")])
    with pytest.raises(SystemExit, match="run python3 benches/pi.py --corner tt first"):
        plot_pi_linearity.main()
    assert not (tmp_path / "pi.png").exists()
