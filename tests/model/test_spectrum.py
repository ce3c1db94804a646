#!/usr/bin/env python3
"""Tests of model/spectrum.py on synthetic sines of known SNDR."""

import json
import math
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "spectrum"
SCRIPT = ROOT / "model" / "spectrum.py"

sys.path.insert(0, str(ROOT / "model"))
import spectrum  # noqa: E402

SAMPLE_RATE = 16e6
BAND = 1e6
MID_SCALE = 127.5


def load(name):
    return json.loads((CASES / name).read_text())


def synthesise(case):
    points = case["points"]
    rng = np.random.default_rng(case["seed"])
    n = np.arange(points)
    sine_bin = case.get("sine_bin", case["bin"])

    # Each tone takes its own random phase, so none lines up with the sampling grid by chance
    codes = MID_SCALE + case["amplitude"] * np.sin(2 * np.pi * sine_bin * n / points + rng.uniform(0, 2 * np.pi))
    for tone in case.get("tones", []):
        codes += tone["amplitude"] * np.sin(2 * np.pi * tone["bin"] * n / points + rng.uniform(0, 2 * np.pi))

    # Noise through 1 - z^-1 times the zero, as a first-order loop shapes it
    white = rng.normal(0.0, case.get("noise_rms", 0.0), points + 1)
    codes += white[1:] - case.get("ntf_zero", 0.0) * white[:-1]

    if case.get("quantise", False):
        codes = np.round(codes).astype(int)
        assert codes.min() >= 0 and codes.max() <= 255, "synthetic record clips"
    return codes


def formula_sndr_db(case):
    """Expected SNDR from the added noise and tones alone.

    A sine of amplitude A carries A^2/2. White noise of variance s^2 puts 2 s^2 / N into each
    one-sided bin, weighted by |NTF|^2 at that bin, and rounding to codes adds 1/12 of a code
    squared spread the same way. Every bin from 1 to the band edge but the signal's counts.
    """
    points = case["points"]
    edge = int(BAND * points / SAMPLE_RATE)
    bins = np.array([k for k in range(1, edge + 1) if k != case["bin"]])

    ntf = np.abs(1 - case.get("ntf_zero", 0.0) * np.exp(-2j * np.pi * bins / points)) ** 2
    noise = 2 / points * case.get("noise_rms", 0.0) ** 2 * ntf.sum()
    if case.get("quantise", False):
        noise += 2 / points * len(bins) / 12
    noise += sum(tone["amplitude"] ** 2 / 2 for tone in case.get("tones", [])
                 if 1 <= tone["bin"] <= edge and tone["bin"] != case["bin"])
    return 10 * math.log10(case["amplitude"] ** 2 / 2 / noise)


def run_command(path, signal_bin, points=4096):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--bin", str(signal_bin), "--points", str(points)],
                          capture_output=True, text=True, timeout=60)


def write_codes(directory, codes, name="codes.txt"):
    path = pathlib.Path(directory) / name
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (-?[0-9.]+)", line)
        assert match, f"line not in name = number form: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


class KnownSndr(unittest.TestCase):
    CASES = ["white_noise.json", "band_edge_tones.json", "shaped_noise.json", "spur_out_of_band.json",
             "record_8192.json", "harmonic_quantised.json"]

    def test_case_files_agree_with_formula(self):
        for name in self.CASES:
            with self.subTest(case=name):
                case = load(name)
                self.assertAlmostEqual(formula_sndr_db(case), case["expected_sndr_db"], delta=0.01)

    def test_measured_sndr(self):
        for name in self.CASES:
            with self.subTest(case=name):
                case = load(name)
                result = spectrum.measure(synthesise(case), case["bin"], SAMPLE_RATE, BAND)
                self.assertAlmostEqual(result["sndr_db"], case["expected_sndr_db"], delta=case["tolerance_db"])

    def test_tolerances_catch_3_db(self):
        for name in self.CASES:
            with self.subTest(case=name):
                self.assertLess(load(name)["tolerance_db"], 1.5)

    def test_command_line(self):
        case = load("harmonic_quantised.json")
        with tempfile.TemporaryDirectory() as directory:
            result = run_command(write_codes(directory, synthesise(case)), case["bin"])
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["sndr_db"], case["expected_sndr_db"], delta=case["tolerance_db"])
        self.assertAlmostEqual(values["signal_dbfs"], case["signal_dbfs"], delta=0.02)


class BandEdge(unittest.TestCase):
    def test_edge_bin_scales_with_record(self):
        self.assertEqual(spectrum.band_edge_bin(4096, SAMPLE_RATE, BAND), 256)
        self.assertEqual(spectrum.band_edge_bin(8192, SAMPLE_RATE, BAND), 512)

    def test_edge_tone_moves_the_answer(self):
        # The case itself records what an edge one bin off would read
        case = load("band_edge_tones.json")
        result = spectrum.measure(synthesise(case), case["bin"], SAMPLE_RATE, BAND)
        self.assertGreater(result["sndr_db"], 30.0 + 3)
        self.assertLess(result["sndr_db"], 66.05 - 3)

    def test_dc_left_out(self):
        case = load("white_noise.json")
        codes = synthesise(case)
        plain = spectrum.measure(codes, case["bin"])["sndr_db"]
        shifted = spectrum.measure(codes - 60.0, case["bin"])["sndr_db"]
        self.assertAlmostEqual(plain, shifted, places=6)


class Refused(unittest.TestCase):
    CASES = ["wrong_bin.json", "neighbour_bin.json", "spur_below_signal.json", "spur_above_signal.json",
             "signal_out_of_band.json"]

    def test_function_refuses(self):
        for name in self.CASES:
            with self.subTest(case=name):
                case = load(name)
                with self.assertRaisesRegex(spectrum.SpectrumError, case["fails_with"]):
                    spectrum.measure(synthesise(case), case["bin"], SAMPLE_RATE, BAND)

    def test_command_refuses(self):
        case = load("wrong_bin.json")
        codes = np.clip(np.round(synthesise(case)), 0, 255).astype(int)
        with tempfile.TemporaryDirectory() as directory:
            result = run_command(write_codes(directory, codes), case["bin"])
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(case["fails_with"], result.stderr)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1)

    def test_malformed_files(self):
        for entry in load("malformed.json"):
            with self.subTest(file=entry["file"]):
                path = CASES / entry["file"]
                self.assertEqual(path.exists(), entry["file"] != "missing.txt")
                result = run_command(path, 61)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn(entry["says"], result.stderr)

    def test_long_record(self):
        codes = np.round(synthesise(load("harmonic_quantised.json"))).astype(int)
        with tempfile.TemporaryDirectory() as directory:
            result = run_command(write_codes(directory, list(codes) + [128]), 61)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("holds 4097 codes", result.stderr)

    def test_values_not_finite(self):
        codes = synthesise(load("white_noise.json"))
        codes[100] = np.nan
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.measure(codes, 61)


if __name__ == "__main__":
    unittest.main()
