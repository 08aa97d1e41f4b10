#!/usr/bin/env python3
"""Parameter files of the model's own tests"""

import sys
from pathlib import Path

import numpy as np

UNIT = 34e-15
TOP_PARASITIC = 50e-15
UNIT_SIGMA = 0.0047 / 4.0
MSB_UNITS = {8: 16, 7: 8, 6: 4, 5: 2, 4: 1}
LSB_UNITS = {3: 8, 2: 4, 1: 2, 0: 1}
CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"


def side(generator, bridge_parasitic):
    """Capacitances of one side as seen from its top plate, and that plate's total."""
    def units(count):
        if generator is None:
            return count * UNIT
        return float(np.sum(UNIT * (1.0 + UNIT_SIGMA * generator.standard_normal(count))))

    msb = {bit: units(count) for bit, count in MSB_UNITS.items()}
    lsb = {bit: units(count) for bit, count in LSB_UNITS.items()}
    bridge = units(1)

    # Scale the LSB array through the bridge
    bridge_node = sum(lsb.values()) + bridge + bridge_parasitic
    caps = dict(msb)
    caps.update({bit: value * bridge / bridge_node for bit, value in lsb.items()})
    top = sum(msb.values()) + bridge * (bridge_node - bridge) / bridge_node + TOP_PARASITIC
    return caps, top


def write(path, title, temperature, caps_p, top_p, caps_n, top_n, sampler, noise):
    lines = [f"# {title}", f"# Written by model/test_params.py; run it again rather than editing this file.", ""]
    lines += [f"temp_c = {temperature}", "vrefp = 1.5", "vrefn = 0.3", "vcm = 0.9", ""]
    lines += [f"ctop_p = {top_p:.6e}", f"ctop_n = {top_n:.6e}"]
    lines += [f"cap_p_{bit} = {caps_p[bit]:.6e}" for bit in range(9)]
    lines += [f"cap_n_{bit} = {caps_n[bit]:.6e}" for bit in range(9)]
    lines.append("")
    lines += [f"{name} = {value}" for name, value in sampler + noise]
    path.write_text("\n".join(lines) + "\n")
    print(f"test_params: wrote {path}")


def main():
    zero_sampler = [(f"sampler_level_{k}", 0.0) for k in range(4)] + [(f"sampler_slope_{k}", 0.0) for k in range(3)]

    # Ideal array with the budgeted top-plate parasitic
    caps, top = side(None, 0.0)
    write(CASES / "model_ideal.params", "Ideal array, Cu = 34 fF, 50 fF on each top plate, no sampler error",
          27, caps, top, caps, top, zero_sampler,
          [("ktc_noise_v", 9e-5), ("comparator_offset_v", 0.0), ("comparator_noise_v", 3e-4)])

    # Unit mismatch of 0.47 %/sqrt(16 um2) and a bridge parasitic of 0.2 Cu, seed 1
    generator = np.random.default_rng(1)
    caps_p, top_p = side(generator, 0.2 * UNIT)
    caps_n, top_n = side(generator, 0.2 * UNIT)
    sampler = [("sampler_level_0", 4e-4), ("sampler_level_1", -1e-3), ("sampler_level_2", 2e-4),
               ("sampler_level_3", -5e-4), ("sampler_slope_0", 1e-5), ("sampler_slope_1", 0.0),
               ("sampler_slope_2", 2e-5)]
    write(CASES / "model_mismatch.params",
          "Unit mismatch (seed 1), bridge parasitic of 0.2 Cu, illustrative sampler error and comparator offset",
          85, caps_p, top_p, caps_n, top_n, sampler,
          [("ktc_noise_v", 1e-4), ("comparator_offset_v", 2e-3), ("comparator_noise_v", 3.9e-4)])

    # Raise one weight on each side by 2 LSB of input on the same array
    # Capacitor 7 moves the transitions into 384 and 640 by 2 LSB, each on the side that the test names.
    full_scale = 0.6 * (sum(caps_p.values()) / top_p + sum(caps_n.values()) / top_n)
    step = {"p": 2 * full_scale / 511 * top_p / 0.6, "n": 2 * full_scale / 511 * top_n / 0.6}
    noise = [("ktc_noise_v", 0.0), ("comparator_offset_v", 2e-3), ("comparator_noise_v", 0.0)]
    array = "Unit mismatch (seed 1), bridge parasitic of 0.2 Cu, no sampler error, 2 mV comparator offset"
    write(CASES / "model_weight_base.params", array, 27, caps_p, top_p, caps_n, top_n, zero_sampler, noise)
    write(CASES / "model_weight_p.params", f"{array}, cap_p_7 raised by 2 LSB of input",
          27, {**caps_p, 7: caps_p[7] + step["p"]}, top_p, caps_n, top_n, zero_sampler, noise)
    write(CASES / "model_weight_n.params", f"{array}, cap_n_7 raised by 2 LSB of input",
          27, caps_p, top_p, {**caps_n, 7: caps_n[7] + step["n"]}, top_n, zero_sampler, noise)
    return 0


if __name__ == "__main__":
    sys.exit(main())
