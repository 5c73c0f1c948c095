#!/usr/bin/env python3
"""Controller flow bench"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from dll import rtl_loop, sim  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("ihp-sg13g2") / "dll_ctrl" / "base"
CORNERS = ("slow", "fast")
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# registers that the logic bench probes, each transfer with the width of the q it reads (0: applied alone)
TRANSFERS = {"u_transfer_ctrl": 0, "u_transfer_band": 0, "u_transfer_lock_count": 8}
LANES = 4
CODE_BITS = 7
CTRL_RESET = "u_ctrl_reset.rst_n"

PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
ROUTED = "Complete detail routing."
FLOP = re.compile(r"^\s*(sg13g2_\w+)\s+\\((\S+?)(?:\[(\d+)\])?\$_(\w+?)_)\s+\(", re.M)
# flip-flops with a reset and no set
RESET_FLOPS = re.compile(r"sg13g2_dfrbpq?_\d+$")
PORT = re.compile(r"^\s*((?:input|output)\b[^;]*);", re.M)
# the two printed digits of a worst slack line and a path's slack
AGREEMENT_NS = 0.0015


class FlowError(RuntimeError):
    pass


def options():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parse", action="store_true", help="read the last run's reports without running the flow")
    return parser.parse_args()


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} not found")
    return path.read_text(errors="replace")


# flow reports

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: slack {text}")
    return value


def corner_slacks(text, name):
    """Setup (max) and hold (min) slack of one corner's timing report in ns, the smallest of its paths of each
    type. Each must agree with the report's own worst slack line."""
    paths = {"max": [], "min": []}
    worst = {}
    kind = None
    for index, line in enumerate(text.splitlines(), 1):
        where = f"{name}, line {index}"
        if match := PATH_TYPE.match(line):
            kind = match.group(1)
        elif match := WORST_SLACK.match(line):
            if match.group(1) in worst:
                raise FlowError(f"{where}: a second worst {match.group(1)} slack")
            worst[match.group(1)] = number(match.group(2), where)
        elif "slack" in line:
            match = PATH_SLACK.match(line)
            if match is None:
                raise FlowError(f"{where}: unreadable slack line {line.strip()!r}")
            if kind is None:
                raise FlowError(f"{where}: a slack with no path type above it")
            paths[kind].append(number(match.group(1), where))
            kind = None
    slacks = {}
    for kind in ("max", "min"):
        if not paths[kind]:
            raise FlowError(f"{name}: no {kind} path")
        if kind not in worst:
            raise FlowError(f"{name}: no worst {kind} slack line")
        slacks[kind] = min(paths[kind])
        if abs(slacks[kind] - worst[kind]) > AGREEMENT_NS:
            raise FlowError(f"{name}: worst {kind} slack {worst[kind]} ns, but its paths give {slacks[kind]} ns")
    return slacks["max"], slacks["min"]


def route_violations(text, name):
    """The detailed router's count of violations after its last iteration."""
    counts = list(VIOLATIONS.finditer(text))
    if not counts:
        raise FlowError(f"{name}: no count of violations")
    done = text.rfind(ROUTED)
    if done < counts[-1].end():
        raise FlowError(f"{name}: no '{ROUTED}' after the last count of violations")
    return int(counts[-1].group(1))


def flow_figures(work):
    figures = {}
    for corner in CORNERS:
        report = work / "reports" / DESIGN / f"6_timing_{corner}.rpt"
        setup, hold = corner_slacks(read(report), report.name)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    log = work / "logs" / DESIGN / "5_2_route.log"
    figures["route_violations"] = route_violations(read(log), log.name)
    return figures


def cell_usage(work):
    """Standard cells and their area in the finished block."""
    path = work / "logs" / DESIGN / "6_report.json"
    try:
        metrics = json.loads(read(path))
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except (ValueError, KeyError) as error:
        raise FlowError(f"{path}: no cell count or area ({error})") from None


