"""Sampled z-domain model of the loop"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, signal

BANDS = 4
# Window ends and preset taps as fractions of vdd, from the vc_window ladder
X_LO, X_HI = 0.50 / 1.2, 0.70 / 1.2
X_UP, X_DN = 0.15, 0.883
CYCLES_PER_CTRL = 16

# Controller rules, in clk_ctrl cycles
HOP_CONFIRM = 2
HOP_WAIT = 8
OUTSIDE_LIMIT = 16
STUCK_LIMIT = 64
LOCK_COUNT = 32
MAX_HOPS = 6
MAX_FAILED = 3

HOLD_LIMIT = 15e-12
PUMP_FIGURES = ("gain", "charge_zero", "i_src", "i_snk", "i_leak_pump", "i_leak", "c_int")


class ParameterError(ValueError):
    pass


@dataclass
class Params:
    """Block figures at one corner, each from the bench named beside it."""

    vdd: float
    period_measured: float       # clock of the detector and pump runs
    delay: np.ndarray            # line: settled delay (s), bands x (x = 0, x = 1), at temp_ref
    clocks: np.ndarray           # line: clock period each band's delays were measured with (s)
    period_slope: float          # line: slope of the delay against the clock period near lock
    temp_ref: float              # corner temperature (C)
    temp_coeff: tuple            # line at -40, 27 and 125 C: relative delay change per K and per K^2
    lag: float                   # line: time constant of the delay after a vctrl step (s)
    levels: np.ndarray           # x of the pump figures below
    gain: np.ndarray             # detector and pump: net charge per cycle per second of error (A), per level
    charge_zero: np.ndarray      # detector and pump: net charge per cycle at zero error (C), per level
    reset_width: float           # detector and pump: late and early width at zero error (s)
    i_src: np.ndarray            # pump DC sweep: source current (A), per level
    i_snk: np.ndarray            # pump DC sweep: sink current (A), per level
    i_leak_pump: np.ndarray      # vctrl DC: current the idle pump draws from vctrl (A), per level
    i_leak: np.ndarray           # vctrl DC: current every idle load draws from vctrl (A), per level
    c_int: np.ndarray            # vctrl AC: capacitance on vctrl (F), per level
    v_lo: float                  # ladder taps (V): comparator thresholds and presets
    v_hi: float
    v_up: float
    v_dn: float
    preset_tau: float            # vc_window: time constant of a preset (s)
    band_tau_up: float           # tail_bias: time constant of the line's tail current after a band step up (s)
    band_tau_down: float         # and after a band step down (s)
    source: dict = field(default_factory=dict)

    def __post_init__(self):
        self.delay = np.asarray(self.delay, dtype=float)
        self.clocks = np.asarray(self.clocks, dtype=float)
        for name in ("levels", "gain", "charge_zero", "i_src", "i_snk", "i_leak_pump", "i_leak", "c_int"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        self.check()
        # plain floats for the per-cycle loop
        self._levels = [float(value) for value in self.levels]
        self._rows = [[float(getattr(self, name)[index]) for name in PUMP_FIGURES] for index in range(len(self.levels))]
        self._inverse = [(1.0 / row[0], 1.0 / row[1]) for row in self.delay]
        self._clocks = [float(value) for value in self.clocks]

    def check(self):
        """Every figure present, a number and of the right sign; raise ParameterError otherwise.

        A band the bench did not measure holds NaN in both columns, and the model fails if a run enters it.
        """
        measured = np.all(np.isfinite(self.delay), axis=1) if self.delay.shape == (BANDS, 2) else None
        if measured is None or not np.any(measured):
            raise ParameterError(f"line delays must be {BANDS} x 2 numbers, got {self.delay!r}")
        unmeasured = self.delay[~measured]
        if np.any(np.isfinite(unmeasured)) or np.any(self.delay[measured] <= 0):
            raise ParameterError(f"a band must hold two positive delays or none, got {self.delay!r}")
        if np.any(self.delay[measured, 1] <= self.delay[measured, 0]):
            raise ParameterError("a band's delay does not rise from x = 0 to x = 1")
        if self.clocks.shape != (BANDS,) or np.any(np.isfinite(self.clocks) != measured) \
                or np.any(self.clocks[measured] <= 0):
            raise ParameterError(f"every measured band needs its positive clock period, got {self.clocks!r}")
        count = self.levels.size
        if count < 1 or np.any(np.diff(self.levels) <= 0):
            raise ParameterError("pump levels must rise")
        for name in ("gain", "charge_zero", "i_src", "i_snk", "i_leak_pump", "i_leak", "c_int"):
            values = getattr(self, name)
            if values.shape != (count,) or not np.all(np.isfinite(values)):
                raise ParameterError(f"{name} must hold one number per pump level, got {values!r}")
        for name in ("gain", "i_src", "i_snk", "c_int"):
            if np.any(getattr(self, name) <= 0):
                raise ParameterError(f"{name} must be positive, got {getattr(self, name)!r}")
        scalars = {"vdd": self.vdd, "period_measured": self.period_measured, "lag": self.lag,
                   "reset_width": self.reset_width, "preset_tau": self.preset_tau, "temp_ref": self.temp_ref,
                   "band_tau_up": self.band_tau_up, "band_tau_down": self.band_tau_down,
                   "period_slope": self.period_slope}
        for name, value in scalars.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} must be a number, got {value!r}")
        for name in ("vdd", "period_measured", "lag", "preset_tau", "band_tau_up", "band_tau_down"):
            if scalars[name] <= 0:
                raise ParameterError(f"{name} must be positive, got {scalars[name]!r}")
        if len(self.temp_coeff) != 2 or not all(math.isfinite(value) for value in self.temp_coeff):
            raise ParameterError(f"temp_coeff must be two numbers, got {self.temp_coeff!r}")
        if not 0 < self.v_lo < self.v_up < self.v_dn < self.v_hi < self.vdd:
            raise ParameterError("ladder taps must rise from v_lo to v_up, v_dn and v_hi below vdd")

    # line

    def x_of(self, vctrl):
        """Window fraction of a control voltage, on the nominal window the line was measured on."""
        return (vctrl / self.vdd - X_LO) / (X_HI - X_LO)

    def settled_delay(self, band, vctrl, temp, period, old_band=None, weight=1.0):
        """D(k, x, theta, T): 1/D is linear in x, because the tail current is, it scales with temperature, and
        it follows the clock period with the measured slope about the band's own clock.

        Through a band change the band current moves from the old band's to the new one's, weight being the
        share it has moved.
        """
        x = self.x_of(vctrl)
        reciprocal = self._reciprocal(band, x)
        clock = self._clocks[band]
        if old_band is not None and weight < 1.0:
            reciprocal = weight * reciprocal + (1.0 - weight) * self._reciprocal(old_band, x)
            clock = weight * clock + (1.0 - weight) * self._clocks[old_band]
        rise = temp - self.temp_ref
        scale = 1.0 + self.temp_coeff[0] * rise + self.temp_coeff[1] * rise ** 2
        return scale / reciprocal + self.period_slope * (period - clock)

    def _reciprocal(self, band, x):
        inverse = self._inverse[band]
        if inverse[0] != inverse[0]:
            raise ParameterError(f"band {band} was not measured")
        # Far past the window the line stops following vctrl; hold 1/D above a tenth of its x = 1 value
        return max(inverse[0] + x * (inverse[1] - inverse[0]), 0.1 * inverse[1])

    def delay_slope(self, band, vctrl, temp):
        """dD/dvctrl (s/V) at a point, at any clock."""
        step = 1e-4
        return (self.settled_delay(band, vctrl + step, temp, 0.0)
                - self.settled_delay(band, vctrl - step, temp, 0.0)) / (2 * step)

    def lock_vctrl(self, band, period, temp):
        """vctrl at which a band sets the line to half the period."""
        inverse = 1.0 / self.delay[band]
        scale = 1.0 + self.temp_coeff[0] * (temp - self.temp_ref) + self.temp_coeff[1] * (temp - self.temp_ref) ** 2
        scaled = period / 2 - self.period_slope * (period - self.clocks[band])
        x = (scale / scaled - inverse[0]) / (inverse[1] - inverse[0])
        return self.vdd * (X_LO + x * (X_HI - X_LO))

    # pump

    def at_level(self, name, vctrl):
        """A pump or vctrl figure at a control voltage, linear between levels and held beyond them."""
        return self.pump(vctrl)[PUMP_FIGURES.index(name)]

    def pump(self, vctrl):
        """Every pump and vctrl figure at a control voltage, in the order of PUMP_FIGURES."""
        levels = self._levels
        x = self.x_of(vctrl)
        if x <= levels[0]:
            return self._rows[0]
        for index in range(1, len(levels)):
            if x <= levels[index]:
                share = (x - levels[index - 1]) / (levels[index] - levels[index - 1])
                low, high = self._rows[index - 1], self._rows[index]
                return [a + share * (b - a) for a, b in zip(low, high)]
        return self._rows[-1]

    def charge(self, error, vctrl, period):
        """Net charge into vctrl in one cycle of the tri-state detector and pump (C).

        late lasts max(e, 0) + t_rst and sinks, early lasts max(-e, 0) + t_rst and sources, both scaled by the
        measured gain over the DC current (real pulses with finite edges). The zero-error charge that widths,
        mismatch and pump leakage do not explain (switch injection) is added as measured, and every idle load
        leaks over the whole period.
        """
        gain, charge_zero, i_src, i_snk, leak_pump, leak, _ = self.pump(vctrl)
        factor = gain / (0.5 * (i_src + i_snk))
        late = (error if error > 0 else 0.0) + self.reset_width
        early = (-error if error < 0 else 0.0) + self.reset_width
        injection = charge_zero - factor * (i_src - i_snk) * self.reset_width + leak_pump * self.period_measured
        return factor * (i_src * early - i_snk * late) + injection - leak * period

    def static_offset(self, vctrl, period):
        """Phase error at which the net charge per cycle is zero (s)."""
        return self.charge(0.0, vctrl, period) / self.at_level("gain", vctrl)

    # loop gain

    def cycle_gain(self, band, vctrl, temp):
        """Loop gain per cycle, G = gain Kdl / C."""
        return self.at_level("gain", vctrl) * self.delay_slope(band, vctrl, temp) / self.at_level("c_int", vctrl)


def design(beta_scale=1.0, temp_coeff=(1.0e-3, 0.0)):
    """Design values, for the controller's bench: bands of the typical plan, I_cp 175 uA into 1.0 pF.

    The x = 0 delays follow the band ratio (1 - beta) / (1 - beta x_up) from 158 ps, and a band spans
    1 / (1 - beta). A beta_scale below one narrows every band about its x = 0 end and opens gaps between them.
    """
    beta = 0.25
    ratio = (1 - beta) / (1 - beta * X_UP)
    short = 158e-12 / ratio ** np.arange(BANDS)
    delay = np.stack([short, short / (1 - beta_scale * beta)], axis=1)
    vdd = 1.2
    current = np.full(3, 175e-6)
    return Params(vdd=vdd, period_measured=0.5e-9, delay=delay, clocks=delay.sum(axis=1), period_slope=0.0,
                  temp_ref=27.0, temp_coeff=temp_coeff, lag=0.76e-9,
                  levels=[0.0, 0.5, 1.0], gain=current * 1.06, charge_zero=np.zeros(3), reset_width=60e-12,
                  i_src=current, i_snk=current, i_leak_pump=np.zeros(3), i_leak=np.zeros(3), c_int=np.full(3, 1.0e-12),
                  v_lo=vdd * X_LO, v_hi=vdd * X_HI, v_up=vdd * (X_LO + X_UP * (X_HI - X_LO)),
                  v_dn=vdd * (X_LO + X_DN * (X_HI - X_LO)), preset_tau=1.0e-9, band_tau_up=1.0e-9,
                  band_tau_down=1.0e-9, source={"all": "design values"})


# closed loop

@dataclass
class CtrlOutput:
    cmp_hi: bool
    cmp_lo: bool
    order_ok: bool
    error_ps: float
    vctrl: float


class Core:
    """The analog loop, one reference cycle a step: line, detector, pump, integrator, window and presets."""

    def __init__(self, params, fclk, temp=None, band=0, vctrl=None, delay=None):
        self.params = params
        self.period = 1.0 / fclk
        self.temp = params.temp_ref if temp is None else temp
        self.band = band
        self.vctrl = params.v_lo if vctrl is None else vctrl
        self.delay = params.settled_delay(band, self.vctrl, self.temp, self.period) if delay is None else delay
        self.order_override = None
        self.offset = 0.0
        self.preset = None
        self.errors = []
        self.lag_decay = math.exp(-self.period / params.lag)
        self.preset_decay = math.exp(-self.period / params.preset_tau)
        self.old_band = band
        self.weight = 1.0
        self.band_decay = 1.0

    def error(self):
        """Phase error e = D - T/2 + offset, as the detector pairs its edges (wrapped into one period)."""
        half = self.period / 2
        return (self.delay + self.offset) % self.period - half

    def order_ok(self):
        """b2 sampled on the falling edge of b0 is high while D lies within (0, T) modulo 2T."""
        if self.order_override is not None:
            return self.order_override
        return 0.0 < self.delay % (2 * self.period) < self.period

    def step(self, pd_en=True, pd_hold=False):
        """One reference cycle; returns the phase error of its edge pair."""
        p = self.params
        error = self.error()
        terms = p.pump(self.vctrl)
        if pd_en and not pd_hold:
            charge = p.charge(error, self.vctrl, self.period)
        else:
            charge = -terms[5] * self.period
        self.vctrl += charge / terms[6]
        if self.preset is not None:
            self.vctrl = self.preset + (self.vctrl - self.preset) * self.preset_decay
        self.vctrl = min(max(self.vctrl, 0.0), p.vdd)

        # the band current moves to its new value, and the line follows its settled delay with its lag
        self.weight = 1.0 - (1.0 - self.weight) * self.band_decay
        settled = p.settled_delay(self.band, self.vctrl, self.temp, self.period, self.old_band, self.weight)
        self.delay = settled + (self.delay - settled) * self.lag_decay
        self.errors.append(error)
        return error

    def clock_cycle(self, band, preset_up=False, preset_dn=False, pd_en=True, pd_hold=False):
        """One clk_ctrl cycle (16 reference cycles) with the controller's outputs of that cycle."""
        p = self.params
        if int(band) != self.band:
            tau = p.band_tau_up if band > self.band else p.band_tau_down
            self.old_band, self.band, self.weight = self.band, int(band), 0.0
            self.band_decay = math.exp(-self.period / tau)
        if preset_up and preset_dn:
            self.preset = p.v_lo
        elif preset_up:
            self.preset = p.v_up
        elif preset_dn:
            self.preset = p.v_dn
        else:
            self.preset = None
        errors = [self.step(pd_en, pd_hold) for _ in range(CYCLES_PER_CTRL)]
        self.preset = None
        return CtrlOutput(cmp_hi=self.vctrl > p.v_hi, cmp_lo=self.vctrl < p.v_lo, order_ok=self.order_ok(),
                          error_ps=1e12 * max(abs(value) for value in errors), vctrl=self.vctrl)


