#!/usr/bin/env python3
"""In-band SNDR of a coherent record of converter output codes."""

import argparse
import sys

import numpy as np

FULL_SCALE_CODES = 256


class SpectrumError(ValueError):
    pass


def band_edge_bin(points, sample_rate, band):
    if sample_rate <= 0 or band <= 0:
        raise SpectrumError("sample rate and band must be positive")
    edge = int(np.floor(band * points / sample_rate + 1e-9))
    if edge < 2 or edge > points // 2:
        raise SpectrumError(f"band edge at bin {edge} lies outside 2..{points // 2}")
    return edge


def measure(codes, signal_bin, sample_rate=16e6, band=1e6):
    """Return sndr_db and signal_dbfs of a coherent record of codes (any length)."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise SpectrumError("the record must be a flat array of at least 8 codes")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("the record holds a value that is not finite")

    points = codes.size
    edge = band_edge_bin(points, sample_rate, band)
    if not 1 <= signal_bin <= edge:
        raise SpectrumError(f"signal bin {signal_bin} lies outside the band, bins 1..{edge}")

    # The record is coherent, so a rectangular window keeps the sine in its own bin and leaks
    # nothing. We remove the mean and leave DC out, then count every bin from 1 to the band
    # edge except the signal's as noise and distortion, harmonics included.
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    in_band = power[1:edge + 1]
    largest = int(np.argmax(in_band)) + 1
    if largest != signal_bin:
        raise SpectrumError(f"the largest in-band bin is {largest}, not the signal bin {signal_bin}")

    signal = power[signal_bin]
    noise = in_band.sum() - signal
    if noise <= 0:
        raise SpectrumError("no noise in band, so the SNDR is unbounded")

    amplitude = 2 * np.sqrt(signal) / points
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "signal_dbfs": 20 * np.log10(amplitude / (FULL_SCALE_CODES / 2)),
    }


def read_codes(path, points):
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"cannot read {path}: {error}") from None

    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        try:
            code = int(text)
        except ValueError:
            raise SpectrumError(f"{path} line {number}: '{text}' is not an integer code") from None
        if not 0 <= code < FULL_SCALE_CODES:
            raise SpectrumError(f"{path} line {number}: code {code} lies outside 0..{FULL_SCALE_CODES - 1}")
        codes.append(code)

    if len(codes) != points:
        raise SpectrumError(f"{path} holds {len(codes)} codes where {points} are expected")
    return np.array(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="In-band SNDR of a coherent record of output codes")
    parser.add_argument("codes_file")
    parser.add_argument("--bin", type=int, required=True, help="signal bin")
    parser.add_argument("--fs", type=float, default=16e6, help="sample rate in Hz")
    parser.add_argument("--band", type=float, default=1e6, help="band edge in Hz")
    parser.add_argument("--points", type=int, default=4096, help="codes in the record")
    options = parser.parse_args(argv)

    try:
        codes = read_codes(options.codes_file, options.points)
        result = measure(codes, options.bin, options.fs, options.band)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