# gate-level netlist with the logic bench's probe points

def flops(netlist):
    """Each flip-flop of a Yosys netlist by register and bit (None for a single bit): its cell, instance and
    Yosys type."""
    found = {}
    for cell, instance, register, bit, kind in FLOP.findall(netlist):
        found[register, int(bit) if bit else None] = (cell, instance, kind)
    return found


def flop_output(found, register, bit=None):
    """The value of a register bit as a hierarchical name into the netlist's instance 'gates'."""
    if (register, bit) not in found:
        raise FlowError(f"no flip-flop for {register}{'' if bit is None else f'[{bit}]'} in the netlist")
    cell, instance, kind = found[register, bit]
    output = f"gates.\\{instance} .Q"
    if not re.search(r"[NP]1", kind):
        return output
    # A register that resets to 1 is mapped to a flop that resets to 0 between inverters
    if not RESET_FLOPS.match(cell):
        raise FlowError(f"{instance} resets to 1 in a {cell}, whose output can't be told")
    return "~" + output


def bus(found, register, width):
    return "{" + ", ".join(flop_output(found, register, bit) for bit in reversed(range(width))) + "}"


def probe_shim(netlist):
    """The netlist's module renamed dll_ctrl_gates, and a dll_ctrl around it that carries the transfers and
    lane decoders under the names the logic bench probes."""
    header = re.search(r"^module dll_ctrl\s*\(", netlist, re.M)
    end = netlist.find("endmodule", header.end()) if header else -1
    if header is None or end < 0:
        raise FlowError("no module dll_ctrl in the netlist")
    ports = PORT.findall(netlist, header.end(), end)
    if not ports:
        raise FlowError("no ports in the netlist's module dll_ctrl")
    names = [port.split()[-1] for port in ports]
    found = flops(netlist)
    gates = netlist[:header.start()] + "module dll_ctrl_gates(" + netlist[header.end():]

    lines = ["// Gate-level dll_ctrl with the logic bench's probe points", "`timescale 1ns / 1ps", "",
             f"module dll_ctrl ({', '.join(names)});", *(f"  {port};" for port in ports), "",
             "  dll_ctrl_gates gates (" + ", ".join(f".{name}({name})" for name in names) + ");", "",
             f"  wire ctrl_rst_n = {flop_output(found, CTRL_RESET)};"]
    for name, width in TRANSFERS.items():
        value = bus(found, f"{name}.q", width) if width else "1'b0"
        lines.append(f"  transfer_probe #(.WIDTH({max(width, 1)})) {name} (.clk_ctrl(clk_ctrl), .rst_n(ctrl_rst_n), "
                     f".ack({flop_output(found, f'{name}.ack')}), .value({value}));")
    lanes = [f"g_pi[{lane}]" for lane in reversed(range(LANES))]
    lines += [f"  wire [{LANES - 1}:0] acks = {{{', '.join(flop_output(found, f'{lane}.u_transfer_pi_code.ack') for lane in lanes)}}};",
              f"  wire [{LANES * CODE_BITS - 1}:0] codes = {{{', '.join(bus(found, f'{lane}.u_transfer_pi_code.q', CODE_BITS) for lane in lanes)}}};",
              f"  wire [{LANES * CODE_BITS - 1}:0] presents = {{{', '.join(bus(found, f'{lane}.u_decode.present_code', CODE_BITS) for lane in lanes)}}};",
              "",
              f"  for (genvar lane = 0; lane < {LANES}; lane++) begin : g_pi",
              f"    transfer_probe #(.WIDTH({CODE_BITS})) u_transfer_pi_code (.clk_ctrl(clk_ctrl), .rst_n(ctrl_rst_n), "
              f".ack(acks[lane]), .value(codes[{CODE_BITS}*lane +: {CODE_BITS}]));",
              f"    decode_probe u_decode (.value(presents[{CODE_BITS}*lane +: {CODE_BITS}]));",
              "  end", "", "endmodule", ""]
    lines += SHIM_MODULES.splitlines()
    return gates, "\n".join(lines) + "\n"


