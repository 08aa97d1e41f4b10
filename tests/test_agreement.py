"""Known-answer tests of the agreement's procedures in the block simulation library"""

import os
import shutil
import unittest
from pathlib import Path

from blocks_harness import BlocksCase

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# An ideal quantizer of 2 mV steps whose transition into code k sits at (k - 512)*2 mV + 0.7 mV
QUANTIZER = """proc quantizer {input} {
    return [expr {max(0, min(1023, int(floor(($input - 0.0007)/0.002)) + 512))}]
}"""

CUBIC = (2e-5, -3e-4, 1e-5, -5e-5)


class Agreement(BlocksCase):

    # Codes printed by the model

    def test_read_code(self):
        print("agreement: one code, none, two and a garbled one")
        self.assertEqual(self.assertRuns("puts [read_code [lindex $argv 0] run]", "lsb_v = 2e-3\ncode = 543\n"), "543")
        self.assertFails("run printed 0 codes, not one", "read_code [lindex $argv 0] run", "lsb_v = 2e-3\n")
        self.assertFails("run printed 2 codes, not one", "read_code [lindex $argv 0] run", "code = 543\ncode = 544\n")
        self.assertFails("run printed code = '54x', not a whole number", "read_code [lindex $argv 0] run",
                         "code = 54x\n")

    # Bisection of a transition

    def bisect(self, target, low, high, steps=16):
        body = f"{QUANTIZER}\nputs [bisect_transition quantizer {target} {low} {high} {steps}]"
        return float(self.assertRuns(body))

    def test_bisection_finds_known_transitions(self):
        print("agreement: transitions into 512, 544 and 800 of a quantizer with 0.7 mV of offset")
        for target, expected in ((512, 0.0007), (544, 0.0647), (800, 0.5767)):
            ideal = (target - 512) * 0.002
            found = self.bisect(target, ideal - 0.032, ideal + 0.032)
            self.assertAlmostEqual(found, expected, delta=0.064 / 2**16)

    def test_bisection_resolution_follows_its_steps(self):
        print("agreement: 4 and 16 steps over a 64 mV bracket")
        coarse = self.bisect(544, 0.032, 0.096, steps=4)
        fine = self.bisect(544, 0.032, 0.096, steps=16)
        self.assertAlmostEqual(coarse, 0.066, places=12)
        self.assertLess(abs(fine - 0.0647), 0.064 / 2**16)
        self.assertGreater(abs(coarse - 0.0647), 0.001)

    def test_bisection_refuses_a_bracket_without_the_transition(self):
        print("agreement: brackets below, above and reversed, and bad steps")
        self.assertFails("the code is only 543 at 0.064 V, above the transition into 544",
                         f"{QUANTIZER}\nbisect_transition quantizer 544 0.0 0.064 16")
        self.assertFails("the code is already 544 at 0.065 V, below the transition into 544",
                         f"{QUANTIZER}\nbisect_transition quantizer 544 0.065 0.1 16")
        self.assertFails("the bracket of the transition into 544 is '0.1' to '0.0'",
                         f"{QUANTIZER}\nbisect_transition quantizer 544 0.1 0.0 16")
        self.assertFails("the bracket of the transition into 544 is 'low' to '0.1'",
                         f"{QUANTIZER}\nbisect_transition quantizer 544 low 0.1 16")
        self.assertFails("the bisection into 544 needs a whole number of steps, not '0'",
                         f"{QUANTIZER}\nbisect_transition quantizer 544 0.0 0.1 0")

    # Distance and worst difference

    def test_distance_is_signed_in_lsb(self):
        print("agreement: distances of 0.5 LSB either side and -2.5 LSB")
        self.assertAlmostEqual(float(self.assertRuns("puts [distance_lsb 0.0017 0.0007 0.002]")), 0.5, places=12)
        self.assertAlmostEqual(float(self.assertRuns("puts [distance_lsb -0.0003 0.0007 0.002]")), -0.5, places=12)
        self.assertAlmostEqual(float(self.assertRuns("puts [distance_lsb -0.0043 0.0007 0.002]")), -2.5, places=12)

    def test_distance_refuses_bad_input(self):
        print("agreement: distance with no LSB, a negative one and a garbled input")
        self.assertFails("the distance from a transition needs a positive LSB, not 0", "distance_lsb 0.1 0.0 0")
        self.assertFails("the distance from a transition needs a positive LSB, not -0.002",
                         "distance_lsb 0.1 0.0 -0.002")
        self.assertFails("the distance from a transition needs numbers, not '0.1V'", "distance_lsb 0.1V 0.0 0.002")

    def test_worst_difference_in_both_orders(self):
        print("agreement: worst of differences 0, 2 and 1, with the lists either way round and the worst first or last")
        self.assertEqual(self.assertRuns("puts [worst_difference {511 512 543} {511 514 542}]"), "2")
        self.assertEqual(self.assertRuns("puts [worst_difference {511 514 542} {511 512 543}]"), "2")
        self.assertEqual(self.assertRuns("puts [worst_difference {800 544} {797 545}]"), "3")
        self.assertEqual(self.assertRuns("puts [worst_difference {544 800} {545 797}]"), "3")
        self.assertEqual(self.assertRuns("puts [worst_difference {511 512} {511 512}]"), "0")

    def test_worst_difference_refuses_bad_lists(self):
        print("agreement: unequal, empty and garbled code lists")
        self.assertFails("2 codes cannot be compared with 3", "worst_difference {511 512} {511 512 543}")
        self.assertFails("0 codes cannot be compared with 0", "worst_difference {} {}")
        self.assertFails("codes '51x' and '511' are not whole numbers", "worst_difference {51x} {511}")

    # Headers

    def test_mismatch_switch(self):
        print("agreement: mismatch switch of a sample, a nominal header, none and a missing file")
        self.assertEqual(self.assertRuns("puts [mismatch_switch [lindex $argv 0]]", CASES / "die_header.spice"), "1")
        self.assertEqual(self.assertRuns("puts [mismatch_switch [lindex $argv 0]]",
                                         CASES / "die_header_nominal.spice"), "0")
        self.assertFails(f"{CASES}/die_header_no_switch.spice sets the kit's mismatch switch 0 times, not once to 0 or 1",
                         "mismatch_switch [lindex $argv 0]", CASES / "die_header_no_switch.spice")
        self.assertFails(f"cannot read {self.folder}/absent.spice", "mismatch_switch [lindex $argv 0]",
                         self.folder / "absent.spice")

    def test_write_header_replaces_seed_and_switch(self):
        print("agreement: header of sample 1 rewritten for die seed 6, with mismatch on and off")
        for mismatch in (1, 0):
            destination = self.folder / f"header_{mismatch}.spice"
            self.assertRuns(f"write_header [lindex $argv 0] [lindex $argv 1] 6 {mismatch}",
                            CASES / "die_header.spice", destination)
            lines = destination.read_text().split("\n")
            self.assertIn(".option seed=6 reltol=1e-4 bypass=1", lines)
            self.assertIn(f".param MC_MM_SWITCH={mismatch}", lines)
            self.assertIn(".param MC_PR_SWITCH=0", lines)
            self.assertNotIn(".option seed=1 reltol=1e-4 bypass=1", lines)
            self.assertEqual(len(lines), len((CASES / "die_header.spice").read_text().split("\n")))

    def test_write_header_refuses_bad_headers_and_seeds(self):
        print("agreement: headers with no seed, two seeds and no switch, and seeds 0 and x")
        destination = self.folder / "header.spice"
        body = "write_header [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] 1"
        self.assertFails(f"{CASES}/die_header_no_seed.spice sets the seed 0 times, not once", body,
                         CASES / "die_header_no_seed.spice", destination, 6)
        self.assertFails(f"{CASES}/die_header_two_seeds.spice sets the seed 2 times, not once", body,
                         CASES / "die_header_two_seeds.spice", destination, 6)
        self.assertFails(f"{CASES}/die_header_no_switch.spice sets the kit's mismatch switch 0 times", body,
                         CASES / "die_header_no_switch.spice", destination, 6)
        self.assertFails("the die seed must be a whole number of at least 1, not '0'", body,
                         CASES / "die_header.spice", destination, 0)
        self.assertFails("the die seed must be a whole number of at least 1, not 'x'", body,
                         CASES / "die_header.spice", destination, "x")
        self.assertFalse(destination.exists())

    # Die marks

    def test_same_die(self):
        print("agreement: equal marks, one mark off, and a short list")
        self.assertRuns("same_die {1.5e-3 -2.5e-3 3.44e-14 2e-2} {1.5e-3 -2.5e-3 3.44e-14 2e-2} deck")
        self.assertFails("deck drew die_mark_2 = 4.1e-3 where the converter drew -2.5e-3, so it is another die",
                         "same_die {1.5e-3 -2.5e-3 3.44e-14 2e-2} {1.5e-3 4.1e-3 3.44e-14 2e-2} deck")
        self.assertFails("deck drew die_mark_3 = 3.45e-14 where the converter drew 3.44e-14, so it is another die",
                         "same_die {1.5e-3 -2.5e-3 3.44e-14 2e-2} {1.5e-3 -2.5e-3 3.45e-14 2e-2} deck")
        self.assertFails("deck printed 3 die marks, not 4",
                         "same_die {1.5e-3 -2.5e-3 3.44e-14 2e-2} {1.5e-3 -2.5e-3 3.44e-14} deck")

    # Die parameters from stand-in decks

    def die(self, dac="die_dac.sp", sampler="die_sampler.sp", comparator="die_comparator.sp"):
        bench = self.folder / "bench"
        (self.folder / "spice").mkdir(exist_ok=True)
        bench.mkdir(exist_ok=True)
        for name, case in (("die_dac", dac), ("die_sampler", sampler), ("die_comparator", comparator)):
            shutil.copy(CASES / case, bench / f"{name}.sp")
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        environment.update(SIGNOFF_DIR=str(self.folder / "work"), SIGNOFF_HEADER=str(CASES / "die_header.spice"),
                           SIGNOFF_NETLIST=str(CASES / "die_netlist.spice"), SIGNOFF_CORNER="tt",
                           SIGNOFF_TEMP="27", SIGNOFF_VREFP="1.5", SIGNOFF_VREFN="0.3", SIGNOFF_VCMREF="0.9",
                           SIGNOFF_SEED="1")
        return f"set root {{{self.folder}}}\nsetup_corner\nputs [die_parameters]", environment

    def read_parameters(self):
        values = {}
        for line in (self.folder / "work" / "die.params").read_text().split("\n"):
            if line and not line.startswith("#"):
                name, value = line.split("=")
                values[name.strip()] = float(value)
        return values

    def test_die_parameters(self):
        print("agreement: die parameters from stand-in decks with known weights, a known cubic and an offset")
        body, environment = self.die()
        out = self.assertRuns(body, environment=environment)
        values = self.read_parameters()
        self.assertEqual(len(values), 34)
        self.assertAlmostEqual(values["ctop_p"], 1e-12, delta=1e-24)
        self.assertAlmostEqual(values["ctop_n"], 2e-12, delta=1e-24)
        for k in range(9):
            self.assertAlmostEqual(values[f"cap_p_{k}"], 2**k * 1e-15, delta=1e-27)
            self.assertAlmostEqual(values[f"cap_n_{k}"], (2**k * 1e-3 + 1e-4) * 2e-12, delta=1e-27)
        for k, coefficient in enumerate(CUBIC):
            self.assertAlmostEqual(values[f"sampler_level_{k}"], coefficient, delta=1e-12)
        for name in ("sampler_slope_0", "sampler_slope_1", "sampler_slope_2", "ktc_noise_v", "comparator_noise_v"):
            self.assertEqual(values[name], 0.0)
        self.assertAlmostEqual(values["comparator_offset_v"], 8.7402e-3, delta=1e-12)
        self.assertIn("die_comparator_offset_mv = 8.7402", out)
        self.assertIn("die_ctop_n_ff = 2000.0000", out)
        self.assertIn("die_sampler_error_max_mv = 0.3800", out)
        self.assertTrue(out.endswith("die.params {1.5e-03 -2.5e-03 3.44e-14 2.0e-02}"), out)

    def test_die_parameters_refuse_another_die_and_bad_decks(self):
        print("agreement: die decks on another die, with vcm off and with a garbled hold")
        body, environment = self.die(comparator="die_comparator_other_die.sp")
        self.assertFails("die_comparator drew die_mark_2 = 4.1e-03 where the converter drew -2.5e-03", body,
                         environment=environment)
        body, environment = self.die(dac="die_dac_vcm_off.sp")
        self.assertFails("die_dac found vcm 31.0 mV from vcm_ref, so its operating point is off", body,
                         environment=environment)
        body, environment = self.die(sampler="die_sampler_garbled.sp")
        self.assertFails("die_sampler printed hold_4 = '0.4 -0.0001016x', not input and error", body,
                         environment=environment)
        self.assertFalse((self.folder / "work" / "die.params").exists())


if __name__ == "__main__":
    unittest.main()
