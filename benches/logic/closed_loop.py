"""dll_ctrl closed around the loop model"""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from dll import band_bus, model, pi_code

# register map
CTRL, BAND, STATUS, LOCK_COUNT = 0, 1, 2, 3
PI_CODES = (4, 5, 6, 7)
ENABLE, RESTART, AUTO_RESTART, OVERRIDE = 0x01, 0x02, 0x04, 0x08
LOCK, LOL, CAL_FAIL, HARMONIC, STUCK, CLOCK_LOST = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20

# transfer instances, whose applied strobes count the writes taken
CHANNELS = {"ctrl": "u_transfer_ctrl", "band": "u_transfer_band", "lock_count": "u_transfer_lock_count",
            "pi_code0": "g_pi[0].u_transfer_pi_code", "pi_code1": "g_pi[1].u_transfer_pi_code",
            "pi_code2": "g_pi[2].u_transfer_pi_code", "pi_code3": "g_pi[3].u_transfer_pi_code"}


def bus_values(levels):
    """The even, odd and weight buses of a lane, each as one number, from the levels of its lines."""
    return tuple(sum(levels[f"{bus}{index}"] << index for index in range(width))
                 for bus, width in (("even", 4), ("odd", 4), ("weight", pi_code.UNITS)))


# lane lines of every code held long, as the even, odd and weight buses read
LANE_LINES = tuple(bus_values(pi_code.lines(code)) for code in range(pi_code.CODES))

# bounds, in clk_ctrl cycles
LOCK_CYCLES = 800


def ctrl_period_ps(fclk):
    # round to an even number of ps, because the clock needs two equal halves
    return 2 * int(round(8e12 / fclk))


def present_band(dut):
    return band_bus.number(int(dut.band.value))


def unknown_bits(handle):
    return sum(bit in "xXzZuUwW-" for bit in str(handle.value))


def probe(dut, path):
    handle = dut
    for part in path.split("."):
        if "[" in part:
            name, index = part[:-1].split("[")
            handle = getattr(handle, name)[int(index)]
        else:
            handle = getattr(handle, part)
    return handle


def lane_code(dut, lane):
    """The lane's written code as its transfer applies it."""
    return probe(dut, CHANNELS[f"pi_code{lane}"]).q


def present_code(dut, lane):
    """The code the lane's lines show, which steps toward the written code."""
    return probe(dut, f"g_pi[{lane}].u_decode.present_code")


