import unittest

import numpy

from adc import model, predict, rawfile
from adc.model_bench import BenchError
from adc.steps_bench import CLOCK, SIGNAL, boundary_falls, control_lines, phase_time

MV = 1e-3


def signal_phase(starts=None, slopes=None, step=0.5e-9):
    """Waveforms of the four ramps through one signal phase, each fall a straight line."""
    starts = starts or {}
    slopes = slopes or {}
    time = numpy.arange(0.0, phase_time(SIGNAL + 256) + step, step)
    vectors = {}
    for ramp in (1, 2, 3, 4):
        duration = predict.DURATION[ramp]
        level = numpy.full_like(time, 1.0)
        for k in range(256 // duration):
            release = phase_time(SIGNAL + k * duration)
            end = release + (duration - predict.RESET_CLOCKS) * CLOCK
            inside = (time >= release) & (time < end)
            start = starts.get(ramp, 1.0)
            level[inside] = start - slopes.get(ramp, 1e-3) * (time[inside] - release) / CLOCK
        vectors["v(far%d)" % ramp] = level
    return rawfile.Waveforms(time, vectors)


class BoundaryFalls(unittest.TestCase):

    def test_equal_ramps(self):
        waves = signal_phase()
        for boundary in (24, 48, 96):
            self.assertAlmostEqual(model.boundary_step(boundary_falls(waves, boundary), boundary), 0, places=6)

    def test_slope_mismatch(self):
        waves = signal_phase(slopes={3: 1.01e-3})
        self.assertAlmostEqual(model.boundary_step(boundary_falls(waves, 24), 24), 24 / 1.01 - 24, places=5)
        self.assertAlmostEqual(model.boundary_step(boundary_falls(waves, 48), 48), 48 * 1.01 - 48, places=5)
        self.assertAlmostEqual(model.boundary_step(boundary_falls(waves, 96), 96), 0, places=6)

    def test_start_sign(self):
        high = signal_phase(starts={1: 1.0 + 0.1 * MV})
        low = signal_phase(starts={1: 1.0 - 0.1 * MV})
        self.assertAlmostEqual(model.boundary_step(boundary_falls(high, 96), 96), 0.1, places=5)
        self.assertAlmostEqual(model.boundary_step(boundary_falls(low, 96), 96), -0.1, places=5)

    def test_every_fall_is_read(self):
        falls = boundary_falls(signal_phase(), 24)
        self.assertEqual(len(falls[4]), 8)
        self.assertEqual(len(falls[3]), 4)

    def test_flat_ramp_fails(self):
        waves = signal_phase(slopes={2: 0.0})
        with self.assertRaises((BenchError, model.ModelError)):
            boundary_falls(waves, 48)

    def test_missing_ramp_fails(self):
        waves = signal_phase()
        del waves.vectors["v(far1)"]
        with self.assertRaises(rawfile.RawError):
            boundary_falls(waves, 96)


class Controls(unittest.TestCase):

    def test_releases_of_each_ramp(self):
        text = control_lines(SIGNAL + 255)
        for ramp, falls in ((1, 1), (2, 2), (3, 4), (4, 8)):
            line = next(l for l in text.splitlines() if l.startswith("vrun%d " % ramp))
            points = line[line.index("(") + 1:-1].split()
            levels = points[1::2]
            rises = sum(1 for a, b in zip(levels, levels[1:]) if a == "0" and b == "{vdd}")
            self.assertEqual(rises, falls)


if __name__ == "__main__":
    unittest.main()
