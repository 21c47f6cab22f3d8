import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")


class ResultsTest(unittest.TestCase):
    def setUp(self):
        self.values = results.load_values(os.path.join(CASES, "values.csv"))

    def test_worst_sample_against_a_max(self):
        row = {"name": "offset", "max": 15}
        self.assertEqual(results.worst(self.values["offset"]["tt"], row)[0], 9.8)

    def test_worst_corner_against_a_min(self):
        row = {"name": "eye", "min": 200}
        samples = self.values["eye"]["tt"] + self.values["eye"]["slow"]
        self.assertEqual(results.worst(samples, row)[0], 210.0)
        self.assertEqual(results.worst(list(reversed(samples)), row)[0], 210.0)

    def test_unmet_value_is_marked(self):
        rows = [{"name": "eye", "min": 220, "unit": "mV"}]
        text = results.section("Corners", rows, ["tt", "slow"], self.values, self.values)
        self.assertIn("250", text)
        self.assertIn("210 (unmet)", text)

    def test_row_with_no_value_shows_a_dash(self):
        rows = [{"name": "model", "max": 1.0}]
        text = results.section("Corners", rows, ["tt"], self.values, {})
        self.assertIn(" -", text)

    def test_worst_corner_named_in_both_orders(self):
        row = {"name": "eye", "min": 220}
        forward = {"tt": [(250.0, "extracted")], "slow": [(210.0, "extracted")]}
        backward = {"slow": [(210.0, "extracted")], "tt": [(250.0, "extracted")]}
        self.assertEqual(results.worst_text(row, forward), "210 at slow (unmet)")
        self.assertEqual(results.worst_text(row, backward), "210 at slow (unmet)")

    def test_worst_corner_against_a_max(self):
        row = {"name": "offset", "max": 15}
        measured = {"tt": [(9.8, "extracted"), (2.0, "extracted")], "fast": [(1.0, "extracted")]}
        self.assertEqual(results.worst_text(row, measured), "9.80 at tt")

    def test_schematic_and_extracted_side_by_side(self):
        rows = [{"name": "eye", "min": 200, "unit": "mV"}]
        schematic = {"eye": {"tt": [(300.0, "schematic")]}}
        text = results.section("Corners", rows, ["tt", "slow"], self.values, schematic)
        self.assertIn("300 at tt", text)
        self.assertIn("210 at slow", text)

    def test_missing_file_fails(self):
        with self.assertRaises(results.ResultsError):
            results.load_values(os.path.join(CASES, "absent.csv"))

    def test_garbled_file_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
            handle.write("row;where\nx;y\n")
        try:
            with self.assertRaises(results.ResultsError):
                results.load_values(handle.name)
        finally:
            os.unlink(handle.name)

    def test_value_that_is_no_number_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
            handle.write("row,where,value,unit,netlist\neye,tt,open,mV,schematic\n")
        try:
            with self.assertRaises(results.ResultsError):
                results.load_values(handle.name)
        finally:
            os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()
