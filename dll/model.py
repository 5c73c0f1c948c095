"""Sampled z-domain model of the loop"""

import bisect
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, signal

BANDS = 4
# Window ends and preset taps as fractions of vdd, from the vc_window ladder
X_LO, X_HI = 0.50 / 1.2, 0.70 / 1.2
X_UP, X_DN = 0.15, 0.883
CYCLES_PER_CTRL = 16

# Cycles of vctrl history that the line's step responses span (about 13 ns at 1.5 GHz)
KERNEL_CYCLES = 20
# The preset switch's opening step is read this long after a strobe ends
PRESET_OPENING = 1.5e-9
PRESET_TAPS = {"up": "v_up", "dn": "v_dn", "lo": "v_lo"}
PUMP_FIGURES = ("gain", "charge_zero", "i_src", "i_snk", "i_leak_pump", "i_leak", "c_int")


class ParameterError(ValueError):
    pass


def check_wave(name, wave, early=False):
    """A step wave: rising times from zero (or, if early, from zero or before) and a finite share at each."""
    try:
        times = np.asarray(wave["time"], dtype=float)
        shares = np.asarray(wave["share"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ParameterError(f"{name} must hold time and share lists, got {wave!r}") from None
    if times.ndim != 1 or times.size < 2 or shares.shape != times.shape or not np.all(np.isfinite(times)) \
            or (times[0] > 0 if early else times[0] != 0) or np.any(np.diff(times) <= 0) \
            or not np.all(np.isfinite(shares)):
        raise ParameterError(f"{name} must rise in time from zero{' or before' if early else ''} with a finite "
                             "share at each time")


def share_at(wave, time):
    """A step wave's share at a time after its step, linear between its points and held beyond them."""
    times, shares = wave["time"], wave["share"]
    if time <= times[0]:
        return float(shares[0])
    if time >= times[-1]:
        return float(shares[-1])
    index = bisect.bisect_right(times, time)
    before, after = times[index - 1], times[index]
    return float(shares[index - 1] + (time - before) / (after - before) * (shares[index] - shares[index - 1]))


def lag_steps(wave):
    """Times and increments of a step wave: its share at zero, then each rise between two points at their midpoint,
    the last increment taking what is left of one."""
    times = np.asarray(wave["time"], dtype=float)
    shares = np.asarray(wave["share"], dtype=float)
    steps = np.concatenate([[shares[0]], np.diff(shares)])
    steps[-1] += 1.0 - shares[-1]
    return np.concatenate([[times[0]], 0.5 * (times[1:] + times[:-1])]), steps


def rise_time(wave):
    """Time at which a step wave first makes 1 - 1/e of its step, interpolated between its points."""
    times = np.asarray(wave["time"], dtype=float)
    shares = np.asarray(wave["share"], dtype=float)
    target = 1 - math.exp(-1)
    later = np.flatnonzero(shares >= target)
    if later.size == 0:
        raise ParameterError("the step wave never makes 63 % of its step")
    index = later[0]
    if index == 0:
        return float(times[0])
    share = (target - shares[index - 1]) / (shares[index] - shares[index - 1])
    return float(times[index - 1] + share * (times[index] - times[index - 1]))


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
    lag_waves: dict              # line: 1/D after a vctrl step (rise, fall), V-to-I and line, share by time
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
    preset_waves: dict           # vc_window: vctrl through each strobe (up, dn, lo), share of its step by time
    preset_strobe: float         # vc_window: strobe length of the preset waves (s)
    band_waves: dict             # line: 1/D after a band step at held vctrl (up, down), share of its step by time
    join_waves: dict = None      # tail bias: tail current after a vctrl step (rise, fall) and a band step (up, down)
    join_lag: dict = None        # line: 1/D after a step of the tail current at held vctrl, share by time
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
        for name in ("lag_waves", "preset_waves", "band_waves", "join_waves"):
            waves = getattr(self, name)
            if waves is not None:
                setattr(self, name, {key: {"time": [float(value) for value in wave["time"]],
                                           "share": [float(value) for value in wave["share"]]}
                                     for key, wave in waves.items()})
        if self.join_lag is not None:
            self.join_lag = {key: [float(value) for value in self.join_lag[key]] for key in ("time", "share")}
            self._lag_steps = lag_steps(self.join_lag)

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
        scalars = {"vdd": self.vdd, "period_measured": self.period_measured,
                   "reset_width": self.reset_width, "temp_ref": self.temp_ref,
                   "preset_strobe": self.preset_strobe, "period_slope": self.period_slope}
        for name, value in scalars.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{name} must be a number, got {value!r}")
        for name in ("vdd", "period_measured", "preset_strobe"):
            if scalars[name] <= 0:
                raise ParameterError(f"{name} must be positive, got {scalars[name]!r}")
        for name, keys in (("lag_waves", ("rise", "fall")), ("preset_waves", tuple(PRESET_TAPS)),
                           ("band_waves", ("up", "down")), ("join_waves", ("rise", "fall", "up", "down"))):
            waves = getattr(self, name)
            if waves is None and name != "lag_waves":
                continue
            if not isinstance(waves, dict) or set(waves) != set(keys):
                raise ParameterError(f"{name} must hold the waves {', '.join(keys)}, got {waves!r}")
            for key, wave in waves.items():
                check_wave(f"{name} {key}", wave)
        if len({self.band_waves is None, self.join_waves is None, self.join_lag is None}) > 1:
            raise ParameterError("band step waves, join waves and the lag after the join come together or not at all")
        if self.join_lag is not None:
            check_wave("join_lag", self.join_lag, early=True)
        if len(self.temp_coeff) != 2 or not all(math.isfinite(value) for value in self.temp_coeff):
            raise ParameterError(f"temp_coeff must be two numbers, got {self.temp_coeff!r}")
        if not 0 < self.v_lo < self.v_up < self.v_dn < self.v_hi < self.vdd:
            raise ParameterError("ladder taps must rise from v_lo to v_up, v_dn and v_hi below vdd")

    @property
    def lag(self):
        """Time at which 1/D has made 63 % of its way after a rising vctrl step (s)."""
        return rise_time(self.lag_waves["rise"])

    def kernel(self, direction, period, count):
        """The vctrl step response sampled a quarter period after each of count cycles, as the model steps it.

        A pump pulse moves vctrl at a reference edge, and the next error's feedback edge is half way along the
        line about a quarter of a period later; the response was measured at that point of the line.
        """
        wave = self.lag_waves[direction]
        return np.interp((np.arange(count) + 0.25) * period, wave["time"], wave["share"])

    # line

    def x_of(self, vctrl):
        """Window fraction of a control voltage, on the nominal window the line was measured on."""
        return (vctrl / self.vdd - X_LO) / (X_HI - X_LO)

    def settled_delay(self, band, vctrl, temp, period, old_band=None, weight=1.0, cross=0.0):
        """D(k, x, theta, T): 1/D is linear in x, because the tail current is, it scales with temperature, and
        it follows the clock period with the measured slope about the band's own clock.

        Through a band change the band current moves from the old band's to the new one's, weight being the
        share it has moved, and cross (V) is the product term of the two shares that the line's lag after their
        join gives (see Core.cross_term).
        """
        x = self.x_of(vctrl)
        reciprocal = self._reciprocal(band, x)
        clock = self._clocks[band]
        if old_band is not None and weight < 1.0:
            reciprocal = weight * reciprocal + (1.0 - weight) * self._reciprocal(old_band, x)
            clock = weight * clock + (1.0 - weight) * self._clocks[old_band]
        if cross and old_band is not None:
            reciprocal += cross / (self.vdd * (X_HI - X_LO)) * (self._slope(band) - self._slope(old_band))
        rise = temp - self.temp_ref
        scale = 1.0 + self.temp_coeff[0] * rise + self.temp_coeff[1] * rise ** 2
        return scale / reciprocal + self.period_slope * (period - clock)

    def _slope(self, band):
        inverse = self._inverse[band]
        return inverse[1] - inverse[0]

    def _reciprocal(self, band, x):
        inverse = self._inverse[band]
        if inverse[0] != inverse[0]:
            raise ParameterError(f"band {band} was not measured")
        # Far past the window the line stops following vctrl; hold 1/D above a tenth of its x = 1 value
        return max(inverse[0] + x * (inverse[1] - inverse[0]), 0.1 * inverse[1])

    def drive_for(self, band, delay, temp, period):
        """vctrl at which a band's settled delay equals the given one."""
        clock = self._clocks[band]
        rise = temp - self.temp_ref
        scale = 1.0 + self.temp_coeff[0] * rise + self.temp_coeff[1] * rise ** 2
        reciprocal = scale / (delay - self.period_slope * (period - clock))
        inverse = self._inverse[band]
        x = (reciprocal - inverse[0]) / (inverse[1] - inverse[0])
        return self.vdd * (X_LO + x * (X_HI - X_LO))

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
    Presets and band steps settle as single poles of 1 ns, and the line follows vctrl with one of 0.76 ns. Each lag
    lies on its own path ahead of the join, so the line follows the tail current at once.
    """
    beta = 0.25
    ratio = (1 - beta) / (1 - beta * X_UP)
    short = 158e-12 / ratio ** np.arange(BANDS)
    delay = np.stack([short, short / (1 - beta_scale * beta)], axis=1)
    vdd = 1.2
    current = np.full(3, 175e-6)
    times = np.arange(0.0, 12.5e-9, 20e-12)
    pole = {"time": times.tolist(), "share": (1 - np.exp(-times / 1.0e-9)).tolist()}
    lag = {"time": times.tolist(), "share": (1 - np.exp(-times / 0.76e-9)).tolist()}
    return Params(vdd=vdd, period_measured=0.5e-9, delay=delay, clocks=delay.sum(axis=1), period_slope=0.0,
                  temp_ref=27.0, temp_coeff=temp_coeff, lag_waves={"rise": lag, "fall": lag},
                  levels=[0.0, 0.5, 1.0], gain=current * 1.06, charge_zero=np.zeros(3), reset_width=60e-12,
                  i_src=current, i_snk=current, i_leak_pump=np.zeros(3), i_leak=np.zeros(3), c_int=np.full(3, 1.0e-12),
                  v_lo=vdd * X_LO, v_hi=vdd * X_HI, v_up=vdd * (X_LO + X_UP * (X_HI - X_LO)),
                  v_dn=vdd * (X_LO + X_DN * (X_HI - X_LO)), preset_waves={name: pole for name in PRESET_TAPS},
                  preset_strobe=16 / 1.5e9, band_waves={"up": pole, "down": pole},
                  join_waves={"rise": lag, "fall": lag, "up": pole, "down": pole},
                  join_lag={"time": [0.0, 1e-9], "share": [1.0, 1.0]}, source={"all": "design values"})


# closed loop

@dataclass
class CtrlOutput:
    cmp_hi: bool
    cmp_lo: bool
    order_ok: bool
    error_ps: float
    vctrl: float


class Core:
    """The analog loop, one reference cycle a step: line, detector, pump, integrator, window and presets.

    vctrl reaches the line through the V-to-I and the line's replica loops, each change of vctrl along the measured
    step response of its direction. A strobe moves vctrl along the measured preset wave. A band step switches
    current at the output mirror, after the V-to-I, so it moves the line along its own measured wave. The two
    shares multiply in the tail current, and the line's lag after that join acts once on their product.
    """

    def __init__(self, params, fclk, temp=None, band=0, vctrl=None, delay=None):
        self.params = params
        self.period = 1.0 / fclk
        self.temp = params.temp_ref if temp is None else temp
        self.band = band
        self.vctrl = params.v_lo if vctrl is None else vctrl
        self.drive = self.vctrl if delay is None else params.drive_for(band, delay, self.temp, self.period)
        self.delay = params.settled_delay(band, self.drive, self.temp, self.period)
        self.order_override = None
        self.offset = 0.0
        self.preset = None
        self.errors = []
        # Changes of vctrl older than the kernels have fully reached the line and go into the base
        count = KERNEL_CYCLES
        self.kernels = {direction: params.kernel(direction, self.period, count) for direction in ("rise", "fall")}
        self.changes = np.zeros(count)
        self.rising = np.zeros(count, dtype=bool)
        self.base = self.drive
        self.old_band = band
        self.band_wave = None
        self.band_time = 0.0
        self.join_wave = None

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
        if self.preset is None:
            self.vctrl += charge / terms[6]
        else:
            # follow the preset wave; charge from the pump fades through the preset buffer's own settling
            preset = self.preset
            preset["time"] += self.period
            preset["excess"] = (preset["excess"] + charge / terms[6]) * preset["decay"]
            made = share_at(preset["wave"], min(preset["time"], p.preset_strobe))
            self.vctrl = preset["start"] + made * (preset["tap"] - preset["start"]) + preset["excess"]
        self.vctrl = min(max(self.vctrl, 0.0), p.vdd)

        # vctrl along its step responses, and the band step along its wave
        self.follow()
        weight, cross = 1.0, 0.0
        self.band_time += self.period
        if self.band_wave is not None:
            if self.band_time < self.band_wave["time"][-1]:
                weight = share_at(self.band_wave, self.band_time)
            else:
                self.band_wave = None
        if self.join_wave is not None:
            if self.band_time < self.join_wave["time"][-1] + p._lag_steps[0][-1]:
                cross = self.cross_term()
            else:
                self.join_wave = None
        self.delay = p.settled_delay(self.band, self.drive, self.temp, self.period, self.old_band, weight, cross)
        self.errors.append(error)
        return error

    def cross_term(self):
        """L(w u) - L(w) L(u) (V): the product of the band share w and the V-to-I share u at the tail current, after
        the lag L that follows their join, less the product of each share after L alone.

        The line's 1/D takes L once on the product of the two shares, while the measured band step wave and vctrl
        step responses each carry L on their own. u is vctrl through the V-to-I alone, each change along the
        tail current's measured response of its direction, and w the tail current's share of the band step.
        """
        p = self.params
        taus, steps = p._lag_steps
        band = self.join_wave
        share = np.interp(self.band_time - taus, band["time"], band["share"], left=0.0)
        ages = (np.arange(self.changes.size) + 0.25) * self.period
        drive = np.full(taus.size, self.base)
        for direction, chosen in (("rise", self.rising), ("fall", ~self.rising)):
            if np.any(chosen):
                wave = p.join_waves[direction]
                response = np.interp(ages[chosen, None] - taus[None, :], wave["time"], wave["share"], left=0.0)
                drive += self.changes[chosen] @ response
        return float(steps @ (share * drive) - (steps @ share) * (steps @ drive))

    def follow(self):
        """Take this cycle's change of vctrl into the drive that the line sees."""
        change = self.vctrl - (self.base + float(np.sum(self.changes)))
        self.base += self.changes[-1]
        self.changes[1:] = self.changes[:-1]
        self.rising[1:] = self.rising[:-1]
        self.changes[0], self.rising[0] = change, change > 0
        response = np.where(self.rising, self.kernels["rise"], self.kernels["fall"])
        self.drive = self.base + float(np.dot(self.changes, response))

    def start_preset(self, name, elapsed=0.0):
        """Start a strobe, its wave read elapsed after the strobe at the start of the next step."""
        p = self.params
        if p.preset_waves is None:
            raise ParameterError("a preset strobe in a run whose parameters hold no preset waves")
        wave = p.preset_waves[name]
        self.preset = {"wave": wave, "start": self.vctrl, "tap": getattr(p, PRESET_TAPS[name]), "time": elapsed,
                       "excess": 0.0, "decay": math.exp(-self.period / rise_time(wave))}

    def end_preset(self):
        """Open the preset switch, with the step that its opening gave in the measured wave."""
        p = self.params
        preset, self.preset = self.preset, None
        wave = preset["wave"]
        opening = share_at(wave, p.preset_strobe + PRESET_OPENING) - share_at(wave, p.preset_strobe)
        self.vctrl += opening * (preset["tap"] - preset["start"])

    def change_band(self, band, elapsed=0.0):
        """Step the band, its wave read elapsed after the step at the start of the next step."""
        p = self.params
        if p.band_waves is None:
            raise ParameterError("a band step in a run whose parameters hold no band step waves")
        direction = "up" if band > self.band else "down"
        self.band_wave = p.band_waves[direction]
        self.join_wave = p.join_waves[direction]
        self.old_band, self.band, self.band_time = self.band, int(band), elapsed

    def clock_cycle(self, band, preset_up=False, preset_dn=False, pd_en=True, pd_hold=False):
        """One clk_ctrl cycle (16 reference cycles) with the controller's outputs of that cycle."""
        p = self.params
        if int(band) != self.band:
            self.change_band(int(band))
        if preset_up or preset_dn:
            self.start_preset("lo" if preset_up and preset_dn else "up" if preset_up else "dn")
        errors = [self.step(pd_en, pd_hold) for _ in range(CYCLES_PER_CTRL)]
        if self.preset is not None:
            self.end_preset()
        return CtrlOutput(cmp_hi=self.vctrl > p.v_hi, cmp_lo=self.vctrl < p.v_lo, order_ok=self.order_ok(),
                          error_ps=1e12 * max(abs(value) for value in errors), vctrl=self.vctrl)


# figures

def closed_loop_bandwidth(gain, kernel):
    """-3 dB frequency (as a share of f_ref) and phase margin (degrees) of the linear sampled loop.

    L(z) = G z^-1 sum(dk_j z^-j) / (1 - z^-1), with dk_j the increments of the line's vctrl step response sampled
    once a cycle (kernel, rising to one), and H = L / (1 + L).
    """
    if not 0 < gain < 2:
        raise ParameterError(f"loop gain per cycle {gain:.3f} outside (0, 2)")
    kernel = np.asarray(kernel, dtype=float)
    if kernel.ndim != 1 or kernel.size == 0 or not np.all(np.isfinite(kernel)):
        raise ParameterError("the step response kernel must be a list of numbers")
    steps = np.diff(np.concatenate([[0.0], kernel, [1.0]]))
    numerator = np.concatenate([[0.0], gain * steps])
    denominator = [1.0, -1.0]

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
        share, margin = closed_loop_bandwidth(gain, params.kernel("rise", 1.0 / fclk, KERNEL_CYCLES))
        result.append((fclk, band, vctrl, share * fclk, margin))
    if not result:
        raise ParameterError("no band locks at any of the clocks")
    return result


def ripple(params, error, vctrl, period):
    """Peak-to-peak vctrl within one cycle: the leading pulse alone, the overlap's mismatch and the leakage (V)."""
    gain, charge_zero, i_src, i_snk, leak_pump, leak, c_int = params.pump(vctrl)
    factor = gain / (0.5 * (i_src + i_snk))
    leading = factor * (i_snk if error > 0 else i_src) * abs(error)
    overlap = abs(factor * (i_src - i_snk) * params.reset_width)
    return (leading + overlap + abs(leak) * period) / c_int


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
