import importlib.util
import json
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import controller, fit, reads, spectrum  # noqa: E402
from model.oscillator import Noise, Oscillator, Supply, ramp_jitter, trim_current  # noqa: E402

CASES = ROOT / "tests" / "cases"


def load_bench(name):
    found = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def ideal(name, current, offset=0.0, node=0.0, delay=0.0, vdd=0.9, code_current=None, noise=None):
    """An oscillator with a flat delay and one supply at vdd/3."""
    supplies = [Supply(vdd, vdd / 3, offset, 1.0, 0.0)]
    return Oscillator(name, current, node, delay, 0.0, 0.0, 1.0, 0.0, supplies, code_current or {},
                      noise or Noise(0.0, [], []))


def units(per_unit, base=144, mismatch=1.0):
    """B's currents at code 0 and each bit alone with one unit of per_unit amperes."""
    return {code: (base + code) * per_unit * mismatch for code in fit.CODES}


def comparator_noise(volts):
    return Noise(volts, [], [])


class Period(unittest.TestCase):
    def test_period_worked_by_hand(self):
        # (2 pF + 10 fF) x (0.3 V + 3 mV) / 20 nA = 30.4515 us, plus 150 ns
        oscillator = ideal("a", 20e-9, offset=3e-3, node=10e-15, delay=150e-9)
        self.assertAlmostEqual(oscillator.period(2e-12, 0.9) * 1e6, 30.4515 + 0.15, places=6)

    def test_leakage_slows_the_ramp(self):
        oscillator = ideal("a", 20e-9)
        oscillator.leakage = 1e-9
        self.assertAlmostEqual(oscillator.period(2e-12, 0.9) * 1e6, 2e-12 * 0.3 / 19e-9 * 1e6, places=6)

    def test_rest_grows_with_ramp_time(self):
        oscillator = ideal("a", 20e-9, delay=100e-9)
        oscillator.rest_stretch = 10e-9
        oscillator.reference_slope = 20e-9 / 2e-12
        # 30 pF ramps 15 times slower: 100 ns + 10 ns x 14
        expected = 30e-12 * 0.3 / 20e-9 + 100e-9 + 140e-9
        self.assertAlmostEqual(oscillator.period(30e-12, 0.9), expected, places=15)

    def test_supplies_interpolate_and_hold(self):
        oscillator = ideal("a", 20e-9, vdd=0.9)
        oscillator.supplies.append(Supply(1.8, 0.6, 9e-3, 1.2, 0.0))
        middle = oscillator.at_supply(1.35)
        self.assertAlmostEqual(middle.vth, 0.45)
        self.assertAlmostEqual(middle.offset, 4.5e-3)
        self.assertAlmostEqual(middle.current_scale, 1.1)
        self.assertEqual(oscillator.at_supply(2.0).vdd, 1.8)
        self.assertEqual(oscillator.at_supply(0.5).vdd, 0.9)

    def test_trim_from_bit_weights(self):
        # code 0 and each bit alone, with bit 2 and bit 16 off their binary weights
        currents = {0: 144.0, 1: 145.0, 2: 146.0, 4: 148.5, 8: 152.0, 16: 159.0}
        self.assertEqual(trim_current(currents, 0), 144.0)
        self.assertEqual(trim_current(currents, 16), 159.0)
        self.assertEqual(trim_current(currents, 5), 144.0 + 1.0 + 4.5)
        self.assertEqual(trim_current(currents, 15), 144.0 + 1.0 + 2.0 + 4.5 + 8.0)
        self.assertEqual(trim_current(currents, 17), 160.0)
        self.assertEqual(trim_current(currents, 31), 144.0 + 1.0 + 2.0 + 4.5 + 8.0 + 15.0)
        with self.assertRaises(ValueError):
            trim_current(currents, 32)

    def test_thermometer_array_reads_as_bits(self):
        # one unit a step gives bit weights of 1, 2, 4, 8 and 16 units, so every code is exact
        currents = units(1.0)
        for code in range(32):
            self.assertAlmostEqual(trim_current(currents, code), 144.0 + code, places=12)


