"""Interpolator lane lines from a lane code"""

CODES = 128
UNITS = 16


def odd_weight(code):
    """Units on the odd bus: the fine code, reflected in odd octants, so that a step moves one unit."""
    if not 0 <= code < CODES:
        raise ValueError(f"lane code {code} outside 0 to {CODES - 1}")
    octant, fine = divmod(code, UNITS)
    return fine if octant % 2 == 0 else UNITS - fine


def selects(code):
    """One-hot indices of the even bus (0, 90, 180, 270 degrees) and the odd bus (45 to 315 degrees)."""
    if not 0 <= code < CODES:
        raise ValueError(f"lane code {code} outside 0 to {CODES - 1}")
    octant = code // UNITS
    return ((octant + 1) >> 1) & 3, octant >> 1


def lines(code):
    """Logic level (0 or 1) of every lane line for a code, each select as the code needs it: even0 to even3,
    odd0 to odd3 and weight0 to weight15, where weight<j> high puts unit j on the odd bus."""
    return levels(start(code))


def phase_degrees(code):
    """Nominal lane phase of a code."""
    if not 0 <= code < CODES:
        raise ValueError(f"lane code {code} outside 0 to {CODES - 1}")
    return 360.0 * code / CODES


def levels(state):
    """Line levels of a lane state (code, even select, odd select)."""
    code, even, odd = state
    weight = odd_weight(code)
    out = {f"even{index}": int(index == even) for index in range(4)}
    out.update({f"odd{index}": int(index == odd) for index in range(4)})
    out.update({f"weight{unit}": int(unit < weight) for unit in range(UNITS)})
    return out


def start(code):
    """The lane state of a code reached from reset or held long: every select as its code requires."""
    return (code, *selects(code))


def step(state, code):
    """The lane states of one step of one code, as the controller makes it.

    A select moves only while its bus carries no weight, and never in the same cycle as a weight line: where the
    next code needs a select that an idle bus does not show, the select moves first, for one cycle, and the
    weight follows. A bus left without weight keeps its select.
    """
    now, even, odd = state
    if (code - now) % CODES not in (1, CODES - 1):
        raise ValueError(f"a step from {now} to {code} is not one code")
    weight = odd_weight(code)
    need_even, need_odd = selects(code)
    even = need_even if weight < UNITS else even
    odd = need_odd if weight > 0 else odd
    states = [] if (even, odd) == state[1:] else [(now, even, odd)]
    return states + [(code, even, odd)]