class Controller:
    """The band search, lock and drift rules of dll_ctrl, one clk_ctrl cycle a step, as the RTL decides them.

    The model bench runs this copy in its long runs; the logic bench closes the RTL itself around Core.
    """

    def __init__(self, band=0, locked=False, lock_count=LOCK_COUNT):
        self.band = band
        self.locked = locked
        self.lock_count = lock_count
        self.preset = None
        self.pd_en = True
        self.hop_wait = 0
        self.check_pending = False
        self.check_count = 0
        self.stuck_count = 0
        self.window_run = self.good_run = 0
        self.hop_count = 0
        self.went_down = False
        self.fail_count = 0
        self.high_before = self.low_before = False
        self.order = [True, True]
        self.cal_fail = False
        self.losses = 0
        self.hops = 0

    def cold_start(self):
        self.band, self.preset, self.pd_en = 0, "lo", False
        self.hop_wait = HOP_WAIT
        self.check_pending = False
        self.check_count = self.stuck_count = self.window_run = self.good_run = self.hop_count = 0
        self.went_down = False

    def hop(self, up):
        self.band += 1 if up else -1
        self.preset = "up" if up else "dn"
        self.hop_wait = HOP_WAIT
        self.check_pending = self.locked
        self.check_count = self.window_run = self.good_run = 0
        self.hops += 1
        if not self.locked:
            self.hop_count += 1
            self.went_down = self.went_down or not up

    def decide(self, out):
        """Outputs for the next clk_ctrl cycle from what the window and order sampler show at this edge."""
        if self.cal_fail:
            self.preset = None
            return
        high, low = out.cmp_hi, out.cmp_lo
        # order_ok passes a two-flop synchronizer
        order_ok, self.order = self.order[0], self.order[1:] + [out.order_ok]
        in_window = not high and not low
        at_rail = (high and self.band == BANDS - 1) or (low and self.band == 0)
        deciding = self.hop_wait == 0 and not self.check_pending
        hop_up = deciding and high and self.high_before and self.band != BANDS - 1
        hop_down = deciding and low and self.low_before and self.band != 0
        stuck = at_rail and self.stuck_count == STUCK_LIMIT - 1
        window_missed = (self.hop_wait == 0 and self.check_pending and not in_window
                         and self.check_count == OUTSIDE_LIMIT - 1)
        window_run = self.window_run + 1 if in_window else 0
        good_run = self.good_run + 1 if in_window and order_ok else 0
        harmonic = window_run >= self.lock_count and not order_ok
        failed = not self.locked and (stuck or harmonic or (hop_up and self.went_down)
                                      or ((hop_up or hop_down) and self.hop_count == MAX_HOPS))
        lost = self.locked and (not order_ok or stuck or window_missed)

        # registers that every cycle updates
        self.preset, self.pd_en = None, True
        self.high_before, self.low_before = high, low
        self.stuck_count = self.stuck_count + 1 if at_rail and self.stuck_count != STUCK_LIMIT - 1 else 0
        if self.hop_wait:
            self.hop_wait -= 1
        elif self.check_pending:
            self.check_pending = not in_window
            self.check_count += 1
        self.window_run, self.good_run = window_run, good_run

        if lost:
            self.locked = False
            self.losses += 1
            self.cold_start()
        elif failed:
            if self.fail_count == MAX_FAILED - 1:
                self.cal_fail = True
            else:
                self.fail_count += 1
                self.cold_start()
        else:
            if not self.locked and good_run >= self.lock_count:
                self.locked, self.fail_count = True, 0
            if hop_up or hop_down:
                self.hop(hop_up)


