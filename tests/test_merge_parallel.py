import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_parallel

CASES = os.path.join(os.path.dirname(__file__), "cases", "merge")


def run(netlist_text=None, path=None, least=8):
    with tempfile.TemporaryDirectory() as folder:
        if path is None:
            path = os.path.join(folder, "in.spice")
            with open(path, "w") as handle:
                handle.write(netlist_text)
        output = os.path.join(folder, "out.spice")
        status = merge_parallel.main([path, "--output", output, "--least", str(least)])
        text = open(output).read() if status == 0 else None
    return status, text


class MergeTest(unittest.TestCase):
    def test_array_with_swapped_ends_becomes_one_device(self):
        status, text = run(path=os.path.join(CASES, "array.spice"))
        self.assertEqual(status, 0)
        arrays = [line for line in text.splitlines() if "sky130_fd_pr__nfet_01v8 " in line]
        self.assertEqual(len(arrays), 1)
        self.assertIn("mult=9 m=9", arrays[0])
        # each end keeps its own area, whichever way a unit was written
        self.assertTrue(arrays[0].startswith("X0 tail bias vss vss "))
        self.assertIn("ad=0.58", arrays[0])
        self.assertIn("as=0.29", arrays[0])

    def test_small_groups_stay_apart(self):
        status, text = run(path=os.path.join(CASES, "array.spice"))
        self.assertEqual(sum("_lvt" in line for line in text.splitlines()), 2)
        self.assertIn("X30 vdd a vss sky130_fd_pr__res_high_po_1p41 l=10.33", text)
        self.assertIn("C0 a vss 1.2f", text)

    def test_threshold_counts_every_member(self):
        status, text = run(path=os.path.join(CASES, "array.spice"), least=10)
        self.assertEqual(sum("sky130_fd_pr__nfet_01v8 " in line for line in text.splitlines()), 9)

    def test_multiplied_device_fails(self):
        status, _ = run(".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2\n.ends\n", least=1)
        self.assertEqual(status, 1)

    def test_continuation_line_fails(self):
        status, _ = run(".subckt c a b\nX0 a b a b sky130_fd_pr__nfet_01v8 w=2\n+ l=0.5\n.ends\n")
        self.assertEqual(status, 1)

    def test_missing_netlist_fails(self):
        status, _ = run(path=os.path.join(CASES, "absent.spice"))
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
