"""Known-answer tests of the code-density script"""

import io
import math
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "analysis"))
import linearity  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CODES = 1024
HITS = 16
END_HITS = 40
STEP = 1e-4


def staircase(hits=HITS, codes=CODES):
    """Hit count of every code, with the end codes overdriven."""
    counts = np.full(codes, hits, dtype=int)
    counts[0] = counts[-1] = END_HITS
    return counts


def record(counts):
    return np.repeat(np.arange(counts.size), counts)


def centred_start(counts, step=STEP, shift_widths=0.0):
    """Ramp start that puts the mid-scale transition at shift_widths mean code widths."""
    below = counts[:counts.size // 2].sum()
    width = counts[1:-1].mean() * step
    return -(below - 0.5) * step + shift_widths * width


def square_wave(transitions):
    """Lateness of 2 samples at phases 4 to 11 of 32 and of -2 at phases 20 to 27."""
    phases = transitions % 32
    return np.select([(phases >= 4) & (phases < 12), (phases >= 20) & (phases < 28)], [2, -2], 0)


def run(path, *options):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = linearity.main(["linearity.py", str(path), *options])
    return status, out.getvalue(), err.getvalue()


class Linearity(unittest.TestCase):
    def test_ideal_staircase(self):
        print("linearity: ideal staircase, centred")
        counts = staircase()
        figures = linearity.analyse(record(counts), centred_start(counts), STEP)
        for name in ("dnl_max_lsb", "inl_max_lsb", "offset_lsb", "inl_sawtooth_rms_lsb"):
            self.assertAlmostEqual(figures[name], 0.0, delta=1e-9, msg=name)
        self.assertEqual(figures["missing_codes"], 0)
        self.assertAlmostEqual(figures["code_width_v"], HITS * STEP, delta=1e-15)

    def test_missing_code(self):
        print("linearity: code 300 missing, its neighbours wide")
        counts = staircase()
        counts[300] = 0
        counts[301] = counts[302] = 24
        dnl, inl = linearity.linearity(counts)
        self.assertAlmostEqual(dnl[300], -1.0, delta=1e-9)
        self.assertAlmostEqual(dnl[301], 0.5, delta=1e-9)
        self.assertAlmostEqual(inl[301], -1.0, delta=1e-9)
        self.assertAlmostEqual(inl[302], -0.5, delta=1e-9)
        self.assertAlmostEqual(inl[303], 0.0, delta=1e-9)
        figures = linearity.analyse(record(counts), centred_start(counts), STEP)
        self.assertEqual(figures["missing_codes"], 1)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 1.0, delta=1e-9)
        self.assertAlmostEqual(figures["inl_max_lsb"], 1.0, delta=1e-9)

    def test_doubled_width_in_both_orders(self):
        print("linearity: doubled code before and after two narrow ones")
        # Widths of 2, 0.25 and 0.75 codes keep the mean, so every value is exact
        for widths, expected_dnl, expected_inl in (
                ((2.0, 0.25, 0.75), (1.0, -0.75, -0.25), (1.0, 0.25, 0.0)),
                ((0.75, 0.25, 2.0), (-0.25, -0.75, 1.0), (-0.25, -1.0, 0.0))):
            counts = staircase()
            counts[600:603] = [round(width * HITS) for width in widths]
            dnl, inl = linearity.linearity(counts)
            np.testing.assert_allclose(dnl[600:603], expected_dnl, rtol=0, atol=1e-9)
            self.assertAlmostEqual(inl[600], 0.0, delta=1e-9)
            np.testing.assert_allclose(inl[601:604], expected_inl, rtol=0, atol=1e-9)
            figures = linearity.analyse(record(counts), centred_start(counts), STEP)
            self.assertAlmostEqual(figures["dnl_max_lsb"], 1.0, delta=1e-9)
            self.assertAlmostEqual(figures["inl_max_lsb"], 1.0, delta=1e-9)
            self.assertEqual(figures["missing_codes"], 0)

    def test_gain_error_shows_no_inl(self):
        print("linearity: every code 5% wide, mid-scale transition 2 nominal codes up")
        nominal = 20
        counts = staircase(hits=21)
        start = centred_start(counts) + 2 * nominal * STEP
        figures = linearity.analyse(record(counts), start, STEP)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.0, delta=1e-9)
        self.assertAlmostEqual(figures["inl_max_lsb"], 0.0, delta=1e-9)
        self.assertAlmostEqual(figures["code_width_v"], 1.05 * nominal * STEP, delta=1e-15)
        self.assertAlmostEqual(figures["offset_lsb"], 2 / 1.05, delta=1e-9)

    def test_offset_in_either_sign(self):
        print("linearity: ramp shifted by +3 and -3 code widths, 16 and 16.5 hits a code")
        uneven = staircase()
        uneven[1:-1:2] = HITS + 1
        for counts in (staircase(), uneven):
            for shift in (3.0, -3.0):
                figures = linearity.analyse(record(counts), centred_start(counts, shift_widths=shift), STEP)
                self.assertAlmostEqual(figures["offset_lsb"], shift, delta=1e-9)
                self.assertLess(figures["inl_max_lsb"], 0.05)

    def test_offset_follows_the_transition_not_the_ramp_centre(self):
        print("linearity: mid-scale transition 5 samples late")
        counts = staircase()
        start = centred_start(counts)
        counts[511] += 5
        counts[512] -= 5
        figures = linearity.analyse(record(counts), start, STEP)
        self.assertAlmostEqual(figures["offset_lsb"], 5 / HITS, delta=1e-9)

    def test_sawtooth_of_known_rms(self):
        print("linearity: triangular INL of period 16 with a square wave of period 32 on top")
        # Transition k sits |k mod 16 - 8| samples late, plus 2 samples at phases 4 to 11 of 32 and minus 2
        # at phases 20 to 27. The square wave averages out at every phase of 16, so the fold at the carry
        # period keeps the triangle alone (variance 5.5 samples squared), while a fold at 32 adds its 2.
        transitions = np.arange(CODES + 1)
        lateness = np.abs(transitions % 16 - 8) + square_wave(transitions)
        counts = staircase()
        counts[1:-1] = HITS + np.diff(lateness)[1:-1]
        dnl, inl = linearity.linearity(counts)
        expected = (lateness[1:CODES] - 7) / HITS
        np.testing.assert_allclose(inl[1:], expected, rtol=0, atol=1e-9)
        figures = linearity.analyse(record(counts), centred_start(counts), STEP)
        self.assertAlmostEqual(figures["inl_sawtooth_rms_lsb"], math.sqrt(5.5) / HITS, delta=1e-9)
        self.assertAlmostEqual(linearity.sawtooth_rms(inl, 32), math.sqrt(7.5) / HITS, delta=1e-9)
        self.assertAlmostEqual(figures["inl_max_lsb"], 9 / HITS, delta=1e-9)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 3 / HITS, delta=1e-9)

    def test_square_wave_of_period_32_is_no_sawtooth(self):
        print("linearity: square wave of period 32 alone")
        lateness = square_wave(np.arange(CODES + 1))
        counts = staircase()
        counts[1:-1] = HITS + np.diff(lateness)[1:-1]
        figures = linearity.analyse(record(counts), centred_start(counts), STEP)
        self.assertAlmostEqual(figures["inl_sawtooth_rms_lsb"], 0.0, delta=1e-9)
        self.assertAlmostEqual(figures["inl_max_lsb"], 2 / HITS, delta=1e-9)

    def test_noise_at_transitions_is_accepted(self):
        print("linearity: one code of fall at each transition")
        counts = staircase()
        codes = record(counts)
        edges = np.flatnonzero(np.diff(codes)) + 1
        flicker = codes.copy()
        flicker[edges - 1], flicker[edges] = codes[edges], codes[edges - 1]
        figures = linearity.analyse(flicker, centred_start(counts), STEP)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.0, delta=1e-9)

    def test_records_are_read_in_both_formats(self):
        print("linearity: 6-bit records, bare codes and code_N lines")
        for name in ("linearity_bare.txt", "linearity_log.txt"):
            status, out, err = run(CASES / name, "--start", "-0.1285", "--step", "0.001", "--bits", "6")
            self.assertEqual(status, 0, err)
            self.assertIn("dnl_max_lsb = 1.0000", out, name)
            self.assertIn("inl_max_lsb = 1.0000", out, name)
            self.assertIn("missing_codes = 1", out, name)
            self.assertIn("offset_lsb = 0.0000", out, name)
            self.assertIn("linearity:", err, name)

    def test_missing_and_empty_files_fail(self):
        print("linearity: missing and empty files")
        for name in ("no_such_record.txt", "linearity_empty.txt"):
            status, out, err = run(CASES / name, "--start", "-0.1285", "--step", "0.001", "--bits", "6")
            self.assertNotEqual(status, 0, name)
            self.assertEqual(out, "", name)
            self.assertIn("error", err, name)

    def test_garbled_files_fail(self):
        print("linearity: garbled, mixed and falling records")
        for name in ("linearity_garbled.txt", "linearity_out_of_range.txt", "linearity_mixed.txt",
                     "linearity_falling.txt", "linearity_gap.txt"):
            status, out, err = run(CASES / name, "--start", "-0.1285", "--step", "0.001", "--bits", "6")
            self.assertNotEqual(status, 0, name)
            self.assertEqual(out, "", name)
            self.assertIn("error", err, name)

    def test_bad_records_fail(self):
        print("linearity: short ramp, thin ramp, reversed ramp and bad steps")
        counts = staircase()
        codes = record(counts)
        start = centred_start(counts)
        for label, bad, step in (("no code 1023", codes[codes < 1023], STEP),
                                 ("no code 0", codes[codes > 0], STEP),
                                 ("3 hits a code", record(staircase(hits=3)), STEP),
                                 ("falling", codes[::-1], STEP),
                                 ("dip of 4 codes", np.concatenate([codes[:9001], [codes[9000] - 4], codes[9001:]]), STEP),
                                 ("zero step", codes, 0.0),
                                 ("negative step", codes, -STEP)):
            with self.subTest(label), self.assertRaises(linearity.BadRecord):
                linearity.analyse(bad, start, step)

    def test_garbled_text_fails(self):
        print("linearity: garbled lines")
        for text in ("1\n2\nx3\n", "1\n2.5\n", "1\n1024\n", "1\n-1\n", "code_0 = 1\ncode_0 = 2\n",
                     "code_0 = 1\ncode_2 = 2\n", "code_0 = 1\ncode_1 = nan\n", "code_0 = 1\n7\n", "", "\n\n"):
            with self.subTest(text=text), self.assertRaises(linearity.BadRecord):
                linearity.read_record(text)

    def test_dip_of_three_codes_passes(self):
        print("linearity: dip of 3 codes")
        counts = staircase()
        codes = record(counts)
        dipped = np.concatenate([codes[:9001], [codes[9000] - 3], codes[9001:]])
        figures = linearity.analyse(dipped, centred_start(counts), STEP)
        self.assertLess(figures["dnl_max_lsb"], 0.1)


if __name__ == "__main__":
    unittest.main()