def run_closed(params, fclk, cycles, temps=None, band=0, vctrl=None, locked=False, cold=False, delay=None):
    """Core and Controller together for a number of clk_ctrl cycles.

    temps gives the temperature of each clk_ctrl cycle (None holds the corner's). Returns per reference cycle
    the phase error, vctrl and band, and per clk_ctrl cycle whether lock was held.
    """
    core = Core(params, fclk, band=band, vctrl=vctrl, delay=delay)
    control = Controller(band=band, locked=locked)
    if cold:
        control.cold_start()
    errors, vctrls, bands, held, hops = [], [], [], [], []
    for index in range(cycles):
        if temps is not None:
            core.temp = temps[index]
        preset = control.preset
        out = core.clock_cycle(control.band, preset_up=preset in ("up", "lo"), preset_dn=preset in ("dn", "lo"),
                               pd_en=control.pd_en, pd_hold=preset is not None)
        errors += core.errors[-CYCLES_PER_CTRL:]
        vctrls.append(core.vctrl)
        bands.append(core.band)
        before = control.hops
        control.decide(out)
        hops.append(control.hops - before)
        held.append(control.locked)
    return {"error": np.array(errors), "vctrl": np.array(vctrls), "band": np.array(bands), "locked": np.array(held),
            "hops": np.array(hops), "losses": control.losses, "cal_fail": control.cal_fail}


