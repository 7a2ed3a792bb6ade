import re
import tempfile
import unittest
from pathlib import Path

import numpy

from adc import channel_bench, model, model_bench, rawfile
from adc import model_bench as mb
from adc.model_bench import (BenchError, balance_crossing, check_inputs, falling, noise_deck, straight_fall)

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


class Pedestal(unittest.TestCase):

    def test_pedestal_and_ramp_reset(self):
        self.assertEqual([mb.running(c, 4) for c in (27, 28, 33, 34, 49, 50)], [False, True, True, False, False, True])
        self.assertEqual([mb.holding(c, 4) for c in (-1, 27, 28, 33, 45, 46, 49, 50, 78)],
                         [True, True, False, False, False, True, True, False, True])

    def test_equaliser_of_ramp_four(self):
        high = [c for c in range(484) if mb.equalising(c)]
        self.assertEqual(high[:10], [46, 47, 78, 79, 110, 111, 142, 143, 214, 215])
        self.assertEqual(high[10:12], [256, 257])
        self.assertEqual(high[-2:], [448, 449])
        self.assertNotIn(224, high)

    def test_column_controls(self):
        control = mb.column_control
        self.assertEqual([control("sel4", c) for c in (-1, 10, 28, 33, 40)], [True] * 5)
        self.assertEqual([control("dum4", c) for c in (-1, 0, 3, 6, 7, 11, 28, 34)],
                         [True, False, True, True, False, False, False, False])
        self.assertEqual([control("sel1", c) for c in (-1, 0, 3, 7)], [True, False, True, False])
        self.assertEqual([control("az1", c) for c in (-1, 25, 26)], [True, True, False])
        self.assertEqual([control("az2", c) for c in (-1, 39, 40)], [True, True, False])
        self.assertEqual([control("tx", c) for c in (179, 180, 189, 190)], [False, True, True, False])
        with self.assertRaises(BenchError):
            control("sel5", 0)

    def test_bright_column_moves_up(self):
        def changes(name):
            return [c for c in range(484) if mb.column_control(name, c, True) != mb.column_control(name, c - 1, True)]
        self.assertEqual(changes("sel4"), [254])
        self.assertEqual(changes("sel3"), [0, 3, 7, 254, 278])
        self.assertEqual(changes("sel1"), [0, 3, 7, 326])
        self.assertEqual(changes("dum4"), [0, 3, 7, 256])
        self.assertEqual(changes("dum3"), [254, 288])
        self.assertEqual(changes("dum2"), [278, 352])
        self.assertEqual(changes("dum1"), [326])
        self.assertEqual(changes("eq")[-2:], [214, 216])


class Sources(unittest.TestCase):

    def edges(self, line):
        values = line[line.index("(") + 1:-1].split()
        return [(float(t), level) for t, level in zip(values[::2], values[1::2])]

    def test_edges_after_the_clock(self):
        points = self.edges(mb.source("az2", lambda c: mb.column_control("az2", c), 60))
        self.assertEqual([level for _, level in points], ["0", "0", "{vdd}", "{vdd}", "0"])
        self.assertAlmostEqual((points[1][0] + points[2][0]) / 2, mb.LOGIC_RESET, places=15)
        self.assertAlmostEqual((points[3][0] + points[4][0]) / 2, mb.clock_edge(40) + mb.CONTROL_DELAY, places=15)

    def test_first_edge_as_in_the_conversion(self):
        self.assertEqual(mb.clock_edge(0), channel_bench.edge(0))

    def test_bias_start(self):
        text = mb.bias_start({"vbl": 0.62, "vcl": 0.74, "vbn": 0.72, "vbp": 0.45})
        self.assertIn("vvbn_start vbn_start 0 0.720000", text)
        with self.assertRaises(model.ModelError):
            mb.bias_start({"vbl": 0.62, "vcl": 0.74, "vbn": 0.72})

    def test_generator_runs_through_the_pedestal(self):
        text = "\n".join(mb.generator_sources(60))
        run4 = next(line for line in text.splitlines() if line.startswith("vrun4_a "))
        rises = [t for (t, a), (_, b) in zip(self.edges(run4), self.edges(run4)[1:]) if a == "0" and b == "{vdd}"]
        self.assertEqual(len(rises), 2)
        self.assertGreater(rises[0], mb.clock_edge(28))
        self.assertLess(rises[0], mb.clock_edge(28) + 1e-9)
        self.assertGreater(rises[1], mb.clock_edge(50))


