"""Known-answer tests of the real-number model"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "model_bench"
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"

sys.path.insert(0, str(ROOT / "analysis"))
import spectrum  # noqa: E402


def run(*plusargs):
    result = subprocess.run([str(MODEL), *plusargs], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def figures(text, name):
    return [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith(f"{name} =")]


class Model(unittest.TestCase):
    def test_dc_codes_of_the_ideal_array(self):
        print("model: +-0.5 V and +-1.7 V on the ideal array, noise off")
        # Full scale is 1.2 V x 31.9375 Cu / (31.9375 Cu + 50 fF) = 1.147177 V, so the LSB is 2.244965 mV.
        for volts, code in (("0.5", 734), ("-0.5", 289), ("1.7", 1023), ("-1.7", 0)):
            status, text = run("+mode=dc", f"+vin={volts}", "+count=2", f"+params={IDEAL}", "+noise=0")
            self.assertEqual(status, 0, text)
            self.assertEqual(figures(text, "code"), [str(code)] * 2, volts)
            self.assertAlmostEqual(float(figures(text, "full_scale_v")[0]), 1.147177, places=6)

    def test_sine_of_the_ideal_array(self):
        print("model: -1 dBFS sine on the ideal array, noise off and on")
        # Quantisation alone gives 6.02 x 10 + 1.76 - 1 = 60.96 dB; noise adds 0.30 mV rms to 0.648 mV.
        for noise, expected in (("0", 60.96), ("1", 60.04)):
            with tempfile.TemporaryDirectory() as folder:
                record = Path(folder) / "codes.txt"
                status, text = run("+mode=sine", f"+out={record}", f"+params={IDEAL}", f"+noise={noise}", "+seed=1")
                self.assertEqual(status, 0, text)
                codes = spectrum.read_record(record.read_text(), 4096, "code")
            self.assertAlmostEqual(spectrum.analyse(codes, 2011)["sndr_db"], expected, delta=0.15)

    def test_bad_parameter_files_stop_the_run(self):
        print("model: garbled, missing, repeated, unknown and empty parameters, and no file")
        names = ["model_garbled", "model_missing", "model_duplicate", "model_unknown", "model_no_value", "no_such_file"]
        for name in names:
            status, text = run("+mode=dc", "+vin=0.1", f"+params={CASES / (name + '.params')}")
            self.assertNotEqual(status, 0, name)
            self.assertEqual(figures(text, "code"), [], name)


if __name__ == "__main__":
    unittest.main()
