# Programming yield of a trim word
import math
from numbers import Real

DATA_COLUMNS = 14
DATA_ROWS = 16

# Repair code: REPAIR[3:0] names the column, REPAIR[4] enables
CODE_BITS = 5
ENABLE_BIT = 4
CODE_COPIES = 3

# Trim word of the curve: half the 224 bits
DEFAULT_ONES = DATA_COLUMNS * DATA_ROWS // 2

# Assumptions
# - Every link fails to blow (is dead) with the same probability p, independently of the others.
# - A link that blows stays blown, and no unselected link is disturbed.
# - Without S a part yields only if every link that its word needs blows.
# - With S one data column may hold dead links. All of its ones then go to S, whose own links
#   for them must blow, and no other column may hold a dead link.
# - The repair code is written only for a repair. Each of its ones must read 1 by the majority
#   of three copies, so at most one copy may be dead; its zeros need no link.

# The logic that writes the repair row is not built yet, so the bit order of a copy is assumed:
# REPAIR[i] of copy k sits in column 5 k + i. The other order moves the curve with S only a
# little, since it changes which columns hold one of their own code bits (9 or 8 of 14).


def code_copy_columns(bit):
    """Columns of the repair row that hold the three copies of REPAIR[bit]."""
    return [CODE_BITS * copy + bit for copy in range(CODE_COPIES)]


def code_ones(column):
    """Bits that the repair code of a column sets: the enable and the ones of its number."""
    return [bit for bit in range(CODE_BITS)
            if bit == ENABLE_BIT or (column >> bit) & 1]


def check_probability(p):
    if isinstance(p, bool) or not isinstance(p, Real) or not 0 <= p <= 1:
        raise ValueError(f"p must be a probability from 0 to 1, got {p!r}")
    return float(p)


def even_counts(ones=DEFAULT_ONES):
    """Ones of a word of this weight a data column, spread as evenly as the columns allow."""
    if isinstance(ones, bool) or not isinstance(ones, int) \
            or not 0 <= ones <= DATA_COLUMNS * DATA_ROWS:
        raise ValueError(f"a word holds 0 to {DATA_COLUMNS * DATA_ROWS} ones, got {ones!r}")
    share, extra = divmod(ones, DATA_COLUMNS)
    return [share + (column < extra) for column in range(DATA_COLUMNS)]


def check_counts(counts):
    if counts is None:
        return even_counts()
    counts = list(counts)
    if len(counts) != DATA_COLUMNS:
        raise ValueError(f"a word has {DATA_COLUMNS} data columns, got {len(counts)}")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= DATA_ROWS:
            raise ValueError(f"a column holds 0 to {DATA_ROWS} ones, got {count!r}")
    return counts


def at_most_dead(dead, links, p):
    """Probability that at most `dead` of `links` links fail to blow.

        P = sum over i = 0 .. dead of C(links, i) p^i (1 - p)^(links - i)
    """
    return sum(math.comb(links, i) * p ** i * (1 - p) ** (links - i)
               for i in range(min(dead, links) + 1))


def all_blow(links, p):
    """(1 - p)^links"""
    return at_most_dead(0, links, p)


def some_dead(links, p):
    """1 - (1 - p)^links, kept exact for small p."""
    if p == 1:
        return 1.0 if links else 0.0
    return -math.expm1(links * math.log1p(-p))


def code_bit_writable(bit, column, p):
    """Probability that the majority of the copies of one set code bit reads 1.

    The loop skips a copy that lies in the failed column itself, so the other two must blow.
    Otherwise one of the three may be dead.
    """
    copies = code_copy_columns(bit)
    if column in copies:
        return all_blow(CODE_COPIES - 1, p)
    return at_most_dead(CODE_COPIES // 2, CODE_COPIES, p)


def code_writable(column, p):
    """R(C) = product over the set bits of the code of C of their writable probability."""
    return math.prod(code_bit_writable(bit, column, p) for bit in code_ones(column))


def yield_without_spare(p, counts=None):
    """Every blown link of the word must blow:  Y = (1 - p)^k"""
    p = check_probability(p)
    return all_blow(sum(check_counts(counts)), p)


def yield_with_spare(p, counts=None):
    """One data column C may hold dead links, if S and the code of C can then be written.

        Y = (1 - p)^k + sum over C of (1 - (1 - p)^k_C) (1 - p)^(k - k_C) (1 - p)^k_C R(C)
          = (1 - p)^k (1 + sum over C of (1 - (1 - p)^k_C) R(C))

    The first term has no dead link. In each other term the dead links lie in C alone, the
    other columns blow, the k_C links of S blow, and the code's majority is writable.
    """
    p = check_probability(p)
    counts = check_counts(counts)
    repaired = sum(some_dead(count, p) * all_blow(count, p) * code_writable(column, p)
                   * all_blow(sum(counts) - count, p)
                   for column, count in enumerate(counts) if count)
    return all_blow(sum(counts), p) + repaired

