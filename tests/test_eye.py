import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "scripts", "eye.py")
CASES = os.path.join(ROOT, "tests", "cases", "eye")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import prbs  # noqa: E402

UI = prbs.UNIT_INTERVAL
SWING = 0.15              # differential plateau, V
COMMON = 1.65


def synthetic(delay=0.45e-9, plateaus=None, shifts=None, rising_shift=0.0, falling_shift=0.0,
              invert=False, step=2e-12, stop=110e-9):
    """Differential NRZ of the pattern, delayed, with 100 ps linear edges and chosen defects.

    plateaus maps a measured bit to its level, shifts maps a bit boundary (the edge that
    starts bit k) to a time offset.
    """
    plateaus = plateaus or {}
    shifts = shifts or {}
    sign = -1.0 if invert else 1.0

    def level(k):
        return sign * plateaus.get(k, SWING if prbs.bit(k) else -SWING)

    corners = [(0.0, level(-prbs.LEAD_IN_BITS - 4))]
    for k in range(-prbs.LEAD_IN_BITS - 3, prbs.PERIOD_BITS + 8):
        before, after = level(k - 1), level(k)
        if before == after:
            continue
        edge = rising_shift if after > before else falling_shift
        centre = prbs.FIRST_BIT_TIME + k * UI + delay + shifts.get(k, 0.0) + edge
        corners += [(centre - 50e-12, before), (centre + 50e-12, after)]
    corners = np.array(corners)
    time = np.arange(0.0, stop + step / 2, step)
    diff = np.interp(time, corners[:, 0], corners[:, 1])
    return time, diff


def waveform_text(time, diff, header=False):
    outp, outn = COMMON + diff / 2, COMMON - diff / 2
    lines = [" time v(outp) time v(outn)"] if header else []
    lines += [f" {t:.8e} {p:.8e} {t:.8e} {n:.8e}" for t, p, n in zip(time, outp, outn)]
    return "\n".join(lines) + "\n"


class EyeRun:
    """Runs eye.py on a file and keeps its exit code and output."""

    def __init__(self, path, environment=None):
        command = [sys.executable, SCRIPT] + ([] if path is None else ["--waveform", path])
        result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
        self.code, self.stdout, self.stderr = result.returncode, result.stdout, result.stderr
        self.figures = {}
        for line in self.stdout.splitlines():
            name, _, value = line.partition("=")
            self.figures[name.strip()] = float(value)


