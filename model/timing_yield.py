"""Timing yield of the cell array"""
import math
import statistics

# One-sided 95% point of the unit normal
Z_95 = 1.6448536269514722


class ModelError(Exception):
    pass


def normal_tail(z):
    """Probability that a unit normal exceeds z, kept accurate far out in the tail."""
    return 0.5 * math.erfc(z / math.sqrt(2.0))


def chi_square_lower(degrees, z=Z_95):
    """Lower 5% point of chi-square (Wilson and Hilferty), within 0.1% for 30 degrees or more."""
    if degrees < 2:
        raise ModelError("too few samples for a confidence bound")
    share = 2.0 / (9.0 * degrees)
    return degrees * (1.0 - share - z * math.sqrt(share)) ** 3


def sigma_upper(values):
    """Sample standard deviation raised to its one-sided 95% upper confidence bound."""
    values = checked(values)
    degrees = len(values) - 1
    return statistics.stdev(values) * math.sqrt(degrees / chi_square_lower(degrees))


def checked(values, positive=False):
    values = list(values)
    if len(values) < 2:
        raise ModelError(f"{len(values)} samples, at least two are needed")
    for value in values:
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise ModelError(f"sample {value!r} is not a number")
        if positive and value <= 0:
            raise ModelError(f"sample {value!r} is not positive")
    return values


def miss_from_delay(delays, sense_time):
    """Probability that a cell's read delay passes the sense time, from the delay's Gaussian."""
    delays = checked(delays, positive=True)
    return normal_tail((sense_time - statistics.fmean(delays)) / sigma_upper(delays))


def miss_from_current(currents, needed):
    """Probability that a cell's read current falls short of the current it needs, from the current's Gaussian."""
    currents = checked(currents, positive=True)
    return normal_tail((statistics.fmean(currents) - needed) / sigma_upper(currents))


def column_pass(cell_miss, rows):
    """Probability that every cell of a column meets the sense time."""
    return math.exp(rows * math.log1p(-cell_miss)) if cell_miss < 1 else 0.0


def array_yield(cell_miss, rows, columns, spares):
    """Timing yield with spare columns: at most `spares` of the columns may hold a slow cell."""
    if not 0 <= cell_miss <= 1:
        raise ModelError(f"cell miss probability {cell_miss!r} is outside 0 to 1")
    good = column_pass(cell_miss, rows)
    total = columns + spares
    return sum(math.comb(total, slow) * (1 - good) ** slow * good ** (total - slow)
               for slow in range(spares + 1))


def cell_miss(delays, currents, sense_time, bitline_fF, swing_v, wordline_ns):
    """Larger miss probability of the delay and current Gaussians.

    The current a cell needs is the bitline charge over the sense time less
    the wordline's rise, in which the access device turns on.
    """
    available = sense_time - wordline_ns
    if available <= 0:
        raise ModelError(f"the wordline's rise ({wordline_ns:.3g} ns) leaves no time before sense enable")
    needed_ua = bitline_fF * swing_v / available
    return max(miss_from_delay(delays, sense_time), miss_from_current(currents, needed_ua))


def model_delays(currents, rises, bitline_fF, swing_v):
    """Read delay of each cell in ns: the wordline's rise, then the bitline swing at full read current.

    The thick-oxide access device's threshold lies near VDD/2, so it carries
    little current until the wordline nears its top, and the rise from VDD/2
    to 0.9 VDD counts whole. Currents in uA, rises in ns, capacitance in fF,
    so fF * V / uA gives ns.
    """
    currents = checked(currents, positive=True)
    rises = checked(rises, positive=True)
    if len(currents) != len(rises):
        raise ModelError(f"{len(currents)} currents against {len(rises)} wordline rises")
    return [rise + bitline_fF * swing_v / current for current, rise in zip(currents, rises)]
