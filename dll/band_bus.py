"""Gray-coded band bus"""


def code(band):
    """Bus code of a band number, so that a hop between neighbours moves one bit."""
    if not 0 <= band <= 3:
        raise ValueError(f"band {band} outside 0 to 3")
    return band ^ (band >> 1)


def number(bus):
    """Band number of a bus code."""
    if not 0 <= bus <= 3:
        raise ValueError(f"band bus {bus} outside 0 to 3")
    high = bus >> 1
    return 2 * high + (high ^ (bus & 1))


def levels(band, high):
    """Voltages of the band0 and band1 pins for a band number."""
    bus = code(band)
    return {"band0": high * (bus & 1), "band1": high * (bus >> 1)}
