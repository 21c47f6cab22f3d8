import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "scripts", "plot_curves.py")
CASES = os.path.join(ROOT, "tests", "cases", "curves")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plot_curves  # noqa: E402
from plot_curves import CurveError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


class Case(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def corner(self, corner, *files):
        """A corner folder holding copies of case files, each as (case name, name in the run)."""
        path = os.path.join(self.folder, corner)
        os.makedirs(path, exist_ok=True)
        for source, name in files:
            shutil.copy(case(source), os.path.join(path, name))
        return path

    def assert_fails(self, reader, path, reason):
        with self.assertRaises(CurveError) as caught:
            reader(path)
        self.assertIn(reason, str(caught.exception))


class ReaderTest(Case):
    def test_ac_response(self):
        table = plot_curves.read_ac_response(case("ac_response.txt"))
        self.assertEqual(list(table["frequency"]), [1e6, 1e8, 1e9])
        self.assertEqual(list(table["transimpedance"]), [520.0, 500.0, 260.0])
        self.assertEqual(list(table["gain"]), [350.0, 300.0, 100.0])

    def test_input_noise(self):
        table = plot_curves.read_input_noise(case("input_noise.txt"))
        self.assertEqual(list(table["frequency"]), [1e6, 1e7, 1e8])
        self.assertAlmostEqual(table["inoise_spectrum"][1], 25e-12, delta=1e-20)

    def test_cutoff(self):
        table = plot_curves.read_cutoff(case("cutoff_12u.txt"))
        self.assertEqual(len(table["frequency"]), 5)
        self.assertEqual(table["gain"].max(), 4.7e5)

    def test_prodtest(self):
        table = plot_curves.read_prodtest(case("prodtest.txt"))
        self.assertEqual(set(table), set(plot_curves.PRODTEST[1]))
        self.assertEqual(list(table["time"]), [0.0, 1e-9, 2e-9])
        self.assertEqual(list(table["tmode"]), [0.0, 0.0, 1.8])
        self.assertAlmostEqual(table["dout"][2], 0.2919)

    def test_spice_numbers(self):
        for text, value in (("0", 0.0), ("12u", 12e-6), ("0.3m", 0.3e-3), ("0.61m", 0.61e-3),
                            ("1meg", 1e6), ("2.5e-3", 2.5e-3), ("5K", 5e3)):
            self.assertAlmostEqual(plot_curves.spice_number(text), value, delta=abs(value) * 1e-12)
        for text in ("", "m", "12x", "1.2.3u"):
            with self.assertRaises(CurveError):
                plot_curves.spice_number(text)


class BadFileTest(Case):
    def test_missing_file(self):
        self.assert_fails(plot_curves.read_ac_response, os.path.join(self.folder, "ac_response.txt"),
                          "no such file")

    def test_empty_file(self):
        self.assert_fails(plot_curves.read_ac_response, case("empty.txt"), "empty file")

    def test_garbled_files(self):
        self.assert_fails(plot_curves.read_ac_response, case("garbled.txt"), "not numeric")
        self.assert_fails(plot_curves.read_ac_response, case("ragged.txt"), "has 2 columns")
        self.assert_fails(plot_curves.read_ac_response, case("swapped_header.txt"), "header")
        self.assert_fails(plot_curves.read_ac_response, case("unsorted.txt"), "not strictly increasing")
        self.assert_fails(plot_curves.read_ac_response, case("negative.txt"), "at or below zero")
        self.assert_fails(plot_curves.read_input_noise, case("not_finite.txt"), "non-finite")

    def test_file_of_another_bench(self):
        self.assert_fails(plot_curves.read_input_noise, case("ac_response.txt"), "header")
        self.assert_fails(plot_curves.read_prodtest, case("input_noise.txt"), "header")

    def test_cutoff_without_mid_band(self):
        self.assert_fails(plot_curves.read_cutoff, case("cutoff_low_only.txt"), "no points from 10 to 100 MHz")


class CornerTest(Case):
    def test_corner_order_without_samples(self):
        for corner in ("fast", "slow", "tt_sample_2", "tt", "hot"):
            self.corner(corner, ("ac_response.txt", "ac_response.txt"))
        curves = plot_curves.read_ac_corners(self.folder)
        self.assertEqual([corner for corner, _ in curves], ["tt", "slow", "fast", "hot"])

    def test_corner_without_its_file(self):
        self.corner("tt", ("ac_response.txt", "ac_response.txt"))
        self.corner("slow")
        with self.assertRaises(CurveError) as caught:
            plot_curves.read_ac_corners(self.folder)
        self.assertIn(os.path.join("slow", "ac_response.txt"), str(caught.exception))

    def test_no_corners(self):
        with self.assertRaises(CurveError):
            plot_curves.read_ac_corners(self.folder)
        with self.assertRaises(CurveError):
            plot_curves.read_ac_corners(os.path.join(self.folder, "absent"))

    def test_cutoff_averages_in_order(self):
        self.corner("slow", ("cutoff_12u.txt", "cutoff_12u.txt"), ("cutoff_12u.txt", "cutoff_0.3m.txt"),
                    ("cutoff_12u.txt", "cutoff_0.txt"))
        corners = plot_curves.read_cutoff_corners(self.folder)
        self.assertEqual(len(corners), 1)
        corner, curves = corners[0]
        self.assertEqual(corner, "slow")
        self.assertEqual([average for average, _ in curves], [0.0, 12e-6, 0.3e-3])

    def test_cutoff_average_not_a_number(self):
        self.corner("tt", ("cutoff_12u.txt", "cutoff_dark.txt"))
        with self.assertRaises(CurveError) as caught:
            plot_curves.read_cutoff_corners(self.folder)
        self.assertIn("cutoff_dark.txt: the input average 'dark' is not a SPICE number", str(caught.exception))

    def test_cutoff_corner_without_files(self):
        self.corner("tt", ("cutoff_12u.txt", "cutoff_12u.txt"))
        self.corner("fast", ("ac_response.txt", "ac_response.txt"))
        with self.assertRaises(CurveError) as caught:
            plot_curves.read_cutoff_corners(self.folder)
        self.assertIn("no cutoff_*.txt", str(caught.exception))


class CommandTest(Case):
    def run_script(self, curve, runs):
        output = os.path.join(self.folder, "out.png")
        command = [sys.executable, SCRIPT, curve, runs, "--view", "schematic", "--output", output]
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        return result, os.path.exists(output)

    def test_garbled_file_fails(self):
        runs = os.path.join(self.folder, "noise")
        os.makedirs(os.path.join(runs, "slow"))
        shutil.copy(case("not_finite.txt"), os.path.join(runs, "slow", "input_noise.txt"))
        result, written = self.run_script("noise", runs)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("plot_curves: error:", result.stderr)
        self.assertIn("non-finite", result.stderr)
        self.assertFalse(written)

    def test_missing_runs_fail(self):
        result, written = self.run_script("prodtest", os.path.join(self.folder, "prodtest"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such run folder", result.stderr)
        self.assertFalse(written)


if __name__ == "__main__":
    unittest.main()