class Case(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = folder.name

    def write(self, text, name="prbs.txt"):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def measure(self, **options):
        header = options.pop("header", False)
        run = EyeRun(self.write(waveform_text(*synthetic(**options), header=header)))
        self.assertEqual(run.code, 0, run.stderr)
        return run.figures["eye_mv"], run.figures["jitter_ps"]

    def assert_fails(self, path, reason, environment=None):
        run = EyeRun(path, environment)
        self.assertNotEqual(run.code, 0)
        self.assertEqual(run.stdout, "")
        self.assertIn("error", run.stderr)
        self.assertIn(reason, run.stderr)


class EyeTest(Case):
    def test_clean_eye(self):
        eye, jitter = self.measure()
        self.assertAlmostEqual(eye, 2 * SWING * 1e3, delta=0.5)
        self.assertAlmostEqual(jitter, 0.0, delta=0.5)

    def test_latency_beyond_one_unit_interval(self):
        eye, _ = self.measure(delay=1.3e-9, header=True)
        self.assertAlmostEqual(eye, 300.0, delta=0.5)

    def test_inverted_output_is_closed(self):
        for delay in (0.45e-9, 1.3e-9):
            eye, _ = self.measure(delay=delay, invert=True)
            self.assertLess(eye, -250.0)

    def test_lowest_one_early_and_late(self):
        first_one, last_one = prbs.PATTERN.index(1), 126
        self.assertEqual(prbs.PATTERN[last_one], 1)
        for early, late in ((0.06, 0.09), (0.09, 0.06)):
            eye, _ = self.measure(plateaus={first_one: early, last_one: late})
            self.assertAlmostEqual(eye, 210.0, delta=0.5)

    def test_highest_zero_early_and_late(self):
        last_zero = 119
        self.assertEqual(prbs.PATTERN[0], 0)
        self.assertEqual(prbs.PATTERN[last_zero], 0)
        for early, late in ((-0.04, -0.07), (-0.07, -0.04)):
            eye, _ = self.measure(plateaus={0: early, last_zero: late})
            self.assertAlmostEqual(eye, 190.0, delta=0.5)

    def test_narrow_eye_needs_best_phase(self):
        # the first one falls back 240 ps into its bit, so only early sampling sees the full eye
        time, diff = synthetic()
        fall = prbs.FIRST_BIT_TIME + 6 * UI + 0.45e-9 + 0.3 * UI
        diff = np.where((time > fall) & (time < fall + 0.5 * UI), -SWING, diff)
        run = EyeRun(self.write(waveform_text(time, diff)))
        self.assertEqual(run.code, 0, run.stderr)
        self.assertAlmostEqual(run.figures["eye_mv"], 300.0, delta=0.5)


class JitterTest(Case):
    def transition_boundaries(self):
        return [k for k in range(127) if prbs.bit(k) != prbs.bit(k - 1)]

    def test_latest_crossing_first_and_last(self):
        boundaries = self.transition_boundaries()
        early, middle, late = boundaries[1], boundaries[len(boundaries) // 2], boundaries[-1]
        for first, last in ((30e-12, 10e-12), (10e-12, 30e-12)):
            _, jitter = self.measure(shifts={early: first, middle: -20e-12, late: last})
            self.assertAlmostEqual(jitter, 50.0, delta=0.5)

    def test_earliest_crossing_first_and_last(self):
        boundaries = self.transition_boundaries()
        early, late = boundaries[0], boundaries[-2]
        for first, last in ((-35e-12, -5e-12), (-5e-12, -35e-12)):
            _, jitter = self.measure(shifts={early: first, late: last, boundaries[20]: 12e-12})
            self.assertAlmostEqual(jitter, 47.0, delta=0.5)

    def test_rising_and_falling_edges(self):
        _, jitter = self.measure(rising_shift=25e-12, falling_shift=-15e-12)
        self.assertAlmostEqual(jitter, 40.0, delta=0.5)
        _, jitter = self.measure(rising_shift=-15e-12, falling_shift=25e-12, invert=True)
        self.assertAlmostEqual(jitter, 40.0, delta=0.5)

    def test_crossings_around_the_fold(self):
        boundaries = self.transition_boundaries()
        _, jitter = self.measure(delay=UI, shifts={boundaries[3]: -10e-12, boundaries[40]: 15e-12})
        self.assertAlmostEqual(jitter, 25.0, delta=0.5)

    def test_edges_outside_the_window_are_ignored(self):
        # the lead-in and tail edges move, the 127 measured bits do not
        shifts = {k: 60e-12 for k in range(-prbs.LEAD_IN_BITS, 0)}
        shifts.update({k: -60e-12 for k in range(127, 140)})
        _, jitter = self.measure(shifts=shifts)
        self.assertAlmostEqual(jitter, 0.0, delta=0.5)

    def test_unequal_levels_move_crossings(self):
        # the ramps to and from a 60 mV one cross zero 21.4 ps late and 21.4 ps early
        first_one = prbs.PATTERN.index(1)
        _, jitter = self.measure(plateaus={first_one: 0.06})
        expected = 2 * (100 * 0.15 / 0.21 - 50)
        self.assertAlmostEqual(jitter, expected, delta=0.5)


class BadInputTest(Case):
    def full_text(self, **options):
        return waveform_text(*synthetic(**options))

    def test_missing_file(self):
        self.assert_fails(os.path.join(self.folder, "absent.txt"), "no waveform file")

    def test_empty_file(self):
        self.assert_fails(os.path.join(CASES, "empty.txt"), "empty waveform file")

    def test_garbled_cases(self):
        self.assert_fails(os.path.join(CASES, "garbled.txt"), "not numeric")
        self.assert_fails(os.path.join(CASES, "swapped_header.txt"), "header")

    def test_garbled_row(self):
        lines = self.full_text().splitlines()
        lines[20000] = lines[20000].replace("e-08", "e-0#")
        self.assert_fails(self.write("\n".join(lines) + "\n"), "not numeric")

    def test_binary_bytes(self):
        data = self.full_text().encode()
        path = self.write("")
        with open(path, "wb") as handle:
            handle.write(data[:400000] + bytes(range(256)) + data[400000:])
        self.assert_fails(path, "data row")

    def test_not_a_number(self):
        lines = self.full_text().splitlines()
        fields = lines[30000].split()
        fields[1] = "nan"
        lines[30000] = " ".join(fields)
        self.assert_fails(self.write("\n".join(lines) + "\n"), "non-finite")

    def test_truncated_in_a_row(self):
        text = self.full_text()
        cut = text.index("\n", len(text) * 3 // 5) - 20
        self.assert_fails(self.write(text[:cut]), "columns")

    def test_truncated_at_a_row(self):
        text = self.full_text()
        cut = text.index("\n", len(text) * 3 // 5) + 1
        self.assert_fails(self.write(text[:cut]), "window")

    def test_window_too_short(self):
        self.assert_fails(self.write(self.full_text(stop=109e-9)), "window")

    def test_time_columns_differ(self):
        lines = self.full_text().splitlines()
        fields = lines[100].split()
        fields[2] = "1.0e-12"
        lines[100] = " ".join(fields)
        self.assert_fails(self.write("\n".join(lines) + "\n"), "time columns differ")

    def test_time_going_back(self):
        lines = self.full_text().splitlines()
        lines[500], lines[501] = lines[501], lines[500]
        self.assert_fails(self.write("\n".join(lines) + "\n"), "strictly increasing")

    def test_coarse_time_step(self):
        self.assert_fails(self.write(self.full_text(step=100e-12)), "time step")

    def test_no_crossings(self):
        plateaus = {k: SWING for k in range(-prbs.LEAD_IN_BITS - 4, 140)}
        time, diff = synthetic(plateaus=plateaus)
        self.assert_fails(self.write(waveform_text(time, np.abs(diff) + 0.01)), "no zero crossing")

    def test_signoff_folder(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        self.assert_fails(None, "SIGNOFF_DIR", environment)

        self.write(self.full_text())
        environment["SIGNOFF_DIR"] = self.folder
        run = EyeRun(None, environment)
        self.assertEqual(run.code, 0, run.stderr)
        self.assertEqual(sorted(run.figures), ["eye_mv", "jitter_ps"])
        self.assertAlmostEqual(run.figures["eye_mv"], 300.0, delta=0.5)


if __name__ == "__main__":
    unittest.main()