class Trim(unittest.TestCase):

    def test_leak_is_kept(self):
        # 0.6 V on the source's 10 Mohm draws 60 nA, which stays as the mirror's current scales
        current = mb.trimmed_iref(0.99e-3, 3.4e-6, 0.6)
        self.assertAlmostEqual(current, 60e-9 + 3.34e-6 / 0.99, delta=1e-15)

    def test_slope_above_target_lowers_iref(self):
        self.assertLess(mb.trimmed_iref(1.01e-3, 3.4e-6, 0.6), 3.4e-6)
        self.assertGreater(mb.trimmed_iref(0.99e-3, 3.4e-6, 0.6), 3.4e-6)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(model.ModelError):
            mb.trimmed_iref(-1e-3, 3.4e-6, 0.6)
        with self.assertRaises(model.ModelError):
            mb.trimmed_iref(None, 3.4e-6, 0.6)
        with self.assertRaises(BenchError):
            mb.trimmed_iref(1e-3, 50e-9, 0.6)


class ReplayedRamp(unittest.TestCase):

    def falls(self):
        falls = [model.Fall(1.0023 + 1e-5 * k, 0.985e-3 if k < 4 else 0.997e-3) for k in range(12)]
        holds = [0.9998 - 1e-6 * k for k in range(12)]
        return falls, holds

    def test_levels(self):
        falls, holds = self.falls()
        values = [float(v) for v in mb.ramp_points(0.9998, 0.9961, falls, holds).split()]
        times, levels = numpy.array(values[::2]), numpy.array(values[1::2])
        self.assertTrue(numpy.all(numpy.diff(times) > 0))
        self.assertAlmostEqual(float(numpy.interp(mb.clock_edge(mb.AZ1_OPEN), times, levels)), 0.9998, places=9)
        self.assertAlmostEqual(float(numpy.interp(mb.clock_edge(mb.AZ2_OPEN), times, levels)), 0.9961, places=9)
        middle = (mb.clock_edge(mb.PEDESTAL[0]) + mb.clock_edge(mb.PEDESTAL[1])) / 2 + mb.CONTROL_DELAY
        self.assertAlmostEqual(float(numpy.interp(middle, times, levels)), (0.9998 + 0.9961) / 2, places=9)
        for k, cycle in enumerate(mb.line_releases()):
            middle = mb.clock_edge(cycle) + 14 * CLOCK
            self.assertAlmostEqual(float(numpy.interp(middle, times, levels)), falls[k].start - 14 * falls[k].slope, places=9)
            self.assertAlmostEqual(float(numpy.interp(mb.clock_edge(cycle), times, levels)), holds[k], places=9)

    def test_wrong_count_fails(self):
        falls, holds = self.falls()
        with self.assertRaises(BenchError):
            mb.block_column([dict(trip=0.996, delay=1.0)] * 11, 0.9961, 0.9961)


class BlockColumn(unittest.TestCase):

    def test_trips_follow_the_stored_level(self):
        rows = [dict(trip=0.9950, delay=1.0)] * 4 + [dict(trip=0.9945, delay=2.0)] * 8
        column = mb.block_column(rows, 0.9960, 0.9970)
        self.assertAlmostEqual(column.reset_trip, 0.9960, places=12)
        self.assertAlmostEqual(column.signal_trip, 0.9955, places=12)
        self.assertAlmostEqual(column.offset, -0.0005, places=12)
        self.assertAlmostEqual(column.delay, (4 + 16) / 12, places=12)
        lower = mb.block_column(rows, 0.9960, 0.9950)
        self.assertAlmostEqual(lower.reset_trip - column.reset_trip, -0.002, places=12)


