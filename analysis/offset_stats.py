#!/usr/bin/env python3
"""Comparator offset statistics over mismatch samples"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

OFFSET = "comparator_offset_mv"
PAIRS = [
    ("input", "pair_vth_input_mv", "mV"),
    ("latch_n", "pair_vth_latch_n_mv", "mV"),
    ("latch_p", "pair_vth_latch_p_mv", "mV"),
    ("reset_out", "pair_vth_reset_out_mv", "mV"),
    ("reset_drain", "pair_vth_reset_drain_mv", "mV"),
    ("buffer_n", "pair_vth_buffer_n_mv", "mV"),
    ("buffer_p", "pair_vth_buffer_p_mv", "mV"),
    ("cap_integration", "pair_cap_integration_pct", "%"),
]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Refused(Exception):
    pass


def say(text):
    print(f"offset_stats: {text}", file=sys.stderr)


def lower_gamma(shape, x):
    """Regularised lower incomplete gamma function P(shape, x)."""
    if x <= 0:
        return 0.0
    log_front = shape * math.log(x) - x - math.lgamma(shape)

    # Sum the series below shape + 1
    if x < shape + 1:
        term = 1.0 / shape
        total = term
        for step in range(1, 1000):
            term *= x / (shape + step)
            total += term
            if abs(term) < abs(total) * 1e-15:
                break
        return total * math.exp(log_front)

    # Evaluate the continued fraction above it (modified Lentz)
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for step in range(1, 1000):
        a = -step * (step - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        change = d * c
        fraction *= change
        if abs(change - 1) < 1e-15:
            break
    return 1.0 - math.exp(log_front) * fraction


def chi_square_quantile(probability, freedom):
    """The x at which the chi-square distribution of freedom degrees reaches probability."""
    if not 0 < probability < 1 or freedom < 1:
        raise ValueError(f"no chi-square quantile at {probability} on {freedom} degrees of freedom")
    low, high = 0.0, freedom + 20 * math.sqrt(2 * freedom) + 20
    for _ in range(200):
        middle = (low + high) / 2
        if lower_gamma(freedom / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(sigma, count, confidence=0.95):
    """Two-sided interval of a sample sigma from count normal values."""
    freedom = count - 1
    tail = (1 - confidence) / 2
    return (
        sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
        sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom)),
    )


def read_figures(path, names):
    """The named figures that one run log printed, each exactly once."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise Refused(f"{path} cannot be read ({error.strerror})")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, word = match.groups()
            if name in found:
                raise Refused(f"{path} prints {name} twice")
            try:
                value = float(word)
            except ValueError:
                raise Refused(f"{path} prints {name} = '{word}', not a number")
            if not math.isfinite(value):
                raise Refused(f"{path} prints {name} = {word}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise Refused(f"{path} prints no {', '.join(missing)}")
    return found


def corner_figures(corner, rows):
    """Offset statistics and each pair's part in them, as name = value lines."""
    count = len(rows)
    if count < 3:
        raise Refused(f"{corner} has {count} samples, and a sigma with its interval needs at least 3")
    offsets = numpy.array([row[OFFSET] for row in rows])
    sigma = float(numpy.std(offsets, ddof=1))
    low, high = sigma_interval(sigma, count)
    lines = [
        f"{corner}_samples = {count}",
        f"{corner}_offset_mean_mv = {numpy.mean(offsets):.4f}",
        f"{corner}_offset_sigma_mv = {sigma:.4f}",
        f"{corner}_offset_sigma_low_mv = {low:.4f}",
        f"{corner}_offset_sigma_high_mv = {high:.4f}",
        f"{corner}_offset_min_mv = {numpy.min(offsets):.4f}",
        f"{corner}_offset_max_mv = {numpy.max(offsets):.4f}",
    ]

    # Fit the offset to every pair's difference
    # A pair's referred sigma is its fitted gain times its own sigma, and its share is that
    # squared over the offset's variance. The fit needs more samples than terms.
    differences = numpy.array([[row[key] for _, key, _ in PAIRS] for row in rows])
    basis = numpy.column_stack([numpy.ones(count), differences])
    fitted = count > basis.shape[1] + 1
    if fitted:
        gains, _, rank, _ = numpy.linalg.lstsq(basis, offsets, rcond=None)
        if rank < basis.shape[1]:
            raise Refused(f"{corner}: the pair differences are not independent, so no share can be read")
        residual = offsets - basis @ gains
        lines.append(f"{corner}_fit_residual_mv = {math.sqrt(numpy.sum(residual**2) / (count - basis.shape[1])):.4f}")
    for index, (pair, _, unit) in enumerate(PAIRS):
        column = differences[:, index]
        spread = float(numpy.std(column, ddof=1))
        suffix = "pct" if unit == "%" else "mv"
        lines.append(f"{corner}_{pair}_mean_{suffix} = {numpy.mean(column):.4f}")
        lines.append(f"{corner}_{pair}_sigma_{suffix} = {spread:.4f}")
        if fitted:
            gain = float(gains[index + 1])
            referred = abs(gain) * spread
            lines.append(f"{corner}_{pair}_gain = {gain:.4f}")
            lines.append(f"{corner}_{pair}_referred_mv = {referred:.4f}")
            lines.append(f"{corner}_{pair}_share_pct = {100 * referred**2 / sigma**2:.2f}")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description="Offset sigma and pair shares over mismatch samples")
    parser.add_argument("--samples", type=int, required=True, help="samples each corner must have")
    parser.add_argument("corners", nargs="+", metavar="CORNER=FOLDER",
                        help="a bench's run folder of one corner, holding CORNER_sample_K/run.log")
    options = parser.parse_args(arguments)
    if options.samples < 3:
        print("offset_stats: --samples must be at least 3")
        return 1
    names = [OFFSET] + [key for _, key, _ in PAIRS]
    try:
        for entry in options.corners:
            corner, separator, folder = entry.partition("=")
            if not separator or not corner or not folder:
                raise Refused(f"'{entry}' is not CORNER=FOLDER")
            say(f"reading {options.samples} samples of {corner} in {folder}")
            rows = []
            for sample in range(1, options.samples + 1):
                rows.append(read_figures(Path(folder) / f"{corner}_sample_{sample}" / "run.log", names))
            extra = Path(folder) / f"{corner}_sample_{options.samples + 1}"
            if extra.exists():
                raise Refused(f"{folder} holds more than {options.samples} samples of {corner}")
            for line in corner_figures(corner, rows):
                print(line)
    except Refused as reason:
        print(f"offset_stats: {reason}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
