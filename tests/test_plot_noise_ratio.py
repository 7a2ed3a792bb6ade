import tempfile
import unittest
from pathlib import Path

from adc import plot_noise_ratio as plot

GOOD = """white_density_nv = 51.42
dark_noise_ratio_n1 = 0.8200
white_noise_ratio_n1 = 0.7906
dark_noise_ratio_n2 = 0.6500
white_noise_ratio_n2 = 0.6124
dark_noise_ratio_n4 = 0.5400
white_noise_ratio_n4 = 0.5000
dark_noise_ratio_n8 = 0.4800
white_noise_ratio_n8 = 0.4330
dark_noise_ratio = 0.4800
"""


def run_folder(corners):
    folder = Path(tempfile.mkdtemp())
    for corner, text in corners.items():
        (folder / corner).mkdir()
        (folder / corner / plot.LOG).write_text(text)
    return folder


class Reading(unittest.TestCase):

    def test_every_count(self):
        ratios, white = plot.read_ratios(run_folder({"tt": GOOD}) / "tt" / plot.LOG)
        self.assertEqual(ratios, {1: 0.82, 2: 0.65, 4: 0.54, 8: 0.48})
        self.assertEqual(white[4], 0.5)

    def test_corners_in_order(self):
        runs = plot.read_run(run_folder({"fast": GOOD, "tt": GOOD, "slow": GOOD}))
        self.assertEqual(list(runs), ["tt", "slow", "fast"])
        self.assertEqual(list(plot.read_run(run_folder({"slow": GOOD}) / "slow")), ["slow"])

    def test_garbled_inputs_fail(self):
        for text in (GOOD.replace("0.6500", "0.6.5"), GOOD.replace("0.6500", "nan"), GOOD.replace("0.6500", "-0.65"),
                     GOOD.replace("dark_noise_ratio_n4 = 0.5400\n", ""), GOOD + "dark_noise_ratio_n2 = 0.66\n"):
            with self.assertRaises(plot.PlotError):
                plot.read_run(run_folder({"tt": text}))

    def test_empty_folder_fails(self):
        with self.assertRaises(plot.PlotError):
            plot.read_run(Path(tempfile.mkdtemp()))
        self.assertEqual(plot.main([str(Path(tempfile.mkdtemp())), "/dev/null"]), 1)

    def test_writes_a_small_png(self):
        output = Path(tempfile.mkdtemp()) / "ratio.png"
        self.assertEqual(plot.main([str(run_folder({"tt": GOOD, "slow": GOOD})), str(output)]), 0)
        data = output.read_bytes()
        self.assertTrue(data.startswith(b"\x89PNG"))
        self.assertLess(len(data), 100_000)


if __name__ == "__main__":
    unittest.main()
