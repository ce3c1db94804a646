#!/usr/bin/env python3
"""Datasheet plots: the model's spectrum and NTF, and the codes of the ±0.7 full-scale run"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

SAMPLE_RATE = 16e6
BAND = 1e6
LSB_V = 1.8 / 256


def model_parameter(source, name):
    found = re.search(rf"parameter\s+real\s+{name}\s*=\s*([-+0-9.eE]+)", source)
    if not found:
        sys.exit(f"plots: no parameter {name} in the model")
    return float(found.group(1))


def ntf(frequency, gain, share_ratio):
    # Integrator V[n] = share_ratio*r[n] + (1 - share_ratio)*V[n-1], comparator on r + gain*V
    z_inverse = np.exp(-2j * np.pi * frequency / SAMPLE_RATE)
    pole = 1 - share_ratio - gain * share_ratio
    return np.abs(1 - gain * share_ratio * z_inverse / (1 - pole * z_inverse))


def plot_spectrum(codes_file, model_file, signal_bin, output):
    codes = spectrum.read_codes(codes_file, 4096)
    result = spectrum.measure(codes, signal_bin, SAMPLE_RATE, BAND)
    source = Path(model_file).read_text()
    gain = model_parameter(source, "GAIN_5MV")
    share_ratio = model_parameter(source, "SHARE_RATIO")

    # full-scale sine reads 0 dBFS in its bin
    points = codes.size
    power = np.abs(np.fft.rfft((codes - codes.mean()) * 2 / points)) ** 2 / 128**2
    power_db = 10 * np.log10(np.maximum(power, 1e-15))
    frequency = np.arange(power.size) * SAMPLE_RATE / points

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.semilogx(frequency[1:], power_db[1:], linewidth=0.6, color="tab:blue")
    top.axvline(BAND, color="gray", linestyle="--", linewidth=0.8)
    top.set_ylabel("dBFS")
    top.set_ylim(-140, 5)
    top.set_title(f"Model at tt, 4096 points, bin {signal_bin}: in-band SNDR {result['sndr_db']:.1f} dB "
                  f"at {result['signal_dbfs']:.1f} dBFS", fontsize=9)
    top.grid(True, which="both", linewidth=0.3)

    bottom.semilogx(frequency[1:], 20 * np.log10(ntf(frequency[1:], 4.0, 0.2)), color="gray",
                    linewidth=1.0, label="ideal, G = 4")
    bottom.semilogx(frequency[1:], 20 * np.log10(ntf(frequency[1:], gain, share_ratio)), color="tab:red",
                    linewidth=1.0, linestyle="--", label=f"model, G = {gain:.2f}, sharing {share_ratio:.3f}")
    bottom.axvline(BAND, color="gray", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_ylabel("|NTF| (dB)")
    bottom.legend(fontsize=8, loc="lower right")
    bottom.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def read_codes(run_log):
    codes = {}
    for line in Path(run_log).read_text().splitlines():
        found = re.match(r"code (\d+) (\d+)\s*$", line)
        if found:
            codes[int(found.group(1))] = int(found.group(2))
    if not codes:
        sys.exit(f"plots: no code lines in {run_log}")
    return codes


def plot_codes(run_log, model_log, output):
    measured = read_codes(run_log)
    model = read_codes(model_log)
    numbers = sorted(measured)

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.step(numbers, [measured[number] for number in numbers], where="mid", color="tab:blue",
              label="transistors, extracted core")
    axis.plot(sorted(model), [model[number] for number in sorted(model)], "x", color="tab:red", markersize=4, label="model")
    for level in (0.7, -0.7):
        axis.axhline(127.5 + level * 0.9 / LSB_V, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Conversion after reset")
    axis.set_ylabel("DOUT")
    axis.set_title("Typical corner, +0.7 then -0.7 of full scale", fontsize=9)
    axis.legend(fontsize=8, loc="center right")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    spectrum_plot = commands.add_parser("spectrum")
    spectrum_plot.add_argument("codes_file")
    spectrum_plot.add_argument("model_file")
    spectrum_plot.add_argument("output")
    spectrum_plot.add_argument("--bin", type=int, default=61)
    codes_plot = commands.add_parser("codes")
    codes_plot.add_argument("run_log")
    codes_plot.add_argument("model_log")
    codes_plot.add_argument("output")
    options = parser.parse_args()

    if options.command == "spectrum":
        plot_spectrum(options.codes_file, options.model_file, options.bin, options.output)
    else:
        plot_codes(options.run_log, options.model_log, options.output)


if __name__ == "__main__":
    main()
