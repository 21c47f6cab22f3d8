import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "seq_bench")
COPIED = ["model", "rtl", os.path.join("benches", "seq_bench")]
BUGS = ["dead_limiter_stage", "injector_polarity_swapped"]


def run_bench(patch=None):
    """Failure count of the sequencer bench in Verilator, on a copy of the project with an optional patch.

    The clean run in both simulators is the seq_bench bench itself.
    """
    with tempfile.TemporaryDirectory() as folder:
        for path in COPIED:
            shutil.copytree(os.path.join(ROOT, path), os.path.join(folder, path))
        if patch:
            with open(patch) as handle:
                result = subprocess.run(["patch", "-p1", "--forward"], cwd=folder, stdin=handle,
                                        capture_output=True, text=True)
            if result.returncode != 0:
                raise AssertionError(f"{patch} does not apply:\n{result.stdout}{result.stderr}")
        result = subprocess.run([os.path.join("benches", "seq_bench", "run.sh"), "--only", "verilator"],
                                cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise AssertionError(f"run.sh failed with status {result.returncode}:\n{result.stderr[-3000:]}")
        found = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            raise AssertionError(f"no single failure count in:\n{result.stdout}")
        return int(found[0])


class SequencerBench(unittest.TestCase):
    def test_clean_model(self):
        self.assertEqual(run_bench(), 0)

    def test_planted_bugs(self):
        for name in BUGS:
            with self.subTest(bug=name):
                patch = os.path.join(CASES, name + ".patch")
                with open(patch) as handle:
                    self.assertTrue(handle.readline().startswith("Deliberate test bug"))
                self.assertGreater(run_bench(patch), 0)


if __name__ == "__main__":
    unittest.main()
