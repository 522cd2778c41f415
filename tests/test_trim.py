import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def periods_for(mismatch, unit=1.0):
    """Periods of a pair whose B current is (144 + code) units against A's 160 scaled by mismatch."""
    period_a = 1 / 160
    return period_a, {code: 1 / ((144 + code * unit) * mismatch) for code in trim.CODES}


class Figures(unittest.TestCase):
    def test_matched_pair_lands_on_centre(self):
        result = trim.figures(*periods_for(1.0))
        self.assertEqual(result["best_code"], 16)
        self.assertEqual(result["in_range"], 1)
        self.assertAlmostEqual(result["residual_pct"], 0, places=9)
        self.assertAlmostEqual(result["untrimmed_pct"], 0, places=9)

    def test_slow_b_takes_a_higher_code(self):
        # b 3% short of current: period 3.1% long, needs 4.8 more units, so code 21
        result = trim.figures(*periods_for(0.97))
        self.assertEqual(result["best_code"], 21)
        self.assertAlmostEqual(result["untrimmed_pct"], 100 * (1 / 0.97 - 1), places=6)
        self.assertLess(abs(result["residual_pct"]), 0.32)

    def test_fast_b_takes_a_lower_code(self):
        result = trim.figures(*periods_for(1.03))
        self.assertEqual(result["best_code"], 11)
        self.assertLess(result["untrimmed_pct"], 0)

    def test_out_of_range_both_ways(self):
        for mismatch in (0.85, 1.15):
            with self.subTest(mismatch=mismatch):
                result = trim.figures(*periods_for(mismatch))
                self.assertEqual(result["in_range"], 0)
                self.assertGreater(abs(result["residual_pct"]), 3)

    def test_residual_sign_follows_period(self):
        # half a step off: b between codes, residual near +-0.31%
        above = trim.figures(*periods_for(160 / (160 + 0.5)))
        self.assertAlmostEqual(abs(above["residual_pct"]), 100 * 0.5 / 160.5, delta=0.005)

    def test_unequal_bit_weight_moves_the_interpolation(self):
        period_a, period_b = periods_for(1.0, unit=1.0)
        period_b[31] = 1 / (144 + 31 * 1.2)
        self.assertEqual(trim.figures(period_a, period_b)["best_code"], 16)
        period_b[16] = 1 / 161.0
        self.assertNotEqual(trim.figures(period_a, period_b)["best_code"], 16)

    def test_non_positive_period_fails(self):
        period_a, period_b = periods_for(1.0)
        period_b[0] = 0
        with self.assertRaises(trim.BenchError):
            trim.figures(period_a, period_b)


class Periods(unittest.TestCase):
    def log(self, vdd, shift=0.0, drop=None):
        lines = []
        for name, begin, stop, _ in trim.phases(vdd):
            period = 30e-6 if name == "a" else 31e-6
            for edge in (trim.SKIPPED + 1, trim.SKIPPED + 1 + trim.TIMED):
                key = f"{name}_edge{edge}"
                if key != drop:
                    time = begin + shift + period * edge
                    lines.append(f"{key}           =  {time:.9e} targ=  {time:.9e} trig= 0.0")
        return "\n".join(lines)

    def test_known_periods(self):
        found = trim.periods(self.log(0.9), 0.9)
        self.assertAlmostEqual(found["a"], 30e-6, delta=1e-12)
        self.assertAlmostEqual(found["b31"], 31e-6, delta=1e-12)

    def test_missing_edge_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.periods(self.log(0.9, drop="b16_edge2"), 0.9)

    def test_edge_after_phase_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.periods(self.log(0.9, shift=300e-6), 0.9)

    def test_garbled_log_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.periods("a_edge2 = failed\nnonsense", 0.9)


class Deck(unittest.TestCase):
    def test_controls_follow_phases(self):
        text = trim.deck("h.spice", "n.spice", 0.9, 1.6)
        self.assertIn("xdut vdd vaon 0 cx", text)
        t4 = next(line for line in text.split("\n") if line.startswith("vd_t4 "))
        # code 16 in phases a and b16, 0 in b0, 31 in b31: t4 high, low, high, high
        levels = [float(word) for word in t4.split("(")[1].rstrip(")").split()[1::2]]
        self.assertEqual(levels, [0.0, 0.0, 1.6, 1.6, 0.0, 0.0, 1.6])


if __name__ == "__main__":
    unittest.main()
