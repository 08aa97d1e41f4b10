"""Known-answer tests of the datasheet's table"""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_table  # noqa: E402

LIMITS = {"spec": [
    {"name": "sndr", "figure": "model.sndr_db", "min": 56, "unit": "dB", "about": "SNDR"},
    {"name": "function", "figure": "convert.line_error_max_lsb", "max": 1.5, "unit": "LSB", "about": "Line error"},
    {"name": "wake_code_error", "figure": "wake.first_code_error_lsb", "max": 2, "unit": "LSB", "about": "Wake"},
]}
VALUES = {
    "sndr": [("tt", 59.7), ("ss_cold", 60.1), ("ff_hot", 59.1)],
    "function": [("tt", 0.22), ("ss_cold", 0.52), ("ff_hot", 0.76)],
    "wake_code_error": [("tt", 0.0), ("ss_cold", 0.0), ("ff_hot", 1.0)],
}


class DatasheetTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp()).resolve()
        self.addCleanup(shutil.rmtree, self.folder)

    def post_logs(self, gains, offsets):
        for corner, gain, offset in zip(datasheet_table.CORNERS, gains, offsets):
            folder = self.folder / "convert" / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text("code_1 = 76\ninput_lsb_1 = -425.781\n")
            (folder / "post.log").write_text(f"line_gain = 1.02\ngain_error_lsb = {gain}\n"
                                             f"offset_error_lsb = {offset}\nline_error_max_lsb = 0.2\n")

    def row(self, lines, about):
        start = lines.index(f"   * - {about}")
        return [line.split("- ", 1)[1] for line in lines[start:start + 8]]

    def test_gain_and_offset_rows_in_both_orders(self):
        print("datasheet table: gain and offset errors with the largest at ff_hot, then at ss_cold")
        gain_about, offset_about = (about for _, _, about in datasheet_table.LOGGED)
        for gains, offsets, expected_gain, expected_offset in (
                ((23.45, 19.5, 26.6), (-0.11, 0.4, -0.6), ["19.5", "23.45", "26.6"], ["-0.6", "-0.11", "0.4"]),
                ((23.45, 26.6, 19.5), (-0.11, -0.6, 0.4), ["19.5", "23.45", "26.6"], ["-0.6", "-0.11", "0.4"])):
            self.post_logs(gains, offsets)
            lines = datasheet_table.table(VALUES, LIMITS, str(self.folder))
            gain_row = self.row(lines, gain_about)
            self.assertEqual(gain_row[1:], ["reported", *expected_gain, "LSB", "convert", datasheet_table.TRANSISTORS])
            self.assertEqual(self.row(lines, offset_about)[2:5], expected_offset)

            # Check that both follow the function row and come before the wake row
            order = [lines.index(f"   * - {about}") for about in ("Line error", gain_about, offset_about, "Wake")]
            self.assertEqual(order, sorted(order))

    def test_missing_and_garbled_logs_fail(self):
        print("datasheet table: a corner without its post log, and a garbled gain error")
        self.post_logs((23.45, 19.5, 26.6), (-0.11, 0.4, -0.6))
        (self.folder / "convert" / "ff_hot" / "post.log").unlink()
        with self.assertRaisesRegex(datasheet_table.BadRun, "ff_hot printed no gain_error_lsb"):
            datasheet_table.table(VALUES, LIMITS, str(self.folder))
        self.post_logs((23.45, "wide", 26.6), (-0.11, 0.4, -0.6))
        with self.assertRaisesRegex(datasheet_table.BadRun, "is not a number"):
            datasheet_table.table(VALUES, LIMITS, str(self.folder))


if __name__ == "__main__":
    unittest.main()
