"""Known-answer tests of the line fit"""

import io
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "analysis"))
import line_fit  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "line_fit_convert.log"


def log(pairs):
    lines = []
    for index, (x, code) in enumerate(pairs, 1):
        lines += [f"code_{index}           =  {code}", f"input_lsb_{index} = {x}"]
    return "\n".join(lines)


class LineFit(unittest.TestCase):
    def test_ideal_line_has_no_error(self):
        print("line fit: ideal line")
        pairs = [(x, round(511.5 + x)) for x in (-400.5, -100.5, 0.5, 300.5)]
        gain, offset, worst = line_fit.fit(line_fit.read_pairs(log(pairs)))
        self.assertAlmostEqual(gain, 1.0, places=9)
        self.assertAlmostEqual(worst, 0.0, places=9)

    def test_one_outlier_is_found_in_either_order(self):
        print("line fit: outlier first and last")
        xs = [-300.0, -100.0, 100.0, 300.0]
        base = [(x, int(512 + x)) for x in xs]
        for position in (0, 3):
            pairs = list(base)
            x, code = pairs[position]
            pairs[position] = (x, code + 4)
            _, _, worst = line_fit.fit(line_fit.read_pairs(log(pairs)))
            # With the outlier at an end, the fit moves by 4 * 0.4 at the inner neighbour (leverage 1/4 + 3/20),
            # which is further from the line than the outlier's own 4 * (1 - 0.7).
            self.assertAlmostEqual(worst, 1.6, places=6)

    def test_offset_is_read_in_either_sign(self):
        print("line fit: offset of +3 and -3 LSB")
        for shift in (3, -3):
            pairs = [(x, round(511.5 + x + shift)) for x in (-300.5, -100.5, 99.5, 299.5)]
            lines = line_fit.report(log(pairs))
            self.assertIn(f"offset_error_lsb = {shift:.4f}", lines)
            self.assertIn("gain_error_lsb = 0.0000", lines)
            self.assertIn("line_error_max_lsb = 0.0000", lines)

    def test_gain_of_two_gives_no_line_error(self):
        print("line fit: gain of 2")
        pairs = [(x, int(512 + 2 * x)) for x in (-200, -50, 50, 200)]
        lines = line_fit.report(log(pairs))
        self.assertIn("line_gain = 2.000000", lines)
        self.assertIn("gain_error_lsb = 1024.0000", lines)
        self.assertFalse(any(line.startswith("line_error_max_lsb") for line in lines))

    def test_swapped_sign_gives_no_line_error(self):
        print("line fit: inverted transfer")
        pairs = [(x, int(512 - x)) for x in (-200, -50, 50, 200)]
        lines = line_fit.report(log(pairs))
        self.assertFalse(any(line.startswith("line_error_max_lsb") for line in lines))

    def test_garbled_and_missing_records_fail(self):
        print("line fit: garbled and missing records")
        good = log([(x, int(512 + x)) for x in (-200, -50, 50, 200)])
        for text in (good.replace("code_2           =  462", "code_2 = banana"),
                     good.replace("input_lsb_3 = 50", ""),
                     good + "\ncode_1 = 312",
                     good.replace("code_4           =  712", "code_4 = 1400"),
                     ""):
            with self.assertRaises(line_fit.BadRecord):
                line_fit.read_pairs(text)

    def test_gain_error_in_either_sign(self):
        print("line fit: gain of 41/40 and 39/40")
        # Inputs 40 m + d with d chosen so that every code lies exactly on the line
        for gain, offset, expected in ((41 / 40, -2, 25.6), (39 / 40, 3, -25.6)):
            d = 0.5 / gain
            pairs = [(40 * m + d, round(511.5 + offset + gain * (40 * m + d))) for m in (-9, -2, 0, 3, 8)]
            lines = line_fit.report(log(pairs))
            self.assertIn(f"gain_error_lsb = {expected:.4f}", lines)
            self.assertIn(f"offset_error_lsb = {offset:.4f}", lines)
            self.assertIn("line_error_max_lsb = 0.0000", lines)

    def test_ideal_code(self):
        print("line fit: ideal codes at centres, transitions and beyond full scale")
        for x, code in ((-425.78, 86), (-0.5, 511), (-1e-9, 511), (0.0, 512), (0.5, 512), (29.97, 541),
                        (511.5, 1023), (600.0, 1023), (-511.5, 0), (-600.0, 0)):
            self.assertEqual(line_fit.ideal_code(x), code, x)

    def test_table_of_the_case(self):
        print("line fit: table of seven conversions at gain 41/40 and offset -2")
        text = CASE.read_text()
        lines = line_fit.table(text)
        rows = [line.split() for line in lines[1:8]]
        self.assertEqual([int(row[2]) for row in rows], [112, 312, 472, 512, 552, 752, 912])
        self.assertEqual([int(row[3]) for row in rows], [100, 305, 469, 510, 551, 756, 920])
        self.assertEqual([int(row[4]) for row in rows], [-12, -7, -3, -2, -1, 4, 8])
        self.assertEqual([float(row[5]) for row in rows], [0.0] * 7)
        self.assertAlmostEqual(float(rows[0][0]), -399.512195122 * 2.34375, places=2)
        self.assertAlmostEqual(float(rows[6][1]), 400.49, places=2)
        summary = {line.split()[0]: float(line.split()[2]) for line in lines[-3:]}
        self.assertEqual(summary, {"Gain": 25.6, "Offset": -2.0, "Line": 0.0})
        self.assertEqual(line_fit.report(text), ["line_gain = 1.025000", "gain_error_lsb = 25.6000",
                                                 "offset_error_lsb = -2.0000", "line_error_max_lsb = 0.0000"])

    def test_table_needs_the_ideal_lsb(self):
        print("line fit: table without, with a garbled and with two ideal LSB lines")
        text = CASE.read_text()
        line = "ideal_lsb_mv = 2.343750000e+00"
        for bad in (text.replace(line, ""), text.replace(line, "ideal_lsb_mv = wide"),
                    text.replace(line, "ideal_lsb_mv = -2.34375"), text + line + "\n"):
            with self.assertRaises(line_fit.BadRecord):
                line_fit.table(bad)
        self.assertEqual(len(line_fit.report(text.replace(line, ""))), 4)

    def test_command_prints_the_table(self):
        print("line fit: command with --table on the case and on a missing log")
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            self.assertEqual(line_fit.main(["line_fit.py", "--table", str(CASE)]), 0)
            self.assertEqual(line_fit.main(["line_fit.py", "--table", "/nonexistent/run.log"]), 1)
        self.assertIn("Gain error", out.getvalue())
        self.assertIn("line_fit: error", err.getvalue())

    def test_command_fails_on_a_missing_file(self):
        print("line fit: missing log")
        self.assertEqual(line_fit.main(["line_fit.py", "/nonexistent/run.log"]), 1)


if __name__ == "__main__":
    unittest.main()
