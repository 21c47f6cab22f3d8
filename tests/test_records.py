import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "model_records"))
import records  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "records")


class ReadTest(unittest.TestCase):
    def test_good_record(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "record.txt")
            with open(path, "w") as handle:
                handle.write("# comment\n" + " ".join(records.COLUMNS) + "\n")
                for k in range(12):
                    handle.write(f"{0.1016 * (k + 1)} 50.2 293 900 0.68 {12.0 + k}\n")
            data = records.read_record(path)
        self.assertEqual(len(data["time_us"]), 12)
        self.assertAlmostEqual(data["sink_ua"][-1], 23.0)

    def test_missing_short_garbled_and_wrong_header_fail(self):
        for name in ("absent.txt", "short.txt", "garbled.txt", "wrong_header.txt"):
            with self.assertRaises(records.RecordError, msg=name):
                records.read_record(os.path.join(CASES, name))


class SettledTest(unittest.TestCase):
    def test_last_period_outside(self):
        time = np.arange(1.0, 6.0)
        self.assertTrue(math.isnan(records.settled_from(time, np.array([1, 1, 1, 1, 0], dtype=bool))))

    def test_enters_for_good_after_the_last_excursion(self):
        time = np.arange(1.0, 7.0)
        self.assertEqual(records.settled_from(time, np.array([0, 1, 0, 1, 1, 1], dtype=bool)), 3.0)
        self.assertEqual(records.settled_from(time, np.array([0, 0, 1, 1, 1, 1], dtype=bool)), 2.0)

    def test_inside_from_the_start(self):
        time = np.arange(1.0, 4.0)
        self.assertAlmostEqual(records.settled_from(time, np.ones(3, dtype=bool)), 1.0 - records.PERIOD_US)


class FitTest(unittest.TestCase):
    def test_known_time_constants(self):
        time = np.linspace(0.1, 2000.0, 500)
        for tau, final, step in ((96.6, -0.38, -2.5), (400.0, 0.2, 3.0)):
            error = final + step * np.exp(-(time - time[0]) / tau)
            fitted_tau, fitted_final, fitted_step, rms, at_edge = records.fit_exponential(time, error)
            self.assertAlmostEqual(fitted_tau / tau, 1.0, places=3)
            self.assertAlmostEqual(fitted_final, final, places=4)
            self.assertAlmostEqual(fitted_step, step, places=3)
            self.assertLess(rms, 1e-6)
            self.assertFalse(at_edge)


if __name__ == "__main__":
    unittest.main()