class Synchroniser(unittest.TestCase):
    def test_edge_lands_two_flops_later(self):
        self.assertEqual(controller.clock_of(0.2e-6), 2)
        self.assertEqual(controller.clock_of(1.0e-6), 2)
        self.assertEqual(controller.clock_of(1.01e-6), 3)


class Calibration(unittest.TestCase):
    def pair(self, mismatch):
        unit = 20e-9 / 160
        a = ideal("a", 160 * unit)
        b = ideal("b", 0.0, code_current=units(unit, mismatch=mismatch))
        return a, b

    def calibrated(self, mismatch):
        a, b = self.pair(mismatch)
        conditions = controller.Conditions.fixed(0.9, 5e-12, 2e-12)
        return controller.Controller(a, b, conditions).calibrate()

    def test_matched_pair_keeps_centre(self):
        self.assertIn(self.calibrated(1.0), (15, 16))

    def test_weak_b_takes_a_higher_code(self):
        # b 3% short of current needs 160/0.97 - 144 = 20.9 units
        self.assertIn(self.calibrated(0.97), (20, 21))

    def test_strong_b_takes_a_lower_code(self):
        # b 3% over needs 160/1.03 - 144 = 11.3 units
        self.assertIn(self.calibrated(1.03), (11, 12))

    def test_out_of_range_ends_at_the_limit(self):
        self.assertEqual(self.calibrated(0.85), 31)
        self.assertEqual(self.calibrated(1.2), 0)

    def test_drifting_bracket_is_repeated(self):
        a, b = self.pair(1.0)
        supply = {"vdd": 0.9}
        conditions = controller.Conditions(lambda time: supply["vdd"], lambda time: 5e-12, 2e-12)
        run = controller.Controller(a, b, conditions)
        steps = iter([1.0] + [1.03] * 400)

        original = run.measure

        def drifting(which, code, periods):
            if which == "a":
                a.current = 20e-9 * next(steps)
            return original(which, code, periods)

        run.measure = drifting
        run.calibrate()
        repeats = [entry for entry in run.log if abs(entry[5] - entry[3]) > controller.BRACKET_LIMIT]
        self.assertGreaterEqual(len(repeats), 1)

    def test_watchdog_on_a_dead_oscillator(self):
        a, b = self.pair(1.0)
        b.code_current = {code: 1e-13 for code in fit.CODES}
        run = controller.Controller(a, b, controller.Conditions.fixed(0.9, 5e-12, 2e-12))
        with self.assertRaises(controller.Watchdog):
            run.calibrate()


class Reads(unittest.TestCase):
    def setUp(self):
        unit = 20e-9 / 160
        self.a = ideal("a", 160 * unit)
        self.b = ideal("b", 0.0, code_current=units(unit))

    def test_plain_read_counts_the_ratio(self):
        run = controller.Controller(self.a, self.b, controller.Conditions.fixed(0.9, 5e-12, 2e-12))
        run.code, run.valid = 16, True
        self.assertIn(run.convert(128), (319, 320, 321))

    def test_chopped_read_cancels_a_mismatch(self):
        weak = ideal("b", 0.0, code_current=units(20e-9 / 160, mismatch=1.02))
        plain = controller.Controller(self.a, weak, controller.Conditions.fixed(0.9, 30e-12, 2e-12))
        plain.code, plain.valid = 16, True
        chopped = controller.Controller(self.a, weak, controller.Conditions.fixed(0.9, 30e-12, 2e-12))
        chopped.code, chopped.valid = 16, True
        ideal_count = 128 * 15
        self.assertLess(plain.convert(128), ideal_count * 0.99)
        self.assertLessEqual(abs(chopped.convert(128, chop=True) - ideal_count), 2)

    def test_zero_preset_refused(self):
        run = controller.Controller(self.a, self.b, controller.Conditions.fixed(0.9, 5e-12, 2e-12))
        with self.assertRaises(ValueError):
            run.convert(0)

    def test_overflow(self):
        run = controller.Controller(self.a, self.b, controller.Conditions.fixed(0.9, 30e-12, 2e-12))
        run.code, run.valid = 16, True
        with self.assertRaises(controller.Overflow):
            run.convert(300)

    def test_error_sign(self):
        self.assertAlmostEqual(reads.error_pct(330, 128, 5e-12, 2e-12), 3.125)
        self.assertAlmostEqual(reads.error_pct(310, 128, 5e-12, 2e-12), -3.125)

    def test_worse_in_both_orders(self):
        self.assertEqual(reads.worse(0.5, -1.5), -1.5)
        self.assertEqual(reads.worse(-1.5, 0.5), -1.5)
        self.assertEqual(reads.worse(2.0, -0.1), 2.0)
        self.assertEqual(reads.worse(-0.1, 2.0), 2.0)


