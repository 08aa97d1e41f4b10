#!/usr/bin/env python3
"""Datasheet plots from the run folders of `make test`"""

# Generates doc/model_spectrum.png, doc/model_linearity.png and doc/wake.png from
# build/signoff/iloburstsar/spec after `make test`; doc/cdac_layout.png comes from
# doc/layout_png.py.

import argparse
import glob
import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "analysis"))
import linearity  # noqa: E402
import spectrum  # noqa: E402

SPEC = "build/signoff/iloburstsar/spec"
SINE_COUNT = 4096
SINE_BIN = 2011
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class MissingRun(Exception):
    pass


def say(text):
    print(f"datasheet_plots: {text}", file=sys.stderr)


def read_text(path):
    if not os.path.exists(path):
        raise MissingRun(f"{path} is missing, run make test first")
    with open(path, errors="replace") as stream:
        return stream.read()


def figures(path):
    values = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def plot_spectrum(spec, out):
    """Spectrum of the model's sine record at the corner with the lowest SNDR."""
    worst = None
    for corner in CORNERS:
        folder = os.path.join(spec, "model", corner)
        sndr = figures(os.path.join(folder, "command.log")).get("sndr_db")
        if sndr is None:
            raise MissingRun(f"{folder} has no sndr_db")
        if worst is None or sndr < worst[1]:
            worst = (corner, sndr, folder)
    corner, sndr, folder = worst
    text = read_text(os.path.join(folder, "sine_codes.log"))
    codes = spectrum.read_record(text, SINE_COUNT, name="code")
    power = spectrum.bin_powers(codes)
    power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-20))
    frequency = np.arange(len(power)) / SINE_COUNT
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency[1:], power_db[1:], linewidth=0.6, color="#1f4e9c")
    axes.set_xlim(0, 0.5)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (fraction of the 1 MS/s sampling rate)")
    axes.set_ylabel("Power (dBc)")
    axes.set_title(f"Model, {corner}, -1 dBFS at {SINE_BIN}/{SINE_COUNT} fs: SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    say(f"wrote {out} ({corner}, {sndr:.2f} dB)")


def plot_linearity(spec, out):
    """DNL and INL of every sample of the mismatch set at each corner."""
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    count = 0
    for corner, colour in zip(CORNERS, ("#1f4e9c", "#2f8a3c", "#c0392b")):
        folders = sorted(glob.glob(os.path.join(spec, "model", f"{corner}_sample_*")))
        if not folders:
            raise MissingRun(f"no mismatch runs of the model at {corner} under {spec}/model")
        for index, folder in enumerate(folders):
            codes = linearity.read_record(read_text(os.path.join(folder, "ramp_codes.txt")))
            hits = linearity.check_ramp(codes)
            dnl, inl = linearity.linearity(hits)
            label = corner if index == 0 else None
            dnl_axes.plot(np.arange(1, len(dnl) - 1), dnl[1:-1], linewidth=0.3, color=colour, label=label)
            inl_axes.plot(np.arange(1, len(inl)), inl[1:], linewidth=0.3, color=colour, label=label)
            count += 1
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("Code")
    dnl_axes.set_title(f"Model, {count} mismatch samples over three corners", fontsize=9)
    for axes, limit in ((dnl_axes, 0.8), (inl_axes, 1.0)):
        axes.axhline(limit, color="black", linewidth=0.5, linestyle="--")
        axes.axhline(-limit, color="black", linewidth=0.5, linestyle="--")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    say(f"wrote {out} ({count} records)")


def plot_wake(spec, out, corner):
    """Vcm and the code after power-down release, from the wake bench."""
    path = os.path.join(spec, "wake", corner, "wake_waveform.txt")
    data = np.loadtxt(read_text(path).splitlines())
    if data.ndim != 2 or data.shape[1] != 10:
        raise MissingRun(f"{path} does not hold five traces")
    time = data[:, 0]
    vcm, code, valid, pd, vdd = (data[:, 2 * index + 1] for index in range(5))
    release = time[np.argmax(pd < vdd / 2)]
    time_us = (time - release) * 1e6
    figure, (vcm_axes, code_axes) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)
    vcm_axes.plot(time_us, vcm, linewidth=0.8, color="#1f4e9c")
    vcm_axes.set_ylabel("vcm (V)")
    vcm_axes.set_title(f"Wake from power-down, {corner}, transistors with the extracted array and switches", fontsize=9)
    rises = np.flatnonzero((valid[1:] > vdd[1:] / 2) & (valid[:-1] <= vdd[:-1] / 2)) + 1
    codes = []
    for rise in rises:
        read = np.searchsorted(time, time[rise] + 10e-9)
        if read < len(time):
            codes.append((time_us[read], round(code[read])))
    if not codes:
        raise MissingRun(f"{path} holds no conversion")
    code_axes.plot([point[0] for point in codes], [point[1] for point in codes], "o", color="#c0392b")
    for time_point, value in codes:
        code_axes.annotate(str(value), (time_point, value), textcoords="offset points", xytext=(0, 8),
                           ha="center", fontsize=8)
    code_axes.set_ylabel("Code at valid")
    code_axes.set_xlabel("Time after pd falls (us)")
    for axes in (vcm_axes, code_axes):
        axes.axvline(0, color="black", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    say(f"wrote {out} (first code at {codes[0][0]:.3f} us)")


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from the run folders of make test")
    parser.add_argument("--spec", default=SPEC, help="signoff's spec folder")
    parser.add_argument("--doc", default="doc", help="folder for the PNGs")
    parser.add_argument("--wake-corner", default="ss_cold", help="corner of the wake plot")
    options = parser.parse_args(argv[1:])
    try:
        plot_spectrum(options.spec, os.path.join(options.doc, "model_spectrum.png"))
        plot_linearity(options.spec, os.path.join(options.doc, "model_linearity.png"))
        plot_wake(options.spec, os.path.join(options.doc, "wake.png"), options.wake_corner)
    except (MissingRun, linearity.BadRecord, spectrum.BadRecord, OSError, ValueError) as error:
        say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
