# Tests of the programming yield model
import itertools
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import programming_yield as model  # noqa: E402

WORDS = {
    "half word": None,
    "one bit": [1] + [0] * 13,
    "full column": [16] + [0] * 13,
    "uneven": [3, 0, 16, 1, 9, 0, 0, 12, 5, 2, 16, 0, 7, 4],
    "full word": [16] * 14,
}


def brute_force_yield(ones, p):
    """Yield of a word by listing every dead-or-blown state of the links it can need.

    ones holds (row, column) of each 1. The rules are applied to each state directly.
    """
    columns = sorted({column for _, column in ones})
    spare = [("spare", row) for row, _ in ones]
    code = sorted({("code", place) for column in columns for bit in model.code_ones(column)
                   for place in model.code_copy_columns(bit)})
    links = [("data", row, column) for row, column in ones] + spare + code
    terms = []
    for state in itertools.product((False, True), repeat=len(links)):
        dead = {link for link, is_dead in zip(links, state) if is_dead}
        failed = {column for row, column in ones if ("data", row, column) in dead}
        if not failed:
            good = True
        elif len(failed) > 1:
            good = False
        else:
            column = failed.pop()
            spare_good = all(("spare", row) not in dead for row, c in ones if c == column)
            code_good = all(
                sum(place != column and ("code", place) not in dead
                    for place in model.code_copy_columns(bit)) >= 2
                for bit in model.code_ones(column))
            good = spare_good and code_good
        if good:
            terms.append(p ** len(dead) * (1 - p) ** (len(links) - len(dead)))
    return math.fsum(terms)


class KnownAnswers(unittest.TestCase):
    def test_no_dead_links(self):
        print("yield test: p = 0 gives 1")
        for name, counts in WORDS.items():
            with self.subTest(word=name):
                self.assertEqual(model.yield_without_spare(0.0, counts), 1.0)
                self.assertEqual(model.yield_with_spare(0.0, counts), 1.0)

    def test_every_link_dead(self):
        print("yield test: p = 1 gives 0, an empty word 1")
        self.assertEqual(model.yield_without_spare(1.0), 0.0)
        self.assertEqual(model.yield_with_spare(1.0), 0.0)
        self.assertEqual(model.yield_with_spare(1.0, [0] * 14), 1.0)

    def test_default_word(self):
        print("yield test: the default word is 112 ones, 8 a column")
        self.assertEqual(model.DEFAULT_ONES, 112)
        self.assertEqual(model.even_counts(), [8] * 14)
        self.assertEqual(model.even_counts(17), [2, 2, 2] + [1] * 11)

    def test_single_bits_by_hand(self):
        print("yield test: one blown bit, by hand at p = 0.5")
        # Column 0, code 1_0000: the link blows (0.5), or S blows (0.5) and two of the three
        # enable copies in columns 4, 9 and 14 do (0.5)
        self.assertAlmostEqual(model.yield_with_spare(0.5, [1] + [0] * 13), 0.625, places=12)
        # Column 4, code 1_0100: its own enable copy is skipped, so both others must blow
        # (0.25), and REPAIR[2] in columns 2, 7 and 12 needs two of three (0.5)
        self.assertAlmostEqual(model.yield_with_spare(0.5, [0] * 4 + [1] + [0] * 9), 0.53125,
                               places=12)

    def test_code_columns(self):
        print("yield test: copies and ones of the repair code")
        self.assertEqual(model.code_copy_columns(0), [0, 5, 10])
        self.assertEqual(model.code_copy_columns(4), [4, 9, 14])
        self.assertEqual(model.code_ones(7), [0, 1, 2, 4])
        self.assertEqual(model.code_ones(0), [4])
        own = [column for column in range(14)
               if any(column in model.code_copy_columns(bit) for bit in model.code_ones(column))]
        self.assertEqual(len(own), 9)

    def test_against_every_state(self):
        print("yield test: closed form against every state of a small word")
        ones = [(0, 0), (3, 4), (5, 4), (9, 5)]
        counts = [0] * 14
        for _, column in ones:
            counts[column] += 1
        for p in (0.01, 0.2, 0.5):
            with self.subTest(p=p):
                self.assertAlmostEqual(model.yield_with_spare(p, counts),
                                       brute_force_yield(ones, p), places=12)
                self.assertAlmostEqual(model.yield_without_spare(p, counts), (1 - p) ** 4,
                                       places=12)


class SmallProbability(unittest.TestCase):
    def test_first_order_without_spare(self):
        print("yield test: Y = 1 - k p for small p without S")
        for p in (1e-9, 1e-7):
            with self.subTest(p=p):
                loss = 1 - model.yield_without_spare(p)
                self.assertAlmostEqual(loss / (112 * p), 1.0, places=4)

    def test_no_first_order_with_spare(self):
        print("yield test: with S the loss starts at p^2")
        # Pairs of dead links that fail the part, each of probability p^2:
        # two failed columns 112 x 104 / 2 = 5824, a dead link in C and one in S 14 x 64 = 896,
        # a dead link in C and one of the two copies left of its own code bit 9 x 2 x 8 = 144
        pairs = 5824 + 896 + 144
        for p in (1e-7, 1e-6):
            with self.subTest(p=p):
                loss = 1 - model.yield_with_spare(p)
                self.assertAlmostEqual(loss / (pairs * p * p), 1.0, places=2)

    def test_small_loss_kept(self):
        print("yield test: 1 - (1 - p)^k keeps its digits at small p")
        self.assertAlmostEqual(model.some_dead(8, 1e-12) / 8e-12, 1.0, places=9)


class Spare(unittest.TestCase):
    def test_spare_never_lowers_yield(self):
        print("yield test: yield with S is never below yield without S")
        for name, counts in WORDS.items():
            for p in [0.0] + list(10.0 ** (-0.25 * n) for n in range(1, 33)) + [1.0]:
                with self.subTest(word=name, p=p):
                    self.assertGreaterEqual(model.yield_with_spare(p, counts),
                                            model.yield_without_spare(p, counts))

    def test_yield_falls_with_p(self):
        print("yield test: yield falls as p rises")
        grid = [10.0 ** (-0.25 * n) for n in range(32, 0, -1)]
        for function in (model.yield_without_spare, model.yield_with_spare):
            values = [function(p) for p in grid]
            with self.subTest(function=function.__name__):
                self.assertTrue(all(b < a for a, b in zip(values, values[1:])))


class Inputs(unittest.TestCase):
    def test_garbled_probability_fails(self):
        print("yield test: garbled probabilities")
        for p in (-1e-3, 1.5, math.nan, math.inf, "0.01", None, True):
            for function in (model.yield_without_spare, model.yield_with_spare):
                with self.subTest(p=p, function=function.__name__), self.assertRaises(ValueError):
                    function(p)

    def test_garbled_word_fails(self):
        print("yield test: garbled words")
        for counts in ([8] * 13, [8] * 15, [17] + [8] * 13, [-1] + [8] * 13, [8.0] * 14,
                       [True] + [8] * 13, ["8"] * 14):
            for function in (model.yield_without_spare, model.yield_with_spare):
                with self.subTest(counts=counts, function=function.__name__), \
                        self.assertRaises(ValueError):
                    function(1e-4, counts)
        for ones in (-1, 225, 112.0, "112", None):
            with self.subTest(ones=ones), self.assertRaises(ValueError):
                model.even_counts(ones)


if __name__ == "__main__":
    unittest.main()
