import math

FRACTION = 4096                     # filter word LSBs a code
MULTIPLIERS = (1, 4, 8, 16, 32)     # proportional, tracking to rung 1


class ObserveError(ValueError):
    pass


def register_step(register):
    """Codes a cycle of a GAIN_P or GAIN_I byte {shift[7:3], mantissa[2:0]}."""
    return ((register & 7) << (register >> 3)) / FRACTION


def multiplier(codes, leads, proportional):
    """Gear multiplier from the code's jumps where the sampled lead changes sign.

    A sign change moves the word by twice the proportional step times the multiplier,
    so the mean jump over the changes, taken to the nearest power of two, names the rung.
    """
    if len(codes) != len(leads) or len(codes) < 2:
        raise ObserveError("codes and leads must be equal and at least two long")
    jumps = [abs(codes[k] - codes[k - 1]) for k in range(1, len(codes)) if leads[k] != leads[k - 1]]
    if len(jumps) < 4:
        raise ObserveError(f"only {len(jumps)} sign changes of lead to judge the gear by")
    mean = sum(jumps) / len(jumps) / (2 * proportional)
    return min(MULTIPLIERS, key=lambda m: abs(math.log2(m) - math.log2(max(mean, 1e-3)))), mean


def integral(code, lead, proportional):
    """Integral word, in codes, behind a code loaded with the given lead; within a code of the truth."""
    return code + proportional if lead else code - proportional


def band_changes(bands):
    """(index, from, to) for every change of the band."""
    return [(k, bands[k - 1], bands[k]) for k in range(1, len(bands)) if bands[k] != bands[k - 1]]