# figures

def closed_loop_bandwidth(gain, lag_factor):
    """-3 dB frequency (as a share of f_ref) and phase margin (degrees) of the linear sampled loop.

    L(z) = G (1 - a) z^-1 / ((1 - z^-1)(1 - a z^-1)), with a = exp(-T/tau) the line's lag over one cycle, and
    H = L / (1 + L).
    """
    if not 0 < gain < 2:
        raise ParameterError(f"loop gain per cycle {gain:.3f} outside (0, 2)")
    a = lag_factor
    numerator = [0.0, gain * (1 - a)]
    denominator = np.polymul([1.0, -1.0], [1.0, -a])

    def loop(omega):
        return signal.freqz(numerator, denominator, worN=[omega])[1][0]

    def closed(omega):
        value = loop(omega)
        return abs(value / (1 + value)) - 1 / math.sqrt(2)

    if closed(math.pi) > 0:
        raise ParameterError("the closed loop never falls 3 dB below its low-frequency gain")
    bandwidth = optimize.brentq(closed, 1e-6, math.pi, xtol=1e-9) / (2 * math.pi)
    if abs(loop(math.pi)) >= 1:
        return bandwidth, 0.0
    crossing = optimize.brentq(lambda omega: abs(loop(omega)) - 1, 1e-6, math.pi, xtol=1e-9)
    return bandwidth, 180.0 + math.degrees(np.angle(loop(crossing)))


