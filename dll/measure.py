"""Waveform measurements."""

import warnings
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "both")
PHASES = 8


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (names, time, signals): the vector names after the time column, the
    time array and a dict from each name to its array.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: waveform file not found")

    # check header
    with path.open() as handle:
        header = handle.readline().split()
    if not header:
        raise ValueError(f"{path}: empty file or blank header line")
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header line (was wr_vecnames set?)")
    if header[0].lower() != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, expected time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names (was wr_singlescale set?)")
    if len(header) < 2:
        raise ValueError(f"{path}: no signal columns")

    # parse rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2, dtype=float, comments=None)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error

    # check shape and values
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    if data.shape[1] != len(header):
        raise ValueError(
            f"{path}: header names {len(header)} columns, rows hold {data.shape[1]}")
    bad_rows = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad_rows.size:
        raise ValueError(f"{path}: non-finite value in data row {bad_rows[0] + 1}")
    columns = np.ascontiguousarray(data.T)
    time = columns[0]
    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        raise ValueError(f"{path}: time does not increase at data row {backwards[0] + 2}")

    names = header[1:]
    signals = {name: columns[index + 1] for index, name in enumerate(names)}
    return names, time, signals


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _trace(t, v)
    _check_edge(edge)

    # locate state changes
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]

    # interpolate
    v0 = v[index]
    v1 = v[index + 1]
    t0 = t[index]
    return t0 + (level - v0) * (t[index + 1] - t0) / (v1 - v0)


def diff_edges(t, vp, vn, edge="rise"):
    """Zero crossings of vp - vn. A rise is vp going above vn."""
    t, vp = _trace(t, vp)
    _, vn = _trace(t, vn)
    return crossings(t, vp - vn, 0.0, edge)


def cycle_errors(ref_times, fb_times, period):
    """Phase error t_fb - t_ref for each reference edge, positive when fb is late.

    Each reference edge is paired with the nearest feedback edge. A cycle with
    no feedback edge within half a period gives NaN.
    """
    ref = _edge_array(ref_times, "reference edges")
    fb = _edge_array(fb_times, "feedback edges")
    period = _period(period)

    offset = _nearest_offset(fb, ref)
    offset[~(np.abs(offset) <= period / 2)] = np.nan
    return offset


def phase_errors(phase_edges, period):
    """Deviation of each phase from ph0 + k*T/8, one row per ph0 edge.

    Deviations are wrapped into [-T/2, T/2). A phase with no edge within
    1.5 periods of its expected time gives NaN, so a stopped phase shows up.
    """
    edges = _phase_list(phase_edges)
    period = _period(period)
    origin = edges[0]
    if origin.size == 0:
        raise ValueError("ph0 has no edges")

    errors = np.empty((origin.size, PHASES))
    for k, times in enumerate(edges):
        offset = _nearest_offset(times, origin + k * period / PHASES)
        wrapped = _wrap(offset, period)
        wrapped[~(np.abs(offset) <= 1.5 * period)] = np.nan
        errors[:, k] = wrapped
    return errors


def held_cycles(errors, limit):
    """Number of cycles at the end of the run in which every error stays within limit.

    A 2-D input is reduced to the largest magnitude over phases. NaN counts as a
    violation.
    """
    errors = np.asarray(errors, dtype=float)
    if limit < 0:
        raise ValueError("limit must not be negative")

    # reduce phases
    if errors.ndim == 2:
        if errors.shape[1] == 0:
            raise ValueError("errors have no phase columns")
        worst = np.abs(errors).max(axis=1)
    elif errors.ndim == 1:
        worst = np.abs(errors)
    else:
        raise ValueError("errors must be 1-D or 2-D")

    # count back from the end
    violations = np.flatnonzero(~(worst <= limit))
    if violations.size == 0:
        return int(worst.size)
    return int(worst.size - 1 - violations[-1])


def gaps(phase_edges, period):
    """Mean gaps between adjacent phases (0->45 ... 315->360) and spacing error.

    Returns (gaps, spacing_error) in seconds, with spacing_error the largest
    |gap - T/8|. The last gap ends on the next ph0 edge.
    """
    edges = _phase_list(phase_edges)
    period = _period(period)
    errors = phase_errors(edges, period)
    origin = edges[0]
    if origin.size < 2:
        raise ValueError("gaps need at least two ph0 edges")

    # reject lost phases
    errors = errors[:-1]
    lost = np.argwhere(np.isnan(errors))
    if lost.size:
        cycle, phase = lost[0]
        raise ValueError(f"phase {phase} has no edge near cycle {cycle}")

    # rebuild edge times
    step = period / PHASES
    times = origin[:-1, None] + np.arange(PHASES) * step + errors
    following = np.column_stack([times[:, 1:], origin[1:]])
    mean_gaps = (following - times).mean(axis=0)
    return mean_gaps, float(np.max(np.abs(mean_gaps - step)))


