import contextlib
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
EBUFN = (os.path.join(CASES, "ebufn.arcs.json"), os.path.join(CASES, "ebufn.nldm.json"))
EINVP = (os.path.join(CASES, "einvp.arcs.json"), os.path.join(CASES, "einvp.nldm.json"))
INV = (os.path.join(CASES, "inv.arcs.json"), os.path.join(CASES, "inv.nldm.json"))
KIT = os.path.join(CASES, "kit_three_state.lib")
REFERENCE = os.path.join(CASES, "reference_three_state.csv")


class ThreeStateReport(unittest.TestCase):
    def run_report(self, *cells, kit=KIT, reference=REFERENCE):
        argv = []
        for arcs, nldm in cells or (EBUFN,):
            argv += ["--arcs", arcs, "--nldm", nldm]
        return self.run_argv(argv + ["--kit-lib", kit, "--reference", reference])

    def run_argv(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stderr(err):
            status = three_state_report.main(argv, out=out)
        return status, out.getvalue(), err.getvalue()

    def changed(self, path, change):
        with open(path) as handle:
            document = json.load(handle)
        change(document)
        return self.written(json.dumps(document))

    def written(self, text, suffix=".json"):
        handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def changed_nldm(self, change):
        return EBUFN[0], self.changed(EBUFN[1], change)

    # FIGURES
    # Hand calculation. A-Z: +10, -5 and +2% (median 5). 1 to Z (cell_fall) against the kit's
    # 45, 50, -120 and -80 ps: -20, -28, +25 and -12.5% (median 22.5). 0 to Z (cell_rise) against
    # 50, 50, 100 and 125 ps: +12, +12, +20 and -4% (median 12). All eleven: median 12.
    def test_figures_match_hand_calculation(self):
        status, text, _ = self.run_report()
        self.assertEqual(status, 0)
        self.assertIn("1 three-state cell of the 1 cell read: test_ebufn", text)
        self.assertIn("test_ebufn Z capacitance: 4.50 fF, kit 3.00 fF", text)
        self.assertIn("| A-Z | combinational | cell_rise | 3 | 5.00 | 0 |", text)
        self.assertIn("| TE_B-Z | three_state_disable | cell_fall | 4 | 22.50 | 4 |", text)
        self.assertIn("| TE_B-Z | three_state_disable | cell_rise | 4 | 12.00 | 3 |", text)
        self.assertIn("5.00% over the 3 entries signoff compares, 12.00% with the disable tables (11 entries)", text)

    # Hand calculation for test_einvp, whose disable arc is TE to Z. A-Z: +5, -12 and +1% (median 5,
    # one over 10%). cell_fall against the kit's 40, 50, 80 and 100 ps: 0, -20, 0 and -20% (median 10).
    # cell_rise against 50, 40, 100 and 80 ps: 0, +25, 0 and +25% (median 12.5). All eleven: median 5.
    def test_every_three_state_cell_of_the_set_is_reported(self):
        for cells in ((INV, EINVP, EBUFN), (EBUFN, EINVP, INV)):
            status, text, _ = self.run_report(*cells)
            self.assertEqual(status, 0)
            einvp, ebufn = text.index("test_einvp Z capacitance"), text.index("test_ebufn Z capacitance")
            self.assertEqual(einvp < ebufn, cells[1] == EINVP and cells[2] == EBUFN)
            self.assertIn("2 three-state cells of the 3 cells read", text)
            self.assertNotIn("test_inv", text)
            self.assertIn("test_einvp Z capacitance: 2.00 fF, kit 2.50 fF", text)
            self.assertIn("| A-Z | combinational | cell_fall | 3 | 5.00 | 1 |", text)
            self.assertIn("| TE-Z | three_state_disable | cell_fall | 4 | 10.00 | 2 |", text)
            self.assertIn("| TE-Z | three_state_disable | cell_rise | 4 | 12.50 | 2 |", text)
            self.assertIn("5.00% over the 3 entries signoff compares, 5.00% with the disable tables (11 entries)", text)
            self.assertIn("| TE_B-Z | three_state_disable | cell_fall | 4 | 22.50 | 4 |", text)
            self.assertNotIn("| TE-Z | three_state_disable | cell_fall | 4 | 22.50 |", text)

    def test_set_without_three_state_cell_says_so(self):
        status, text, _ = self.run_report(INV)
        self.assertEqual(status, 0)
        self.assertEqual(text, "No three-state cell among the 1 cell read\n")

    # Each disable table is held against the kit's table of the same name; swapped, the medians change
    def test_swapped_disable_tables_give_other_figures(self):
        def swap(document):
            group = document["arcs"][0]
            group["cell_rise"], group["cell_fall"] = group["cell_fall"], group["cell_rise"]
        status, text, _ = self.run_report(self.changed_nldm(swap))
        self.assertEqual(status, 0)
        self.assertNotIn("| cell_fall | 4 | 22.50 |", text)

    # THREE-STATE PINS
    def test_three_state_pins_from_outputs_or_timing_types(self):
        def arcs(condition, *timing_types):
            return {"cell": "c", "outputs": [{"pin": "Z", "three_state": condition}, {"pin": "Y", "three_state": None}],
                    "arcs": [{"related_pin": "A", "pin": "Y", "timing_type": "combinational"}] +
                            [{"related_pin": "EN", "pin": "Z", "timing_type": kind} for kind in timing_types]}
        pins = three_state_report.three_state_pins
        self.assertEqual(pins(arcs("EN", "three_state_enable", "three_state_disable"), "a"), {"Z": ["EN"]})
        self.assertEqual(pins(arcs(None, "three_state_disable"), "a"), {"Z": ["EN"]})
        self.assertEqual(pins(arcs(None, "combinational"), "a"), {})
        with self.assertRaises(three_state_report.ReportError):
            pins(arcs("EN", "combinational"), "a")
        with self.assertRaises(three_state_report.ReportError):
            pins(arcs(None, "three_state_enable"), "a")

    # FAILURES
    def test_unequal_counts_of_arcs_and_nldm_fail(self):
        tail = ["--kit-lib", KIT, "--reference", REFERENCE]
        for argv in (["--arcs", EBUFN[0], "--arcs", INV[0], "--nldm", EBUFN[1]],
                     ["--arcs", EBUFN[0], "--nldm", EBUFN[1], "--nldm", INV[1]],
                     ["--arcs", EBUFN[0], "--nldm", EBUFN[1], "--arcs", INV[0]]):
            status, text, err = self.run_argv(argv + tail)
            self.assertEqual(status, 2, argv)
            self.assertEqual(text, "")
            self.assertRegex(err, r"\d --arcs files? but \d --nldm files?, ")

    def test_missing_or_garbled_arcs_fail_naming_the_file(self):
        garbled = [
            self.written("{\"cell\": "),
            self.written("[]"),
            self.changed(EBUFN[0], lambda d: d.pop("outputs")),
            self.changed(EBUFN[0], lambda d: d.pop("cell")),
            self.changed(EBUFN[0], lambda d: d["outputs"][0].pop("three_state")),
            self.changed(EBUFN[0], lambda d: d["arcs"][1].pop("timing_type")),
            self.changed(EBUFN[0], lambda d: d["arcs"][2].update(related_pin=["TE_B"])),
            self.changed(EBUFN[0], lambda d: d["arcs"].pop(2)),
        ]
        for path in [os.path.join(CASES, "none.arcs.json")] + garbled:
            for cells in (((path, EBUFN[1]),), (INV, (path, EBUFN[1]))):
                status, text, err = self.run_report(*cells)
                self.assertEqual(status, 2, path)
                self.assertIn(path, err)
                self.assertEqual(text, "")

    def test_missing_or_garbled_nldm_fail_naming_the_file(self):
        garbled = [
            os.path.join(CASES, "none.nldm.json"),
            self.written("{\"cell\": "),
            self.written("[]"),
            self.changed(EBUFN[1], lambda d: d["pins"]["Z"].pop("capacitance")),
            self.changed(EBUFN[1], lambda d: d.update(cell="nokit_cell")),
            self.changed(EBUFN[1], lambda d: d["arcs"].clear()),
            self.changed(EBUFN[1], lambda d: d.update(arcs=None)),
            self.changed(EBUFN[1], lambda d: d["arcs"][0]["cell_rise"].pop("values")),
            self.changed(EBUFN[1], lambda d: d["arcs"][0].update(related_pin="A")),
        ]
        for path in garbled:
            status, _, err = self.run_report((EBUFN[0], path))
            self.assertEqual(status, 2, path)
            self.assertIn(path, err)
        missing = os.path.join(CASES, "none.nldm.json")
        status, _, err = self.run_report(EBUFN, (INV[0], missing))
        self.assertEqual(status, 2)
        self.assertIn(missing, err)

    def test_nldm_of_another_cell_fails(self):
        status, _, err = self.run_report((EINVP[0], EBUFN[1]), (EBUFN[0], EINVP[1]))
        self.assertEqual(status, 2)
        self.assertIn(EBUFN[1], err)
        self.assertIn("test_einvp", err)

    def test_cell_given_twice_fails(self):
        status, _, err = self.run_report(EBUFN, INV, EBUFN)
        self.assertEqual(status, 2)
        self.assertIn("given twice", err)

    def test_disable_row_that_changes_with_load_fails(self):
        def bend(document):
            document["arcs"][0]["cell_rise"]["values"][1] = [0.07, 0.08]
        self.assertEqual(self.run_report(self.changed_nldm(bend))[0], 2)

    def test_row_missing_at_a_kit_input_transition_fails(self):
        def cut(document):
            for table in ("cell_rise", "cell_fall"):
                document["arcs"][0][table]["index_1"] = [0.01, 0.5, 1.4]
        self.assertEqual(self.run_report(self.changed_nldm(cut))[0], 2)

    def test_missing_or_garbled_kit_or_reference_fail(self):
        self.assertEqual(self.run_report(kit=os.path.join(CASES, "nokit.lib"))[0], 2)
        self.assertEqual(self.run_report(INV, kit=os.path.join(CASES, "nokit.lib"))[0], 2)
        self.assertEqual(self.run_report(reference=os.path.join(CASES, "nokit.csv"))[0], 2)
        with open(KIT) as handle:
            kit = handle.read()
        for text in (kit.replace('"0.0500000000, 0.0500000000"', '"0.05x, 0.05"'),
                     kit.replace('related_pin : "TE_B";', 'related_pin : "EN";'),
                     kit.replace('cell ("test_einvp")', 'cell ("test_other")')):
            path = self.written(text, suffix=".lib")
            status, _, err = self.run_report(EBUFN, EINVP, kit=path)
            self.assertEqual(status, 2)
            self.assertIn(path, err)
        reference = self.written("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                                 "test_ebufn,A-Z,combinational,cell_rise,0 0,x,100\n", suffix=".csv")
        self.assertEqual(self.run_report(reference=reference)[0], 2)
        reference = self.written("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                                 "test_ebufn,A-Z,combinational,cell_rise,0 0,110,100\n", suffix=".csv")
        self.assertEqual(self.run_report(EBUFN, EINVP, reference=reference)[0], 2)


if __name__ == "__main__":
    unittest.main()
