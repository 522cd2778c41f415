import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_sweep  # noqa: E402

UNIT = 125e-12


BINARY = [1.0, 2.0, 4.0, 8.0, 16.0]


def currents_for(weights, scale_a=1.0):
    """A at 160 units, B at 144 units plus the trim bits set in each code, bit k weighing weights[k]."""
    current_a = [160 * UNIT * scale_a] * 32
    current_b = [(144 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)) * UNIT
                 for code in range(32)]
    return current_a, current_b


def currents_from_steps(steps):
    """A at 160 units, B at 144 units plus the sum of the first `code` steps, in units."""
    current_a = [160 * UNIT] * 32
    current_b = [(144 + sum(steps[:code])) * UNIT for code in range(32)]
    return current_a, current_b


def log_for(current_a, current_b, drop=None, garble=None):
    lines = []
    for code in range(32):
        for side, values in (("a", current_a), ("b", current_b)):
            name = f"i{side}_{code}"
            if name == drop:
                continue
            value = "failed" if name == garble else f"{values[code]:.6e}"
            lines.append(f"{name:<20}=  {value} from=  3.08e-04 to=  3.10e-04")
    return "\n".join(lines)


class Figures(unittest.TestCase):
    def test_matched_units(self):
        result = trim_sweep.figures(*currents_for(BINARY))
        self.assertAlmostEqual(result["lsb_pa"], 125.0, places=6)
        self.assertAlmostEqual(result["step_15_16"], 1.0, places=9)
        self.assertAlmostEqual(result["worst_step"], 1.0, places=9)
        self.assertEqual(result["best_code"], 16)
        self.assertAlmostEqual(result["residual_pct"], 0.0, places=9)
        self.assertEqual(result["in_range"], 1)
        self.assertEqual(result["monotonic"], 1)

    def test_heavy_top_bit_is_the_worst_step(self):
        # 17 units on bit 4: the range is 32 units, so the LSB is 32/31 units and 15 to 16 steps 2 units
        result = trim_sweep.figures(*currents_for([1.0, 2.0, 4.0, 8.0, 17.0]))
        self.assertEqual(result["worst_code"], 15)
        self.assertAlmostEqual(result["worst_step"], 2.0 * 31 / 32, places=9)
        self.assertAlmostEqual(result["step_15_16"], 2.0 * 31 / 32, places=9)

    def test_worst_step_in_both_orders(self):
        steps = [1.0] * 31
        steps[5], steps[10], steps[20] = 1.3, 1.1, 0.6
        result = trim_sweep.figures(*currents_from_steps(steps))
        self.assertEqual((result["worst_code"], round(result["worst_step"], 9)), (20, 0.6))
        steps[5], steps[20] = 0.6, 1.3
        result = trim_sweep.figures(*currents_from_steps(steps))
        self.assertEqual((result["worst_code"], round(result["worst_step"], 9)), (5, 0.6))

    def test_light_top_bit_is_not_monotonic(self):
        # bit 4 at 15.25 units against 15.75 below it: code 16 carries less than code 15
        result = trim_sweep.figures(*currents_for([1.0, 2.0, 4.0, 8.75, 15.25]))
        self.assertEqual(result["monotonic"], 0)
        self.assertEqual(result["worst_code"], 15)
        self.assertAlmostEqual(result["step_15_16"], -0.5, places=9)
        self.assertEqual(trim_sweep.figures(*currents_for([1.0, 2.0, 4.0, 8.4, 15.6]))["monotonic"], 1)

    def test_residual_sign_follows_period(self):
        # a strong A makes B's period at code 16 longer: positive residual
        strong = trim_sweep.figures(*currents_for(BINARY, scale_a=160.4 / 160))
        self.assertEqual(strong["best_code"], 16)
        self.assertAlmostEqual(strong["residual_pct"], 100 * (160.4 / 160 - 1), places=9)
        weak = trim_sweep.figures(*currents_for(BINARY, scale_a=159.6 / 160))
        self.assertEqual(weak["best_code"], 16)
        self.assertAlmostEqual(weak["residual_pct"], 100 * (159.6 / 160 - 1), places=9)

    def test_best_code_moves_with_a(self):
        result = trim_sweep.figures(*currents_for(BINARY, scale_a=165 / 160))
        self.assertEqual(result["best_code"], 21)
        self.assertEqual(trim_sweep.figures(*currents_for(BINARY, scale_a=1.2))["in_range"], 0)

    def test_flat_trim_fails(self):
        with self.assertRaises(trim_sweep.SweepError):
            trim_sweep.figures(*currents_for([0.0] * 5))


