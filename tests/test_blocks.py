"""Known-answer tests of the block simulation library"""

import os
import shutil
import unittest
from pathlib import Path

from blocks_harness import BlocksCase

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "blocks_header.sp"
NETLIST = CASES / "blocks_netlist.sp"

COEFFICIENTS = (2.0e-3, -1.5e-2, 4.0e-3, -8.0e-3, 3.0e-4, -6.0e-5, 1.2e-5)
LEVELS = (-1.1, -0.6, -0.2, 0.3, 0.7, 1.0)
SLOPES = (-2.5, -0.8, 0.5, 1.9)


def basis(level, slope):
    return (1.0, level, level**2, level**3, slope, slope * level, slope * level**2)


class Blocks(BlocksCase):

    def test_fit_recovers_the_sampler_coefficients(self):
        print("blocks: sampler fit of 24 exact holds against seven known coefficients")
        points = [(level, slope) for level in LEVELS for slope in SLOPES]
        targets = [sum(c * b for c, b in zip(COEFFICIENTS, basis(*point))) for point in points]
        body = ("set rows {}\n"
                "foreach {level slope} [lindex $argv 0] {lappend rows [sampler_basis $level $slope]}\n"
                "puts [fit $rows [lindex $argv 1]]")
        out = self.assertRuns(body, " ".join(f"{l!r} {s!r}" for l, s in points), " ".join(map(repr, targets)))
        solution = [float(word) for word in out.split()]
        self.assertEqual(len(solution), len(COEFFICIENTS))
        for found, expected in zip(solution, COEFFICIENTS):
            self.assertAlmostEqual(found / expected, 1.0, places=8)

    def test_fit_is_least_squares(self):
        print("blocks: line through (0, 0), (1, 1) and (2, 3) is -1/6 + 1.5 x")
        out = self.assertRuns("puts [fit {{1 0} {1 1} {1 2}} {0 1 3}]")
        intercept, slope = (float(word) for word in out.split())
        self.assertAlmostEqual(intercept, -1.0 / 6.0, places=12)
        self.assertAlmostEqual(slope, 1.5, places=12)

    def test_sampler_basis(self):
        print("blocks: sampler basis at level 2 and slope -3")
        out = self.assertRuns("puts [sampler_basis 2.0 -3.0]")
        self.assertEqual([float(word) for word in out.split()], [1.0, 2.0, 4.0, 8.0, -3.0, -6.0, -12.0])

    def test_singular_fit_fails(self):
        print("blocks: sampler fit with every slope zero")
        body = ("set rows {}\n"
                "foreach level {-1.0 -0.5 0.0 0.5 1.0 1.5} {lappend rows [sampler_basis $level 0.0]}\n"
                "puts [fit $rows {1 2 3 4 5 6}]")
        self.assertFails("the sampler fit is singular", body)

    def test_number(self):
        print("blocks: number of a present, a missing and a garbled key")
        figures = "ctop_p 1.02e-12 weight_p_0 0.5x"
        self.assertEqual(self.assertRuns("puts [number [lindex $argv 0] ctop_p model_dac]", figures), "1.02e-12")
        self.assertFails("model_dac printed no ctop_n", "number [lindex $argv 0] ctop_n model_dac", figures)
        self.assertFails("model_dac printed weight_p_0 = '0.5x', not a number",
                         "number [lindex $argv 0] weight_p_0 model_dac", figures)

    def test_bridge_parasitic_sums_the_cdac_capacitors(self):
        print("blocks: bridge parasitic of 1.5 fF and 2.5 fF written both ways, 1 pF outside cdac")
        out = self.assertRuns("set netlist [lindex $argv 0]\nputs [bridge_parasitic]", NETLIST)
        self.assertAlmostEqual(float(out) * 1e15, 4.0, places=9)

    def test_bridge_parasitic_without_a_capacitor_fails(self):
        print("blocks: bridge parasitic of a netlist without one, and of no netlist")
        self.assertFails("the netlist's cdac has no capacitance from bridge_p to vss",
                         "set netlist [lindex $argv 0]\nputs [bridge_parasitic]", CASES / "blocks_netlist_bare.sp")
        status, out, err = self.tcl("set netlist [lindex $argv 0]\nputs [bridge_parasitic]", self.folder / "absent.sp")
        self.assertNotEqual(status, 0, out)
        self.assertEqual(out, "")

    def corner(self):
        bench = self.folder / "bench"
        spice = self.folder / "spice"
        bench.mkdir()
        spice.mkdir()
        for case in CASES.glob("blocks_*"):
            shutil.copy(case, spice if case.name == "blocks_stimulus.sp" else bench)
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        environment.update(SIGNOFF_DIR=str(self.folder / "work"), SIGNOFF_HEADER=str(HEADER),
                           SIGNOFF_NETLIST=str(NETLIST), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27",
                           SIGNOFF_VREFP="1.5", SIGNOFF_VREFN="0.3", SIGNOFF_VCMREF="0.9")
        return environment

    def make_deck(self, name, overrides):
        return f"set root {{{self.folder}}}\nsetup_corner\nputs [make_deck {name} {{{overrides}}}]"

    def test_make_deck(self):
        print("blocks: deck with cell includes, a nested include, $ROOT and two overrides")
        environment = self.corner()
        out = self.assertRuns(self.make_deck("blocks_bench", "bridge_extra 2e-15 settle 20n"),
                              environment=environment)
        deck = self.folder / "work" / "blocks_bench.sp"
        self.assertEqual(Path(out), deck)
        expected = [
            "* Bench for the deck writer",
            f".include {HEADER}",
            f".include {NETLIST}",
            f"* from {self.folder}/bench/blocks_rig.inc",
            "* Rig shared by the deck writer's benches",
            f"* from {self.folder}/spice/blocks_stimulus.sp",
            "* Stimulus read in place",
            "Vin vin 0 0.9",
            "",
            ".param settle=20n",
            "Xdac top_p top_n bridge_p bridge_n vss cdac",
            "",
            ".param bridge_extra=2e-15",
            ".param bridge_extra_scale=1",
            "Cextra bridge_p vss {bridge_extra*bridge_extra_scale}",
            ".control",
            f"wrdata {self.folder}/build/blocks.txt v(bridge_p)",
            ".endc",
            ".end",
            "",
            "",
        ]
        lines = deck.read_text().split("\n")
        self.assertEqual(lines.count(f".include {HEADER}"), 1)
        self.assertEqual(lines.count(f".include {NETLIST}"), 1)
        self.assertEqual(lines, expected)
        self.assertTrue((self.folder / "work" / ".spiceinit").is_file())

    def test_make_deck_without_overrides(self):
        print("blocks: deck with its own parameters")
        environment = self.corner()
        self.assertRuns(self.make_deck("blocks_bench", ""), environment=environment)
        lines = (self.folder / "work" / "blocks_bench.sp").read_text().split("\n")
        self.assertIn(".param bridge_extra=0", lines)
        self.assertIn(".param settle=10n", lines)

    def test_bad_decks_fail(self):
        print("blocks: unknown override, missing include, no cell, no bench and no corner")
        environment = self.corner()
        bench = self.folder / "bench"
        self.assertFails(f"{bench}/blocks_bench.sp has no .param bridge to set",
                         self.make_deck("blocks_bench", "bridge 1e-15"), environment=environment)
        self.assertFails(f"{bench}/blocks_bench.sp has no .param bridge_extra_2 to set",
                         self.make_deck("blocks_bench", "bridge_extra 1e-15 bridge_extra_2 1e-15"),
                         environment=environment)
        self.assertFails(f"cannot read the included {bench}/blocks_nowhere.inc",
                         self.make_deck("blocks_absent_include", ""), environment=environment)
        self.assertFails(f"{bench}/blocks_no_cell.sp includes none of the project's cells",
                         self.make_deck("blocks_no_cell", ""), environment=environment)
        self.assertFails(f"cannot read {bench}/blocks_absent.sp",
                         self.make_deck("blocks_absent", ""), environment=environment)
        del environment["SIGNOFF_NETLIST"]
        self.assertFails("SIGNOFF_NETLIST is not set", self.make_deck("blocks_bench", ""), environment=environment)
        self.assertFalse((self.folder / "work" / "blocks_bench.sp").exists())


if __name__ == "__main__":
    unittest.main()
