import math
import unittest

import numpy

from adc import model, predict
from adc.model import Column, Fall, ModelError, Spectrum

MV = 1e-3


def equal_falls(start=1.0, slope=1e-3):
    return {ramp: [Fall(start, slope)] * (256 // predict.DURATION[ramp]) for ramp in (1, 2, 3, 4)}


def brute_variance(spectrum, samples, crossing):
    """Integral of S(f) |H(f)|^2 on a dense grid, independent of the model's lag sum.

    Above the grid the cross terms average out, so the tail is the sum of squared weights times the
    integral of the density.
    """
    times = numpy.array(model.instants(samples, crossing))
    weights = numpy.array([sample.weight for sample in samples], dtype=float)
    pole = spectrum.pole
    alpha = spectrum.exponent
    top = 1e9

    def density(grid):
        return (spectrum.white + spectrum.flicker * grid ** -alpha) / (1 + (grid / pole) ** 2)

    total = 0.0
    grids = [numpy.logspace(-4, 5, 20000)] + list(numpy.array_split(numpy.arange(1e5, top + 1, 2500.0), 40))
    for k, grid in enumerate(grids):
        if k > 1:
            grid = numpy.concatenate([grids[k - 1][-1:], grid])
        response = numpy.abs(numpy.exp(-2j * numpy.pi * numpy.outer(grid, times)) @ weights) ** 2
        total += numpy.trapezoid(density(grid) * response, grid)
    tail = spectrum.white * pole ** 2 / top + spectrum.flicker * pole ** 2 * top ** (-alpha - 1) / (alpha + 1)
    return total + float(weights @ weights) * tail


class SamplePlan(unittest.TestCase):

    def test_dark_weights(self):
        samples = model.plan(4, True)
        self.assertEqual([s.weight for s in samples if s.reset], [-2, -2, -2, -2])
        self.assertEqual([s.weight for s in samples if not s.reset], [1] * 8)
        self.assertEqual([s.release for s in samples], [50, 82, 114, 146] + [228 + 32 * k for k in range(8)])

    def test_other_ramps_keep_eight(self):
        for ramp, weight in ((3, 2), (2, 4), (1, 8)):
            signals = [s for s in model.plan(ramp, True) if not s.reset]
            self.assertEqual(sum(s.weight for s in signals), 8)
            self.assertTrue(all(s.weight == weight for s in signals))

    def test_single_pair(self):
        samples = model.plan(1, False)
        self.assertEqual([(s.release, s.weight) for s in samples], [(50, -8), (228, 8)])

    def test_single_pair_needs_ramp_one(self):
        with self.assertRaises(ModelError):
            model.plan(4, False)


class DarkCode(unittest.TestCase):

    def test_known_code(self):
        # resets cross at 5.3 clocks (6 counts), signals at 6.2 (7 counts): 8 x 7 - 4 x 2 x 6 = 8
        column = Column(reset_trip=1.0 - 4.3 * MV, signal_trip=1.0 - 5.2 * MV, delay=1.0)
        fall = Fall(1.0, 1e-3)
        code, overflow = model.code(column, [fall] * 4, [fall] * 8)
        self.assertEqual(code, 8)
        self.assertFalse(overflow)

    def test_sign_of_offset(self):
        fall = Fall(1.0, 1e-3)
        later = Column(reset_trip=0.9955, signal_trip=0.9945, delay=0.0)
        earlier = Column(reset_trip=0.9945, signal_trip=0.9955, delay=0.0)
        self.assertEqual(model.code(later, [fall] * 4, [fall] * 8)[0], 8)
        self.assertEqual(model.code(earlier, [fall] * 4, [fall] * 8)[0], -8)

    def test_delay_cancels_away_from_edges(self):
        fall = Fall(1.0, 1e-3)
        for delay in (0.0, 1.0, 2.0):
            column = Column(reset_trip=0.9935, signal_trip=0.9935, delay=delay)
            self.assertEqual(model.code(column, [fall] * 4, [fall] * 8)[0], 0)

    def test_agrees_with_ideal_channel(self):
        resets = [Fall(1.0 + k * 0.1 * MV, 1e-3 * (1 + 0.002 * k)) for k in range(4)]
        signals = [Fall(1.0 - k * 0.07 * MV, 1e-3 * (1 - 0.001 * k)) for k in range(8)]
        column = Column(reset_trip=0.99312, signal_trip=0.99288, delay=0.0)
        code, overflow = model.code(column, resets, signals)
        ideal = predict.ideal_code(column.reset_trip, column.signal_trip,
                                   [(f.start, f.slope) for f in resets],
                                   {4: [(f.start, f.slope) for f in signals],
                                    3: [(1.0, 1e-3)] * 4, 2: [(1.0, 1e-3)] * 2, 1: [(1.0, 1e-3)]})
        self.assertEqual((code, 4, overflow), ideal)

    def test_wrong_number_of_falls(self):
        column = Column(0.995, 0.995, 1.0)
        with self.assertRaises(ModelError):
            model.code(column, [Fall(1.0, 1e-3)] * 3, [Fall(1.0, 1e-3)] * 8)


class Parameters(unittest.TestCase):

    def test_missing_parameter_is_named(self):
        with self.assertRaisesRegex(ModelError, "start"):
            Fall(None, 1e-3)
        with self.assertRaisesRegex(ModelError, "delay"):
            Column(0.99, 0.99, float("nan"))
        with self.assertRaisesRegex(ModelError, "white"):
            Spectrum(white="8e-15", flicker=0, exponent=1, bandwidth=5e6)

    def test_garbled_values(self):
        with self.assertRaises(ModelError):
            Fall(1.0, -1e-3)
        with self.assertRaises(ModelError):
            Spectrum(white=1e-15, flicker=1e-12, exponent=4, bandwidth=5e6)
        with self.assertRaises(ModelError):
            Spectrum(white=0, flicker=0, exponent=1, bandwidth=5e6)
        with self.assertRaises(ModelError):
            Spectrum(white=1e-15, flicker=0, exponent=1, bandwidth=0)


class Noise(unittest.TestCase):

    def test_white_alone(self):
        spectrum = Spectrum(white=(80e-9) ** 2, flicker=0.0, exponent=1.0, bandwidth=5e6)
        self.assertAlmostEqual(model.dark_noise_ratio(spectrum, 8.0), math.sqrt(0.375 / 2), places=6)
        dark, pair = model.noise_figures(spectrum, 8.0)
        self.assertAlmostEqual(pair / math.sqrt(2 * (80e-9) ** 2 * 5e6), 1, places=6)

    def test_random_walk_by_hand(self):
        # K/f^2 gives D(tau) = pi^2 K tau. The sum over the twelve samples is 23040 pi^2 K T and over
        # the pair 128 x 178 pi^2 K T, with T one clock, so the ratio is sqrt(180/178).
        k = 1e-9
        spectrum = Spectrum(white=0.0, flicker=k, exponent=2.0, bandwidth=1e15)
        self.assertAlmostEqual(model.dark_noise_ratio(spectrum, 6.0), math.sqrt(180 / 178), delta=2e-4)
        _, pair = model.noise_figures(spectrum, 6.0)
        expected = math.sqrt(128 * 178 * math.pi ** 2 * k * model.CLOCK) / 8
        self.assertAlmostEqual(pair / expected, 1, delta=2e-3)

    def test_flicker_against_direct_integral(self):
        spectrum = Spectrum(white=0.0, flicker=(1.2e-6) ** 2 * 1e3 ** 1.2, exponent=1.2, bandwidth=5e6)
        for ramp, ms_en in ((4, True), (1, False)):
            samples = model.plan(ramp, ms_en)
            direct = brute_variance(spectrum, samples, 7.0)
            self.assertAlmostEqual(model.code_variance(spectrum, samples, 7.0) / direct, 1, delta=5e-3)

    def test_flicker_raises_ratio(self):
        white = Spectrum(white=(80e-9) ** 2, flicker=0.0, exponent=1.2, bandwidth=5e6)
        mixed = Spectrum(white=(80e-9) ** 2, flicker=(1e-6) ** 2 * 1e3 ** 1.2, exponent=1.2, bandwidth=5e6)
        self.assertGreater(model.dark_noise_ratio(mixed, 7.0), model.dark_noise_ratio(white, 7.0) + 0.01)

    def test_tabulated_spectrum(self):
        spectrum = Spectrum(white=(80e-9) ** 2, flicker=(1.2e-6) ** 2 * 1e3 ** 1.2, exponent=1.2, bandwidth=5e6)
        frequencies = [1e-2 * 10 ** (k / 100) for k in range(1301)]
        densities = [spectrum.white / (1 + (f / spectrum.pole) ** 2) + spectrum.flicker_density(f) for f in frequencies]
        for ramp, ms_en in ((4, True), (1, False)):
            samples = model.plan(ramp, ms_en)
            tabulated = model.tabulated_variance(frequencies, densities, samples, 7.0)
            self.assertAlmostEqual(tabulated / model.code_variance(spectrum, samples, 7.0), 1, delta=0.01)

    def test_weights_that_keep_the_level_fail(self):
        slipped = [model.Sample(s.release, 2 if s.reset else s.weight, s.ramp, s.reset) for s in model.plan(4, True)]
        spectrum = Spectrum(white=1e-15, flicker=0.0, exponent=1.0, bandwidth=5e6)
        with self.assertRaises(ModelError):
            model.code_variance(spectrum, slipped, 7.0)

    def test_half_weight_slip_moves_ratio(self):
        # signal weights of 2 with reset weights of 4 keep the sum at zero but double the noise
        slipped = [model.Sample(s.release, 2 * s.weight, s.ramp, s.reset) for s in model.plan(4, True)]
        spectrum = Spectrum(white=1e-15, flicker=0.0, exponent=1.0, bandwidth=5e6)
        right = model.code_variance(spectrum, model.plan(4, True), 7.0)
        self.assertAlmostEqual(model.code_variance(spectrum, slipped, 7.0) / right, 4, places=6)


class SampleCount(unittest.TestCase):

    def test_white_limit(self):
        spectrum = Spectrum(white=(80e-9) ** 2, flicker=0.0, exponent=1.0, bandwidth=5e6)
        for samples in (1, 2, 4, 8):
            expected = math.sqrt((1 / samples + 0.25) / 2)
            self.assertAlmostEqual(model.white_ratio(samples), expected, places=12)
            self.assertAlmostEqual(model.sample_ratio(spectrum, 7.0, samples), expected, places=6)
        self.assertAlmostEqual(model.sample_ratio(spectrum, 7.0, 8), model.dark_noise_ratio(spectrum, 7.0), places=12)

    def test_flicker_keeps_more_with_fewer_samples(self):
        spectrum = Spectrum(white=(50e-9) ** 2, flicker=(1.1e-6) ** 2 * 1e3 ** 0.93, exponent=0.93, bandwidth=12e6)
        ratios = [model.sample_ratio(spectrum, 7.5, n) for n in (1, 2, 4, 8)]
        self.assertTrue(all(a > b for a, b in zip(ratios, ratios[1:])))
        for samples, ratio in zip((1, 2, 4, 8), ratios):
            self.assertGreater(ratio, model.white_ratio(samples))

    def test_no_other_counts(self):
        for samples in (0, 3, 16, None):
            with self.assertRaises(ModelError):
                model.sample_plan(samples)


class FlickerShare(unittest.TestCase):

    def test_white_alone(self):
        self.assertEqual(model.flicker_share(Spectrum(white=1e-15, flicker=0.0, exponent=1.0, bandwidth=5e6), 7.0), 0.0)

    def test_random_walk_by_hand(self):
        # K/f^2 over one pair 178 clocks apart: 64 x 2 pi^2 K T over the white 128 S_w B
        k, white, band = 1e-9, 1e-14, 1e7
        spectrum = Spectrum(white=white, flicker=k, exponent=2.0, bandwidth=band * 1e3)
        expected = 2 * math.pi ** 2 * k * 178 * model.CLOCK * 64 / (128 * white * band * 1e3)
        self.assertAlmostEqual(model.flicker_share(spectrum, 6.0) / expected, 1, delta=2e-3)


class Fit(unittest.TestCase):

    WHITE = (80e-9) ** 2
    FLICKER = (1e-6) ** 2 * 1e3 ** 1.1      # 1 uV/rtHz at 1 kHz
    CORNER = 5e6

    def spectrum(self, dips=(), flicker=FLICKER):
        frequencies = [100 * 10 ** (k / 40) for k in range(281)]
        densities = [self.WHITE + flicker * f ** -1.1 for f in frequencies]
        band = [1 / (1 + (f / self.CORNER) ** 2) for f in frequencies]
        for index, share in dips:
            densities[index] = share * self.WHITE
        return frequencies, densities, band

    def test_recovers_white_and_flicker(self):
        fitted, residual = model.fit_spectrum(*self.spectrum())
        self.assertAlmostEqual(fitted.exponent, 1.1, delta=0.002)
        self.assertAlmostEqual(fitted.white / self.WHITE, 1, delta=0.001)
        self.assertAlmostEqual(fitted.flicker / self.FLICKER, 1, delta=0.02)
        self.assertLess(residual, 1e-3)

    def test_bandwidth_is_the_noise_bandwidth(self):
        # a flat density through one pole up to 1e9 Hz: pi/2 of the corner, less the part past the sweep
        fitted, _ = model.fit_spectrum(*self.spectrum())
        expected = self.CORNER * (math.atan(1e9 / self.CORNER) - math.atan(100 / self.CORNER))
        self.assertAlmostEqual(fitted.bandwidth / expected, 1, delta=0.005)

    def test_floor_is_the_lowest_point_either_way(self):
        # a dip caps the fit, so the points after it do not take part
        for dips, lowest in ((((160, 0.95), (180, 0.9)), 180), (((160, 0.9), (180, 0.95)), 160)):
            frequencies, densities, band = self.spectrum(dips)
            fitted, residual = model.fit_spectrum(frequencies, densities, band)
            self.assertGreater(residual, 1e-3)
            capped = model.fit_spectrum(frequencies[:lowest + 1], densities[:lowest + 1], band[:lowest + 1])[0]
            self.assertEqual(fitted.exponent, capped.exponent)

    def test_white_only(self):
        fitted, _ = model.fit_spectrum(*self.spectrum(flicker=0.0))
        self.assertLess(fitted.flicker * 1e3 ** -fitted.exponent, 1e-6 * self.WHITE)
        self.assertAlmostEqual(model.dark_noise_ratio(fitted, 7.0), math.sqrt(0.375 / 2), places=5)

    def test_too_few_points(self):
        frequencies, densities, band = self.spectrum()
        with self.assertRaises(ModelError):
            model.fit_spectrum(frequencies[:2], densities[:2], band[:2])

class BoundarySteps(unittest.TestCase):

    def test_equal_ramps(self):
        for boundary in (24, 48, 96):
            self.assertAlmostEqual(model.boundary_step(equal_falls(), boundary), 0.0, places=12)

    def test_slope_mismatch(self):
        # ramp 3 falls 1% faster: above 24 its samples cross at 24 / 1.01 = 23.762 clocks, and below 48
        # the input sits 48.48 clocks down ramp 2
        falls = equal_falls()
        falls[3] = [Fall(1.0, 1.01e-3)] * 4
        self.assertAlmostEqual(model.boundary_step(falls, 24), 24 / 1.01 - 24, places=9)
        self.assertAlmostEqual(model.boundary_step(falls, 48), 48 * 1.01 - 48, places=9)

    def test_start_sign(self):
        falls = equal_falls()
        falls[1] = [Fall(1.0 + 0.1 * MV, 1e-3)]
        self.assertAlmostEqual(model.boundary_step(falls, 96), 0.1, places=9)
        falls = equal_falls()
        falls[2] = [Fall(1.0 + 0.1 * MV, 1e-3), Fall(1.0 - 0.1 * MV, 1e-3)]
        self.assertAlmostEqual(model.boundary_step(falls, 96), 0.0, places=9)
        self.assertAlmostEqual(model.boundary_step(falls, 48), 0.0, places=9)

    def test_later_falls_count(self):
        # one restart of ramp 4 that starts 0.8 mV high moves the average below the boundary by 0.1
        falls = equal_falls()
        falls[4] = [Fall(1.0, 1e-3)] + [Fall(1.0 + 0.8 * MV, 1e-3)] + [Fall(1.0, 1e-3)] * 6
        self.assertAlmostEqual(model.boundary_step(falls, 24), -0.1, places=9)

    def test_missing_falls(self):
        falls = equal_falls()
        del falls[3]
        with self.assertRaises(ModelError):
            model.boundary_step(falls, 24)
        falls = equal_falls()
        falls[2] = falls[2][:1]
        with self.assertRaises(ModelError):
            model.boundary_step(falls, 48)
        with self.assertRaises(ModelError):
            model.boundary_step(equal_falls(), 32)


if __name__ == "__main__":
    unittest.main()