class Spectrum(unittest.TestCase):
    def test_quantised_sine(self):
        # a full-scale sine rounded to 10 bits: 6.02 x 10 + 1.76 = 61.96 dB
        count, cycles = 4096, 127
        codes = [round(511.5 + 511.5 * math.sin(2 * math.pi * cycles * index / count + 0.3)) for index in range(count)]
        self.assertAlmostEqual(spectrum.sndr_db(codes, cycles), 61.96, delta=0.5)

    def test_coarser_steps_lose_six_db(self):
        count, cycles = 4096, 127
        fine = [round(511.5 + 511.5 * math.sin(2 * math.pi * cycles * index / count + 0.3)) for index in range(count)]
        coarse = [round(255.5 + 255.5 * math.sin(2 * math.pi * cycles * index / count + 0.3)) for index in range(count)]
        difference = spectrum.sndr_db(fine, cycles) - spectrum.sndr_db(coarse, cycles)
        self.assertAlmostEqual(difference, 6.02, delta=0.7)

    def test_wrong_bin_reads_low(self):
        count = 256
        codes = [100 * math.sin(2 * math.pi * 7 * index / count) for index in range(count)]
        self.assertLess(spectrum.sndr_db(codes, 9), 0)

    def test_odd_cycles(self):
        self.assertEqual(spectrum.coherent_bin(256, 8), 9)
        self.assertEqual(spectrum.coherent_bin(256, 7), 7)


class Pulling(unittest.TestCase):
    """The second review's case: Cx just above 15 Cref, B's reset-free ramp pulled by A's resets."""

    def read(self, kick):
        a, b = ideal("a", 20e-9), ideal("b", 20e-9)
        a.kick = b.kick = kick
        # A on 2 pF: 30 us; B on 15.05 x 2 pF: 451.5 us; B's ramp rises 0.664 mV a microsecond
        run = controller.Controller(a, b, controller.Conditions.fixed(0.9, 15.05 * 2e-12, 2e-12))
        run.code, run.valid = None, True
        return run.convert(128)

    def test_no_kick_reads_the_ratio(self):
        self.assertIn(self.read(0.0), (1925, 1926, 1927))

    def test_kick_locks_at_fifteen(self):
        # 2 mV over 0.664 mV/us is a band of 3 us, wider than the 1.5 us that B gains on A's
        # fifteenth reset each period, so every period of B ends on a reset of A
        self.assertIn(self.read(2e-3), (1919, 1920, 1921))

    def test_small_kick_leaves_the_read(self):
        # 0.2 mV is a band of 0.3 us, which B leaves after one period
        self.assertIn(self.read(0.2e-3), (1925, 1926, 1927))

    def edges(self, pending):
        oscillator = ideal("b", 20e-9)
        found = controller.Edges(oscillator, lambda time: 2e-12, controller.Conditions.fixed(0.9, 2e-12, 2e-12),
                                 0.0, None, None)
        found.time = pending
        return found

    def test_pull_only_brings_an_edge_earlier(self):
        # the ramp rises 10 mV a microsecond, so 1 mV is a band of 0.1 us
        inside = self.edges(30.05e-6)
        inside.pull(30.0e-6, 1e-3)
        self.assertAlmostEqual(inside.time, 30.0e-6, places=12)
        outside = self.edges(30.15e-6)
        outside.pull(30.0e-6, 1e-3)
        self.assertEqual(outside.time, 30.15e-6)
        passed = self.edges(29.9e-6)
        passed.pull(30.0e-6, 1e-3)
        self.assertEqual(passed.time, 29.9e-6)


