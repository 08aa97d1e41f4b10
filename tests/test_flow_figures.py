"""Known-answer tests of the flow's figures"""

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "flow" / "figures.tcl"
CASES = ROOT / "tests" / "cases"
LOG = CASES / "flow_route.log"
METRICS = CASES / "flow_route.json"
REPORT = CASES / "flow_route_drc.rpt"
ARRIVAL = CASES / "flow_arrival.log"
ARRIVAL_FIGURES = "code_min 2.1500 code_max 2.5100 valid_min 2.0500 valid_max 2.6000"

RUNNER = f"source {{{FIGURES}}}\nputs [{{*}}$argv]\n"
VIOLATION = "  violation type: Short\n\tsrcs: net1 net2 \n\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.2 ) on Layer met1\n"


class FlowFigures(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.runner = self.write("runner.tcl", RUNNER)

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def call(self, *words):
        result = subprocess.run(["tclsh", str(self.runner), *map(str, words)],
                                capture_output=True, text=True, timeout=30)
        return result.returncode, result.stdout.strip(), result.stderr

    def assertFigure(self, expected, *words):
        status, out, err = self.call(*words)
        self.assertEqual(status, 0, err)
        self.assertEqual(out, expected, words)

    def assertFails(self, message, *words):
        status, out, err = self.call(*words)
        self.assertEqual(status, 1, out)
        self.assertEqual(out, "", words)
        self.assertIn(f"flow: {message}", err)

    def metrics(self, count):
        return self.write("route.json", f'{{\n\t"detailedroute__route__drc_errors__iter:0": 101,\n'
                                        f'\t"detailedroute__route__drc_errors": {count}\n}}\n')

    def test_last_violation_count_is_taken(self):
        print("flow figures: route log of 101, 33 and 2 violations, and one of 0")
        self.assertFigure("2", "route_violations", LOG, METRICS, REPORT)
        log = self.write("route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
        self.assertFigure("0", "route_violations", log, self.metrics(0), self.write("drc.rpt", ""))

    def test_counts_that_disagree_fail(self):
        print("flow figures: log, metrics and report that disagree")
        self.assertFails("violation counts disagree (log 2, metrics 3, report 2)",
                         "route_violations", LOG, self.metrics(3), REPORT)
        self.assertFails("violation counts disagree (log 2, metrics 2, report 1)",
                         "route_violations", LOG, METRICS, self.write("one.rpt", VIOLATION))
        self.assertFails("violation counts disagree (log 2, metrics 2, report 3)",
                         "route_violations", LOG, METRICS, self.write("three.rpt", VIOLATION * 3))
        self.assertFails("violation counts disagree (log 2, metrics 101, report 2)",
                         "route_violations", LOG, self.metrics(101), REPORT)

    def test_missing_or_empty_inputs_fail(self):
        print("flow figures: missing log, metrics and report, and a log with no count")
        absent = self.folder / "absent"
        self.assertFails(f"missing {absent}", "route_violations", absent, METRICS, REPORT)
        self.assertFails(f"missing {absent}", "route_violations", LOG, absent, REPORT)
        self.assertFails(f"missing {absent}", "route_violations", LOG, METRICS, absent)
        no_count = CASES / "flow_route_no_count.log"
        self.assertFails(f"no violation count in {no_count}", "route_violations", no_count, METRICS, REPORT)
        empty = self.write("empty.json", "{}\n")
        self.assertFails(f"no detailedroute__route__drc_errors in {empty}", "route_violations", LOG, empty, REPORT)

    def test_corner_slacks(self):
        print("flow figures: setup and hold of the slow and fast corners")
        self.assertFigure("1.5009 0.6079", "corner_slack", CASES / "flow_slack_slow.log")
        self.assertFigure("3.6929 0.1123", "corner_slack", CASES / "flow_slack_fast.log")
        negative = self.write("negative.log", "corner_setup_slack_ns = -0.2500\ncorner_hold_slack_ns = -0.0100\n")
        self.assertFigure("-0.2500 -0.0100", "corner_slack", negative)

    def test_worst_of_two_corners_in_either_order(self):
        print("flow figures: worst slack of two corners in both orders, with a negative one")
        for first, second, worst in (("1.5009", "3.6929", "1.5009"), ("0.6079", "0.1123", "0.1123"),
                                     ("0.3000", "-0.2500", "-0.2500"), ("-1.0000", "-0.5000", "-1.0000")):
            self.assertFigure(worst, "worst_slack", f"{first} {second}")
            self.assertFigure(worst, "worst_slack", f"{second} {first}")
        self.assertFigure("0.1123", "worst_slack", "0.1123")

    def test_garbled_slacks_fail(self):
        print("flow figures: garbled, missing and non-finite slacks")
        garbled = CASES / "flow_slack_garbled.log"
        self.assertFails(f"no slack in {garbled}", "corner_slack", garbled)
        for name, text in (("no_hold.log", "corner_setup_slack_ns = 1.5009\n"),
                           ("no_setup.log", "corner_hold_slack_ns = 0.6079\n"),
                           ("nan.log", "corner_setup_slack_ns = nan\ncorner_hold_slack_ns = 0.6079\n"),
                           ("inf.log", "corner_setup_slack_ns = 1.5009\ncorner_hold_slack_ns = inf\n"),
                           ("empty.log", "")):
            path = self.write(name, text)
            self.assertFails(f"no slack in {path}", "corner_slack", path)
        absent = self.folder / "absent.log"
        self.assertFails(f"missing {absent}", "corner_slack", absent)
        self.assertFails("no slack to take the worst of", "worst_slack", "")
        self.assertFails("slack 'nan' is not a number", "worst_slack", "1.5 nan")
        self.assertFails("slack '1.5x' is not a number", "worst_slack", "1.5x 0.2")

    def test_comp_slack(self):
        print("flow figures: comp slack of the slow and fast corners, and missing or garbled ones")
        self.assertFigure("19.3514", "comp_slack", CASES / "flow_slack_slow.log")
        self.assertFigure("27.8112", "comp_slack", CASES / "flow_slack_fast.log")
        negative = self.write("negative.log", "corner_comp_slack_ns = -0.7500\n")
        self.assertFigure("-0.7500", "comp_slack", negative)
        for name, text in (("none.log", "corner_setup_slack_ns = 1.5009\ncorner_hold_slack_ns = 0.6079\n"),
                           ("nan.log", "corner_comp_slack_ns = nan\n"), ("word.log", "corner_comp_slack_ns = met\n")):
            path = self.write(name, text)
            self.assertFails(f"no comp slack in {path}", "comp_slack", path)
        absent = self.folder / "absent.log"
        self.assertFails(f"missing {absent}", "comp_slack", absent)

    def test_output_arrivals(self):
        print("flow figures: arrival of code and valid, least of min paths and most of max paths")
        self.assertFigure(ARRIVAL_FIGURES, "output_delays", ARRIVAL)
        lines = ARRIVAL.read_text().splitlines()
        self.assertFigure(ARRIVAL_FIGURES, "output_delays", self.write("reversed.log", "\n".join(lines[::-1]) + "\n"))

    def test_output_arrivals_in_both_orders(self):
        print("flow figures: two arrivals of one port in both orders")
        lines = [line for line in ARRIVAL.read_text().splitlines() if not line.startswith("output_arrival code[3] ")]
        for first, second in (("1.0000", "3.0000"), ("3.0000", "1.0000")):
            extra = [f"output_arrival code[3] {kind} {value}" for kind in ("min", "max") for value in (first, second)]
            path = self.write(f"order_{first}.log", "\n".join(lines + extra) + "\n")
            self.assertFigure("code_min 1.0000 code_max 3.0000 valid_min 2.0500 valid_max 2.6000", "output_delays", path)

    def test_missing_or_garbled_arrivals_fail(self):
        print("flow figures: missing port, missing kind, garbled, negative and non-finite arrivals")
        lines = ARRIVAL.read_text().splitlines()
        no_bit = self.write("no_bit.log", "\n".join(l for l in lines if "code[5]" not in l) + "\n")
        self.assertFails(f"no min arrival of code[5] in {no_bit}", "output_delays", no_bit)
        no_max = self.write("no_max.log", "\n".join(l for l in lines if not l.startswith("output_arrival valid max")) + "\n")
        self.assertFails(f"no max arrival of valid in {no_max}", "output_delays", no_max)
        for name, bad in (("word", "output_arrival code[1] max fast"), ("nan", "output_arrival valid min nan"),
                          ("negative", "output_arrival code[2] min -0.1000"), ("zero", "output_arrival code[2] min 0"),
                          ("kind", "output_arrival code[2] typ 2.0000"), ("short", "output_arrival valid 2.0000")):
            path = self.write(f"{name}.log", "\n".join(lines + [bad]) + "\n")
            self.assertFails(f"garbled arrival in {path}: {bad}", "output_delays", path)
        empty = self.write("empty.log", "")
        self.assertFails(f"no min arrival of valid in {empty}", "output_delays", empty)
        absent = self.folder / "absent.log"
        self.assertFails(f"missing {absent}", "output_delays", absent)


if __name__ == "__main__":
    unittest.main()
