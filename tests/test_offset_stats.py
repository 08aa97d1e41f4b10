"""Known-answer tests of the comparator's offset statistics"""

import io
import random
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "analysis"))
import offset_stats  # noqa: E402

PAIR_NAMES = [key for _, key, _ in offset_stats.PAIRS]


def write_runs(folder, corner, rows):
    for sample, row in enumerate(rows, 1):
        run = Path(folder) / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        lines += [f"{name} = {value:.9e}" for name, value in row.items()]
        (run / "run.log").write_text("\n".join(lines) + "\n")


def random_pairs(generator):
    return {name: generator.gauss(0.0, 10.0) for name in PAIR_NAMES}


def run(arguments):
    output = io.StringIO()
    with redirect_stdout(output), redirect_stderr(io.StringIO()):
        status = offset_stats.main(arguments)
    figures = {}
    for line in output.getvalue().splitlines():
        if " = " in line and not line.startswith("offset_stats:"):
            name, value = line.split(" = ", 1)
            figures[name] = float(value)
    return status, figures, output.getvalue()


class OffsetStats(unittest.TestCase):
    def test_chi_square_quantiles_match_the_tables(self):
        print("offset stats: chi-square quantiles on 9 and 39 degrees of freedom")
        for probability, freedom, expected in ((0.025, 9, 2.7004), (0.975, 9, 19.0228),
                                               (0.025, 39, 23.6543), (0.975, 39, 58.1201)):
            self.assertAlmostEqual(offset_stats.chi_square_quantile(probability, freedom), expected, delta=1e-3)

    def test_sigma_and_interval_of_forty_known_offsets(self):
        print("offset stats: 20 offsets at +3 mV and 20 at -3 mV")
        # The sample sigma is 3 x sqrt(40/39) = 3.0382 mV, and its 95% interval is that times
        # sqrt(39/58.1201) and sqrt(39/23.6543), 2.4888 to 3.9012 mV.
        generator = random.Random(1)
        rows = [{"comparator_offset_mv": 3.0 if index % 2 else -3.0, **random_pairs(generator)} for index in range(40)]
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, "tt", rows)
            status, figures, text = run(["--samples", "40", f"tt={folder}"])
        self.assertEqual(status, 0, text)
        self.assertEqual(figures["tt_samples"], 40)
        self.assertAlmostEqual(figures["tt_offset_sigma_mv"], 3.0382, delta=2e-4)
        self.assertAlmostEqual(figures["tt_offset_sigma_low_mv"], 2.4888, delta=2e-3)
        self.assertAlmostEqual(figures["tt_offset_sigma_high_mv"], 3.9012, delta=2e-3)
        self.assertAlmostEqual(figures["tt_offset_mean_mv"], 0.0, delta=1e-9)
        self.assertEqual(figures["tt_offset_min_mv"], -3.0)
        self.assertEqual(figures["tt_offset_max_mv"], 3.0)

    def test_pair_shares_of_a_known_sum(self):
        print("offset stats: offset made of the input pair and half the latch nfets")
        generator = random.Random(2)
        rows = []
        for _ in range(40):
            pairs = random_pairs(generator)
            offset = pairs["pair_vth_input_mv"] + 0.5 * pairs["pair_vth_latch_n_mv"] + 0.25
            rows.append({"comparator_offset_mv": offset, **pairs})
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, "ff_hot", rows)
            status, figures, text = run(["--samples", "40", f"ff_hot={folder}"])
        self.assertEqual(status, 0, text)
        self.assertAlmostEqual(figures["ff_hot_input_gain"], 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["ff_hot_latch_n_gain"], 0.5, delta=1e-3)
        for pair in ("latch_p", "reset_out", "reset_drain", "buffer_n", "buffer_p", "cap_integration"):
            self.assertAlmostEqual(figures[f"ff_hot_{pair}_gain"], 0.0, delta=1e-3)
        self.assertAlmostEqual(figures["ff_hot_fit_residual_mv"], 0.0, delta=1e-3)
        input_sigma = figures["ff_hot_input_sigma_mv"]
        self.assertAlmostEqual(figures["ff_hot_input_referred_mv"], input_sigma, delta=1e-3 * input_sigma)
        self.assertAlmostEqual(figures["ff_hot_latch_n_referred_mv"], 0.5 * figures["ff_hot_latch_n_sigma_mv"],
                               delta=1e-3 * input_sigma)

    def test_missing_and_garbled_runs_fail(self):
        print("offset stats: a missing log, a garbled figure, a missing figure and an extra sample")
        generator = random.Random(3)
        rows = [{"comparator_offset_mv": generator.gauss(0.0, 7.0), **random_pairs(generator)} for _ in range(10)]
        cases = {
            "missing log": lambda folder: (Path(folder) / "tt_sample_4" / "run.log").unlink(),
            "garbled figure": lambda folder: (Path(folder) / "tt_sample_2" / "run.log").write_text(
                "comparator_offset_mv = 1.2.3\n" + "\n".join(f"{name} = 1.0" for name in PAIR_NAMES) + "\n"),
            "missing figure": lambda folder: (Path(folder) / "tt_sample_7" / "run.log").write_text(
                "comparator_offset_mv = 1.0\n"),
            "extra sample": lambda folder: (Path(folder) / "tt_sample_11").mkdir(),
        }
        for name, spoil in cases.items():
            with tempfile.TemporaryDirectory() as folder:
                write_runs(folder, "tt", rows)
                spoil(folder)
                status, figures, text = run(["--samples", "10", f"tt={folder}"])
            self.assertEqual(status, 1, name)
            self.assertNotIn("tt_offset_sigma_mv", figures, name)
            self.assertIn("offset_stats:", text, name)

    def test_bad_arguments_fail(self):
        print("offset stats: a corner without a folder and too few samples")
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(run(["--samples", "40", folder])[0], 1)
            self.assertEqual(run(["--samples", "2", f"tt={folder}"])[0], 1)
            self.assertEqual(run(["--samples", "40", f"tt={folder}/none"])[0], 1)


if __name__ == "__main__":
    unittest.main()