def lock_points(params, fclks, temp=None):
    """(fclk, band, vctrl) of every band whose window holds the lock point of a clock."""
    temp = params.temp_ref if temp is None else temp
    found = []
    for fclk in fclks:
        for band in range(BANDS):
            vctrl = params.lock_vctrl(band, 1.0 / fclk, temp)
            if params.v_lo <= vctrl <= params.v_hi:
                found.append((fclk, band, vctrl))
    return found


def bandwidths(params, fclks):
    """Bandwidth (Hz) and phase margin at every lock point of the given clocks."""
    result = []
    for fclk, band, vctrl in lock_points(params, fclks):
        gain = params.cycle_gain(band, vctrl, params.temp_ref)
        share, margin = closed_loop_bandwidth(gain, math.exp(-1.0 / (fclk * params.lag)))
        result.append((fclk, band, vctrl, share * fclk, margin))
    if not result:
        raise ParameterError("no band locks at any of the clocks")
    return result


def lock_time(params, fclk, band, preset, limit_cycles=4000):
    """Time from a preset band and vctrl preset (V_up or V_dn) to the lock flag, with the error held after it."""
    vctrl = params.v_up if preset == "up" else params.v_dn
    result = run_closed(params, fclk, limit_cycles, band=band, vctrl=vctrl)
    return _locked_at(result, fclk, f"preset {preset} in band {band}")


