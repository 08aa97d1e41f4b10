#!/usr/bin/env python3
"""DNL and INL from code density"""

import argparse
import math
import re
import sys

import numpy as np

BITS = 10
# Carry of the LSB array, whose plates 0 to 3 move 1 to 8 codes
SAWTOOTH_PERIOD = 16
MIN_MEAN_HITS = 4
MAX_DROP = 3
CODE_LINE = re.compile(r"^\s*code_(\d+)\s*=\s*(\S+)\s*$")
BARE_LINE = re.compile(r"^\s*[-+]?\d+\s*$")


class BadRecord(Exception):
    pass


def code_value(word, where, bits):
    try:
        value = int(word)
    except ValueError:
        try:
            number = float(word)
        except ValueError:
            raise BadRecord(f"{where} is not a code: {word!r}") from None
        if not math.isfinite(number) or not number.is_integer():
            raise BadRecord(f"{where} is not a whole code: {word!r}")
        value = int(number)
    if not 0 <= value < 2**bits:
        raise BadRecord(f"{where} = {value} is outside 0 to {2**bits - 1}")
    return value


def read_record(text, bits=BITS):
    """Codes in sample order, from one code a line or from the 'code_N = value' lines of a log."""
    lines = text.splitlines()

    # Read a log of code_N lines
    if any(CODE_LINE.match(line) for line in lines):
        if any(BARE_LINE.match(line) for line in lines):
            raise BadRecord("the record mixes 'code_N = value' lines with bare codes")
        values = {}
        for line in lines:
            match = CODE_LINE.match(line)
            if not match:
                continue
            index = int(match.group(1))
            if index in values:
                raise BadRecord(f"code_{index} is printed twice")
            values[index] = code_value(match.group(2), f"code_{index}", bits)
        if sorted(values) != list(range(len(values))):
            missing = sorted(set(range(max(values) + 1)) - set(values))
            raise BadRecord(f"code_{missing[0]} is missing, code_0 to code_{max(values)} expected")
        codes = [values[index] for index in range(len(values))]

    # Read one bare code a line
    else:
        codes = []
        for number, line in enumerate(lines, 1):
            if line.strip():
                codes.append(code_value(line.strip(), f"line {number}", bits))
    if not codes:
        raise BadRecord("the record holds no codes")
    return np.array(codes, dtype=int)


def check_ramp(codes, bits=BITS):
    """Hit count of every code, after checking that the record is a rising ramp over both ends."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise BadRecord("the record holds no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise BadRecord(f"the codes are of type {codes.dtype}, not integers")

    # Count hits and check both ends
    if codes.min() < 0 or codes.max() >= 2**bits:
        raise BadRecord(f"codes {codes.min()} to {codes.max()} are outside 0 to {2**bits - 1}")
    hits = np.bincount(codes, minlength=2**bits)
    for end in (0, 2**bits - 1):
        if hits[end] == 0:
            raise BadRecord(f"code {end} is never hit, so the ramp does not reach both ends")

    # Allow a few codes of fall for noise near a transition, measured from the highest code so far
    drops = np.maximum.accumulate(codes) - codes
    worst = int(np.argmax(drops))
    if drops[worst] > MAX_DROP:
        raise BadRecord(f"sample {worst} is {drops[worst]} codes below an earlier one, so the record is not a rising ramp")

    # Check the hits of the inner codes
    mean = hits[1:-1].mean()
    if mean < MIN_MEAN_HITS:
        raise BadRecord(f"{mean:.2f} hits a code, at least {MIN_MEAN_HITS} are needed")
    return hits


def linearity(hits):
    """DNL of each code and endpoint-fit INL at each transition, in mean code widths.

    dnl[k] belongs to code k and inl[k] to the transition from code k - 1 to code k. The end codes
    and transition 0 have none and hold NaN. Transitions 1 and 2**bits - 1 are the endpoints.
    """
    hits = np.asarray(hits, dtype=float)
    dnl = np.full(hits.size, np.nan)
    dnl[1:-1] = hits[1:-1] / hits[1:-1].mean() - 1
    inl = np.full(hits.size, np.nan)
    inl[1] = 0.0
    inl[2:] = np.cumsum(dnl[1:-1])
    return dnl, inl


def sawtooth_rms(inl, period=SAWTOOTH_PERIOD):
    """Rms about its own mean of the INL averaged at each phase of the carry period."""
    transitions = np.arange(1, inl.size)
    phases = transitions % period
    profile = np.array([inl[transitions[phases == phase]].mean() for phase in range(period)])
    return float(np.sqrt(np.mean((profile - profile.mean()) ** 2)))


def analyse(codes, start, step, bits=BITS):
    """Linearity figures of a rising ramp record whose sample i was taken at start + i * step volts."""
    if not (math.isfinite(start) and math.isfinite(step) and step > 0):
        raise BadRecord(f"ramp start {start} V and step {step} V do not describe a rising ramp")
    hits = check_ramp(codes, bits)
    dnl, inl = linearity(hits)

    # Place mid-scale transition halfway between the last sample below it and the first at or above
    middle = 2 ** (bits - 1)
    below = int(hits[:middle].sum())
    transition = start + (below - 0.5) * step
    width = hits[1:-1].mean() * step

    return {
        "dnl_max_lsb": float(np.max(np.abs(dnl[1:-1]))),
        "inl_max_lsb": float(np.max(np.abs(inl[1:]))),
        "missing_codes": int(np.count_nonzero(hits[1:-1] == 0)),
        "offset_lsb": transition / width,
        "inl_sawtooth_rms_lsb": sawtooth_rms(inl),
        "mean_hits": float(hits[1:-1].mean()),
        "code_width_v": width,
    }


def report(figures):
    return [
        f"dnl_max_lsb = {figures['dnl_max_lsb']:.4f}",
        f"inl_max_lsb = {figures['inl_max_lsb']:.4f}",
        f"missing_codes = {figures['missing_codes']}",
        f"offset_lsb = {figures['offset_lsb']:.4f}",
        f"inl_sawtooth_rms_lsb = {figures['inl_sawtooth_rms_lsb']:.4f}",
    ]


def main(argv):
    parser = argparse.ArgumentParser(description="DNL, INL and offset from the code density of a slow full-scale ramp")
    parser.add_argument("record", help="one code a line, or a log with code_0 = ... to code_N = ... lines")
    parser.add_argument("--start", type=float, required=True, help="input of the first sample in volts, differential")
    parser.add_argument("--step", type=float, required=True, help="input step between samples in volts")
    parser.add_argument("--bits", type=int, default=BITS, help="resolution of the converter")
    options = parser.parse_args(argv[1:])
    try:
        if not SAWTOOTH_PERIOD < 2**options.bits <= 2**20:
            raise BadRecord(f"{options.bits} bits is outside the range this script handles")
        with open(options.record, errors="replace") as stream:
            codes = read_record(stream.read(), options.bits)
        print(f"linearity: {codes.size} samples of {options.bits} bits, ramp from {options.start:g} V in steps of {options.step:g} V",
              file=sys.stderr)
        figures = analyse(codes, options.start, options.step, options.bits)
        print(f"linearity: {figures['mean_hits']:.2f} hits a code, code width {figures['code_width_v'] * 1e3:.4f} mV",
              file=sys.stderr)
    except (OSError, BadRecord) as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