class Fit(unittest.TestCase):
    def measured(self):
        return json.loads((CASES / "model_measured.json").read_text())

    def test_fit_recovers_the_case(self):
        # the case was written from I = 20 nA, Cd = 10 fF, vth + Vos = 0.303 V, td = 150 ns, tr = 100 ns
        a, b = fit.oscillators(self.measured())
        self.assertAlmostEqual(a.current * 1e9, 20.0, places=3)
        self.assertAlmostEqual(a.node_capacitance * 1e15, 10.0, places=2)
        self.assertAlmostEqual(a.supplies[0].offset * 1e3, 3.0, places=4)
        self.assertAlmostEqual(a.delay * 1e9, 150.0, places=1)
        self.assertAlmostEqual(a.rest * 1e9, 100.0, places=1)
        self.assertAlmostEqual(b.charge_current(31) / b.charge_current(0), 175 / 144, places=4)

    def test_peak_that_does_not_grow_with_the_slope_fails(self):
        measured = self.measured()
        for point in measured["points"]:
            point["peak"] = point["vth"] + 3e-3
        with self.assertRaises(fit.FitError):
            fit.oscillators(measured)

    def test_missing_point_fails(self):
        measured = self.measured()
        measured["points"] = [point for point in measured["points"] if point.get("sensor") != 30e-12]
        with self.assertRaises(fit.FitError):
            fit.oscillators(measured)

    def test_capacitance_that_does_not_slow_the_ramp_fails(self):
        measured = self.measured()
        for point in measured["points"]:
            point["slope"] = 1e4
        with self.assertRaises(fit.FitError):
            fit.oscillators(measured)


