import unittest

from adc.trim import MAX_RUNS, TrimError, parse_measures, secant_search, slope_mv_per_clock

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1405
cross_high          =  2.240606e-07
cross_low           =  4.682801e-07
"""


class ParseMeasures(unittest.TestCase):

    def test_values(self):
        values = parse_measures(LOG, ["cross_high", "cross_low"])
        self.assertEqual(values, {"cross_high": 2.240606e-07, "cross_low": 4.682801e-07})

    def test_missing(self):
        log = LOG.replace("cross_low", "cross_lower")
        with self.assertRaises(TrimError):
            parse_measures(log, ["cross_high", "cross_low"])

    def test_garbled(self):
        log = LOG.replace("4.682801e-07", "failed")
        with self.assertRaises(TrimError):
            parse_measures(log, ["cross_high", "cross_low"])

    def test_empty(self):
        with self.assertRaises(TrimError):
            parse_measures("", ["cross_high"])


class Slope(unittest.TestCase):

    def test_known_slope(self):
        # 25 mV in 250 ns is 1 mV per 10 ns clock
        self.assertAlmostEqual(slope_mv_per_clock(100e-9, 350e-9, 0.990, 0.965), 1.0, places=9)

    def test_half_slope(self):
        self.assertAlmostEqual(slope_mv_per_clock(100e-9, 600e-9, 0.990, 0.965), 0.5, places=9)

    def test_swapped_crossings(self):
        with self.assertRaises(TrimError):
            slope_mv_per_clock(350e-9, 100e-9, 0.990, 0.965)


class SecantSearch(unittest.TestCase):

    def test_linear(self):
        # 29 pF: 2.9 uA gives 1 mV per clock, with 0.1 uA lost to a leak
        runs = []

        def slope_of(current):
            runs.append(current)
            return (current - 0.1e-6) / 2.9e-6

        current = secant_search(slope_of, 2.0e-6)
        self.assertAlmostEqual(current, 3.0e-6, delta=3e-9)
        self.assertLessEqual(len(runs), 3)

    def test_mildly_nonlinear(self):
        def slope_of(current):
            return 0.35e6 * current * (1 - 0.02 * current / 3e-6)

        current = secant_search(slope_of, 2.5e-6)
        self.assertAlmostEqual(slope_of(current), 1.0, delta=1e-3)

    def test_falling_slope(self):
        with self.assertRaises(TrimError):
            secant_search(lambda current: 2 - current / 2.9e-6, 2.0e-6)

    def test_flat_slope(self):
        with self.assertRaises(TrimError):
            secant_search(lambda current: 0.5, 2.9e-6)

    def test_no_convergence(self):
        # 1% of alternating error never settles within 0.1%
        runs = []

        def slope_of(current):
            runs.append(current)
            return current / 2.9e-6 * (1 + 0.01 * (-1) ** len(runs))

        with self.assertRaises(TrimError):
            secant_search(slope_of, 2.0e-6)
        self.assertEqual(len(runs), MAX_RUNS)


if __name__ == "__main__":
    unittest.main()
