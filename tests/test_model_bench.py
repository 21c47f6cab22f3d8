import cmath
import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import model_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
FREQ = np.logspace(6, 10.3, 200)


def case(name):
    return os.path.join(CASES, name)


class ReadersTest(unittest.TestCase):
    def test_complex_columns(self):
        freq, (out, current) = model_bench.read_columns(case("ac_good.txt"), ["v(out_g)", "i(bin_g)"], "frequency")
        self.assertEqual(freq.size, 3)
        self.assertAlmostEqual(out[1], -3.9 + 0.1j)
        self.assertAlmostEqual(current[2].imag, -8e-5)

    def test_real_column(self):
        control, (sink,) = model_bench.read_columns(case("dc_good.txt"), ["i(vsink_f)"], "v-sweep")
        self.assertEqual(list(control), [0.0, 0.5, 1.0])
        self.assertFalse(np.iscomplexobj(sink))

    def test_wrong_sweep_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "sweep"):
            model_bench.read_columns(case("dc_good.txt"), ["i(vsink_f)"], "i-sweep")

    def test_wrong_column_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "column"):
            model_bench.read_columns(case("dc_good.txt"), ["i(vsink_c)"], "v-sweep")

    def test_left_over_column_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "left over"):
            model_bench.read_columns(case("ac_good.txt"), ["v(out_g)"], "frequency")

    def test_missing_garbled_and_ragged_fail(self):
        for name in ("no_such_file.txt", "dc_garbled.txt", "dc_ragged.txt"):
            with self.assertRaises(model_bench.BenchError, msg=name):
                model_bench.read_columns(case(name), ["i(vsink_f)"], "v-sweep")

    def test_prints(self):
        self.assertEqual(model_bench.read_prints(case("op_good.txt"), ["in_a", "vdd"]), [0.832117, 1.8])

    def test_prints_missing_or_garbled_fail(self):
        with self.assertRaisesRegex(model_bench.BenchError, "outn_a"):
            model_bench.read_prints(case("op_good.txt"), ["outn_a"])
        with self.assertRaisesRegex(model_bench.BenchError, "unreadable"):
            model_bench.read_prints(case("op_garbled.txt"), ["vdd"])


class FitsTest(unittest.TestCase):
    def test_single_pole(self):
        for gain, pole in ((4.3, 2.5e9), (-2.0, 7e9), (1.15, 1.2e9)):
            response = gain / (1 + 1j * FREQ / pole)
            fitted_gain, fitted_pole = model_bench.single_pole(FREQ, response)
            self.assertAlmostEqual(fitted_gain / gain, 1.0, places=3)
            self.assertAlmostEqual(fitted_pole / pole, 1.0, places=2)

    def test_single_pole_from_a_low_reference(self):
        freq = np.logspace(1, 9, 200)
        response = 60e-9 / (1 + 1j * freq / 20e3)
        gain, pole = model_bench.single_pole(freq, response, reference_hz=freq[0])
        self.assertAlmostEqual(gain / 60e-9, 1.0, places=3)
        self.assertAlmostEqual(pole / 20e3, 1.0, places=2)

    def test_second_order(self):
        value, natural, quality = -450.0, 1.8e9, 0.74
        ratio = FREQ / natural
        response = value / (1 + 1j * ratio / quality - ratio ** 2)
        fitted = model_bench.second_order(FREQ, response)
        self.assertAlmostEqual(fitted[0] / value, 1.0, places=3)
        self.assertAlmostEqual(fitted[1] / natural, 1.0, places=2)
        self.assertAlmostEqual(fitted[2] / quality, 1.0, places=2)

    def test_tanh_swing(self):
        x = np.linspace(-0.4, 0.4, 81)
        for swing in (0.34, 0.15):
            y = swing * np.tanh(4.2 * x / swing)
            self.assertAlmostEqual(model_bench.tanh_swing(x, y, 4.2) / swing, 1.0, places=2)

    def test_zero_crossing(self):
        x = np.linspace(0, 1.8, 91)
        self.assertAlmostEqual(model_bench.zero_crossing(x, 40e-6 - 1e-3 * (x - 0.6)), 0.64, places=6)
        self.assertAlmostEqual(model_bench.zero_crossing(x, x - 0.9, 0.0), 0.9, places=6)
        with self.assertRaises(model_bench.BenchError):
            model_bench.zero_crossing(x, np.cos(6 * x))
        with self.assertRaises(model_bench.BenchError):
            model_bench.zero_crossing(x, x + 1)


class ToneTest(unittest.TestCase):
    def test_gain_and_phase(self):
        frequency, amplitude = 100e6, 10e-9
        time = np.arange(0, 120e-9, 5e-12)
        for gain, phase in ((5.2e5, -0.27), (-1.3e5, 0.5)):
            signal = gain * amplitude * np.sin(2 * math.pi * frequency * time + phase) + 0.01
            response = model_bench.tone_response(time, signal, frequency, amplitude, settle=20e-9)
            expected = gain * cmath.exp(1j * phase)
            self.assertAlmostEqual(abs(response - expected) / abs(expected), 0.0, places=6)

    def test_too_short_fails(self):
        time = np.arange(0, 1e-9, 5e-12)
        with self.assertRaises(model_bench.BenchError):
            model_bench.tone_response(time, np.sin(time), 100e6, 1.0, settle=2e-9)

    def test_largest_error_in_either_order(self):
        self.assertAlmostEqual(model_bench.largest_error_db([2.0, 1.0], [1.0, 1.0]), 20 * math.log10(2), places=9)
        self.assertAlmostEqual(model_bench.largest_error_db([1.0, 0.5], [1.0, 1.0]), 20 * math.log10(2), places=9)
        self.assertAlmostEqual(model_bench.largest_error_db([1.1, 0.5], [1.0, 1.0]), 20 * math.log10(2), places=9)
        with self.assertRaises(model_bench.BenchError):
            model_bench.largest_error_db([1.0], [1.0, 1.0])


class PackageTest(unittest.TestCase):
    def test_every_parameter_and_the_table(self):
        names = [name for _, group in model_bench.GROUPS for name in group]
        parameters = {name: float(k + 1) for k, name in enumerate(names)}
        parameters.update(SinkStep=0.02, SinkTable=[-4e-5, 1e-5, 3e-4])
        text = model_bench.package_text(parameters, "tt")
        for name in names:
            self.assertIn(f"localparam real {name} = ", text)
        self.assertIn("localparam int  SinkPoints = 3;", text)
        self.assertIn("2: return 3.000000000e-04;", text)
        self.assertTrue(text.startswith("// Generated by scripts/model_bench.py"))

    def test_missing_parameter_fails(self):
        with self.assertRaises(KeyError):
            model_bench.package_text({"SinkStep": 0.02, "SinkTable": []}, "tt")


if __name__ == "__main__":
    unittest.main()
