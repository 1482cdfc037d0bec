import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import csm_report  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "csm_report", "playback.csv")
FITS = os.path.join(ROOT, "tests", "cases", "csm_report", "csm.json")
RELEASES = os.path.join(ROOT, "tests", "cases", "csm_report", "release_floor.csv")


class CsmReport(unittest.TestCase):
    def run_report(self, *paths):
        out = io.StringIO()
        status = csm_report.main(["--playback", *paths], out=out)
        return status, out.getvalue()

    # Hand calculation: delay errors +3, -6, +7.5 (1.5 ps, inside the 2 ps floor), +10% (inside
    # its class's 10%) and +2.5 (the enable edge); slew errors -2, +5 (4 ps, exactly 5% of 80 ps), 0,
    # -3 and +2.5%. The disable edge has releases of +3.75 (1.5 ps, inside the floor) and -6%, and one
    # point without a crossing. Over their own bounds the delay errors are 0.6, 1.2, 0.75, 1.0 and 0.5,
    # so -6% (12 ps over 10 ps) is the worst delay and +10% (30 ps over 30 ps) only the worst of chain/2+.
    def test_counts_and_worst_points_match_hand_calculation(self):
        status, text = self.run_report(CASE)
        self.assertEqual(status, 0)
        self.assertIn("9 points of 4 models from 1 files, 6 of an output edge (every shape with every load) and 3 of a "
                      "disable edge (one a shape, the output held at VDD/2)", text)
        delay, rest = text.split("Delay,")[1].split("Slew,")
        slew, release = rest.split("Release of a disable edge")
        self.assertIn("4 of 6 points within the bound, 1 without a measure", delay)
        self.assertIn("5 of 6 points within the bound, 1 without a measure", slew)
        self.assertIn("1 of 3 points within the bound, 1 without a measure", release)
        self.assertIn("worst delay error -6.00% (-12.00 ps) at m1, shape exp_20p, load c10f", delay)
        self.assertIn("worst slew error +5.00% (+4.00 ps) at m1, shape exp_20p, load c10f", slew)
        self.assertIn("worst release error -6.00% (-6.00 ps) at m3, shape exp_80p, load held_half_vdd", release)
        self.assertIn("| single/1 | combinational | 3 | 2 | -6.00 | +5.00 |", text)
        self.assertIn("| chain/2+ | combinational | 2 | 1 | +10.00 | -3.00 |", text)
        self.assertIn("| chain/2+ | three_state_enable | 1 | 1 | +2.50 | +2.50 |", text)
        self.assertIn("| chain/2+ | three_state_disable | 3 | 1 | -6.00 | - |", text)

    def test_fit_tables_from_csm_json(self):
        out = io.StringIO()
        status = csm_report.main(["--playback", CASE, "--csm", FITS], out=out)
        text = out.getvalue()
        self.assertEqual(status, 0)
        self.assertIn("| m1 | 0 | pulldown | 2.00 | 1000.0 | 1.50 | +3.25 |", text)
        self.assertIn("| m1 | 0 | pullup | 1.50 | 400.0 | 1.25 | -4.50 |", text)
        self.assertNotIn("| m2 |", text)
        self.assertIn("| cell_a | nmos | A | 1 | 1.18 | 1.07 | 600.0 | 0.850 | 0.000 | 2.00 | 1.00 | +3.50 | 0.00 |", text)
        self.assertNotIn("| m_chain |", text)  # a chain stage has device laws only
        self.assertNotIn("| cell_a | pmos |", text)
        self.assertIn("| cell_a | B | pulldown | 2 | 4 | 0.90 | 1.070 | 200.0 | 0.000 | 4.40 | +11.20 |", text)
        self.assertIn("| cell_a | C | pulldown | 3 | 4 | 0.80 | 1.180 | 200.0 | 0.000 (at bound) | 4.40 | +11.20 |", text)

    def test_missing_or_garbled_csm_json_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = os.path.join(folder, "csm.json")
            with open(garbled, "w") as handle:
                handle.write('{"cell": "cell_a", "models": [{"name": "m1", "status": "fitted", "stages": [{}]}]')
            for path in (garbled, os.path.join(folder, "none.json")):
                err = io.StringIO()
                sys_stderr, sys.stderr = sys.stderr, err
                try:
                    status = csm_report.main(["--playback", CASE, "--csm", path], out=io.StringIO())
                finally:
                    sys.stderr = sys_stderr
                self.assertEqual(status, 2)
                self.assertIn(path, err.getvalue())

    def test_histogram_bins_are_those_of_the_nldm_report(self):
        _, text = self.run_report(CASE)
        delay = text.split("Delay,")[1].split("Slew,")[0]
        self.assertIn("    -5 .. -2   %      0", delay)
        self.assertIn("   -10 .. -5   %      1", delay)
        self.assertIn("     2 .. 5    %      2", delay)
        self.assertIn("     5 .. 10   %      1", delay)
        self.assertIn("    10 .. 20   %      1", delay)

    def test_worst_is_found_in_both_orders(self):
        small = {"netlist_delay_ps": 100.0, "model_delay_ps": 104.0, "bound_pct": 5.0, "bound_ps": 2.0}
        large = {"netlist_delay_ps": 100.0, "model_delay_ps": 93.0, "bound_pct": 5.0, "bound_ps": 2.0}
        for order in ([small, large], [large, small]):
            self.assertIs(csm_report.worst(order, "delay"), large)

    # -30.61% (1.64 ps) is inside the 2 ps floor and -7% (7 ps) is outside its 5 ps bound
    def test_worst_release_is_the_one_outside_its_bound_in_both_orders(self):
        inside = {"netlist_delay_ps": 5.358, "model_delay_ps": 3.718, "bound_pct": 5.0, "bound_ps": 2.0}
        outside = {"netlist_delay_ps": 100.0, "model_delay_ps": 93.0, "bound_pct": 5.0, "bound_ps": 2.0}
        for order in ([inside, outside], [outside, inside]):
            self.assertIs(csm_report.worst(order, "delay"), outside)

        with open(RELEASES) as handle:
            header, *rows = handle.readlines()
        with tempfile.TemporaryDirectory() as folder:
            reversed_path = os.path.join(folder, "release_floor_reversed.csv")
            with open(reversed_path, "w") as handle:
                handle.write(header + "".join(reversed(rows)))
            for path in (RELEASES, reversed_path):
                status, text = self.run_report(path)
                self.assertEqual(status, 0, path)
                release = text.split("Release of a disable edge")[1]
                self.assertIn("1 of 2 points within the bound", release)
                self.assertIn("worst release error -7.00% (-7.00 ps) at m5, shape exp_80p, load held_half_vdd", release)
                self.assertIn("| chain/2+ | three_state_disable | 2 | 1 | -7.00 | - |", text)

    # 9.95% (1.99 ps under a 2 ps floor) is just inside; 5.01% (5.01 ps over 5 ps) is just past
    def test_worst_just_past_its_bound_outranks_one_just_inside(self):
        inside = {"netlist_delay_ps": 20.0, "model_delay_ps": 21.99, "bound_pct": 5.0, "bound_ps": 2.0}
        past = {"netlist_delay_ps": 100.0, "model_delay_ps": 105.01, "bound_pct": 5.0, "bound_ps": 2.0}
        self.assertTrue(csm_report.within_bound(inside, "delay"))
        self.assertFalse(csm_report.within_bound(past, "delay"))
        for order in ([inside, past], [past, inside]):
            self.assertIs(csm_report.worst(order, "delay"), past)
            self.assertEqual(csm_report.worst_text(order, "delay"), "+5.01")

    def test_worst_slew_is_ranked_by_its_own_bound(self):
        inside = {"netlist_slew_ps": 10.0, "model_slew_ps": 11.9, "bound_pct": 5.0, "bound_ps": 2.0}
        outside = {"netlist_slew_ps": 200.0, "model_slew_ps": 189.0, "bound_pct": 5.0, "bound_ps": 2.0}
        for order in ([inside, outside], [outside, inside]):
            self.assertIs(csm_report.worst(order, "slew"), outside)

    def test_bound_just_inside_and_just_past(self):
        point = {"netlist_delay_ps": 100.0, "model_delay_ps": 104.99, "bound_pct": 5.0, "bound_ps": 2.0}
        self.assertTrue(csm_report.within_bound(point, "delay"))
        point["model_delay_ps"] = 105.01
        self.assertFalse(csm_report.within_bound(point, "delay"))
        point = {"netlist_delay_ps": 20.0, "model_delay_ps": 21.99, "bound_pct": 5.0, "bound_ps": 2.0}
        self.assertTrue(csm_report.within_bound(point, "delay"))
        point["model_delay_ps"] = 22.01
        self.assertFalse(csm_report.within_bound(point, "delay"))

    def test_missing_empty_or_garbled_input_fails(self):
        with open(CASE) as handle:
            header, first = handle.readlines()[:2]
        with tempfile.TemporaryDirectory() as folder:
            cases = {
                "empty.csv": "",
                "header_only.csv": header,
                "bad_number.csv": header + first.replace("103.0000", "1O3"),
                "bad_status.csv": header + first.replace(",pass,", ",fine,"),
                "short_row.csv": header + "m1,csm:cell_a/A->Y/always/rise,single/1\n",
                "bad_timing_type.csv": header + first.replace(",combinational,", ",three_state,"),
                "disable_with_slew.csv": header + first.replace(",combinational,", ",three_state_disable,")
                                                       .replace(",c2f,", ",held_half_vdd,"),
                "disable_with_load.csv": header + first.replace(",combinational,", ",three_state_disable,")
                                                       .replace("50.0000,49.0000", ","),
                "other_header.csv": header.replace("model,", "name,") + first,
                "zero_bound.csv": header + first.replace(",5,2,pass,", ",0,0,pass,"),
                "text_bound.csv": header + first.replace(",5,2,pass,", ",5,two,pass,"),
                "nan_bound.csv": header + first.replace(",5,2,pass,", ",nan,2,pass,"),
            }
            for name, text in cases.items():
                path = os.path.join(folder, name)
                with open(path, "w") as handle:
                    handle.write(text)
                self.assertEqual(self.run_report(path)[0], 2, name)
            self.assertEqual(self.run_report(CASE, os.path.join(folder, "absent.csv"))[0], 2)


if __name__ == "__main__":
    unittest.main()
