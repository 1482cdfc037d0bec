import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "synth")
SAMPLE = os.path.join(ROOT, "liberty", "tt", "stackarc_tt.lib")
CI_SAMPLE = os.path.join(ROOT, "liberty", "ci", "stackarc_ci_tt.lib")
CHECK = os.path.join(ROOT, "synth", "check_map.sh")


def tool():
    path = os.environ.get("STACKARC_TOOL", os.path.join(ROOT, "build", "cmake", "stackarc"))
    if not os.access(path, os.X_OK):
        raise AssertionError(f"{path}: no stackarc tool to run")
    return path


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise AssertionError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
    if not os.path.isfile(path):
        raise AssertionError(f"{path}: kit Liberty is missing")
    return path


class MapFlow(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="stackarc_map_")
        self.addCleanup(shutil.rmtree, self.folder)

    def run_check(self, library):
        result = subprocess.run(["bash", CHECK, tool(), library, kit_library(), os.path.join(self.folder, "out")],
                                capture_output=True, text=True, timeout=540)
        return result.returncode, result.stdout + result.stderr

    def patched_sample(self, patch_name):
        copy = os.path.join(self.folder, "stackarc_tt.lib")
        shutil.copyfile(SAMPLE, copy)
        result = subprocess.run(["patch", "-s", copy, os.path.join(CASES, patch_name)], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, f"{patch_name} does not apply to {SAMPLE}:\n{result.stdout}{result.stderr}")
        return copy

    def test_sample_library_maps_and_proves(self):
        status, text = self.run_check(SAMPLE)
        self.assertEqual(status, 0, text)
        self.assertIn("Chip area for module", text)
        self.assertIn("check-map: PASS", text)
        with open(os.path.join(self.folder, "out", "adder_select.v")) as handle:
            netlist = handle.read()
        self.assertIn("sky130_fd_sc_hd__", netlist)
        self.assertNotIn("__tie_", netlist)

    # inv_1 and nand4_2 with its tied variants are all that ABC gets from the CI sample
    def test_ci_sample_library_maps_and_proves(self):
        status, text = self.run_check(CI_SAMPLE)
        self.assertEqual(status, 0, text)
        self.assertIn("check-map: PASS", text)
        with open(os.path.join(self.folder, "out", "adder_select.v")) as handle:
            netlist = handle.read()
        self.assertIn("sky130_fd_sc_hd__nand4_2", netlist)
        self.assertNotIn("__tie_", netlist)

    def test_changed_function_fails_on_the_proof(self):
        status, text = self.run_check(self.patched_sample("a2bb2o_function_changed.patch"))
        self.assertNotEqual(status, 0, text)
        self.assertIn("check-map: proving", text)
        self.assertIn("proof did fail", text)
        self.assertNotIn("check-map: PASS", text)

    def test_inverter_made_a_buffer_fails(self):
        status, text = self.run_check(self.patched_sample("inv_function_changed.patch"))
        self.assertNotEqual(status, 0, text)
        self.assertNotIn("check-map: PASS", text)

    # An empty techmap leaves the variants in the netlist, which the cell check must name
    def test_variant_left_in_the_netlist_fails(self):
        out = os.path.join(self.folder, "out")
        status, text = self.run_check(SAMPLE)
        self.assertEqual(status, 0, text)
        empty = os.path.join(self.folder, "empty.v")
        with open(empty, "w") as handle:
            handle.write("\n")
        scratch = os.path.join(self.folder, "tmp")
        os.mkdir(scratch)
        env = dict(os.environ, TMPDIR=scratch, MAP_DESIGN=os.path.join(CASES, "adder_select.v"), MAP_TOP="adder_select",
                   MAP_LIB=SAMPLE, MAP_TIED_LIB=os.path.join(out, "tied.lib"), MAP_TECHMAP=empty,
                   MAP_KIT_LIB=kit_library(), MAP_NETLIST=os.path.join(out, "adder_select.v"))
        result = subprocess.run(["yosys", "-q", "-c", os.path.join(ROOT, "synth", "map.tcl")], env=env,
                                capture_output=True, text=True, timeout=540)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("(tie variant)", result.stderr)
        self.assertIn(f"are not cells of {SAMPLE}", result.stderr)

    def test_missing_library_fails_naming_it(self):
        missing = os.path.join(self.folder, "absent.lib")
        status, text = self.run_check(missing)
        self.assertNotEqual(status, 0, text)
        self.assertIn(missing, text)
        self.assertNotIn("check-map: PASS", text)


if __name__ == "__main__":
    unittest.main()