class Summary(unittest.TestCase):
    def rows(self, low, high):
        """Two seeds whose step from 15 to 16 is `low` and `high` units, with the range kept at 31 units."""
        found = []
        for seed, step in ((1, low), (2, high)):
            shift = (step - 1) / 2
            weights = [1.0, 2.0, 4.0, 8.0 - shift, 16.0 + shift]
            found.append({"seed": seed, **trim_sweep.figures(*currents_for(weights))})
        return found

    def test_worst_seed_and_sigma_in_both_orders(self):
        for low, high, seed in ((0.9, 1.3, 2), (1.3, 0.9, 1)):
            with self.subTest(order=(low, high)):
                total = trim_sweep.summary(self.rows(low, high))
                self.assertEqual(total["worst_seed"], seed)
                self.assertAlmostEqual(total["worst_step"], 1.3, places=9)
                self.assertAlmostEqual(total["mean_15_16"], 1.1, places=9)
                self.assertAlmostEqual(total["sigma_15_16"], 0.4 / 2 ** 0.5, places=9)
                self.assertEqual(total["widest_code"], 15)
                self.assertEqual(total["monotonic"], 2)

    def test_monotonic_seeds_are_counted(self):
        total = trim_sweep.summary(self.rows(-0.2, 1.0))
        self.assertEqual(total["monotonic"], 1)
        self.assertEqual(total["worst_seed"], 1)

    def test_one_seed_fails(self):
        with self.assertRaises(trim_sweep.SweepError):
            trim_sweep.summary(self.rows(1.0, 1.0)[:1])


class Currents(unittest.TestCase):
    def test_known_log(self):
        current_a, current_b = currents_for(BINARY)
        found_a, found_b = trim_sweep.currents(log_for(current_a, current_b))
        self.assertAlmostEqual(found_a[7], 20e-9, delta=1e-15)
        self.assertAlmostEqual(found_b[31], 175 * UNIT, delta=1e-15)

    def test_missing_code_fails(self):
        with self.assertRaises(trim_sweep.SweepError):
            trim_sweep.currents(log_for(*currents_for(BINARY), drop="ib_16"))

    def test_garbled_value_fails(self):
        with self.assertRaises(trim_sweep.SweepError):
            trim_sweep.currents(log_for(*currents_for(BINARY), garble="ia_3"))

    def test_empty_log_fails(self):
        with self.assertRaises(trim_sweep.SweepError):
            trim_sweep.currents("")

    def test_negative_current_fails(self):
        current_a, current_b = currents_for(BINARY)
        current_b[4] = -current_b[4]
        with self.assertRaises(trim_sweep.SweepError):
            trim_sweep.currents(log_for(current_a, current_b))


class Deck(unittest.TestCase):
    def test_header_takes_the_corner(self):
        entry = {"name": "ss_cold", "process": "ss", "vdd": 0.9, "temp": 0, "res": "high", "cap": "high"}
        text = trim_sweep.header(entry, 7, "/kit")
        self.assertIn(".param MC_MM_SWITCH=1", text)
        self.assertIn(".option seed=7", text)
        self.assertIn(".temp 0", text)
        self.assertIn("/kit/libs.tech/combined/continuous/parameters_fet_ss.spice", text)
        self.assertIn("/kit/libs.tech/combined/rescap/res_high__cap_high__lin.spice", text)
        self.assertIn(".param MC_MM_SWITCH=0", trim_sweep.header(entry, 7, "/kit", mismatch=False))

    def test_unknown_corner_fails(self):
        with self.assertRaises(trim_sweep.SweepError):
            trim_sweep.corner("nocorner", trim_sweep.ROOT / "signoff/alswap.limits.toml")

    def test_bits_follow_the_codes(self):
        text = trim_sweep.deck("header.spice", ["n.spice"], 0.9, 1.6)
        t4 = next(line for line in text.split("\n") if line.startswith("vd_t4 "))
        points = [float(word) for word in t4.split("(")[1].rstrip(")").split()]
        times, levels = points[::2], points[1::2]
        # t4 rises once, at the start of code 16
        self.assertEqual(levels, [0.0, 0.0, 1.6])
        self.assertAlmostEqual(times[1], trim_sweep.SETTLE + 16 * trim_sweep.DWELL, places=12)
        begin, end = trim_sweep.window(16)
        self.assertIn(f".meas tran ib_16 avg i(vprobe_b) from={begin:.9g} to={end:.9g}", text)
        self.assertLess(times[1], begin)


class Table(unittest.TestCase):
    def test_rows_summary_and_nominal_lines(self):
        rows = Summary().rows(0.9, 1.3)
        nominal = [("tt", {**rows[0], "step_15_16": 0.93, "worst_step": 0.93, "worst_code": 15})]
        text = trim_sweep.table(rows, trim_sweep.summary(rows), "note", nominal)
        lines = text.splitlines()
        self.assertEqual(lines[0], "# note")
        self.assertEqual(lines[1].split(","), list(trim_sweep.COLUMNS))
        self.assertEqual(lines[2].split(",")[trim_sweep.COLUMNS.index("monotonic")], "1")
        self.assertIn("2 of 2 seeds monotonic", text)
        self.assertIn("step from 15 to 16 1.100 LSB mean, sigma 0.283 LSB", text)
        self.assertEqual(lines[-1], "# without mismatch at tt: step from 15 to 16 0.930 LSB, worst step 0.930 LSB (code 15 to 16)")


if __name__ == "__main__":
    unittest.main()