def cold_start_time(params, fclk, limit_cycles=8000):
    """Time from reset (band 0 at V_lo, then the search) to the lock flag."""
    result = run_closed(params, fclk, limit_cycles, cold=True)
    if result["cal_fail"]:
        raise ParameterError(f"cold start at {fclk / 1e9:.3f} GHz ended in cal_fail")
    return _locked_at(result, fclk, "cold start")


def _locked_at(result, fclk, what):
    """Time at which lock rose for good, and the error stayed within the hold limit from then on."""
    locked = result["locked"]
    if not locked[-1]:
        raise ParameterError(f"{what} at {fclk / 1e9:.3f} GHz did not lock within the run")
    rise = len(locked) - int(np.argmin(locked[::-1])) if not np.all(locked) else 0
    errors = np.abs(result["error"])
    outside = np.flatnonzero(errors > HOLD_LIMIT)
    settled = (outside[-1] + 1) / CYCLES_PER_CTRL if outside.size else 0
    return max(rise, settled) * CYCLES_PER_CTRL / fclk


def ripple(params, error, vctrl, period):
    """Peak-to-peak vctrl within one cycle: the leading pulse alone, the overlap's mismatch and the leakage (V)."""
    gain, charge_zero, i_src, i_snk, leak_pump, leak, c_int = params.pump(vctrl)
    factor = gain / (0.5 * (i_src + i_snk))
    leading = factor * (i_snk if error > 0 else i_src) * abs(error)
    overlap = abs(factor * (i_src - i_snk) * params.reset_width)
    return (leading + overlap + abs(leak) * period) / c_int