def slew_step(present, written):
    """The next code: one step toward the written code the shorter way round, a tie of 64 steps up."""
    distance = (written - present) % pi_code.CODES
    if distance == 0:
        return present
    return (present + (1 if distance <= pi_code.CODES // 2 else -1)) % pi_code.CODES


def next_state(state, written):
    """The lane state one clk_ctrl cycle on: held at the written code, otherwise the first state of the step."""
    code = slew_step(state[0], written)
    return state if code == state[0] else pi_code.step(state, code)[0]


def state_lines(state):
    """The even, odd and weight buses of a lane state as pi_code.levels gives them."""
    return bus_values(pi_code.levels(state))


def lane_state(code, lines):
    """The lane state (code, even select, odd select) of a present code and its lines, None for a select that is
    not one-hot."""
    if any(value <= 0 or value & (value - 1) for value in lines[:2]):
        return None
    return (code, *(value.bit_length() - 1 for value in lines[:2]))


def move_misses(before, after):
    """Misses of one cycle's move of a lane's lines (even, odd, weight): none, a select pair alone on a bus carrying
    no weight before or after, or a single weight line alone."""
    weights = bin(before[2] ^ after[2]).count("1")
    moved = [bus for bus, index in (("even", 0), ("odd", 1)) if before[index] != after[index]]
    if weights and moved:
        return [f"{' and '.join(moved)} select and {weights} weight line{'s' * (weights > 1)} moved in one cycle"]
    if weights > 1:
        return [f"{weights} weight lines moved"]
    if len(moved) > 1:
        return ["both selects moved in one cycle"]
    misses = []
    odd_units = bin(before[2]).count("1")
    for bus in moved:
        index, units = (0, pi_code.UNITS - odd_units) if bus == "even" else (1, odd_units)
        falls, rises = before[index] & ~after[index], after[index] & ~before[index]
        if bin(falls).count("1") != 1 or bin(rises).count("1") != 1:
            misses.append(f"{bus} select moved from {before[index]:04b} to {after[index]:04b}")
        if units:
            misses.append(f"{bus} select moved with {units} of the {pi_code.UNITS} units on its bus")
    return misses


def lane_buses(dut, lane):
    """Names and handles of the lane's even, odd and weight buses."""
    return tuple((f"pi_{bus}{lane}", getattr(dut, f"pi_{bus}{lane}")) for bus in ("even", "odd", "weight"))


def lane_levels(lines):
    """The even, odd and weight buses of a lane as pi_code.lines gives them."""
    levels = {}
    for bus, value, width in zip(("even", "odd", "weight"), lines, (4, 4, pi_code.UNITS)):
        levels.update({f"{bus}{index}": value >> index & 1 for index in range(width)})
    return levels


class Loop:
    """The model's Core stepped one clk_ctrl cycle at every falling edge, with the port rules checked.

    Each cycle drives the Core with the controller's outputs of that cycle, and the comparator and order outputs
    it returns are what the next rising edge sees. With detail off, the transfer strobes, the lane codes and lines
    and the clk_ctrl edges are not watched, which saves time in long runs. With detail on, every cycle checks that
    each lane's lines are the levels of a lane state, and that the state moved from that of the cycle before as
    pi_code.step gives it toward the written code of the cycle before: held once there, a select pair alone on a bus
    without weight, or one step of one code with a single weight line. With a trace, every cycle adds a row of
    (band, preset_up, preset_dn, lock, vctrl, temperature), and the Core's errors hold 16 entries a row.
    """

    def __init__(self, dut, core, detail=True, trace=False):
        self.dut = dut
        self.core = core
        self.detail = detail
        self.trace = [] if trace else None
        self.before_cycle = None
        self.cycle = 0
        self.rule_misses = []
        self.hops = []
        self.cold_starts = []
        self.cold_start_edges = []
        self.edges = 0
        self.lock_falls = 0
        self.lock_rises = 0
        self.applied = dict.fromkeys(CHANNELS, 0)
        self.codes = []
        self.present_codes = []
        self.lines = []
        self.states = []
        self.errors_in_lock = []
        self.force_vctrl = None
        self.band_free = False
        self.band = None
        self.bus = None
        self.strobe_before = False
        self.lock_before = False
        self.last = None
        self.tasks = []
        self.channels = {name: probe(dut, path).applied for name, path in CHANNELS.items()} if detail else {}
        self.code_handles = [lane_code(dut, lane) for lane in range(4)] if detail else []
        self.present_handles = [present_code(dut, lane) for lane in range(4)] if detail else []
        self.line_handles = [lane_buses(dut, lane) for lane in range(4)] if detail else []

    def start(self):
        self.tasks = [cocotb.start_soon(self.run())]
        if self.detail:
            self.tasks.append(cocotb.start_soon(self.count_edges()))

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    def miss(self, text):
        if len(self.rule_misses) < 5:
            self.rule_misses.append(f"cycle {self.cycle}: {text}")
        else:
            self.rule_misses.append(None)

    def read(self, name, handle=None):
        value = (getattr(self.dut, name) if handle is None else handle).value
        if not value.is_resolvable:
            self.miss(f"{name} is {value}")
            return 0
        return int(value)

    async def count_edges(self):
        while True:
            await RisingEdge(self.dut.clk_ctrl)
            self.edges += 1

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_ctrl)
            self.cycle += 1
            bus = self.read("band")
            band = band_bus.number(bus)
            up, down = self.read("preset_up"), self.read("preset_dn")
            enable, hold = self.read("pd_en"), self.read("pd_hold")
            lock = self.read("lock")
            strobe = bool(up or down)

            # port rules
            if strobe and not (up and down) and self.bus is not None and bin(bus ^ self.bus).count("1") != 1:
                self.miss(f"hop moved the band bus from {self.bus:02b} to {bus:02b}")
            if hold != strobe:
                self.miss(f"pd_hold {hold} with preset_up {up} and preset_dn {down}")
            if strobe and self.strobe_before:
                self.miss("preset strobe longer than one cycle")
            if self.band is not None and band != self.band and not self.band_free:
                if up and down:
                    if band != 0:
                        self.miss(f"cold start preset in band {band}")
                elif up and band != self.band + 1:
                    self.miss(f"preset_up with band {self.band} to {band}")
                elif down and band != self.band - 1:
                    self.miss(f"preset_dn with band {self.band} to {band}")
                elif not strobe and enable:
                    self.miss(f"band {self.band} to {band} without a preset")
            self.strobe_before = strobe
            self.band = band
            self.bus = bus

            # events
            if up and down:
                self.cold_starts.append(self.cycle)
                self.cold_start_edges.append(self.edges)
            elif strobe:
                self.hops.append((self.cycle, 1 if up else -1, bool(lock)))
            if lock and not self.lock_before:
                self.lock_rises += 1
            if self.lock_before and not lock:
                self.lock_falls += 1
            self.lock_before = bool(lock)
            if self.detail:
                for name, handle in self.channels.items():
                    if str(handle.value) == "1":
                        self.applied[name] += 1
                self.check_lanes()

            # model for the cycle just begun
            if self.before_cycle is not None:
                self.before_cycle(self.cycle)
            out = self.core.clock_cycle(band=band, preset_up=bool(up), preset_dn=bool(down), pd_en=bool(enable),
                                        pd_hold=bool(hold))
            if self.force_vctrl is not None:
                params = self.core.params
                self.core.vctrl = self.force_vctrl
                out.cmp_hi, out.cmp_lo = self.force_vctrl > params.v_hi, self.force_vctrl < params.v_lo
            self.last = out
            if lock:
                self.errors_in_lock.append(float(out.error_ps))
            if self.trace is not None:
                self.trace.append((band, up, down, lock, float(out.vctrl), float(self.core.temp)))
            dut.cmp_hi.value = int(bool(out.cmp_hi))
            dut.cmp_lo.value = int(bool(out.cmp_lo))
            dut.order_ok.value = int(bool(out.order_ok))

    def check_lanes(self):
        """Record the written codes and the states and lines of every lane, and check each lane's move."""
        codes = tuple(self.read(f"lane {lane} code", handle) for lane, handle in enumerate(self.code_handles))
        present = tuple(self.read(f"lane {lane} present code", handle)
                        for lane, handle in enumerate(self.present_handles))
        lines = tuple(tuple(self.read(name, handle) for name, handle in buses) for buses in self.line_handles)
        states = tuple(lane_state(code, found) for code, found in zip(present, lines))

        # check the lines against the levels of the state they show
        for lane, (code, state, found) in enumerate(zip(present, states, lines)):
            if state is None:
                self.miss(f"lane {lane} selects {found[0]:04b} and {found[1]:04b} with present code {code}")
            elif found != state_lines(state):
                self.miss(f"lane {lane} lines {found} with present code {code}, {state_lines(state)} expected")

        # check each lane's move against the step toward the code written the cycle before
        if self.states:
            rows = zip(self.states[-1], self.codes[-1], self.lines[-1], states, lines)
            for lane, (before, written, old_lines, state, found) in enumerate(rows):
                if before is None or state is None:
                    continue
                expected = next_state(before, written)
                misses = move_misses(old_lines, found)
                if state[0] != expected[0]:
                    steps = min((state[0] - before[0]) % pi_code.CODES, (before[0] - state[0]) % pi_code.CODES)
                    self.miss(f"lane {lane} present code {before[0]} to {state[0]} ({steps} steps) with code "
                              f"{written} written, {expected[0]} expected")
                elif misses:
                    self.miss(f"lane {lane} at code {state[0]}: {misses[0]}")
                elif state != expected:
                    self.miss(f"lane {lane} state {before} to {state} with code {written} written, {expected} "
                              "expected")
        self.codes.append(codes)
        self.present_codes.append(present)
        self.lines.append(lines)
        self.states.append(states)

    def check_rules(self):
        assert not self.rule_misses, f"{len(self.rule_misses)} port rule misses, first: " + "; ".join(
            text for text in self.rule_misses if text)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.loop = None
        self.ctrl_clock = None
        self.reg_clock = None
        self.ctrl_period = 8000
        self.reg_period = 40000
        self.release_edge = None

    async def start(self, fclk=2.0e9, params=None, temp=27.0, reg_period_ps=40000, ctrl_delay_ps=0,
                    reg_delay_ps=0, release_delay_ps=0, loop=True, detail=True, trace=False,
                    clock_held=False):
        """Clocks running, reset held and released, the loop closed from the first edge.

        With clock_held, clk_ctrl stays stopped and clock_lost high through the release, as before the forwarded
        clock arrives, so that registers can be written before the controller starts (see clock_arrives).
        """
        dut = self.dut
        dut.rst_n.value = 0
        dut.clock_lost.value = int(clock_held)
        dut.cmp_hi.value = 0
        dut.cmp_lo.value = 0
        dut.order_ok.value = 1
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.clk_ctrl.value = 0
        dut.reg_clk.value = 0
        await Timer(1000, unit="ps")

        # clocks at their own phases
        self.ctrl_period = ctrl_period_ps(fclk)
        self.reg_period = reg_period_ps
        if ctrl_delay_ps:
            await Timer(ctrl_delay_ps, unit="ps")
        if not clock_held:
            self.ctrl_clock = Clock(dut.clk_ctrl, self.ctrl_period, unit="ps")
            self.ctrl_clock.start(start_high=False)
        if reg_delay_ps:
            await Timer(reg_delay_ps, unit="ps")
        self.reg_clock = Clock(dut.reg_clk, self.reg_period, unit="ps")
        self.reg_clock.start(start_high=False)

        if loop:
            core = model.Core(params or model.design(), fclk=fclk, temp=temp)
            self.loop = Loop(dut, core, detail=detail, trace=trace)
            self.loop.start()

        # reset for four reg_clk cycles
        await Timer(4 * self.reg_period + release_delay_ps, unit="ps")
        dut.rst_n.value = 1
        self.release_edge = self.loop.edges if self.loop else None

    async def clock_arrives(self):
        """clk_ctrl started and clock_lost dropped 2 ns later, as the monitor would."""
        self.start_ctrl_clock()
        await Timer(2000, unit="ps")
        self.dut.clock_lost.value = 0

    def stop(self):
        """Loop, clocks and their tasks ended, so the next start finds nothing running."""
        if self.loop:
            self.loop.stop()
        for clock in (self.ctrl_clock, self.reg_clock):
            if clock is not None:
                clock.stop()

    async def ctrl_cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk_ctrl)

    async def reg_cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.reg_clk)

    async def until(self, condition, limit):
        """clk_ctrl cycles until condition holds, or None after limit cycles."""
        for count in range(limit + 1):
            if condition():
                return count
            await FallingEdge(self.dut.clk_ctrl)
        return None

    async def write(self, address, data):
        await self.write_burst([(address, data)])

    async def write_burst(self, writes):
        """Writes in successive reg_clk cycles."""
        dut = self.dut
        await FallingEdge(dut.reg_clk)
        for address, data in writes:
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            await FallingEdge(dut.reg_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.reg_clk)
        dut.reg_addr.value = address
        await ReadOnly()
        value = dut.reg_rdata.value
        assert value.is_resolvable, f"register {address} reads {value}"
        return int(value)

    async def lock(self, limit=LOCK_CYCLES):
        taken = await self.until(lambda: self.dut.lock.value == 1, limit)
        assert taken is not None, f"no lock within {limit} cycles (band {present_band(self.dut)})"
        return taken

    def stop_ctrl_clock(self):
        self.ctrl_clock.stop()

    def start_ctrl_clock(self):
        self.ctrl_clock = Clock(self.dut.clk_ctrl, self.ctrl_period, unit="ps")
        self.ctrl_clock.start(start_high=True)

    async def clock_gap(self, gap_ps=100_000, trip_ps=50_000):
        """clk_ctrl stopped for the gap, clock_lost raised as the monitor would and dropped after the first edge."""
        dut = self.dut
        await FallingEdge(dut.clk_ctrl)
        self.stop_ctrl_clock()
        await Timer(trip_ps, unit="ps")
        dut.clock_lost.value = 1
        await Timer(gap_ps - trip_ps, unit="ps")
        await self.clock_arrives()
        return self.loop.edges

    def codes(self):
        return tuple(int(lane_code(self.dut, lane).value) for lane in range(4))

    def present_codes(self):
        return tuple(int(present_code(self.dut, lane).value) for lane in range(4))

    def lane_lines(self, lane):
        return tuple(int(handle.value) for _, handle in lane_buses(self.dut, lane))