# A transfer's applied strobe is unused, so synthesis removes it except in CTRL. The probe rebuilds it from the
# acknowledge flop, which toggles on exactly the edges where the RTL's applied is set.
SHIM_MODULES = """
module transfer_probe #(
  parameter int WIDTH = 7
) (
  input logic             clk_ctrl,
  input logic             rst_n,
  input logic             ack,
  input logic [WIDTH-1:0] value
);

  logic             ack_before;
  logic             applied;
  logic [WIDTH-1:0] q;

  always_ff @(posedge clk_ctrl or negedge rst_n) begin
    if (!rst_n)
      ack_before <= 1'b0;
    else
      ack_before <= ack;
  end

  assign applied = ack ^ ack_before;
  assign q       = value;

endmodule

module decode_probe (
  input logic [6:0] value
);

  logic [6:0] present_code;

  assign present_code = value;

endmodule
"""


def run_gates(work):
    """Every case of the logic bench on the synthesised netlist; returns the outcome of each and the unknown
    outputs after reset."""
    netlist = work / "results" / DESIGN / "1_2_yosys.v"
    folder = work / "gates"
    folder.mkdir(parents=True, exist_ok=True)
    gates, shim = probe_shim(read(netlist))
    (folder / "dll_ctrl_gates.sv").write_text(gates)
    (folder / "dll_ctrl_probes.sv").write_text(shim)

    # include the kit's cell models where they lie
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    for model in CELL_MODELS:
        if not (models / model).is_file():
            raise FlowError(f"{models / model} not found")
    (folder / "cells.sv").write_text("".join(f'`include "{models / model}"\n' for model in CELL_MODELS))

    cases = logic.defined_cases()
    if not cases:
        raise FlowError("no cases in the logic bench")
    results = folder / "results.xml"
    unknowns = folder / "reset_unknowns.json"
    for stale in (results, unknowns):
        stale.unlink(missing_ok=True)
    runner = rtl_loop.build(folder, "flow", folder)
    print(f"flow: running {len(cases)} logic cases on {netlist.name}, log in {folder / 'sim.log'}", flush=True)
    rtl_loop.simulate(runner, folder, logic.TEST_MODULE, cases, results, {"LOGIC_OUT": str(folder)},
                      log_file=folder / "sim.log")
    outcome = rtl_loop.read_results(results, cases)
    if not unknowns.is_file():
        raise FlowError("the reset case wrote no count of unknown outputs")
    return outcome, json.loads(unknowns.read_text())["reset_unknowns"]


def main():
    args = options()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    start = time.monotonic()
    try:
        if not args.parse:
            print(f"flow: {SCRIPT.relative_to(ROOT)} in {work}", flush=True)
            done = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT)
            if done.returncode:
                raise FlowError(f"{SCRIPT.name} ended with exit code {done.returncode}")
        figures = flow_figures(work)
        cells, area = cell_usage(work)
        outcome, reset_unknowns = run_gates(work)
    except (FlowError, rtl_loop.RtlError) as error:
        print(f"flow: {error}", flush=True)
        return 1

    # gate-level cases, then the misses
    print()
    for name, failure in outcome.items():
        print(f"gates: case {name}: {'pass' if failure is None else 'fail'}")
    misses = {name: failure for name, failure in outcome.items() if failure is not None}
    for name, failure in misses.items():
        print(f"gates: miss {name}: {failure.splitlines()[0] if failure else 'failed'}")
    print(f"\nflow: {cells} standard cells, {area:.0f} um2")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_ns") else f"{name} = {value}")
    print(f"gate_failures = {len(misses)}")
    print(f"gate_cases = {len(outcome)}")
    print(f"gate_reset_unknowns = {reset_unknowns}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(sim.time_line("flow", cpu, time.monotonic() - start), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
