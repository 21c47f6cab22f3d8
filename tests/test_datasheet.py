import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import datasheet  # noqa: E402
from results import ResultsError  # noqa: E402

ROWS = [
    {"name": "eye", "figure": "prbs_min.eye_mv", "min": 200, "unit": "mV"},
    {"name": "offset", "figure": "offset.offset_mv", "max": 15, "unit": "mV", "samples": 30},
]


class GatherTest(unittest.TestCase):
    def test_samples_give_their_worst_in_either_order(self):
        for samples in ([(9.2, "x"), (3.1, "x")], [(3.1, "x"), (9.2, "x")]):
            _, measured = datasheet.gather("offset", ROWS, {"offset": {"tt": samples}})
            self.assertEqual(measured, [("tt", 9.2)])
        for samples in ([(251.0, "x"), (295.0, "x")], [(295.0, "x"), (251.0, "x")]):
            _, measured = datasheet.gather("eye", ROWS, {"eye": {"tt": samples}})
            self.assertEqual(measured, [("tt", 251.0)])

    def test_unknown_row_fails(self):
        with self.assertRaises(ResultsError):
            datasheet.gather("jitter", ROWS, {})

    def test_unmeasured_row_is_empty(self):
        self.assertEqual(datasheet.gather("eye", ROWS, {})[1], [])


class FormatTest(unittest.TestCase):
    def test_number(self):
        self.assertEqual(datasheet.number(40.0), "40")
        self.assertEqual(datasheet.number(0.0424), "0.0424")
        self.assertEqual(datasheet.number(58.24), "58.2")

    def test_span(self):
        self.assertEqual(datasheet.span([("slow", 1.0)], 0), "slow")
        corners = [("tt", 1), ("slow", 2), ("slow_cold", 3), ("fast", 4)]
        self.assertEqual(datasheet.span(corners, 0), "4 corners")
        self.assertEqual(datasheet.span(corners + [("fast_high_rc", 5)], 1), "4 corners, 1 crossing")
        self.assertEqual(datasheet.span(corners + [("a", 5), ("b", 6), ("c", 7)], 3), "4 corners, 3 crossings")


if __name__ == "__main__":
    unittest.main()