class Ramp(unittest.TestCase):
    """Logs of straight ramps with a known trip offset and delay, read and fitted as the bench does."""

    bench = load_bench("model")
    quiet = {"comparator_rms": 0.0, "frequency": [], "current_density": []}

    def logs(self, case):
        return [(CASES / f"model_ramp_{case}_{run}.log").read_text() for run in ("scout", "main")]

    def fitted(self, case):
        scout, main = self.logs(case)
        return fit.oscillators(self.bench.measurements(scout, main, self.quiet, 0.9))

    def check(self, oscillator, offset, delay):
        self.assertAlmostEqual(oscillator.supplies[0].offset * 1e3, offset * 1e3, places=4)
        self.assertAlmostEqual(oscillator.delay * 1e9, delay * 1e9, places=2)
        self.assertAlmostEqual(oscillator.rest * 1e9, 100.0, places=2)
        self.assertAlmostEqual(oscillator.node_capacitance * 1e15, 10.0, places=3)
        # the peak on Cref holds the rise during the delay, which the offset must not
        overshoot = oscillator.reference_slope * delay
        self.assertGreater(overshoot, 0.9e-3)
        self.assertAlmostEqual(oscillator.supplies[-1].offset * 1e3, offset * 1e3, places=3)

    def test_offset_larger_in_a(self):
        # A: 3 mV and 150 ns, B: 0.5 mV and 600 ns
        a, b = self.fitted("offset_first")
        self.check(a, 3e-3, 150e-9)
        self.check(b, 0.5e-3, 600e-9)

    def test_offset_larger_in_b(self):
        a, b = self.fitted("delay_first")
        self.check(a, 0.5e-3, 600e-9)
        self.check(b, 3e-3, 150e-9)

    def test_periods_come_back(self):
        # (30.03 pF + 10 fF) x 0.3005 V / 20 nA + 600 ns + 100 ns on B, offset_first
        a, b = self.fitted("offset_first")
        expected = 30.04e-12 * 0.3005 / 20e-9 + 600e-9 + 100e-9
        self.assertAlmostEqual(b.period(30.03e-12, 0.9, 16) / expected, 1.0, places=7)
        expected = 2.11e-12 * 0.303 / 20e-9 + 150e-9 + 100e-9
        self.assertAlmostEqual(a.period(2.1e-12, 0.9) / expected, 1.0, places=7)

    def test_pull_follows_the_trip(self):
        # B on 30 pF rises 0.666 mV a microsecond, so a 1 mV kick reaches 1.5 us ahead of its
        # trip, which lies 600 ns before its edge
        _, b = self.fitted("offset_first")
        conditions = controller.Conditions.fixed(0.9, 30.03e-12, 2.1e-12)
        edges = controller.Edges(b, lambda time: 30.03e-12, conditions, 0.0, 16, None)
        edges.time = 500e-6
        edges.pull(500e-6 - 600e-9 - 1.0e-6, 1e-3)
        self.assertAlmostEqual(edges.time, 500e-6 - 1.0e-6, places=12)
        edges.time = 500e-6
        edges.pull(500e-6 - 600e-9 - 2.0e-6, 1e-3)
        self.assertEqual(edges.time, 500e-6)
        edges.pull(500e-6 - 500e-9, 1e-3)
        self.assertEqual(edges.time, 500e-6)

    def test_missing_peak_fails(self):
        scout, main = self.logs("offset_first")
        main = "\n".join(line for line in main.split("\n") if not line.startswith("c16_peak"))
        with self.assertRaises(self.bench.BenchError):
            self.bench.measurements(scout, main, self.quiet, 0.9)

    def test_missing_reference_of_a_fails(self):
        scout, main = self.logs("offset_first")
        main = "\n".join(line for line in main.split("\n") if not line.startswith("aref_e2"))
        with self.assertRaises(self.bench.BenchError):
            self.bench.measurements(scout, main, self.quiet, 0.9)

    def test_garbled_slope_fails(self):
        scout, main = self.logs("delay_first")
        line = next(line for line in main.split("\n") if line.startswith("b30_high"))
        with self.assertRaises(self.bench.BenchError):
            self.bench.measurements(scout, main.replace(line, "b30_high = 2.1.3e-03"), self.quiet, 0.9)


