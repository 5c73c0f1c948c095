"""Flow bench report readers and netlist probes"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

import waves

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

flow = waves.bench("flow")


def case(name):
    return (CASES / name).read_text()


# timing reports

def test_slow_report_worst_first_and_last():
    # setup's worst path comes first, hold's last, and hold is violated
    assert flow.corner_slacks(case("flow_timing_slow.rpt"), "slow") == (1.250, -0.045)


def test_fast_report_worst_last_and_first():
    # setup's worst path comes last and is violated, hold's comes first
    assert flow.corner_slacks(case("flow_timing_fast.rpt"), "fast") == (-0.210, 0.004)


def test_each_corner_from_its_own_report(tmp_path):
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner in flow.CORNERS:
        (reports / f"6_timing_{corner}.rpt").write_text(case(f"flow_timing_{corner}.rpt"))
    (logs / "5_2_route.log").write_text(case("flow_route.log"))
    assert flow.flow_figures(tmp_path) == {
        "setup_slack_slow_ns": 1.250, "hold_slack_slow_ns": -0.045,
        "setup_slack_fast_ns": -0.210, "hold_slack_fast_ns": 0.004, "route_violations": 0}


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="6_timing_slow.rpt not found"):
        flow.flow_figures(tmp_path)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="line 11: '2.9S8' is not a number"):
        flow.corner_slacks(case("flow_timing_garbled.rpt"), "fast")


def test_report_without_hold_paths_fails():
    with pytest.raises(flow.FlowError, match="no min path"):
        flow.corner_slacks(case("flow_timing_truncated.rpt"), "fast")


def test_worst_line_against_paths_fails():
    with pytest.raises(flow.FlowError, match="worst min slack 0.104 ns, but its paths give 0.004 ns"):
        flow.corner_slacks(case("flow_timing_disagree.rpt"), "fast")


def test_unreadable_slack_line_fails():
    with pytest.raises(flow.FlowError, match="unreadable slack line"):
        flow.corner_slacks("Path Type: max\n   1.000 slack\nworst slack max 1.000\n", "slow")


# router log

def test_clean_route():
    assert flow.route_violations(case("flow_route.log"), "route") == 0


def test_route_with_violations():
    assert flow.route_violations(case("flow_route_violations.log"), "route") == 4


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="no 'Complete detail routing.'"):
        flow.route_violations(case("flow_route_unfinished.log"), "route")


def test_route_log_without_counts_fails():
    with pytest.raises(flow.FlowError, match="no count of violations"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "route")


# netlist probes

def test_flops_by_register_and_bit():
    found = flow.flops(case("flow_netlist.v"))
    assert found == {
        ("u_ctrl_reset.rst_n", None): ("sg13g2_dfrbpq_1", "u_ctrl_reset.rst_n$_DFF_PN0_", "DFF_PN0"),
        ("u_transfer_lock_count.q", 3): ("sg13g2_dfrbpq_1", "u_transfer_lock_count.q[3]$_DFFE_PN0P_", "DFFE_PN0P"),
        ("u_transfer_ctrl.q", 0): ("sg13g2_dfrbpq_1", "u_transfer_ctrl.q[0]$_DFFE_PN1P_", "DFFE_PN1P"),
        ("g_pi[2].u_decode.present_code", 6): ("sg13g2_dfrbpq_1", "g_pi[2].u_decode.present_code[6]$_DFF_PN0_",
                                               "DFF_PN0"),
        ("ctrl_reg", 2): ("sg13g2_sdfbbp_1", "ctrl_reg[2]$_DFF_PN1_", "DFF_PN1")}
    assert flow.flop_output(found, "g_pi[2].u_decode.present_code", 6) == \
        "gates.\\g_pi[2].u_decode.present_code[6]$_DFF_PN0_ .Q"


def test_register_reset_to_one_is_inverted():
    found = flow.flops(case("flow_netlist.v"))
    assert flow.flop_output(found, "u_transfer_ctrl.q", 0) == "~gates.\\u_transfer_ctrl.q[0]$_DFFE_PN1P_ .Q"


def test_register_reset_to_one_in_another_cell_fails():
    found = flow.flops(case("flow_netlist.v"))
    with pytest.raises(flow.FlowError, match="resets to 1 in a sg13g2_sdfbbp_1"):
        flow.flop_output(found, "ctrl_reg", 2)


def test_missing_probe_fails():
    with pytest.raises(flow.FlowError, match=r"no flip-flop for u_transfer_ctrl.ack in the netlist"):
        flow.probe_shim(case("flow_netlist.v"))


def every_probe():
    """A netlist body with one flip-flop for every bit that the shim probes."""
    registers = [(flow.CTRL_RESET, None)]
    for name, width in flow.TRANSFERS.items():
        registers += [(f"{name}.ack", None)] + [(f"{name}.q", bit) for bit in range(width)]
    for lane in range(flow.LANES):
        registers.append((f"g_pi[{lane}].u_transfer_pi_code.ack", None))
        for register in ("u_transfer_pi_code.q", "u_decode.present_code"):
            registers += [(f"g_pi[{lane}].{register}", bit) for bit in range(flow.CODE_BITS)]
    return "".join(f"  sg13g2_dfrbpq_1 \\{name}{'' if bit is None else f'[{bit}]'}$_DFF_PN0_  (\n  );\n"
                   for name, bit in registers)


def test_shim_wraps_the_renamed_netlist():
    netlist = case("flow_netlist.v").replace("endmodule", every_probe() + "endmodule")
    gates, shim = flow.probe_shim(netlist)
    assert "module dll_ctrl_gates(clk_ctrl, rst_n, lock);" in gates and "module dll_ctrl(" not in gates
    assert "module dll_ctrl (clk_ctrl, rst_n, lock);" in shim
    assert "  input clk_ctrl;\n  input rst_n;\n  output lock;\n" in shim
    assert "dll_ctrl_gates gates (.clk_ctrl(clk_ctrl), .rst_n(rst_n), .lock(lock));" in shim
    assert ("transfer_probe #(.WIDTH(8)) u_transfer_lock_count (.clk_ctrl(clk_ctrl), .rst_n(ctrl_rst_n), "
            ".ack(gates.\\u_transfer_lock_count.ack$_DFF_PN0_ .Q), .value({gates.\\u_transfer_lock_count.q[7]$_DFF_PN0_ .Q, "
            in shim)
    # lane 3 in the top bits of each bus, bit 0 of lane 0 last
    assert "presents = {{gates.\\g_pi[3].u_decode.present_code[6]$_DFF_PN0_ .Q, " in shim
    assert "gates.\\g_pi[0].u_decode.present_code[0]$_DFF_PN0_ .Q}};" in shim


def test_bench_without_reports_exits_nonzero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    print("running benches/flow.py --parse on an empty folder", flush=True)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--parse"], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "6_timing_slow.rpt not found" in done.stdout
    assert "setup_slack_slow_ns" not in done.stdout