class SampleFigures(unittest.TestCase):

    def waves(self, depth=0.004, delay=1.5):
        """A dark column on straight falls from 1.0 V: the preamp balances depth below the stored level
        and CMP rises delay clocks later."""
        time = numpy.arange(0.0, mb.clock_edge(484), 0.25e-9)
        ramp = numpy.full_like(time, 0.999)
        cmp = numpy.zeros_like(time)
        for cycle in mb.line_releases():
            release = mb.clock_edge(cycle)
            inside = (time >= release) & (time < release + 28 * CLOCK)
            ramp[inside] = 1.0 - 1e-3 * (time[inside] - release) / CLOCK
            crossing = release + (1.0 - (0.999 - depth)) / 1e-3 * CLOCK + delay * CLOCK
            cmp[(time >= crossing) & (time < release + 28 * CLOCK)] = 1.8
        difference = numpy.where(time > mb.clock_edge(mb.AZ2_OPEN), ramp - 0.999 + depth, 0.0)
        return rawfile.Waveforms(time, {"v(ramp4)": ramp, "v(cmp)": cmp, "v(x.xcomparator.gr)": difference,
                                        "v(x.xcomparator.gc)": numpy.zeros_like(time)})

    def test_known_trip_and_delay(self):
        rows, stored = mb.sample_figures(self.waves(), "x", "v(cmp)", "v(ramp4)", mb.clock_edge, 1.8)
        self.assertAlmostEqual(stored, 0.999, places=9)
        self.assertEqual(len(rows), 12)
        for row in rows:
            self.assertAlmostEqual(row["trip"], 0.995, delta=2e-7)
            self.assertAlmostEqual(row["delay"], 1.5, delta=0.05)
            self.assertAlmostEqual(row["crossing"], 6.5, delta=0.05)
            self.assertAlmostEqual(row["edge_level"], 0.9935, delta=5e-5)

    def test_cmp_leading_the_balance(self):
        for delay in (-0.4, 0.4):
            rows, _ = mb.sample_figures(self.waves(delay=delay), "x", "v(cmp)", "v(ramp4)", mb.clock_edge, 1.8)
            for row in rows:
                self.assertAlmostEqual(row["trip"], 0.995, delta=2e-7)
                self.assertAlmostEqual(row["delay"], delay, delta=0.05)
                self.assertAlmostEqual(row["crossing"], 5.0 + delay, delta=0.05)

    def test_no_crossing_fails(self):
        waves = self.waves()
        waves.vectors["v(cmp)"] = numpy.zeros_like(waves.time)
        with self.assertRaises(BenchError):
            mb.sample_figures(waves, "x", "v(cmp)", "v(ramp4)", mb.clock_edge, 1.8)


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

    def test_channel_bias_bank(self):
        lines = noise_deck("/h.spice", "/n.spice").splitlines()
        self.assertIn("xbias vdd 0 vbl vcl vbn vbp bias_bank", lines)
        self.assertFalse(any(line.split()[-1:] == ["bias_gen"] for line in lines if line.startswith("x")))

    def test_deck_without_its_bias_line_fails(self):
        folder = Path(tempfile.mkdtemp())
        deck = folder / "noise.sp"
        deck.write_text("Title\nxbias vdd 0 vbl vcl vbn vbp other_bias\n.end\n")
        original = model_bench.NOISE_DECK
        model_bench.NOISE_DECK = deck
        try:
            with self.assertRaisesRegex(BenchError, "bias"):
                noise_deck("/h.spice", "/n.spice")
        finally:
            model_bench.NOISE_DECK = original


if __name__ == "__main__":
    unittest.main()