def glitches(t, vp, vn, period, min_width_frac=0.3, min_swing=0.15):
    """Count runt, extra and missing pulses on a differential clock.

    A half-cycle narrower than min_width_frac * T/2 or whose peak |vp - vn|
    stays below min_swing is bad, and each run of bad half-cycles counts once.
    Each missing rising edge counts once where rising edges are more than
    1.5 T apart.
    """
    t, vp = _trace(t, vp)
    _, vn = _trace(t, vn)
    period = _period(period)
    diff = vp - vn
    count = 0

    # flag bad half-cycles
    edges = crossings(t, diff, 0.0, "both")
    if edges.size >= 2:
        first = np.searchsorted(t, edges[:-1], side="right")
        last = np.searchsorted(t, edges[1:], side="left")
        magnitude = np.abs(diff)
        peaks = np.array([magnitude[a:b].max() if b > a else 0.0
                          for a, b in zip(first, last)])
        narrow = np.diff(edges) < min_width_frac * period / 2
        bad = narrow | (peaks < min_swing)
        count += int(bad[0]) + int(np.count_nonzero(bad[1:] & ~bad[:-1]))

    # count missing pulses
    # The record's start and end act as edges, so a clock that stops or never
    # starts is counted rather than passing with no edges at all.
    rises = crossings(t, diff, 0.0, "rise")
    marks = np.concatenate(([t[0]], rises, [t[-1]]))
    spans = np.diff(marks)
    long_spans = spans[spans > 1.5 * period]
    count += int(np.sum(np.maximum(np.rint(long_spans / period) - 1, 1)))
    return count


def dnl_inl(edge_times_by_code, period, codes_per_turn=128):
    """Largest |DNL| and |INL| in LSB over one turn of codes, LSB = T/codes_per_turn.

    Each entry holds the output edge time of one code (a number, or edges of
    several cycles). The step from the last code back to code 0 counts too.
    INL is taken after removing the mean offset.
    """
    period = _period(period)
    if len(edge_times_by_code) != codes_per_turn:
        raise ValueError(
            f"{len(edge_times_by_code)} codes given, {codes_per_turn} expected")

    # unwrap steps around the turn
    phases = np.array([_code_phase(times, period) for times in edge_times_by_code])
    steps = _wrap(np.roll(phases, -1) - phases, period)
    turns = steps.sum() / period
    direction = round(turns)
    if abs(direction) != 1 or abs(turns - direction) > 1e-6:
        raise ValueError(f"codes cover {turns:.3f} turns, expected one")

    # compare with the ideal ramp
    lsb = period / codes_per_turn
    dnl = direction * steps / lsb - 1.0
    position = np.concatenate(([0.0], np.cumsum(direction * steps[:-1]))) / lsb
    deviation = position - np.arange(codes_per_turn)
    inl = deviation - deviation.mean()
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def static_error(errors, n_last=100):
    """Signed mean of the last n_last cycle errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1:
        raise ValueError("errors must be 1-D")
    if int(n_last) != n_last or n_last < 1:
        raise ValueError("n_last must be a positive integer")
    n_last = int(n_last)
    if errors.size < n_last:
        raise ValueError(f"only {errors.size} cycles, {n_last} needed")

    window = errors[-n_last:]
    if np.isnan(window).any():
        raise ValueError("a cycle in the averaging window has no paired edge")
    return float(window.mean())


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("a trace needs at least two points")
    return t, v


def _check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")


def _period(period):
    period = float(period)
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be a positive number")
    return period


def _edge_array(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{what} must be a 1-D array")
    if not np.isfinite(times).all():
        raise ValueError(f"{what} contain non-finite values")
    if np.any(np.diff(times) < 0):
        raise ValueError(f"{what} are not in time order")
    return times


def _phase_list(phase_edges):
    if len(phase_edges) != PHASES:
        raise ValueError(f"{len(phase_edges)} phases given, {PHASES} expected")
    return [_edge_array(times, f"phase {k} edges") for k, times in enumerate(phase_edges)]


def _nearest_offset(edges, targets):
    """Signed offset from each target to the nearest edge, NaN when there is none."""
    if edges.size == 0:
        return np.full(targets.size, np.nan)
    right = np.searchsorted(edges, targets)
    left = np.clip(right - 1, 0, edges.size - 1)
    right = np.clip(right, 0, edges.size - 1)
    before = edges[left] - targets
    after = edges[right] - targets
    return np.where(np.abs(before) <= np.abs(after), before, after)


def _wrap(x, period):
    return (np.asarray(x, dtype=float) + period / 2) % period - period / 2


def _code_phase(times, period):
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1 or times.size == 0 or not np.isfinite(times).all():
        raise ValueError("each code needs one or more finite edge times")
    base = times[0]
    return (base + _wrap(times - base, period).mean()) % period
