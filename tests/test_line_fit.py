"""Known-answer tests of the line fit"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "analysis"))
import line_fit  # noqa: E402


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
            self.assertIn(f"line_offset_lsb = {shift:.4f}", lines)
            self.assertIn("line_error_max_lsb = 0.0000", lines)

    def test_gain_of_two_gives_no_line_error(self):
        print("line fit: gain of 2")
        pairs = [(x, int(512 + 2 * x)) for x in (-200, -50, 50, 200)]
        lines = line_fit.report(log(pairs))
        self.assertIn("line_gain = 2.000000", lines)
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

    def test_command_fails_on_a_missing_file(self):
        print("line fit: missing log")
        self.assertEqual(line_fit.main(["line_fit.py", "/nonexistent/run.log"]), 1)


if __name__ == "__main__":
    unittest.main()
