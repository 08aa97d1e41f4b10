"""Known-answer tests of the model's array weights"""

import shutil
import subprocess
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "model_bench"
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "model_p_weights_both_sides.patch"
SOURCES = ["rtl/sar_control.sv", "model/sar_analog_model.sv", "model/sar_adc_model.sv", "model/model_bench.sv"]
INCLUDES = ["model/random.svh", "model/parameter_file.svh"]

# Capacitor 7 decides the transitions into 384 and 640, and 768 is decided before it moves.
TARGETS = (384, 640, 768)
CHANGED = {"p": CASES / "model_weight_p.params", "n": CASES / "model_weight_n.params"}
BASE = CASES / "model_weight_base.params"
TOLERANCE_LSB = 0.02
STEPS = 24


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, value = line.split("=", 1)
        parameters[name.strip()] = float(value)
    return parameters


def lsb(parameters):
    span = parameters["vrefp"] - parameters["vrefn"]
    sum_p = sum(parameters[f"cap_p_{k}"] for k in range(9))
    sum_n = sum(parameters[f"cap_n_{k}"] for k in range(9))
    return span * 0.5 * (sum_p / parameters["ctop_p"] + sum_n / parameters["ctop_n"]) / 511


def charge_transition(parameters, target):
    """Differential input at which the code first reaches target, from the charge equation.

    The decision that sets the target's lowest set bit is the one that flips there. Each capacitor
    above it, and its own, has moved by then: down (p plate to vrefn, n plate to vrefp) after a
    decision of 1, up after a 0.
    """
    vrefp, vrefn, vcm = parameters["vrefp"], parameters["vrefn"], parameters["vcm"]
    lowest = (target & -target).bit_length() - 1
    moved = 0.0
    for k in range(8, lowest - 1, -1):
        plate_p, plate_n = (vrefn, vrefp) if (target >> (k + 1)) & 1 else (vrefp, vrefn)
        moved += parameters[f"cap_p_{k}"] * (plate_p - vcm) / parameters["ctop_p"]
        moved -= parameters[f"cap_n_{k}"] * (plate_n - vcm) / parameters["ctop_n"]
    return -moved - parameters["comparator_offset_v"]


def code(binary, parameters, volts):
    result = subprocess.run([str(binary), "+mode=dc", f"+vin={volts:.12e}", "+count=1", f"+params={parameters}",
                             "+noise=0"], capture_output=True, text=True, timeout=60)
    codes = [line.split("=", 1)[1].strip() for line in result.stdout.splitlines() if line.startswith("code =")]
    if result.returncode != 0 or len(codes) != 1:
        raise AssertionError(f"{binary} gave no code at {volts} V on {parameters}:\n{result.stdout}{result.stderr}")
    return int(codes[0])


def measured_transition(binary, parameters, target, guess, width):
    """Bisect the model's input at which the code first reaches target."""
    low, high = guess - width, guess + width
    if code(binary, parameters, low) >= target or code(binary, parameters, high) < target:
        raise AssertionError(f"the transition into {target} on {parameters.name} is not within {width} V of {guess} V")
    for _ in range(STEPS):
        middle = (low + high) / 2
        if code(binary, parameters, middle) >= target:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def weight_errors(binary):
    """Every shift of a transition that misses the charge equation by more than the tolerance."""
    base = read_parameters(BASE)
    step = lsb(base)
    width = 8 * step
    base_measured = {target: measured_transition(binary, BASE, target, charge_transition(base, target), width)
                     for target in TARGETS}
    errors = []
    for side, path in CHANGED.items():
        changed = read_parameters(path)
        for target in TARGETS:
            expected = (charge_transition(changed, target) - charge_transition(base, target)) / step
            found = (measured_transition(binary, path, target, charge_transition(changed, target), width)
                     - base_measured[target]) / step
            print(f"model weights: {side} side, into {target}: shift {found:+.4f} LSB, charge equation {expected:+.4f} LSB")
            if abs(found - expected) > TOLERANCE_LSB:
                errors.append(f"{side} side, into {target}: {found:+.4f} LSB against {expected:+.4f} LSB")
    return errors


class ModelWeights(unittest.TestCase):
    def test_cases_change_one_weight_by_two_lsb(self):
        print("model weights: each case differs from the base in one capacitor, by 2 LSB")
        base = read_parameters(BASE)
        for side, path in CHANGED.items():
            changed = read_parameters(path)
            differing = [name for name in base if base[name] != changed[name]]
            self.assertEqual(differing, [f"cap_{side}_7"], path.name)
            shift = (charge_transition(changed, 640) - charge_transition(base, 640)) / lsb(base)
            self.assertAlmostEqual(shift, -2.0, delta=0.01)

    def test_base_transitions_follow_the_charge_equation(self):
        print("model weights: base transitions against the charge equation")
        base = read_parameters(BASE)
        step = lsb(base)
        for target in TARGETS + (512,):
            expected = charge_transition(base, target)
            found = measured_transition(MODEL, BASE, target, expected, 8 * step)
            print(f"model weights: into {target} at {found*1e3:.4f} mV, charge equation {expected*1e3:.4f} mV")
            self.assertAlmostEqual(found / step, expected / step, delta=TOLERANCE_LSB)

    def test_weight_changes_move_the_transitions(self):
        print("model weights: n-side and p-side changes of capacitor 7")
        self.assertEqual(weight_errors(MODEL), [])

    def test_p_weights_on_both_sides_fail(self):
        print("model weights: the planted copy that reads the p-side weights for both sides")
        verilator = shutil.which("verilator")
        self.assertIsNotNone(verilator, "verilator is not installed")
        with tempfile.TemporaryDirectory() as folder:
            copy = Path(folder)
            for name in SOURCES + INCLUDES:
                (copy / name).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(ROOT / name, copy / name)
            patched = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(FAULT)],
                                     capture_output=True, text=True)
            self.assertEqual(patched.returncode, 0, patched.stdout + patched.stderr)

            # Build the copy without C++ optimisation, because the run is a few hundred short conversions
            print("model weights: building the planted copy")
            started = time.monotonic()
            built = subprocess.run([verilator, "--binary", "--timing", "-O0", "--build-jobs", "1", "-CFLAGS", "-O0",
                                    "--timescale", "1ns/1ps", "--top-module", "model_bench", "-Imodel",
                                    "-Mdir", "obj", "-o", "../model_bench", *SOURCES],
                                   cwd=copy, capture_output=True, text=True, timeout=900)
            self.assertEqual(built.returncode, 0, built.stdout[-2000:] + built.stderr[-2000:])
            print(f"model weights: the copy built in {time.monotonic() - started:.0f} s")
            errors = weight_errors(copy / "model_bench")
        print("model weights: the planted copy missed " + "; ".join(errors))
        self.assertTrue(any(error.startswith("n side, into 384") for error in errors), errors)
        self.assertTrue(any(error.startswith("p side, into 640") for error in errors), errors)


if __name__ == "__main__":
    unittest.main()