class ConversionDeck(unittest.TestCase):

    PORTS = ["columns_d", "controls", "columns_a", "columns_b", "columns_c"]
    BIAS = dict(vbl=0.62, vcl=0.74, vbn=0.72, vbp=0.45)

    def inputs(self, **changes):
        values = dict(header="/h.spice", netlist="/n.spice", workdir="/run", iref=3.4e-6, bright=2.2e-15,
                      ports=self.PORTS, bias=self.BIAS)
        values.update(changes)
        return mb.conversion_inputs(**values)

    def test_one_column_in_the_first_slot(self):
        logic = next(line for line in self.inputs().splitlines() if line.startswith("alogic"))
        self.assertIn("[clk rst_n ms_en cmpd0 %s bank_cmpd]" % " ".join(["idle"] * 9), logic)
        self.assertNotIn("column_x9", self.inputs())
        self.assertIn('simulation="/run/channel_cosim.so"', self.inputs())

    def test_deck_uses_every_input(self):
        text = self.inputs()
        deck = mb.CONVERSION_DECK.read_text()
        names = re.findall(r"\b(\w+)=\S+", " ".join(line for line in text.splitlines() if line.startswith(".param")))
        self.assertEqual(sorted(names), sorted(["iref", "bright_charge", "vbl_start", "vcl_start", "vbn_start", "vbp_start"]))
        for name in names:
            self.assertIn("{%s}" % name, deck)
        self.assertIn(".param vbp_start=0.450000", text)

    def test_deck_saves_what_the_bench_reads(self):
        saved = next(line for line in mb.CONVERSION_DECK.read_text().splitlines() if line.startswith("save ")).split()[1:]
        needed = ["v(ramp%d)" % ramp for ramp in (1, 2, 3, 4)] + ["v(cmp0)"] + ["v(xcolumn0.%s)" % node for node in channel_bench.COMPARATOR_INPUTS]
        self.assertEqual(sorted(saved), sorted(needed))

    def test_deck_timing_matches_the_bench(self):
        deck = mb.CONVERSION_DECK.read_text()
        self.assertIn(".param clock=10n settle=%gu" % (channel_bench.SETTLE * 1e6), deck)
        self.assertIn(".param first_edge={settle + %dn}" % round((channel_bench.FIRST_EDGE - channel_bench.SETTLE) * 1e9), deck)
        self.assertIn(".csparam line_end={first_edge + %d*clock}" % (channel_bench.LINE + 1), deck)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(model.ModelError):
            self.inputs(iref=None)
        with self.assertRaises(model.ModelError):
            self.inputs(bright=-1e-15)
        with self.assertRaisesRegex(model.ModelError, "vbp"):
            self.inputs(bias=dict(vbl=0.62, vcl=0.74, vbn=0.72))


class LineFalls(unittest.TestCase):

    def waves(self, slopes=(1.0e-3, 1.001e-3, 0.999e-3, 0.985e-3)):
        """Four ramps resting at 1.0 V and falling on straight lines from 1.0025 V at each of ramp 4's
        releases, ramp 4 held 4 mV lower until clock 46."""
        time = numpy.arange(0.0, mb.clock_edge(484), 0.25e-9)
        vectors = {}
        for ramp, slope in zip((1, 2, 3, 4), slopes):
            level = numpy.full_like(time, 1.0)
            for cycle in mb.line_releases():
                release = mb.clock_edge(cycle)
                inside = (time >= release) & (time < release + 28 * CLOCK)
                level[inside] = 1.0025 - slope * (time[inside] - release) / CLOCK
            if ramp == 4:
                level[time < mb.clock_edge(46)] = 0.996
            vectors["v(ramp%d)" % ramp] = level
        return rawfile.Waveforms(time, vectors)

    def test_known_falls(self):
        stored, falls, holds, others = mb.line_falls(self.waves(), mb.clock_edge)
        self.assertAlmostEqual(stored, 0.996, places=12)
        self.assertEqual(len(falls), 12)
        self.assertEqual(len(holds), 12)
        for fall, hold in zip(falls, holds):
            self.assertAlmostEqual(fall.start, 1.0025, places=9)
            self.assertAlmostEqual(fall.slope, 0.985e-3, places=12)
            self.assertAlmostEqual(hold, 1.0, places=12)
        for slope, expected in zip(others, (1.0e-3, 1.001e-3, 0.999e-3)):
            self.assertAlmostEqual(slope, expected, places=12)

    def test_held_level_is_read_before_az1_opens(self):
        waves = self.waves()
        held = waves.vectors["v(ramp4)"].copy()
        held[waves.time < mb.clock_edge(mb.AZ1_OPEN)] = 1.0004
        waves.vectors["v(ramp4)"] = held
        self.assertAlmostEqual(mb.held_level(waves, mb.clock_edge), 1.0004, places=12)
        self.assertAlmostEqual(mb.line_falls(waves, mb.clock_edge)[0], 0.996, places=12)

    def test_flat_ramp_fails(self):
        waves = self.waves()
        waves.vectors["v(ramp2)"] = numpy.full_like(waves.time, 1.0)
        with self.assertRaisesRegex(BenchError, "ramp2"):
            mb.line_falls(waves, mb.clock_edge)

    def test_missing_ramp_fails(self):
        waves = self.waves()
        del waves.vectors["v(ramp3)"]
        with self.assertRaisesRegex(rawfile.RawError, "ramp3"):
            mb.line_falls(waves, mb.clock_edge)