def settled_loop(params, fclk, temp, target=0.5):
    """Core and Controller in lock at the lock point nearest a window fraction, as after a long hold."""
    points = [(abs(params.x_of(vctrl) - target), band, vctrl) for _, band, vctrl in lock_points(params, [fclk], temp)]
    if not points:
        raise ParameterError(f"no band locks at {fclk / 1e9:.3f} GHz and {temp:+.0f} C")
    _, band, vctrl = min(points)
    core = Core(params, fclk, temp=temp, band=band, vctrl=vctrl)
    return core, Controller(band=band, locked=True)


def ramp(params, fclk, start_temp, stop_temp, duration, loop):
    """One temperature ramp from a loop state (Core, Controller), which it leaves where the ramp ends."""
    core, control = loop
    count = int(round(duration * fclk / CYCLES_PER_CTRL))
    temps = np.linspace(start_temp, stop_temp, count)
    errors, ripples, hops, losses, quiet = [], [], [], 0, []
    for index in range(count):
        core.temp = temps[index]
        preset = control.preset
        core.clock_cycle(control.band, preset_up=preset in ("up", "lo"), preset_dn=preset in ("dn", "lo"),
                         pd_en=control.pd_en, pd_hold=preset is not None)
        cycle_errors = core.errors[-CYCLES_PER_CTRL:]
        errors += cycle_errors
        before, lost = control.hops, control.losses
        out = CtrlOutput(core.vctrl > params.v_hi, core.vctrl < params.v_lo, core.order_ok(),
                         1e12 * max(abs(value) for value in cycle_errors), core.vctrl)
        control.decide(out)
        losses += control.losses - lost
        if control.hops != before:
            hops.append((index, control.band - core.band))
        # Cycles clear of a hop and its wait show the drift offset and the ripple
        clear = preset is None and not any(index - at < HOP_WAIT + 4 * LOCK_COUNT for at, _ in hops[-1:])
        quiet.append(clear)
        if clear:
            ripples.append(max(ripple(params, value, core.vctrl, core.period) for value in cycle_errors))
    quiet_errors = np.array(errors).reshape(-1, CYCLES_PER_CTRL)[np.array(quiet)]
    record = {"error": np.array(errors), "hops": hops, "losses": losses,
              "offset": float(np.mean(quiet_errors)) if quiet_errors.size else float("nan"),
              "ripple": max(ripples) if ripples else float("nan")}
    return record


def step_response(params, fclk, band, vctrl, cycles, enable_at, first_error=None, first_at=0):
    """Phase error per reference cycle of the loop started at a band and vctrl, the pump on from cycle enable_at.

    With first_error, an offset is added so that the error of cycle first_at equals it, found by secant steps.
    """
    def run(offset):
        core = Core(params, fclk, band=band, vctrl=vctrl)
        core.offset = offset
        return np.array([core.step(pd_en=index >= enable_at) for index in range(cycles)])

    errors = run(0.0)
    if first_error is None:
        return errors
    seen = [(0.0, errors[first_at])]
    offset = first_error - errors[first_at]
    for _ in range(6):
        errors = run(offset)
        seen.append((offset, errors[first_at]))
        if abs(errors[first_at] - first_error) < 1e-15:
            return errors
        (before, got_before), (last, got_last) = seen[-2:]
        slope = (got_last - got_before) / (last - before) if last != before else 1.0
        offset = last + (first_error - got_last) / slope
    raise ParameterError(f"no offset gives a first error of {first_error * 1e12:.2f} ps")


def agreement(model_errors, measured_errors, first_error):
    """Largest difference of two phase-error trajectories, as a share of the first error (%)."""
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if model_errors.shape != measured_errors.shape or model_errors.size == 0:
        raise ParameterError("the two trajectories differ in length or are empty")
    if not np.all(np.isfinite(model_errors)) or not np.all(np.isfinite(measured_errors)):
        raise ParameterError("a trajectory holds a non-number")
    if abs(first_error) <= 0:
        raise ParameterError("the first error must not be zero")
    return 100.0 * float(np.max(np.abs(model_errors - measured_errors))) / abs(first_error)
