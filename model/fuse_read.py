# Fuse read model
import math
from dataclasses import dataclass

import numpy as np

# Drawn link of an unblown fuse (cells/efuse_cell.sch), the part of a searched link resistance
# that the cell's own read path already holds
LINK_OHM = 50.44

# Weakest accepted blown fuse, held by the REF1 column
WEAKEST_BLOWN_OHM = 12e3


@dataclass
class Column:
    """One read column at one corner, from its block simulations."""
    supply: float       # read supply VDDR, V
    v_reference: float  # VREF at SAEN, V
    r_load: float       # load and its switch, Ohm
    r_cell: float       # channel, drawn link and series part of an unblown cell, Ohm
    c_bitline: float    # bitline capacitance, F
    t_sense: float      # bitline charge start to SAEN, s
    offset: float       # latch offset, mean, referred to the input (INP - INN), V
    sigma: float        # latch offset and noise together, V

    def __post_init__(self):
        for name in ("supply", "r_load", "r_cell", "c_bitline", "t_sense", "sigma"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        if not 0 < self.v_reference < self.supply:
            raise ValueError(f"VREF {self.v_reference!r} V lies outside 0 to {self.supply} V")
        if not math.isfinite(self.offset):
            raise ValueError(f"offset must be finite, got {self.offset!r}")


def path_resistance(column, r_fuse):
    """Bitline to ground through a cell whose link is r_fuse."""
    return column.r_cell + r_fuse - LINK_OHM


def bitline_voltage(column, r_fuse):
    """Bitline at SAEN: a divider of load and path, charged from 0 V through both in parallel.

        V = VDDR Rp / (RL + Rp) (1 - exp(-t / tau)),  tau = C RL Rp / (RL + Rp)
    """
    r_path = path_resistance(column, r_fuse)
    r_parallel = column.r_load * r_path / (column.r_load + r_path)
    v_final = column.supply * r_path / (column.r_load + r_path)
    tau = column.c_bitline * r_parallel
    return v_final * (1.0 - np.exp(-column.t_sense / tau))


def reference_voltage(column):
    return column.v_reference


def reads_one(column, r_fuse):
    """Decision with the latch at its mean offset."""
    return bitline_voltage(column, r_fuse) - reference_voltage(column) > column.offset


def threshold(column, low=100.0, high=10e6, steps=60):
    """Link resistance at which the bitline meets VREF plus the latch offset at SAEN."""
    if reads_one(column, low) or not reads_one(column, high):
        raise ValueError(f"no threshold between {low:g} and {high:g} Ohm")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if reads_one(column, middle):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def steady_threshold(column):
    """Threshold with the bitline settled and no offset: RL k / (1 - k) less the cell's path."""
    k = column.v_reference / column.supply
    return column.r_load * k / (1.0 - k) - column.r_cell + LINK_OHM


def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def error_rate_blown(column, r_fuse):
    """Probability that a blown link of r_fuse reads 0."""
    margin = bitline_voltage(column, r_fuse) - reference_voltage(column) - column.offset
    return normal_cdf(-margin / column.sigma)


def error_rate_unblown(column, r_fuse):
    """Probability that an unblown link of r_fuse reads 1."""
    margin = reference_voltage(column) + column.offset - bitline_voltage(column, r_fuse)
    return normal_cdf(-margin / column.sigma)


@dataclass
class FuseDistribution:
    """Link resistance after programming, as log-normal parts (median in Ohm, sigma of ln R)."""
    blown_median: float = 100e3
    blown_sigma: float = 0.5
    tail_weight: float = 1e-4
    tail_median: float = 12e3
    tail_sigma: float = 0.2
    unblown_median: float = 53.0
    unblown_sigma: float = 0.32


def lognormal_density(r, median, sigma):
    """Density over ln R."""
    z = (np.log(r) - math.log(median)) / sigma
    return np.exp(-0.5 * z * z) / (sigma * math.sqrt(2.0 * math.pi))


def _average(column, rate, median, sigma, points=4001):
    """Mean of an error rate over a log-normal, on a grid of 8 sigma each side."""
    ln_r = np.linspace(math.log(median) - 8 * sigma, math.log(median) + 8 * sigma, points)
    r = np.exp(ln_r)
    rates = np.array([rate(column, value) for value in r])
    weights = lognormal_density(r, median, sigma)
    values = rates * weights
    return float(np.sum((values[1:] + values[:-1]) * np.diff(ln_r)) / 2.0)


def error_rate_blown_population(column, fuses):
    """Error rate of blown links drawn from the body and its low tail."""
    body = _average(column, error_rate_blown, fuses.blown_median, fuses.blown_sigma)
    tail = _average(column, error_rate_blown, fuses.tail_median, fuses.tail_sigma)
    return (1.0 - fuses.tail_weight) * body + fuses.tail_weight * tail


def error_rate_unblown_population(column, fuses):
    return _average(column, error_rate_unblown, fuses.unblown_median, fuses.unblown_sigma)


def calibrated_tap(column, sense_times, references):
    """First tap that reads an unblown link as 0 and the weakest blown one as 1, plus one.

    Each tap has its own charge time and VREF. Returns the tap and whether any tap passed.
    """
    last = len(sense_times) - 1
    for tap, (t_sense, v_reference) in enumerate(zip(sense_times, references)):
        trial = Column(**{**column.__dict__, "t_sense": t_sense, "v_reference": v_reference})
        if not reads_one(trial, LINK_OHM) and reads_one(trial, WEAKEST_BLOWN_OHM):
            return min(tap + 1, last), True
    return last, False
