import tempfile
import unittest
from pathlib import Path

import numpy

from adc import model, rawfile
from adc.model_bench import (BenchError, balance_crossing, check_inputs, falling, measured_column, noise_deck,
                             straight_fall)

CLOCK = model.CLOCK


class LinePattern(unittest.TestCase):

    def test_reset_conversion(self):
        for ramp in (1, 2, 3, 4):
            self.assertEqual([falling(c, ramp) for c in (49, 50, 77, 78, 81, 82, 173, 174, 177)],
                             [False, True, True, False, False, True, True, False, False])

    def test_signal_phase(self):
        self.assertTrue(falling(228, 4) and falling(255, 4))
        self.assertFalse(falling(256, 4) or falling(259, 4))
        self.assertTrue(falling(260, 4))
        self.assertTrue(falling(479, 1))
        self.assertFalse(falling(480, 1))
        self.assertFalse(falling(200, 1))


class Balance(unittest.TestCase):

    def waves(self, stored=0.002):
        time = numpy.linspace(0, 200e-9, 2001)
        difference = stored + 0.005 - 1e-3 * time / CLOCK     # back at the stored level at 50 ns
        return rawfile.Waveforms(time, {"v(x.xcomparator.gr)": difference, "v(x.xcomparator.gc)": numpy.zeros_like(time)})

    def test_interpolated_instant(self):
        found = balance_crossing(self.waves(), "x", 0.002, 0.0, 200e-9)
        self.assertAlmostEqual(found * 1e9, 50.0, places=6)

    def test_stored_level_counts(self):
        found = balance_crossing(self.waves(stored=0.0), "x", 0.001, 0.0, 200e-9)
        self.assertAlmostEqual(found * 1e9, 40.0, places=6)

    def test_never_balanced(self):
        with self.assertRaises(BenchError):
            balance_crossing(self.waves(), "x", 0.002, 0.0, 40e-9)


class Falls(unittest.TestCase):

    def test_straight_fall(self):
        time = numpy.linspace(0, 400e-9, 4001)
        level = numpy.where(time < 100e-9, 1.0, 1.002 - 0.98e-3 * (time - 100e-9) / CLOCK)
        fall = straight_fall(rawfile.Waveforms(time, {"v(far4)": level}), "v(far4)", 100e-9)
        self.assertAlmostEqual(fall.start, 1.002, places=9)
        self.assertAlmostEqual(fall.slope, 0.98e-3, places=9)

    def test_rising_fails(self):
        time = numpy.linspace(0, 400e-9, 401)
        with self.assertRaises(BenchError):
            straight_fall(rawfile.Waveforms(time, {"v(far4)": 1.0 + time}), "v(far4)", 100e-9)


class ColumnParameters(unittest.TestCase):

    def test_means(self):
        rows = [dict(trip=0.992, delay=1.0)] * 4 + [dict(trip=0.9915, delay=2.0)] * 8
        column = measured_column(rows)
        self.assertAlmostEqual(column.offset, -0.0005, places=12)
        self.assertAlmostEqual(column.delay, (4 + 16) / 12, places=12)


class Inputs(unittest.TestCase):

    HEADER = ".include /pdk/combined/corners/tt.spice\n.temp 27\n.param vdd=1.8\n"
    NETLIST = (".subckt comparator VDD VSS\nXM1 a b c VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1\n.ends\n"
               ".subckt ramp_generator VDD VSS\nR1 a b 1k\n.ends\n")

    def files(self, header=HEADER, netlist=NETLIST):
        folder = Path(tempfile.mkdtemp())
        (folder / "h.spice").write_text(header)
        (folder / "n.spice").write_text(netlist)
        return folder / "h.spice", folder / "n.spice"

    def test_transistor_cell_passes(self):
        check_inputs(*self.files(), ["comparator"], "tt")

    def test_cell_without_devices_fails(self):
        with self.assertRaisesRegex(BenchError, "ramp_generator"):
            check_inputs(*self.files(), ["comparator", "ramp_generator"], "tt")

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(BenchError, "pixel_follower"):
            check_inputs(*self.files(), ["pixel_follower"], "tt")

    def test_wrong_corner_fails(self):
        with self.assertRaises(BenchError):
            check_inputs(*self.files(), ["comparator"], "ss")
        with self.assertRaises(BenchError):
            check_inputs(*self.files(header=".temp 27\n"), ["comparator"], "tt")


class NoiseDeck(unittest.TestCase):

    def test_title_first_and_models_after(self):
        lines = noise_deck("/h.spice", "/n.spice").splitlines()
        self.assertTrue(lines[0].startswith("Input-referred noise"))
        self.assertEqual(lines[2:4], [".include /h.spice", ".include /n.spice"])
        self.assertFalse(any("$ROOT" in line for line in lines))


if __name__ == "__main__":
    unittest.main()
