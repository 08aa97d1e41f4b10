"""Tests of the operating-point log check"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "analysis"))
import op_check  # noqa: E402

CLEAN = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nbridge_p_v = 9.0e-01\n"


class OperatingPointCheck(unittest.TestCase):
    def write(self, folder, name, text):
        path = Path(folder) / name
        path.write_text(text)
        return str(path)

    def test_clean_log_passes(self):
        print("op check: clean log")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(op_check.main([self.write(folder, "run.log", CLEAN)]), 0)

    def test_each_fault_fails_in_either_order(self):
        print("op check: each operating-point fault")
        with tempfile.TemporaryDirectory() as folder:
            clean = self.write(folder, "clean.log", CLEAN)
            for text in ("Warning: singular matrix:  check node xdac.bridge_p\n",
                         "Note: Transient op finished successfully\n",
                         "Warning: gmin stepping failed\n",
                         "Warning: source stepping failed\n",
                         "doAnalyses: TRAN:  Timestep too small; no convergence\n"):
                bad = self.write(folder, "bad.log", CLEAN + text)
                self.assertEqual(op_check.main([clean, bad]), 1)
                self.assertEqual(op_check.main([bad, clean]), 1)

    def test_missing_or_empty_log_fails(self):
        print("op check: missing and empty logs")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(op_check.main([str(Path(folder) / "absent.log")]), 1)
            self.assertEqual(op_check.main([self.write(folder, "empty.log", "")]), 1)
            self.assertEqual(op_check.main([]), 2)


if __name__ == "__main__":
    unittest.main()
