"""Model bench runs of dll_ctrl around the loop model"""

import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Event

from closed_loop import (AUTO_RESTART, BAND, CLOCK_LOST, CTRL, ENABLE, HARMONIC, LOL, OVERRIDE, STATUS, STUCK,
                         Bench)
from dll import model, rtl_loop

# bounds, in clk_ctrl cycles
START_CYCLES = 40
LOCK_LIMIT = 3000
LOCK_HOLD = 256
RAMP_SETTLE = 128

FOLDER = Path(os.environ.get("RTL_LOOP_DIR", "."))


class Schedule:
    """Temperature of each cycle, counted from the first cycle the loop asks for; done is set at the last."""

    def __init__(self, core, temps):
        self.core = core
        self.temps = [float(temp) for temp in temps]
        self.first = None
        self.done = Event()

    def __call__(self, cycle):
        if self.first is None:
            self.first = cycle
        index = cycle - self.first
        if index < len(self.temps):
            self.core.temp = self.temps[index]
        if index == len(self.temps) - 1:
            self.done.set()


async def cold_start_seen(bench):
    taken = await bench.until(lambda: bench.loop.cold_starts, START_CYCLES)
    assert taken is not None, f"no cold start within {START_CYCLES} cycles"
    return bench.loop.cold_starts[0] - 1


async def search_to_lock(bench):
    dut = bench.dut
    taken = await bench.until(lambda: dut.lock.value == 1 or dut.cal_fail.value == 1, LOCK_LIMIT)
    assert taken is not None, f"no lock within {LOCK_LIMIT} cycles"
    assert dut.cal_fail.value == 0, f"cal_fail after {len(bench.loop.cold_starts)} cold starts"


async def lock_run(bench, params, run, record):
    # write the band override before the clock arrives
    await bench.start(fclk=run["fclk"], params=params, temp=run["temp"], detail=False, trace=True,
                      clock_held=True)
    loop = bench.loop
    loop.band_free = True

    # Writes within two reg_clk edges of the release are lost in the port's reset synchronizer
    await bench.reg_cycles(3)
    await bench.write_burst([(BAND, run["band"]), (CTRL, ENABLE | AUTO_RESTART | OVERRIDE)])
    await bench.reg_cycles(2)
    await bench.clock_arrives()

    record["start"] = await cold_start_seen(bench)
    band = loop.trace[record["start"]][0]
    assert band == run["band"], f"cold start in band {band} with the override at {run['band']}"
    await bench.lock(LOCK_LIMIT)
    await bench.ctrl_cycles(LOCK_HOLD)
    assert not loop.hops, "hop made with the override"


async def cold_start_run(bench, params, run, record):
    await bench.start(fclk=run["fclk"], params=params, temp=run["temp"], detail=False, trace=True)
    record["start"] = await cold_start_seen(bench)
    await search_to_lock(bench)
    await bench.ctrl_cycles(LOCK_HOLD)


async def ramps_run(bench, params, run, record):
    legs = run["legs"]
    await bench.start(fclk=run["fclk"], params=params, temp=legs[0][0], detail=False, trace=True)
    loop = bench.loop
    record["start"] = await cold_start_seen(bench)
    await search_to_lock(bench)
    await bench.write(STATUS, LOL | HARMONIC | STUCK | CLOCK_LOST)
    await bench.ctrl_cycles(RAMP_SETTLE)

    # every leg in one schedule
    count = int(round(run["duration"] * run["fclk"] / rtl_loop.CYCLES_PER_CTRL))
    schedule = Schedule(loop.core, np.concatenate([np.linspace(start, stop, count) for start, stop in legs]))
    loop.before_cycle = schedule
    await schedule.done.wait()
    loop.before_cycle = None
    first = schedule.first - 1
    record["legs"] = [[first + index * count, first + (index + 1) * count, start, stop]
                      for index, (start, stop) in enumerate(legs)]

    # lol reaches its output within three reg_clk cycles
    await bench.reg_cycles(4)
    record["lol"] = int(bench.dut.lol.value)


RUNS = {"lock": lock_run, "cold_start": cold_start_run, "ramps": ramps_run}


def trace_of(loop):
    rows = list(zip(*loop.trace)) if loop.trace else [()] * len(rtl_loop.TRACE)
    trace = {name: np.asarray(column) for name, column in zip(rtl_loop.TRACE, rows)}
    trace["errors"] = np.asarray(loop.core.errors, dtype=float)
    return trace


@cocotb.test()
async def model_runs(dut):
    params, runs = rtl_loop.read_inputs(FOLDER)
    failed = []
    for index, run in enumerate(runs):
        bench = Bench(dut)
        record = {"kind": run["kind"], "fclk": run["fclk"], "failure": None}
        try:
            await RUNS[run["kind"]](bench, params, run, record)
            bench.loop.check_rules()
        except (AssertionError, model.ParameterError) as error:
            record["failure"] = str(error).splitlines()[0] if str(error) else "failed"
            failed.append(index)
        bench.stop()
        loop = bench.loop
        record.update(cycles=loop.cycle, cold_starts=[cycle - 1 for cycle in loop.cold_starts],
                      hops=[[cycle - 1, step, held] for cycle, step, held in loop.hops])
        rtl_loop.write_record(FOLDER, index, record, trace_of(loop))
        dut._log.info(f"run {index}, {rtl_loop.describe(run)}: {loop.cycle} cycles, "
                      f"{record['failure'] or 'done'}")
    assert not failed, f"runs {failed} failed"
