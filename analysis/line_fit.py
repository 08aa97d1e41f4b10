#!/usr/bin/env python3
"""Line error of DC conversions"""

import argparse
import math
import re
import sys

CODES = 1024
CENTRE = 511.5
GAIN_RANGE = (0.9, 1.1)
FIGURE = re.compile(r"^\s*(code|input_lsb)_(\d+)\s*=\s*(\S+)\s*$")
IDEAL_LSB = re.compile(r"^\s*ideal_lsb_mv\s*=\s*(\S+)\s*$")


class BadRecord(Exception):
    pass


def read_pairs(text):
    """Return [(input in ideal LSB, code)] from the 'code_N = ' and 'input_lsb_N = ' lines of a log."""
    codes, inputs = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        kind, index, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BadRecord(f"{kind}_{index} is not a number: {word!r}") from None
        table = codes if kind == "code" else inputs
        if index in table:
            raise BadRecord(f"{kind}_{index} is printed twice")
        table[index] = value
    if codes.keys() != inputs.keys():
        raise BadRecord(f"codes {sorted(codes)} and inputs {sorted(inputs)} do not pair up")
    if len(codes) < 3:
        raise BadRecord(f"{len(codes)} conversions found, at least 3 are needed")
    pairs = []
    for index in sorted(codes, key=int):
        code = codes[index]
        if code != round(code) or not 0 <= code <= CODES - 1:
            raise BadRecord(f"code_{index} = {code} is not a 10-bit code")
        if not math.isfinite(inputs[index]):
            raise BadRecord(f"input_lsb_{index} = {inputs[index]} is not finite")
        pairs.append((inputs[index], int(code)))
    if len({x for x, _ in pairs}) < 2:
        raise BadRecord("every input is the same, so no line can be fitted")
    return pairs


def read_ideal_lsb(text):
    """The ideal LSB in millivolts, from the log's one 'ideal_lsb_mv = ' line."""
    found = [match.group(1) for match in map(IDEAL_LSB.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BadRecord(f"ideal_lsb_mv is printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BadRecord(f"ideal_lsb_mv is not a number: {found[0]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise BadRecord(f"ideal_lsb_mv = {found[0]} is not a positive step")
    return value


def fit(pairs):
    """Least-squares line code = offset + gain * input; returns (gain, offset, largest distance in LSB)."""
    count = len(pairs)
    mean_x = sum(x for x, _ in pairs) / count
    mean_y = sum(y for _, y in pairs) / count
    spread = sum((x - mean_x) ** 2 for x, _ in pairs)
    gain = sum((x - mean_x) * (y - mean_y) for x, y in pairs) / spread
    offset = mean_y - gain * mean_x
    worst = max(abs(y - (offset + gain * x)) for x, y in pairs)
    return gain, offset, worst


def ideal_code(x):
    """Code of the ideal converter for an input x in ideal LSB from mid-scale."""
    return min(CODES - 1, max(0, math.floor(CODES // 2 + x)))


def gain_error(gain):
    """The fitted line's span over the ideal full-scale input less the ideal 1024 codes."""
    return CODES * (gain - 1)


def offset_error(offset):
    """The fitted line at zero input less the ideal code centre."""
    return offset - CENTRE


def report(text):
    """The figures as lines; the line error is left out when the gain is outside its range."""
    gain, offset, worst = fit(read_pairs(text))
    lines = [f"line_gain = {gain:.6f}", f"gain_error_lsb = {gain_error(gain):.4f}",
             f"offset_error_lsb = {offset_error(offset):.4f}"]
    if GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        lines.append(f"line_error_max_lsb = {worst:.4f}")
    else:
        lines.append(f"note: gain {gain:.4f} is outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}, so line_error_max_lsb has no value")
    return lines


def table(text):
    """Each conversion against the ideal converter, then the gain, offset and line errors."""
    pairs = read_pairs(text)
    lsb_mv = read_ideal_lsb(text)
    gain, offset, worst = fit(pairs)
    lines = [f"{'Input (mV)':>11} {'Input (LSB)':>12} {'Expected':>9} {'Measured':>9} {'Difference':>11} {'From line':>10}"]
    for x, code in pairs:
        expected = ideal_code(x)
        lines.append(f"{x * lsb_mv:11.2f} {x:12.2f} {expected:9d} {code:9d} {code - expected:+11d} "
                     f"{code - (offset + gain * x):+10.2f}")
    lines += [
        "",
        f"Inputs are differential. Expected codes are the ideal converter's, with an LSB of {lsb_mv:.4f} mV.",
        f"Gain error   {gain_error(gain):+8.2f} LSB  the fitted line's span over the full-scale input less the ideal 1024 codes",
        f"Offset error {offset_error(offset):+8.2f} LSB  the fitted line at zero input less the ideal code centre, 511.5",
        f"Line error   {worst:8.2f} LSB  the largest distance of a conversion from the fitted line",
    ]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="Fit a line to the DC conversions of a convert run")
    parser.add_argument("log", help="run log with code_N, input_lsb_N and ideal_lsb_mv lines")
    parser.add_argument("--table", action="store_true", help="print each conversion against the ideal converter")
    options = parser.parse_args(argv[1:])
    try:
        with open(options.log, errors="replace") as stream:
            text = stream.read()
        print(f"line_fit: {len(read_pairs(text))} conversions in {options.log}", file=sys.stderr)
        lines = table(text) if options.table else report(text)
    except (OSError, BadRecord) as error:
        print(f"line_fit: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
