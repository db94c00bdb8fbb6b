"""benches/codes.py: the design weights against the package's rounded copy, codes of known words, and
the least-squares line."""
import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import codes  # noqa: E402

PKG = (ROOT / "rtl/recsar_pkg.sv").read_text()
CODE_Q8 = [int(x) for x in re.search(r"CODE_Q8\s*\[NW\]\s*=\s*'\{([^}]*)\}", PKG)[1].split(",")]
HALF_Q8 = int(re.search(r"HALF_LAST_Q8\s*=\s*(\d+)", PKG)[1])


class Weights(unittest.TestCase):
    def test_eleven_weights(self):
        self.assertEqual(len(codes.weights()), 11)
        self.assertEqual(len(CODE_Q8), 11)

    def test_weights_match_code_q8(self):
        for i, (c, q) in enumerate(zip(codes.weights(), CODE_Q8)):
            with self.subTest(weight=i):
                self.assertLessEqual(abs(c - q / 256), 1 / 256, f"c_{i} = {c}, CODE_Q8 {q}/256")

    def test_half_last_matches(self):
        self.assertLessEqual(abs(codes.weights()[-1] / 2 - HALF_Q8 / 256), 1 / 256)

    def test_full_scale(self):
        """All ones stands for +511.5 + 0.5 LSB about mid-scale: sum(c) + c_10/2 = 512."""
        c = codes.weights()
        self.assertAlmostEqual(sum(c) + c[-1] / 2, 512.0, places=9)


class Code(unittest.TestCase):
    def test_all_ones(self):
        self.assertEqual(codes.code(0xFFF), 1023)

    def test_all_zeros(self):
        self.assertEqual(codes.code(0), 0)

    def test_first_decision_only(self):
        # 100000000000: +c0 - (c1 + .. + c10) - c10/2, by hand from CODE_Q8:
        # 61062 - 69948 - 62 = -8948 / 256 = -34.95 LSB -> 511.5 - 34.95 = 476.55 -> 477
        self.assertEqual(codes.code(0b100000000000), 477)

    def test_first_decision_low(self):
        # 011111111111: the mirror, 511.5 + 34.95 = 546.45 -> 546
        self.assertEqual(codes.code(0b011111111111), 546)

    def test_lsb_side_word(self):
        # 101010101010: +c0 -c1 +c2 -c3 +c4 -c5 +c6 -c7 +c8 -c9 +c10, last decision 0: -c10/2
        # Q8: 61062-32712+17446-9268+4907-2726+1398-746+404-217+124-62 = 39610 / 256 = 154.73
        # -> 511.5 + 154.73 = 666.23 -> 666
        self.assertEqual(codes.code(0b101010101010), 666)

    def test_estimate_signs(self):
        """estimate() is odd in the word: the complement gives the negative."""
        for word in (0b100000000000, 0b101010101010, 0b000111000101):
            with self.subTest(word=bin(word)):
                self.assertAlmostEqual(codes.estimate(word), -codes.estimate(0xFFF ^ word), places=9)

    def test_clamps(self):
        c = [x * 2 for x in codes.weights()]   # doubled weights push the ends beyond the range
        self.assertEqual(codes.code(0xFFF, c), 1023)
        self.assertEqual(codes.code(0, c), 0)


class Fit(unittest.TestCase):
    def test_known_line(self):
        xs = [(k - 7.5) * 64 for k in range(16)]
        ys = [12.25 - 0.75 * x for x in xs]
        a, b = codes.fit(xs, ys)
        self.assertAlmostEqual(a, 12.25, places=9)
        self.assertAlmostEqual(b, -0.75, places=9)

    def test_known_line_uncentred(self):
        xs = [1.0, 2.0, 4.0, 7.0]
        ys = [3 + 2 * x for x in xs]
        a, b = codes.fit(xs, ys)
        self.assertAlmostEqual(a, 3.0, places=9)
        self.assertAlmostEqual(b, 2.0, places=9)

    def test_least_squares_of_scattered_points(self):
        # y = 1 + x with residues +1, -1, -1, +1 at x = 0..3 (orthogonal to 1 and x): the same line
        xs = [0.0, 1.0, 2.0, 3.0]
        ys = [2.0, 1.0, 2.0, 5.0]
        a, b = codes.fit(xs, ys)
        self.assertAlmostEqual(a, 1.0, places=9)
        self.assertAlmostEqual(b, 1.0, places=9)


if __name__ == "__main__":
    unittest.main()
