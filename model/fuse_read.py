# Fuse read model
import math
import tomllib
from dataclasses import dataclass

import numpy as np

# Drawn link of an unblown fuse (cells/efuse_cell.sch), the part of a searched link resistance
# that the cell's own read path already holds
LINK_OHM = 50.44

# Weakest accepted blown fuse, held by the REF1 column
WEAKEST_BLOWN_OHM = 12e3

# Smallest error rate that the model states. A smaller rate rests on the normal tail far beyond
# what the latch samples show, so it is reported as this bound instead.
RATE_FLOOR = 1e-12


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


def margin_blown(column, r_fuse):
    """Bitline of a blown link above VREF plus the latch offset, in sigma."""
    margin = bitline_voltage(column, r_fuse) - reference_voltage(column) - column.offset
    return margin / column.sigma


def margin_unblown(column, r_fuse):
    """Bitline of an unblown link below VREF plus the latch offset, in sigma."""
    margin = reference_voltage(column) + column.offset - bitline_voltage(column, r_fuse)
    return margin / column.sigma


def error_rate_blown(column, r_fuse):
    """Probability that a blown link of r_fuse reads 0."""
    return normal_cdf(-margin_blown(column, r_fuse))


def error_rate_unblown(column, r_fuse):
    """Probability that an unblown link of r_fuse reads 1."""
    return normal_cdf(-margin_unblown(column, r_fuse))


def stated_rate(rate):
    """The rate as the model states it, and whether that is the floor as a bound."""
    if rate < RATE_FLOOR:
        return RATE_FLOOR, True
    return rate, False


def lower_incomplete_gamma(a, x):
    """Regularised lower incomplete gamma function, from its power series.

        P(a, x) = x^a exp(-x) / Gamma(a + 1) (1 + x / (a + 1) + x^2 / ((a + 1)(a + 2)) + ...)
    """
    if x <= 0:
        return 0.0
    term, total, k = 1.0, 1.0, 0
    while term > 1e-17 * total:
        k += 1
        term *= x / (a + k)
        total += term
    return total * math.exp(a * math.log(x) - x - math.lgamma(a + 1))


def chi_square_cdf(x, dof):
    return lower_incomplete_gamma(dof / 2, x / 2)


def chi_square_quantile(probability, dof, steps=200):
    """Value that a chi-square variable of dof degrees of freedom stays below with probability."""
    if not 0 < probability < 1 or not dof > 0:
        raise ValueError(f"no chi-square quantile for P = {probability!r} "
                         f"at {dof!r} degrees of freedom")
    low, high = 0.0, float(dof)
    while chi_square_cdf(high, dof) < probability:
        low, high = high, 2 * high
    for _ in range(steps):
        middle = (low + high) / 2
        if chi_square_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_upper_bound(sigma, samples, confidence=0.95):
    """Upper confidence bound of a normal spread whose sample sigma s comes from n samples.

        sigma_upper = s sqrt((n - 1) / chi2_(1 - confidence)(n - 1))
    """
    if samples < 2 or not 0 < confidence < 1:
        raise ValueError(f"no bound from {samples!r} samples at confidence {confidence!r}")
    dof = samples - 1
    return sigma * math.sqrt(dof / chi_square_quantile(1 - confidence, dof))


@dataclass
class FuseDistribution:
    """Link resistance after programming, as log-normal parts (median in Ohm, sigma of ln R)."""
    blown_median: float
    blown_sigma: float
    tail_weight: float
    tail_median: float
    tail_sigma: float
    unblown_median: float
    unblown_sigma: float

    def __post_init__(self):
        for name, value in self.__dict__.items():
            number = isinstance(value, (int, float)) and not isinstance(value, bool)
            if not (number and math.isfinite(value)):
                raise ValueError(f"{name} must be a number, got {value!r}")
            if name != "tail_weight" and value <= 0:
                raise ValueError(f"{name} must be positive, got {value!r}")
        if not 0 <= self.tail_weight < 1:
            raise ValueError(f"tail_weight must lie from 0 to below 1, got {self.tail_weight!r}")


# Tables of a distribution file and the keys that each must hold
DISTRIBUTION_PARTS = {
    "blown": ("median_ohm", "sigma"),
    "blown_tail": ("weight", "median_ohm", "sigma"),
    "unblown": ("median_ohm", "sigma"),
}


def load_distribution(path):
    """Read a post-program distribution from its TOML file."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if set(data) != set(DISTRIBUTION_PARTS):
        raise ValueError(f"{path}: tables {sorted(data)}, expected {sorted(DISTRIBUTION_PARTS)}")
    for part, keys in DISTRIBUTION_PARTS.items():
        if not isinstance(data[part], dict) or set(data[part]) != set(keys):
            raise ValueError(f"{path}: [{part}] must hold exactly {', '.join(keys)}")
    return FuseDistribution(
        blown_median=data["blown"]["median_ohm"], blown_sigma=data["blown"]["sigma"],
        tail_weight=data["blown_tail"]["weight"], tail_median=data["blown_tail"]["median_ohm"],
        tail_sigma=data["blown_tail"]["sigma"],
        unblown_median=data["unblown"]["median_ohm"], unblown_sigma=data["unblown"]["sigma"])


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


def error_rate_blown_parts(column, fuses):
    """Error rates of blown links drawn from the body alone and from the low tail alone."""
    body = _average(column, error_rate_blown, fuses.blown_median, fuses.blown_sigma)
    tail = _average(column, error_rate_blown, fuses.tail_median, fuses.tail_sigma)
    return body, tail


def error_rate_blown_population(column, fuses):
    """Error rate of blown links drawn from the body and its low tail."""
    body, tail = error_rate_blown_parts(column, fuses)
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
