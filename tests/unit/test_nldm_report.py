import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import nldm_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "report")


class NldmReport(unittest.TestCase):
    def run_report(self, reference, report):
        out = io.StringIO()
        status = nldm_report.main(["--reference", reference, "--report", report], out=out)
        return status, out.getvalue()

    # Hand calculation: cell_a errs +10%, -5% and +1.5% (median 5), cell_b -4% and +20% (median 12),
    # and the five together have the median 5.
    def test_medians_match_hand_calculation(self):
        status, text = self.run_report(os.path.join(CASES, "reference.csv"), os.path.join(CASES, "report.json"))
        self.assertEqual(status, 0)
        self.assertIn("| cell_a | 3 | 5.00 |", text)
        self.assertIn("| cell_b | 2 | 12.00 |", text)
        self.assertIn("| library | 5 | 5.00 |", text)

    # Slower table than ngspice is positive, faster is negative; a swapped sense would flip them
    def test_direct_run_worst_keeps_its_sign(self):
        _, text = self.run_report(os.path.join(CASES, "reference.csv"), os.path.join(CASES, "report.json"))
        self.assertIn("worst direct-run error -10.00% at cell_a/tt/slew/A-Y/fall over 2 items", text)

    def test_worst_is_found_in_both_orders(self):
        for order in ([("a", 3.0), ("b", -7.0)], [("b", -7.0), ("a", 3.0)]):
            self.assertEqual(max(order, key=lambda entry: abs(entry[1]))[0], "b")

    def test_histogram_bin_edges(self):
        edges, counts = nldm_report.histogram([-0.5, 0.0, 0.99, 1.0, 25.0])
        self.assertEqual(counts[edges.index(-1)], 1)
        self.assertEqual(counts[edges.index(0)], 2)
        self.assertEqual(counts[edges.index(1)], 1)
        self.assertEqual(counts[-1], 1)

    def test_missing_or_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "garbled.csv")
            with open(garbled, "w") as handle:
                handle.write("cell,arc,timing_type,table,index,own_ps,kit_ps\ncell_a,A-Y,c,cell_fall,0 0,abc,100\n")
            empty_report = os.path.join(folder, "report.json")
            with open(empty_report, "w") as handle:
                handle.write('{"checks": {}}')
            report = os.path.join(CASES, "report.json")
            reference = os.path.join(CASES, "reference.csv")
            self.assertEqual(self.run_report(os.path.join(folder, "absent.csv"), report)[0], 2)
            self.assertEqual(self.run_report(garbled, report)[0], 2)
            self.assertEqual(self.run_report(reference, empty_report)[0], 2)
            self.assertEqual(self.run_report(reference, os.path.join(folder, "absent.json"))[0], 2)


if __name__ == "__main__":
    unittest.main()
