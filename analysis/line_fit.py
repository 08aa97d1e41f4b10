#!/usr/bin/env python3
"""Line error of DC conversions"""

import re
import sys

GAIN_RANGE = (0.9, 1.1)
FIGURE = re.compile(r"^\s*(code|input_lsb)_(\d+)\s*=\s*(\S+)\s*$")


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
        if code != round(code) or not 0 <= code <= 1023:
            raise BadRecord(f"code_{index} = {code} is not a 10-bit code")
        pairs.append((inputs[index], int(code)))
    if len({x for x, _ in pairs}) < 2:
        raise BadRecord("every input is the same, so no line can be fitted")
    return pairs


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


def report(text):
    """The figures as lines; the line error is left out when the gain is outside its range."""
    gain, offset, worst = fit(read_pairs(text))
    lines = [f"line_gain = {gain:.6f}", f"line_offset_lsb = {offset - 511.5:.4f}"]
    if GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        lines.append(f"line_error_max_lsb = {worst:.4f}")
    else:
        lines.append(f"note: gain {gain:.4f} is outside {GAIN_RANGE[0]} to {GAIN_RANGE[1]}, so line_error_max_lsb has no value")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: line_fit.py RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1], errors="replace") as stream:
            text = stream.read()
        lines = report(text)
    except (OSError, BadRecord) as error:
        print(f"line_fit: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
