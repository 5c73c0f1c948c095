"""Controller cases around the loop stand-in"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Timer

from closed_loop import (AUTO_RESTART, BAND, CAL_FAIL, CLOCK_LOST, CTRL, ENABLE, HARMONIC, LANE_LINES, LOCK,
                         LOCK_COUNT, LOL, OVERRIDE, PI_CODES, RESTART, STATUS, STUCK, Bench, lane_buses, lane_levels,
                         move_misses, next_state, present_band, state_lines, unknown_bits)
from dll import model, pi_code

LANES = tuple(f"pi_{bus}{lane}" for bus in ("even", "odd", "weight") for lane in range(4))
OUTPUTS = ("band", "preset_up", "preset_dn", "pd_en", "pd_hold", *LANES, "lock", "lol", "cal_fail", "reg_rdata")

# bounds, in clk_ctrl cycles
START_CYCLES = 20
COLD_START_EDGE = 16
RELOCK_CYCLES = 1200
CAL_FAIL_CYCLES = 3000
APPLY_CYCLES = 8
SLEW_CYCLES = pi_code.CODES // 2 + 4
HOLD_LIMIT_PS = 15.0

# select moves of the lane sweep, one at each octant boundary left inward, seven each way
SWEEP_SELECT_MOVES = 14

OUT = Path(os.environ.get("LOGIC_OUT", "."))


def log(dut, text):
    dut._log.info(text)


async def hold_lock(bench, cycles):
    """Lock held with the phase error inside the limit."""
    loop = bench.loop
    falls = loop.lock_falls
    start = len(loop.errors_in_lock)
    await bench.ctrl_cycles(cycles)
    assert loop.lock_falls == falls, "lock fell while held"
    errors = loop.errors_in_lock[start + 64:]
    assert errors, "no cycles in lock after settling"
    assert max(errors) < HOLD_LIMIT_PS, f"phase error {max(errors):.1f} ps in lock"
    return max(errors)


# ---------------------------------------------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------------------------------------------

# Runs first, while every flip-flop still holds the X it had at time 0.
@cocotb.test()
async def reset_state(dut):
    bench = Bench(dut)
    await bench.start(loop=False)
    dut.rst_n.value = 0
    await Timer(4 * bench.reg_period, unit="ps")

    # count unknown output bits in reset and after release, and check the lanes hold code 0
    unknown = {}
    wrong = []
    for phase in ("in reset", "after release"):
        for address in range(16):
            dut.reg_addr.value = address
            await Timer(1000, unit="ps")
            for name in OUTPUTS:
                count = unknown_bits(getattr(dut, name))
                key = name if name != "reg_rdata" else f"reg_rdata at {address}"
                unknown[key] = max(unknown.get(key, 0), count)
        for lane in range(4):
            known = not any(unknown_bits(handle) for _, handle in lane_buses(dut, lane))
            if known and lane_levels(bench.lane_lines(lane)) != pi_code.lines(0):
                wrong.append(f"lane {lane} {phase}")
        dut.rst_n.value = 1
        await bench.ctrl_cycles(3)
    total = sum(count for key, count in unknown.items() if not key.startswith("reg_rdata"))
    total += max(count for key, count in unknown.items() if key.startswith("reg_rdata"))
    (OUT / "reset_unknowns.json").write_text(json.dumps({"reset_unknowns": total, "bits": unknown}))
    log(dut, f"unknown output bits after reset: {total}")
    assert total == 0, "unknown after reset: " + ", ".join(f"{key} {count}" for key, count in unknown.items() if count)
    assert not wrong, "lane lines other than those of code 0: " + ", ".join(wrong)


@cocotb.test()
async def reset_release_phases(dut):
    missed = []
    for step in range(8):
        bench = Bench(dut)
        ctrl_delay = step * 1000
        reg_delay = step * 4300
        release = step * 5370
        await bench.start(ctrl_delay_ps=ctrl_delay, reg_delay_ps=reg_delay, release_delay_ps=release)
        taken = await bench.until(lambda: dut.pd_en.value == 1, START_CYCLES + 4)
        edges = [edge - bench.release_edge for edge in bench.loop.cold_start_edges]
        log(dut, f"release at phase step {step}: cold start on edge {edges[:1]}, pd_en after {taken} cycles")
        if taken is None or edges[:1] != [COLD_START_EDGE]:
            missed.append(step)
        bench.loop.check_rules()
        bench.stop()
    assert not missed, f"no cold start on edge {COLD_START_EDGE} or no pd_en for phase steps {missed}"


# ---------------------------------------------------------------------------------------------------------------
# Start and tracking
# ---------------------------------------------------------------------------------------------------------------

async def cold_start(dut, fclk, band):
    bench = Bench(dut)
    await bench.start(fclk=fclk)
    first = await bench.until(lambda: bench.loop.cold_starts, START_CYCLES)
    assert first is not None, f"no cold start preset within {START_CYCLES} cycles"
    taken = await bench.lock()
    log(dut, f"{fclk / 1e9:.1f} GHz: lock after {taken} cycles in band {present_band(dut)}, "
             f"hops {[hop[1] for hop in bench.loop.hops]}")
    assert present_band(dut) == band, f"locked in band {present_band(dut)}, expected {band}"
    worst = await hold_lock(bench, 300)
    log(dut, f"largest phase error in lock {worst:.2f} ps")
    status = await bench.read(STATUS)
    assert status & (LOCK | LOL | CAL_FAIL) == LOCK, f"STATUS {status:#04x}"
    assert status >> 6 == band, f"STATUS band {status >> 6}"
    bench.loop.check_rules()


@cocotb.test()
async def cold_start_1g5(dut):
    await cold_start(dut, 1.5e9, 2)


@cocotb.test()
async def cold_start_2g0(dut):
    await cold_start(dut, 2.0e9, 1)


@cocotb.test()
async def drift_ramp(dut):
    bench = Bench(dut)
    await bench.start(fclk=1.5e9)
    await bench.lock()
    await bench.ctrl_cycles(100)
    await bench.write(STATUS, LOL | HARMONIC | STUCK | CLOCK_LOST)
    loop = bench.loop
    hops, falls, errors = len(loop.hops), loop.lock_falls, len(loop.errors_in_lock)

    # 27 C down to -20 C and up to 40 C, 1 K every 40 cycles
    temps = [27.0 - step * 0.025 for step in range(1880)] + [-20.0 + step * 0.025 for step in range(2400)]
    for temp in temps:
        loop.core.temp = temp
        await bench.ctrl_cycles(1)
    moves = [hop[1] for hop in loop.hops[hops:]]
    worst = max(loop.errors_in_lock[errors:], default=float("nan"))
    log(dut, f"hops in the ramp {moves}, lock falls {loop.lock_falls - falls}, largest phase error {worst:.2f} ps")
    status = await bench.read(STATUS)
    assert 1 in moves and -1 in moves, f"hops {moves}, a hop up and a hop down expected"
    assert all(hop[2] for hop in loop.hops[hops:]), "hop made out of lock"
    assert loop.lock_falls == falls, "lock fell in the ramp"
    assert not status & LOL, f"lol set, STATUS {status:#04x}"
    loop.check_rules()


@cocotb.test()
async def order_ok_drop(dut):
    bench = Bench(dut)
    await bench.start(fclk=2.0e9)
    await bench.lock()
    await bench.ctrl_cycles(50)
    loop = bench.loop

    # phase order lost for four cycles
    loop.core.order_override = False
    await bench.ctrl_cycles(4)
    loop.core.order_override = None
    assert loop.lock_falls == 1, "lock still high"
    await bench.reg_cycles(4)
    status = await bench.read(STATUS)
    log(dut, f"STATUS after the drop {status:#04x}")
    assert status & LOL and status & HARMONIC, f"lol or harmonic clear, STATUS {status:#04x}"

    # auto_restart relocks
    taken = await bench.lock(RELOCK_CYCLES)
    log(dut, f"relocked after {taken} cycles")

    # without auto_restart it waits for restart
    await bench.write(CTRL, ENABLE)
    await bench.write(STATUS, LOL | HARMONIC)
    await bench.ctrl_cycles(50)
    starts = len(loop.cold_starts)
    loop.core.order_override = False
    await bench.ctrl_cycles(4)
    loop.core.order_override = None
    await bench.ctrl_cycles(300)
    assert loop.lock_falls == 2 and dut.lock.value == 0, "lock not lost, or regained without restart"
    assert len(loop.cold_starts) == starts, "cold start without auto_restart"
    await bench.write(CTRL, ENABLE | RESTART)
    taken = await bench.lock(RELOCK_CYCLES)
    log(dut, f"relocked {taken} cycles after restart")
    assert len(loop.cold_starts) == starts + 1, "restart made no cold start"
    loop.check_rules()


@cocotb.test()
async def stuck_in_lock(dut):
    # A delay coefficient ten times the design's lets a ramp push the lock point past band 0.
    bench = Bench(dut)
    await bench.start(fclk=2.0e9, params=model.design(temp_coeff=(1.0e-2, 0.0)))
    await bench.lock()
    loop = bench.loop
    for step in range(2000):
        loop.core.temp = min(27.0 + step * 0.05, 100.0)
        await bench.ctrl_cycles(1)
        if loop.lock_falls:
            break
    log(dut, f"lock fell after {step} ramp cycles in band {present_band(dut)}, hops "
             f"{[hop[1] for hop in loop.hops]}")
    assert loop.lock_falls == 1, "lock never fell"
    await bench.reg_cycles(4)
    status = await bench.read(STATUS)
    log(dut, f"STATUS {status:#04x}")
    assert status & LOL and status & STUCK, f"lol or stuck clear, STATUS {status:#04x}"
    assert not status & HARMONIC, f"harmonic set, STATUS {status:#04x}"
    loop.check_rules()


@cocotb.test()
async def stuck_below_range(dut):
    # 1.0 GHz needs more delay than band 3 gives at V_hi
    bench = Bench(dut)
    await bench.start(fclk=1.0e9)
    loop = bench.loop
    taken = await bench.until(lambda: dut.cal_fail.value == 1, CAL_FAIL_CYCLES)
    log(dut, f"cal_fail after {taken} cycles, cold starts {len(loop.cold_starts)}, band {present_band(dut)}")
    assert taken is not None, f"no cal_fail within {CAL_FAIL_CYCLES} cycles"
    assert len(loop.cold_starts) == 3, f"{len(loop.cold_starts)} cold starts, 3 expected"
    assert loop.lock_rises == 0, "lock declared"
    await bench.reg_cycles(4)
    status = await bench.read(STATUS)
    assert status & CAL_FAIL and not status & LOL, f"STATUS {status:#04x}"
    strobes = len(loop.hops) + len(loop.cold_starts)
    await bench.ctrl_cycles(200)
    assert len(loop.hops) + len(loop.cold_starts) == strobes, "presets after cal_fail"
    loop.check_rules()


@cocotb.test()
async def cal_fail_band_gap(dut):
    # beta 15 % low leaves 1.5 GHz in the gap between bands 2 and 3
    bench = Bench(dut)
    await bench.start(fclk=1.5e9, params=model.design(beta_scale=0.85))
    loop = bench.loop
    taken = await bench.until(lambda: dut.cal_fail.value == 1, CAL_FAIL_CYCLES)
    log(dut, f"cal_fail after {taken} cycles, cold starts {len(loop.cold_starts)}, "
             f"hops {[hop[1] for hop in loop.hops]}")
    assert taken is not None, f"no cal_fail within {CAL_FAIL_CYCLES} cycles"
    assert loop.lock_rises == 0, "lock declared"
    strobes = len(loop.hops) + len(loop.cold_starts)
    await bench.ctrl_cycles(200)
    assert len(loop.hops) + len(loop.cold_starts) == strobes, "presets after cal_fail"

    # restart clears cal_fail and starts again
    await bench.write(CTRL, ENABLE | RESTART | AUTO_RESTART)
    cleared = await bench.until(lambda: dut.cal_fail.value == 0, APPLY_CYCLES + 4)
    assert cleared is not None, "restart did not clear cal_fail"
    await bench.ctrl_cycles(2)
    assert len(loop.cold_starts) == 4, "restart made no cold start"
    loop.check_rules()


@cocotb.test()
async def harmonic_start(dut):
    bench = Bench(dut)
    await bench.start(fclk=2.0e9)
    loop = bench.loop
    loop.core.order_override = False
    taken = await bench.until(lambda: dut.cal_fail.value == 1, CAL_FAIL_CYCLES)
    log(dut, f"order_ok low from the start: cal_fail after {taken} cycles, cold starts {len(loop.cold_starts)}")
    assert taken is not None, f"no cal_fail within {CAL_FAIL_CYCLES} cycles"
    assert len(loop.cold_starts) == 3, f"{len(loop.cold_starts)} cold starts, 3 expected"
    assert loop.lock_rises == 0, "lock declared"
    await bench.reg_cycles(4)
    status = await bench.read(STATUS)
    assert status & CAL_FAIL and not status & (LOL | HARMONIC), f"STATUS {status:#04x}"
    loop.check_rules()


@cocotb.test()
async def window_loss(dut):
    # vctrl held above V_hi stands for a pump stuck sourcing
    bench = Bench(dut)
    await bench.start(fclk=2.0e9)
    await bench.lock()
    await bench.ctrl_cycles(50)
    loop = bench.loop
    hops = len(loop.hops)
    loop.force_vctrl = loop.core.params.v_hi + 0.05
    taken = await bench.until(lambda: loop.lock_falls, 40)
    loop.force_vctrl = None
    log(dut, f"lock fell {taken} cycles after vctrl was held high, hops {[hop[1] for hop in loop.hops[hops:]]}")
    assert taken is not None, "lock never fell"
    assert [hop[1] for hop in loop.hops[hops:]] == [1], "one hop up expected"
    assert taken >= 2 + 1 + 8 + 16, f"lock fell after {taken} cycles, before the window check ended"
    await bench.reg_cycles(4)
    status = await bench.read(STATUS)
    log(dut, f"STATUS {status:#04x}")
    assert status & LOL and not status & (HARMONIC | STUCK | CLOCK_LOST), f"STATUS {status:#04x}"
    await bench.lock(RELOCK_CYCLES)
    loop.check_rules()


@cocotb.test()
async def enable_and_override(dut):
    bench = Bench(dut)
    await bench.start(fclk=2.0e9)
    await bench.lock()
    loop = bench.loop

    # enable cleared: detector off, no lock, no lol
    await bench.write(CTRL, AUTO_RESTART)
    stopped = await bench.until(lambda: dut.pd_en.value == 0 and dut.lock.value == 0, APPLY_CYCLES + 4)
    assert stopped is not None, "enable 0 did not stop the controller"
    await bench.ctrl_cycles(50)
    assert dut.pd_en.value == 0, "pd_en back on while disabled"
    status = await bench.read(STATUS)
    log(dut, f"enable 0: pd_en {dut.pd_en.value}, lock {dut.lock.value}, STATUS {status:#04x}")
    assert not status & LOL, f"lol set by enable 0, STATUS {status:#04x}"

    # band override: the band follows BAND, no hops
    loop.band_free = True
    await bench.write(BAND, 2)
    await bench.write(CTRL, ENABLE | AUTO_RESTART | OVERRIDE)
    moved = await bench.until(lambda: dut.pd_en.value == 1, START_CYCLES + APPLY_CYCLES)
    assert moved is not None, "no start with the override"
    await bench.ctrl_cycles(100)
    assert present_band(dut) == 2, f"band {present_band(dut)} with override 2"
    hops = len(loop.hops)
    await bench.write(BAND, 3)
    await bench.ctrl_cycles(APPLY_CYCLES + 100)
    assert present_band(dut) == 3, f"band {present_band(dut)} with override 3"
    assert len(loop.hops) == hops, "hop made with the override"
    log(dut, f"override: band {present_band(dut)}, no hops")
    await bench.reg_cycles(4)
    assert await bench.read(BAND) == 3, "BAND does not read the present band"

    # override off: cold start and lock in band 1
    await bench.write(CTRL, ENABLE | AUTO_RESTART | RESTART)
    await bench.until(lambda: dut.pd_en.value == 0, APPLY_CYCLES + 4)
    loop.band_free = False
    await bench.lock(RELOCK_CYCLES)
    await bench.ctrl_cycles(20)
    assert present_band(dut) == 1, f"band {present_band(dut)} after the override"
    assert await bench.read(CTRL) == ENABLE | AUTO_RESTART, "CTRL reads back wrong"
    loop.check_rules()


# ---------------------------------------------------------------------------------------------------------------
# Register transfers
# ---------------------------------------------------------------------------------------------------------------

async def gap_after_writes(dut, count):
    bench = Bench(dut)
    await bench.start(fclk=2.0e9)
    await bench.lock()
    loop = bench.loop
    for index in range(count):
        await bench.write(PI_CODES[0], 0x11 + 7 * index)
        await bench.reg_cycles(3)
    await bench.write(PI_CODES[2], 0x5a)
    await bench.reg_cycles(4)
    codes = bench.codes()
    applied = dict(loop.applied)
    assert codes == (0x11 + 7 * (count - 1), 0, 0x5a, 0), f"codes {codes} before the gap"
    assert applied["pi_code0"] == count and applied["pi_code2"] == 1, f"applied {applied}"
    registers = [await bench.read(address) for address in (CTRL, LOCK_COUNT, *PI_CODES)]

    # 100 ns without clk_ctrl
    starts = len(loop.cold_starts)
    fall = await bench.clock_gap()
    taken = await bench.until(lambda: len(loop.cold_starts) > starts, START_CYCLES)
    assert taken is not None, f"no cold start within {START_CYCLES} cycles after clock_lost fell"
    edge = loop.cold_start_edges[-1] - fall
    assert edge == COLD_START_EDGE, f"cold start on edge {edge} after clock_lost fell"
    taken = await bench.lock(RELOCK_CYCLES)
    log(dut, f"gap after {count} writes: relocked after {taken} cycles")
    assert bench.codes() == codes, f"codes {bench.codes()} after the gap, {codes} before"
    assert loop.applied == applied, f"applied {loop.applied} after the gap, {applied} before"
    after = [await bench.read(address) for address in (CTRL, LOCK_COUNT, *PI_CODES)]
    assert after == registers, f"registers {after} after the gap, {registers} before"
    status = await bench.read(STATUS)
    assert status & CLOCK_LOST and status & LOL, f"STATUS {status:#04x}"
    loop.check_rules()


@cocotb.test()
async def clock_gap_odd_writes(dut):
    await gap_after_writes(dut, 3)


@cocotb.test()
async def clock_gap_even_writes(dut):
    await gap_after_writes(dut, 4)


@cocotb.test()
async def successive_writes(dut):
    bench = Bench(dut)
    await bench.start(fclk=2.0e9)
    await bench.lock()
    loop = bench.loop
    applied = dict(loop.applied)

    # six writes in six reg_clk cycles, two of them to one register
    await bench.write_burst([(PI_CODES[0], 0x21), (PI_CODES[1], 0x32), (PI_CODES[2], 0x43), (PI_CODES[3], 0x54),
                             (LOCK_COUNT, 40), (LOCK_COUNT, 48)])
    await bench.reg_cycles(8)
    counts = {name: loop.applied[name] - applied[name] for name in applied}
    log(dut, f"applied {counts}")
    assert bench.codes() == (0x21, 0x32, 0x43, 0x54), f"codes {bench.codes()}"
    assert counts == {"ctrl": 0, "band": 0, "lock_count": 2, "pi_code0": 1, "pi_code1": 1, "pi_code2": 1,
                      "pi_code3": 1}, f"applied {counts}"
    assert int(dut.u_transfer_lock_count.q.value) == 48, "LOCK_COUNT not applied"
    assert await bench.read(LOCK_COUNT) == 48
    loop.check_rules()


@cocotb.test()
async def writes_without_clock(dut):
    bench = Bench(dut)
    await bench.start(fclk=2.0e9)
    await bench.lock()
    loop = bench.loop
    applied = dict(loop.applied)

    # clock gone, then writes
    await FallingEdge(dut.clk_ctrl)
    bench.stop_ctrl_clock()
    await Timer(50_000, unit="ps")
    dut.clock_lost.value = 1
    await bench.write_burst([(PI_CODES[0], 0x0f), (PI_CODES[1], 0x1e), (PI_CODES[2], 0x2d), (PI_CODES[3], 0x3c),
                             (LOCK_COUNT, 24)])
    await bench.reg_cycles(6)
    assert loop.applied == applied, "applied without clk_ctrl"
    bench.start_ctrl_clock()
    await Timer(2000, unit="ps")
    dut.clock_lost.value = 0

    await bench.ctrl_cycles(APPLY_CYCLES + 8)
    counts = {name: loop.applied[name] - applied[name] for name in applied}
    log(dut, f"applied after the clock returned {counts}")
    assert bench.codes() == (0x0f, 0x1e, 0x2d, 0x3c), f"codes {bench.codes()}"
    assert counts == {"ctrl": 0, "band": 0, "lock_count": 1, "pi_code0": 1, "pi_code1": 1, "pi_code2": 1,
                      "pi_code3": 1}, f"applied {counts}"
    assert int(dut.u_transfer_lock_count.q.value) == 24, "LOCK_COUNT not applied"
    taken = await bench.lock(RELOCK_CYCLES)
    log(dut, f"relocked after {taken} cycles")
    loop.check_rules()


@cocotb.test()
async def short_loss_pulse(dut):
    bench = Bench(dut)
    await bench.start(fclk=2.0e9, reg_period_ps=40000)
    await bench.lock()
    await bench.write(STATUS, LOL | HARMONIC | STUCK | CLOCK_LOST)
    status = await bench.read(STATUS)
    assert not status & LOL, f"lol set before the pulse, STATUS {status:#04x}"

    # 12 ns of clock_lost between reg_clk edges
    await FallingEdge(dut.reg_clk)
    await Timer(5000, unit="ps")
    dut.clock_lost.value = 1
    await Timer(12000, unit="ps")
    dut.clock_lost.value = 0
    assert dut.lock.value == 0, "lock still high"
    await bench.reg_cycles(4)
    status = await bench.read(STATUS)
    log(dut, f"STATUS after the pulse {status:#04x}")
    assert dut.lol.value == 1 and status & LOL and status & CLOCK_LOST, f"STATUS {status:#04x}"

    # write 1 to clear
    await bench.write(STATUS, LOL | CLOCK_LOST)
    status = await bench.read(STATUS)
    assert not status & (LOL | CLOCK_LOST), f"not cleared, STATUS {status:#04x}"
    await bench.lock(RELOCK_CYCLES)
    bench.loop.check_rules()


@cocotb.test()
async def unrelated_clocks(dut):
    # clk_ctrl 10.667 ns against reg_clk 23.9 ns
    bench = Bench(dut)
    await bench.start(fclk=1.5e9, reg_period_ps=23900)
    await bench.lock()
    loop = bench.loop
    applied = dict(loop.applied)
    expected = [0, 0, 0, 0]
    others = [await bench.read(address) for address in (CTRL, LOCK_COUNT)]
    wrong = []
    for index in range(48):
        lane = index % 4
        old, new = expected[lane], (0x2b * (index + 1) + lane) & 0x7f
        if new == old:
            new ^= 0x7f
        start = len(loop.codes)
        if index:
            await Timer(370 * index % bench.reg_period, unit="ps")
        await bench.write(PI_CODES[lane], new)
        await bench.ctrl_cycles(APPLY_CYCLES)
        seen = loop.codes[start - 1:] if start else loop.codes
        for codes in seen:
            if codes[lane] not in (old, new):
                wrong.append(f"lane {lane} code {codes[lane]:#04x} between {old:#04x} and {new:#04x}")
            for other in range(4):
                if other != lane and codes[other] != expected[other]:
                    wrong.append(f"lane {other} moved to {codes[other]:#04x} in a write to lane {lane}")
        if bench.codes()[lane] != new:
            wrong.append(f"lane {lane} holds {bench.codes()[lane]:#04x}, {new:#04x} written")
        expected[lane] = new
    counts = {name: loop.applied[name] - applied[name] for name in applied}
    log(dut, f"48 writes at swept phase, applied {counts}, {len(wrong)} wrong")
    assert not wrong, "; ".join(wrong[:4])
    assert [counts[f"pi_code{lane}"] for lane in range(4)] == [12] * 4, f"applied {counts}"
    assert [await bench.read(address) for address in (CTRL, LOCK_COUNT)] == others, "other registers moved"
    loop.check_rules()


# ---------------------------------------------------------------------------------------------------------------
# Lane lines
# ---------------------------------------------------------------------------------------------------------------

async def lane_bench(dut):
    """A bench started at 2.0 GHz with a 50 MHz reg_clk, three reg_clk cycles on."""
    bench = Bench(dut)
    await bench.start(fclk=2.0e9, reg_period_ps=20000)
    await bench.reg_cycles(3)
    return bench, bench.loop


@cocotb.test()
async def lane_code_sweep(dut):
    bench, loop = await lane_bench(dut)
    lane = 2

    # every code up, across the end of the turn both ways, then every code down
    codes = [*range(1, pi_code.CODES), 0, pi_code.CODES - 1, *range(pi_code.CODES - 2, -1, -1)]
    wrong = []
    moves = selects = 0
    old, state = 0, pi_code.start(0)
    for new in codes:
        before = bench.lane_lines(lane)
        start = len(loop.lines)
        await bench.write(PI_CODES[lane], new)
        await bench.ctrl_cycles(APPLY_CYCLES)
        after = bench.lane_lines(lane)
        states = pi_code.step(state, new)
        expected = [state_lines(each) for each in states]

        # check each move, then the lines passed in turn on successive edges
        seen = [before, *(lines[lane] for lines in loop.lines[start:])]
        changes = [(cycle, previous, lines) for cycle, (previous, lines) in enumerate(zip(seen, seen[1:]))
                   if lines != previous]
        for _, previous, lines in changes:
            wrong += [f"code {old} to {new}: {miss}" for miss in move_misses(previous, lines)]
        if [lines for _, _, lines in changes] != expected:
            wrong.append(f"code {old} to {new}: {len(changes)} move{'s' * (len(changes) != 1)} to {after}, "
                         f"{expected} expected")
        elif changes[-1][0] - changes[0][0] != len(changes) - 1:
            wrong.append(f"code {old} to {new}: lines moved on cycles {[cycle for cycle, _, _ in changes]}")

        # check the decode of the code reached and the quiet lanes
        if lane_levels(after) != pi_code.levels(states[-1]):
            wrong.append(f"code {new}: lines {after}, {expected[-1]} expected")
        if any(lines[other] != LANE_LINES[0] for lines in loop.lines[start:] for other in range(4) if other != lane):
            wrong.append(f"code {new}: another lane moved")
        moves += len(changes)
        selects += len(states) - 1
        old, state = new, states[-1]

    log(dut, f"lane {lane}: {len(codes)} steps of one code written, lines moved in {moves} cycles, "
             f"{selects} of them a select first, {len(wrong)} wrong")
    assert not wrong, "; ".join(wrong[:4])
    assert selects == SWEEP_SELECT_MOVES, f"{selects} select moves, {SWEEP_SELECT_MOVES} expected"
    assert moves == len(codes) + SWEEP_SELECT_MOVES, f"lines moved in {moves} cycles"
    assert await bench.read(PI_CODES[lane]) == 0, "PI_CODE does not read back the last code"
    loop.check_rules()


def walk(start, steps, direction):
    """Codes from start, one step at a time up (1) or down (-1), round the turn."""
    return [(start + direction * step) % pi_code.CODES for step in range(steps + 1)]


def visited(codes):
    """Codes in the order a path passes them, each once however many cycles it holds."""
    return [code for index, code in enumerate(codes) if index == 0 or code != codes[index - 1]]


def model_path(state, codes):
    """Lane states, one a cycle, that pi_code gives from a state with the written code of each cycle."""
    states = [state]
    for written in codes[:-1]:
        states.append(next_state(states[-1], written))
    return states


async def follow(bench, lane, start, first, written):
    """Written codes, present codes and states of a lane, one a cycle, from the cycle that applies the first code
    written since start to the arrival at the last code written, and the index of the cycle that applies the
    last."""
    loop = bench.loop
    await bench.ctrl_cycles(APPLY_CYCLES)
    arrived = await bench.until(lambda: bench.codes()[lane] == written and bench.present_codes()[lane] == written,
                                SLEW_CYCLES)
    assert arrived is not None, f"lane {lane} present code {bench.present_codes()[lane]}, {written} written"
    await bench.ctrl_cycles(1)
    codes = [row[lane] for row in loop.codes[start:]]
    present = [row[lane] for row in loop.present_codes[start:]]
    states = [row[lane] for row in loop.states[start:]]
    begin = codes.index(first)
    last = codes.index(written, begin)
    end = present.index(written, last) + 1
    return codes[begin:end], present[begin:end], states[begin:end], last - begin


def slew_misses(loop, lane, start):
    """Misses of each cycle's move in a slew, and of the other lanes' hold."""
    misses = []
    seen = [lines[lane] for lines in loop.lines[start - 1:]]
    for before, after in zip(seen, seen[1:]):
        misses += move_misses(before, after)
    if any(lines[other] != LANE_LINES[0] for lines in loop.lines[start:] for other in range(4) if other != lane):
        misses.append("another lane moved")
    return misses


@cocotb.test()
async def lane_code_jump(dut):
    bench, loop = await lane_bench(dut)
    lane = 1

    # write the present code, then jump across the end of the turn both ways and by 64 codes both ways
    # Each row gives the code written, the steps and their direction, and the cycles, one more than the steps for
    # every octant boundary that the path leaves toward a select its idle bus does not show.
    jumps = ((0, 0, 0, 0), (70, 58, -1, 62), (5, 63, 1, 67), (10, 5, 1, 5), (74, 64, 1, 68), (10, 64, 1, 68))
    wrong = []
    old, state = 0, pi_code.start(0)
    for written, steps, direction, cycles in jumps:
        start = len(loop.states)
        count = loop.applied[f"pi_code{lane}"]
        await bench.write(PI_CODES[lane], written)
        codes, present, states, _ = await follow(bench, lane, start, written, written)
        expected = model_path(state, codes)
        log(dut, f"code {old} to {written}: {len(present) - 1} cycles, through {present[:3]} ... {present[-3:]}")
        if loop.applied[f"pi_code{lane}"] != count + 1:
            wrong.append(f"code {old} to {written}: write not applied once")
        if len(present) - 1 != cycles or visited(present) != walk(old, steps, direction):
            wrong.append(f"code {old} to {written}: {len(present) - 1} cycles through {visited(present)[:4]}, "
                         f"{cycles} expected through {walk(old, steps, direction)[:4]}")
        elif states != expected:
            index = next(index for index, (found, model) in enumerate(zip(states, expected)) if found != model)
            wrong.append(f"code {old} to {written}: state {states[index]} in cycle {index}, {expected[index]} "
                         "expected")
        wrong += [f"code {old} to {written}: {miss}" for miss in slew_misses(loop, lane, start)]
        old, state = written, expected[-1]
    assert not wrong, "; ".join(wrong[:4])

    # turn back on the way from 10 down to 100
    start = len(loop.states)
    await bench.write(PI_CODES[lane], 100)
    passed = await bench.until(lambda: bench.present_codes()[lane] == 118, APPLY_CYCLES + 21)
    assert passed is not None, f"lane {lane} present code {bench.present_codes()[lane]}, 118 expected on the way"
    await bench.write(PI_CODES[lane], 0)
    codes, present, states, last = await follow(bench, lane, start, 100, 0)
    turn = present[last]
    expected = model_path(state, codes)
    log(dut, f"code 10 to 100, turned at {turn} to 0: {len(present) - 1} cycles")
    if states != expected or not 100 < turn < 118:
        wrong.append(f"code 10 to 100 then 0: turned at {turn}, {len(present) - 1} cycles, {len(expected) - 1} "
                     f"expected")
    if visited(present) != walk(10, (10 - turn) % pi_code.CODES, -1) + walk(turn, -turn % pi_code.CODES, 1)[1:]:
        wrong.append(f"code 10 to 100 then 0: through {visited(present)}")
    wrong += [f"code 10 to 100 then 0: {miss}" for miss in slew_misses(loop, lane, start)]
    log(dut, f"lane {lane}: {len(jumps) + 2} codes written, {len(wrong)} wrong")
    assert not wrong, "; ".join(wrong[:4])
    assert await bench.read(PI_CODES[lane]) == 0, "PI_CODE does not read back the last code"
    loop.check_rules()
