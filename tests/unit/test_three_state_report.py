import io
import json
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import three_state_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "report")
NLDM = os.path.join(CASES, "ebufn.nldm.json")
KIT = os.path.join(CASES, "kit_ebufn.lib")
REFERENCE = os.path.join(CASES, "reference_ebufn.csv")


class ThreeStateReport(unittest.TestCase):
    def run_report(self, nldm=NLDM, kit=KIT, reference=REFERENCE):
        out = io.StringIO()
        status = three_state_report.main(["--nldm", nldm, "--kit-lib", kit, "--reference", reference], out=out)
        return status, out.getvalue()

    def changed_nldm(self, change):
        with open(NLDM) as handle:
            document = json.load(handle)
        change(document)
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        json.dump(document, handle)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    # Hand calculation. A-Z: +10, -5 and +2% (median 5). 1 to Z (cell_fall) against the kit's
    # 45, 50, -120 and -80 ps: -20, -28, +25 and -12.5% (median 22.5). 0 to Z (cell_rise) against
    # 50, 50, 100 and 125 ps: +12, +12, +20 and -4% (median 12). All eleven: median 12.
    def test_figures_match_hand_calculation(self):
        status, text = self.run_report()
        self.assertEqual(status, 0)
        self.assertIn("Z capacitance: 4.50 fF, kit 3.00 fF", text)
        self.assertIn("| A-Z | combinational | cell_rise | 3 | 5.00 | 0 |", text)
        self.assertIn("| TE_B-Z | three_state_disable | cell_fall | 4 | 22.50 | 4 |", text)
        self.assertIn("| TE_B-Z | three_state_disable | cell_rise | 4 | 12.00 | 3 |", text)
        self.assertIn("5.00% over the 3 entries signoff compares, 12.00% with the disable tables (11 entries)", text)

    # Each disable table is held against the kit's table of the same name; swapped, the medians change
    def test_swapped_disable_tables_give_other_figures(self):
        def swap(document):
            group = document["arcs"][0]
            group["cell_rise"], group["cell_fall"] = group["cell_fall"], group["cell_rise"]
        status, text = self.run_report(nldm=self.changed_nldm(swap))
        self.assertEqual(status, 0)
        self.assertNotIn("| cell_fall | 4 | 22.50 |", text)

    def test_disable_row_that_changes_with_load_fails(self):
        def bend(document):
            document["arcs"][0]["cell_rise"]["values"][1] = [0.07, 0.08]
        self.assertEqual(self.run_report(nldm=self.changed_nldm(bend))[0], 2)

    def test_row_missing_at_a_kit_input_transition_fails(self):
        def cut(document):
            for table in ("cell_rise", "cell_fall"):
                document["arcs"][0][table]["index_1"] = [0.01, 0.5, 1.4]
        self.assertEqual(self.run_report(nldm=self.changed_nldm(cut))[0], 2)

    def test_missing_or_garbled_inputs_fail(self):
        self.assertEqual(self.run_report(nldm=os.path.join(CASES, "nokit.json"))[0], 2)
        self.assertEqual(self.run_report(kit=os.path.join(CASES, "nokit.lib"))[0], 2)
        self.assertEqual(self.run_report(reference=os.path.join(CASES, "nokit.csv"))[0], 2)
        self.assertEqual(self.run_report(nldm=self.changed_nldm(lambda d: d["pins"]["Z"].pop("capacitance")))[0], 2)
        self.assertEqual(self.run_report(nldm=self.changed_nldm(lambda d: d.update(cell="nokit_cell")))[0], 2)
        self.assertEqual(self.run_report(nldm=self.changed_nldm(lambda d: d["arcs"].clear()))[0], 2)
        garbled = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        garbled.write("{\"cell\": ")
        garbled.close()
        self.addCleanup(os.remove, garbled.name)
        self.assertEqual(self.run_report(nldm=garbled.name)[0], 2)
        reference = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        reference.write("cell,arc,timing_type,table,index,own_ps,kit_ps\ntest_ebufn,A-Z,combinational,cell_rise,0 0,x,100\n")
        reference.close()
        self.addCleanup(os.remove, reference.name)
        self.assertEqual(self.run_report(reference=reference.name)[0], 2)


if __name__ == "__main__":
    unittest.main()
