"""Known-answer tests of the spectrum script"""

import io
import math
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "analysis"))
import spectrum  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
COUNT = 64
BIN = 31


def tone(amplitude, order=1, phase=0.3):
    k = np.arange(COUNT)
    return amplitude * np.cos(2 * math.pi * order * BIN * k / COUNT + order * phase)


def log(samples, name="held"):
    return "\n".join(f"{name}_{index} = {value:.12e}" for index, value in enumerate(samples))


def run(path, *options):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = spectrum.main(["spectrum.py", str(path), *options])
    return status, out.getvalue(), err.getvalue()


class Spectrum(unittest.TestCase):
    def test_harmonic_at_minus_60_dbc(self):
        print("spectrum: third harmonic at -60 dBc")
        samples = tone(1.0) + tone(1e-3, order=3)
        figures = spectrum.analyse(samples, BIN)
        self.assertAlmostEqual(figures["thd_db"], -60.0, places=6)
        self.assertAlmostEqual(figures["sfdr_db"], 60.0, places=6)
        self.assertAlmostEqual(figures["sndr_db"], 60.0, places=6)
        self.assertAlmostEqual(figures["amplitude"], 1.0, places=9)

    def test_noise_of_known_rms(self):
        print("spectrum: seeded noise of 1 mV rms")
        generator = np.random.default_rng(7)
        noise = generator.normal(0.0, 1e-3, COUNT)
        samples = tone(1.0) + noise
        figures = spectrum.analyse(samples, BIN)
        # The ideal is 10 log10(0.5 / 1e-6) = 57.0 dB; 62 noise bins scatter it by about 0.6 dB.
        self.assertAlmostEqual(figures["sndr_db"], 57.0, delta=1.5)
        residual = noise - np.mean(noise)
        expected = 10 * math.log10(0.5 / (np.sum(residual**2) / COUNT))
        self.assertAlmostEqual(figures["sndr_db"], expected, delta=0.3)

    def test_worst_spur_in_either_order(self):
        print("spectrum: unequal harmonics in both orders")
        for larger, smaller in ((2, 3), (3, 2)):
            samples = tone(1.0) + tone(1e-3, order=larger) + tone(1e-4, order=smaller)
            figures = spectrum.analyse(samples, BIN)
            self.assertAlmostEqual(figures["sfdr_db"], 60.0, places=6)
            self.assertAlmostEqual(figures["thd_db"], 10 * math.log10(1e-6 + 1e-8), places=6)

    def test_scaling_keeps_sndr(self):
        print("spectrum: doubled amplitude")
        generator = np.random.default_rng(11)
        samples = tone(0.5) + tone(5e-4, order=5) + generator.normal(0.0, 5e-5, COUNT)
        single = spectrum.analyse(samples, BIN)
        double = spectrum.analyse(2 * samples, BIN)
        self.assertAlmostEqual(double["sndr_db"], single["sndr_db"], places=9)
        self.assertAlmostEqual(double["thd_db"], single["thd_db"], places=9)
        self.assertAlmostEqual(double["amplitude"], 2 * single["amplitude"], places=9)
        self.assertAlmostEqual(double["thd_db"], -60.0, delta=0.5)

    def test_fifth_harmonic_folds_to_bin_27(self):
        print("spectrum: folding of harmonics 2 to 5")
        self.assertEqual([spectrum.fold(order * BIN, COUNT) for order in range(2, 6)], [2, 29, 4, 27])

    def test_first_sample_error_has_its_sign(self):
        print("spectrum: first sample offset by +2 and -2 mV")
        for offset in (2e-3, -2e-3):
            samples = tone(1.0)
            samples[0] += offset
            self.assertAlmostEqual(spectrum.first_sample_error(samples, BIN), offset, places=9)

    def test_record_is_read_from_a_log(self):
        print("spectrum: figures from a log file")
        status, out, _ = run(CASES / "spectrum_minus_60_dbc.log")
        self.assertEqual(status, 0)
        self.assertIn("thd_db = -60.000", out)
        self.assertIn("sfdr_db = 60.000", out)

    def test_missing_file_fails(self):
        print("spectrum: missing file")
        status, out, err = run(CASES / "no_such_record.log")
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")
        self.assertIn("error", err)

    def test_garbled_records_fail(self):
        print("spectrum: garbled, short and incoherent records")
        for name in ("spectrum_garbled.log", "spectrum_short.log", "spectrum_wrong_bin.log"):
            status, out, err = run(CASES / name)
            self.assertNotEqual(status, 0, name)
            self.assertEqual(out, "", name)
            self.assertIn("error", err, name)

    def test_repeated_sample_fails(self):
        print("spectrum: sample printed twice")
        text = log(tone(1.0)) + "\nheld_5 = 0.1"
        with self.assertRaises(spectrum.BadRecord):
            spectrum.read_record(text)

    def test_code_record_by_name(self):
        print("spectrum: code_N record read with --name code")
        samples = tone(400.0) + tone(0.4, order=3) + 512
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.log"
            path.write_text("model_bench: codes\n" + log(samples, "code") + "\n")
            status, out, err = run(path, "--name", "code")
        self.assertEqual(status, 0, err)
        self.assertIn("thd_db = -60.000", out)
        self.assertIn("sndr_db = 60.000", out)
        self.assertIn("code_amplitude = 400.000000", out)
        self.assertNotIn("held_amplitude_v", out)

    def test_record_under_the_wrong_name_fails(self):
        print("spectrum: code record read as held, held record read as code")
        with self.assertRaises(spectrum.BadRecord):
            spectrum.read_record(log(tone(1.0), "code"))
        with self.assertRaises(spectrum.BadRecord):
            spectrum.read_record(log(tone(1.0)), name="code")
        status, out, err = run(CASES / "spectrum_minus_60_dbc.log", "--name", "code")
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")
        self.assertIn("code_0 to code_63 expected", err)

    def test_garbled_name_fails(self):
        print("spectrum: name that is not a word")
        for name in ("", "code(", "1code", "held.*"):
            with self.assertRaises(spectrum.BadRecord, msg=name):
                spectrum.read_record(log(tone(1.0)), name=name)


if __name__ == "__main__":
    unittest.main()
