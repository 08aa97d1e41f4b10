#!/usr/bin/env python3
"""Spectrum of a coherent record of held samples"""

import argparse
import math
import re
import sys

import numpy as np

NAME = "held"
COUNT = 64
SIGNAL_BIN = 31
HARMONICS = range(2, 6)


class BadRecord(Exception):
    pass


def read_record(text, count=COUNT, name=NAME):
    """Return the samples printed as 'NAME_N = value' lines, N running from 0 to count - 1."""
    if not re.fullmatch(r"[A-Za-z]\w*", name):
        raise BadRecord(f"{name!r} is not a record name")
    pattern = re.compile(rf"^\s*{name}_(\d+)\s*=\s*(\S+)\s*$")
    values = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        index, word = int(match.group(1)), match.group(2)
        try:
            value = float(word)
        except ValueError:
            raise BadRecord(f"{name}_{index} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise BadRecord(f"{name}_{index} is not finite: {word!r}")
        if index in values:
            raise BadRecord(f"{name}_{index} is printed twice")
        values[index] = value
    if sorted(values) != list(range(count)):
        raise BadRecord(f"{len(values)} samples found, {name}_0 to {name}_{count - 1} expected")
    return np.array([values[index] for index in range(count)])


def fold(frequency_bin, count):
    """Bin of a tone after folding into the first Nyquist zone."""
    folded = frequency_bin % count
    return count - folded if folded > count // 2 else folded


def bin_powers(samples):
    """One-sided power of each bin from 1 to count / 2, DC left out."""
    count = len(samples)
    spectrum = np.fft.rfft(samples - np.mean(samples))
    power = np.abs(spectrum) ** 2
    power[1:count // 2] *= 2
    return power


def check_coherent(samples, signal_bin):
    count = len(samples)
    if count < 8 or count % 2:
        raise BadRecord(f"{count} samples, an even count of at least 8 is needed")
    if not 0 < signal_bin < count // 2 or math.gcd(signal_bin, count) != 1:
        raise BadRecord(f"bin {signal_bin} of {count} is not a coherent tone below Nyquist")
    power = bin_powers(samples)
    peak = int(np.argmax(power[1:])) + 1
    if peak != signal_bin:
        raise BadRecord(f"the largest tone is in bin {peak}, not in bin {signal_bin}")
    return power


def analyse(samples, signal_bin=SIGNAL_BIN):
    """SNDR and SFDR in dB and THD in dBc (harmonics 2 to 5) of a coherent record."""
    samples = np.asarray(samples, dtype=float)
    power = check_coherent(samples, signal_bin)
    count = len(samples)
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    harmonic_bins = {fold(order * signal_bin, count) for order in HARMONICS}
    harmonic_bins.discard(0)
    harmonics = sum(power[index] for index in harmonic_bins)
    tiny = np.finfo(float).tiny
    return {
        "sndr_db": 10 * math.log10(signal / max(float(np.sum(others)), tiny)),
        "sfdr_db": 10 * math.log10(signal / max(float(np.max(others)), tiny)),
        "thd_db": 10 * math.log10(max(float(harmonics), tiny) / signal),
        "amplitude": 2 * math.sqrt(signal / 2) / count,
    }


def first_sample_error(samples, signal_bin=SIGNAL_BIN):
    """First sample less a sine fitted to the others at the record's own frequency."""
    samples = np.asarray(samples, dtype=float)
    check_coherent(samples, signal_bin)
    phase = 2 * math.pi * signal_bin * np.arange(len(samples)) / len(samples)
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    weights, *_ = np.linalg.lstsq(basis[1:], samples[1:], rcond=None)
    return float(samples[0] - basis[0] @ weights)


def report(samples, signal_bin=SIGNAL_BIN, lsb=None, name=NAME):
    figures = analyse(samples, signal_bin)
    # Only held samples are in volts; a code record's amplitude is in codes
    amplitude = "held_amplitude_v" if name == NAME else f"{name}_amplitude"
    lines = [
        f"sndr_db = {figures['sndr_db']:.3f}",
        f"sfdr_db = {figures['sfdr_db']:.3f}",
        f"thd_db = {figures['thd_db']:.3f}",
        f"{amplitude} = {figures['amplitude']:.6f}",
    ]
    if lsb is not None:
        lines.append(f"first_hold_error_lsb = {first_sample_error(samples, signal_bin) / lsb:.4f}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and THD of a coherent record of held samples")
    parser.add_argument("record", help="log with held_0 = ... to held_N = ... lines")
    parser.add_argument("--name", default=NAME, help="name of the record's lines, for example code for code_N = ...")
    parser.add_argument("--count", type=int, default=COUNT, help="samples in the record")
    parser.add_argument("--bin", type=int, default=SIGNAL_BIN, help="bin of the input tone")
    parser.add_argument("--lsb", type=float, help="LSB in volts; prints the first sample's error against the fit of the others")
    options = parser.parse_args(argv[1:])
    try:
        with open(options.record, errors="replace") as stream:
            samples = read_record(stream.read(), options.count, options.name)
        print(f"spectrum: {len(samples)} samples, tone in bin {options.bin}", file=sys.stderr)
        lines = report(samples, options.bin, options.lsb, options.name)
    except (OSError, BadRecord) as error:
        print(f"spectrum: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