class Jitter(unittest.TestCase):
    def flat(self, density, comparator=0.0):
        frequency = [10 ** (index / 200) for index in range(0, 1801)]
        return Noise(comparator, frequency, [density] * len(frequency))

    def test_white_current_noise(self):
        # one period integrates white noise S into a charge variance S T / 2
        density, period, current = 1e-14, 50e-6, 20e-9
        expected = math.sqrt(density**2 * period / 2) / current
        found = ramp_jitter(self.flat(density), current, 2e-12, period)
        self.assertAlmostEqual(found / expected, 1.0, delta=0.05)

    def test_white_current_noise_on_a_coarse_spectrum(self):
        # ten points a decade, as the noise deck writes them
        density, period, current = 1e-14, 50e-6, 20e-9
        noise = Noise(0.0, [10 ** (1 + index / 10) for index in range(71)], [density] * 71)
        expected = math.sqrt(density**2 * period / 2) / current
        self.assertAlmostEqual(ramp_jitter(noise, current, 2e-12, period) / expected, 1.0, delta=0.05)

    def test_comparator_noise_over_slope(self):
        # 0.1 mV over 10 mV/us is 10 ns
        found = ramp_jitter(self.flat(0.0, comparator=1e-4), 20e-9, 2e-12, 50e-6)
        self.assertAlmostEqual(found * 1e9, 10.0, places=6)

    def test_jitter_scales_as_one_over_slope(self):
        # comparator noise alone: 30 pF ramps (30 + 0.01)/(2 + 0.01) times slower than 2 pF
        oscillator = ideal("b", 20e-9, node=10e-15, noise=comparator_noise(1e-4))
        ratio = oscillator.jitter(30e-12, 0.9) / oscillator.jitter(2e-12, 0.9)
        self.assertAlmostEqual(ratio, 30.01 / 2.01, places=9)
        self.assertAlmostEqual(oscillator.jitter(2e-12, 0.9) * 1e9, 1e-4 / (20e-9 / 2.01e-12) * 1e9, places=9)

    def test_weaker_current_jitters_more(self):
        oscillator = ideal("b", 0.0, noise=comparator_noise(1e-4), code_current=units(20e-9 / 160))
        slow, fast = oscillator.jitter(2e-12, 0.9, 0), oscillator.jitter(2e-12, 0.9, 31)
        self.assertAlmostEqual(slow / fast, 175 / 144, places=9)

    def test_edges_on_30p_carry_their_own_jitter(self):
        oscillator = ideal("b", 20e-9, noise=comparator_noise(1e-3))
        conditions = controller.Conditions.fixed(0.9, 30e-12, 2e-12)
        spreads = []
        for capacitance in (2e-12, 30e-12):
            edges = controller.Edges(oscillator, lambda time, value=capacitance: value, conditions, 0.0, None,
                                     controller.random.Random(3))
            times = [edges.next() for _ in range(2001)]
            periods = [later - earlier for earlier, later in zip(times, times[1:])]
            mean = sum(periods) / len(periods)
            spreads.append(math.sqrt(sum((period - mean) ** 2 for period in periods) / len(periods)))
        self.assertAlmostEqual(spreads[1] / oscillator.jitter(30e-12, 0.9), 1.0, delta=0.06)
        self.assertAlmostEqual(spreads[1] / spreads[0], 15.0, delta=1.0)


class Records(unittest.TestCase):
    def test_linearity_rows_on_the_case(self):
        from model import records

        measured = json.loads((CASES / "model_measured.json").read_text())
        measured["corner"] = "case"
        rows = records.linearity(measured)
        self.assertEqual(len(rows), len(records.SENSORS_PF))
        for row in rows:
            self.assertLess(abs(float(row[2])), 2.5)

    def test_failure_is_recorded(self):
        from model import records

        def dead():
            raise controller.Watchdog("no edge")

        self.assertEqual(records.outcome(dead), ("", "Watchdog: no edge"))


