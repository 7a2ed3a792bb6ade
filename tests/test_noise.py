import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from adc.noise import NoiseError, cds_integral, cds_noise, read_spectrum

ROOT = Path(__file__).resolve().parent.parent
SPACING = 1.8e-6


def log_grid(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def single_pole(frequencies, gain, corner, density):
    """Rows for a flat input density through a single-pole FD gain."""
    rows = []
    for f in frequencies:
        magnitude = gain / math.sqrt(1 + (f / corner) ** 2)
        rows.append((f, math.sqrt(density(f)) * magnitude, magnitude, magnitude))
    return rows


def write_rows(path, rows):
    lines = [f"{f:.10e} {noise:.10e} {f:.10e} {gain:.10e} {f:.10e} {col:.10e}"
             for f, noise, gain, col in rows]
    path.write_text("\n".join(lines) + "\n")


class WhiteNoise(unittest.TestCase):

    def test_white_doubles_over_noise_bandwidth(self):
        # 80 nV/rtHz at FD through a 6 MHz pole: CDS doubles S * fc * (atan(fmax/fc) - atan(fmin/fc))
        frequencies = log_grid(100, 1e9, 200)
        density = (80e-9) ** 2
        corner = 6e6
        result = cds_noise(single_pole(frequencies, 7.4, corner, lambda f: density), SPACING)
        bandwidth = corner * (math.atan(1e9 / corner) - math.atan(100 / corner))
        self.assertAlmostEqual(result["white"] / (2 * density * bandwidth), 1, delta=0.01)
        self.assertLess(result["flicker"], 1e-4 * result["white"])
        self.assertAlmostEqual(result["fd_bandwidth"] / corner, 1, delta=0.01)

    def test_gain_refers_noise_to_fd(self):
        frequencies = log_grid(100, 1e9, 100)
        low = cds_noise(single_pole(frequencies, 2.0, 6e6, lambda f: 1e-15), SPACING)
        high = cds_noise(single_pole(frequencies, 20.0, 6e6, lambda f: 1e-15), SPACING)
        self.assertAlmostEqual(low["white"] / high["white"], 1, delta=1e-6)


class ColouredNoise(unittest.TestCase):

    def test_one_over_f_squared(self):
        # K/f^2 through |2 sin(pi f T)|^2 integrates to 2 pi^2 K T where the band is flat
        frequencies = log_grid(1, 1e9, 200)
        white = 1e-18
        k = 1e-6
        rows = single_pole(frequencies, 5.0, 2e8, lambda f: white + k / f ** 2)
        result = cds_noise(rows, SPACING)
        self.assertAlmostEqual(result["flicker"] / (2 * math.pi ** 2 * k * SPACING), 1, delta=0.02)

    def test_spacing_scales_flicker_not_white(self):
        frequencies = log_grid(1, 1e9, 200)
        rows = single_pole(frequencies, 5.0, 2e8, lambda f: 1e-18 + 1e-6 / f ** 2)
        short = cds_noise(rows, SPACING)
        long = cds_noise(rows, 2 * SPACING)
        self.assertAlmostEqual(long["flicker"] / short["flicker"], 2, delta=0.04)
        self.assertAlmostEqual(long["white"] / short["white"], 1, delta=0.01)

    def test_weight_vanishes_at_multiples_of_sample_rate(self):
        # a narrow band centred on 1/T is cancelled, one centred on 1/(2T) is weighted by 4
        f0 = 1 / SPACING
        band = [f0 - 1e3, f0 + 1e3]
        self.assertLess(cds_integral(band, [1.0, 1.0], SPACING), 1e-3 * 2e3)
        f1 = 0.5 / SPACING
        band = [f1 - 1e3, f1 + 1e3]
        self.assertAlmostEqual(cds_integral(band, [1.0, 1.0], SPACING) / 2e3, 4, delta=0.01)


class SpectrumFile(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "noise_spectrum.txt"
        self.rows = single_pole(log_grid(100, 1e9, 20), 7.4, 6e6, lambda f: (80e-9) ** 2)

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        write_rows(self.path, self.rows)
        rows = read_spectrum(self.path)
        self.assertEqual(len(rows), len(self.rows))
        self.assertAlmostEqual(rows[5][1] / self.rows[5][1], 1, delta=1e-9)

    def test_missing(self):
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_garbled_number(self):
        write_rows(self.path, self.rows)
        self.path.write_text(self.path.read_text().replace("e-", "x-", 1))
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_missing_column(self):
        write_rows(self.path, self.rows)
        lines = self.path.read_text().splitlines()
        lines[3] = " ".join(lines[3].split()[:4])
        self.path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_truncated(self):
        write_rows(self.path, self.rows[:5])
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_nan(self):
        write_rows(self.path, self.rows)
        self.path.write_text(self.path.read_text().replace(f"{self.rows[7][1]:.10e}", "nan"))
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_command_fails_without_spectrum(self):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        run = subprocess.run([sys.executable, "-m", "adc.noise"], cwd=ROOT, env=environment,
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no noise spectrum", run.stderr)
        self.assertNotIn("input_noise_uv", run.stdout)

    def test_command_prints_figures(self):
        write_rows(self.path, self.rows)
        environment = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        run = subprocess.run([sys.executable, "-m", "adc.noise"], cwd=ROOT, env=environment,
                             capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = dict(line.split(" = ") for line in run.stdout.splitlines())
        expected = 1e6 * math.sqrt(2 * (80e-9) ** 2 * 6e6 * (math.atan(1e9 / 6e6) - math.atan(100 / 6e6)))
        self.assertAlmostEqual(float(figures["input_noise_uv"]) / expected, 1, delta=0.02)


if __name__ == "__main__":
    unittest.main()