class BenchLog(unittest.TestCase):
    bench = load_bench("model")
    scout = (CASES / "model_scout.log").read_text()

    def test_scout_log_reads(self):
        nets = self.bench.nets_of(self.scout, 0.9)
        self.assertAlmostEqual(nets["cref"] * 1e12, 2.266, places=2)
        points, leakage = self.bench.points_of(self.scout, self.bench.plan(0.9))
        self.assertAlmostEqual(points[0]["period"] * 1e6, 48.885, places=2)
        self.assertIn("a", leakage)

    def test_garbled_value_fails(self):
        garbled = self.scout.replace("ref_e2              =  1.097687e-03", "ref_e2 = 1.0976.87e-03")
        with self.assertRaises(self.bench.BenchError):
            self.bench.points_of(garbled, self.bench.plan(0.9))

    def test_missing_probe_fails(self):
        missing = "\n".join(line for line in self.scout.split("\n") if not line.startswith("probe_charge_cx_end"))
        with self.assertRaises(self.bench.BenchError):
            self.bench.nets_of(missing, 0.9)

    def test_late_edge_fails(self):
        late = self.scout.replace("ref_e2              =  1.097687e-03", "ref_e2 = 2.5e-03")
        with self.assertRaises(self.bench.BenchError):
            self.bench.points_of(late, self.bench.plan(0.9))

    def test_failed_measure_fails(self):
        log = (CASES / "model_run.log").read_text()
        self.assertIn("ref_a_e2", self.bench.failed_measures(log))
        self.assertNotIn("ref_a_e1", self.bench.failed_measures(log))
        with self.assertRaises(self.bench.BenchError):
            self.bench.require(self.bench.values_of(log), ["ref_a_e2"], self.bench.failed_measures(log))

    def test_kicks_read_as_steps(self):
        log = ("a30_kick_high = 0.40012\na30_kick_low = 0.40003\n"
               "c16_kick_high = 4.0010e-01\nc16_kick_low = 4.0000e-01\n")
        kicks = self.bench.kicks_of(log)
        self.assertAlmostEqual(kicks["a"] * 1e3, 0.09, places=6)
        self.assertAlmostEqual(kicks["b"] * 1e3, 0.10, places=6)

    def test_missing_or_inverted_kick_fails(self):
        with self.assertRaises(self.bench.BenchError):
            self.bench.kicks_of("a30_kick_high = 0.40012\na30_kick_low = 0.40003\nc16_kick_high = 0.4\n")
        with self.assertRaises(self.bench.BenchError):
            self.bench.kicks_of("a30_kick_high = 0.39\na30_kick_low = 0.40\nc16_kick_high = 0.4\nc16_kick_low = 0.4\n")

    def test_empty_noise_spectrum_fails(self):
        with self.assertRaises(self.bench.BenchError):
            self.bench.noise_of("gain = 20\nonoise_total = 1e-3\n", CASES / "model_noise_empty")

    def test_garbled_noise_spectrum_fails(self):
        with self.assertRaises(self.bench.BenchError):
            self.bench.noise_of("gain = 20\nonoise_total = 1e-3\n", CASES / "model_noise_garbled")

    def test_noise_spectrum_reads(self):
        noise = self.bench.noise_of("gain = 20\nonoise_total = 1e-3\n", CASES / "model_noise_good")
        self.assertAlmostEqual(noise["comparator_rms"], 5e-5)
        self.assertEqual(len(noise["frequency"]), 71)

    def test_missing_noise_gain_fails(self):
        with self.assertRaises(self.bench.BenchError):
            self.bench.noise_of("onoise_total = 1e-3\n", CASES / "model_noise_good")


class Agree(unittest.TestCase):
    bench = load_bench("agree")

    def test_difference_sign(self):
        self.assertAlmostEqual(self.bench.difference_pct(2.51, 2.5), 0.4, places=9)
        self.assertAlmostEqual(self.bench.difference_pct(2.49, 2.5), -0.4, places=9)

    def test_missing_period_fails(self):
        with self.assertRaises(self.bench.bench.BenchError):
            self.bench.transistor_ratio("error_pct = -1.2\ntref_us = 45.6\n")

    def test_ratio_deck_takes_the_corner_files(self):
        for name in ("ratio", "ratio_2p", "ratio_30p"):
            text = self.bench.ratio_deck("/h/header.spice", "/h/cells.spice", name)
            self.assertIn('.include "/h/header.spice"', text)
            self.assertNotIn(".include build/netlist", text)
            self.assertIn("tref_us", text)
        self.assertIn("csensor cx 0 2p", self.bench.ratio_deck("/h", "/c", "ratio_2p"))
        self.assertIn("csensor cx 0 30p", self.bench.ratio_deck("/h", "/c", "ratio_30p"))

    def test_decks_match_their_sensors(self):
        for sensor, name, _ in self.bench.DECKS:
            self.assertIn(f"csensor cx 0 {round(sensor * 1e12)}p", self.bench.ratio_deck("/h", "/c", name))

    def test_model_ratio_on_the_case(self):
        measured = json.loads((CASES / "model_measured.json").read_text())
        for sensor in (2e-12, 5e-12, 30e-12):
            expected = ((sensor + 30e-15 + 10e-15) * 0.303 / 20e-9 + 250e-9) / (2.11e-12 * 0.303 / 20e-9 + 250e-9)
            self.assertAlmostEqual(self.bench.model_ratio(measured, sensor) / expected, 1.0, places=6)


if __name__ == "__main__":
    unittest.main()
