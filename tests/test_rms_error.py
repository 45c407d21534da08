#!/usr/bin/env python3
"""Tests of the RMS error script."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "rms_error.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run_case(name, *options):
    command = [sys.executable, SCRIPT, "--dir", os.path.join(CASES, name), *options]
    done = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key] = float(value)
    return done.returncode, figures, done.stderr


class KnownAnswers(unittest.TestCase):
    def test_sine(self):
        code, figures, _ = run_case("sine")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vrms_mv"], 100.0, delta=0.1)
        self.assertAlmostEqual(figures["err_pct"], 0.0, delta=0.1)

    def test_sine_coarse(self):
        code, figures, _ = run_case("sine_coarse")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vrms_mv"], 100.0, delta=0.05)
        self.assertAlmostEqual(figures["err_pct"], 0.0, delta=0.06)

    def test_sine_sign(self):
        code, figures, _ = run_case("sine_sign")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["err_pct"], -200.0, delta=0.2)

    def test_square(self):
        # a peak-over-root-two reading would give 141 mV here
        code, figures, _ = run_case("square")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vrms_mv"], 200.0, delta=0.1)
        self.assertAlmostEqual(figures["err_pct"], 0.0, delta=0.1)

    def test_square_half(self):
        code, figures, _ = run_case("square_half")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["err_pct"], -50.0, delta=0.1)

    def test_drift(self):
        code, figures, _ = run_case("drift")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["err_pct"], -0.5, delta=0.1)
        self.assertAlmostEqual(figures["drift_pct"], 0.5, delta=0.01)

    def test_earlier_stop(self):
        # the same rising output, read 0.05 ms before the run's end
        code, figures, _ = run_case("drift", "--stop", "0.25e-3")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["err_pct"], -1.0, delta=0.1)
        self.assertAlmostEqual(figures["drift_pct"], 0.5, delta=0.01)

    def test_no_drift_asked(self):
        code, figures, _ = run_case("sine")
        self.assertEqual(code, 0)
        self.assertNotIn("drift_pct", figures)


class BadInputs(unittest.TestCase):
    def assert_fails(self, name, words, *options):
        code, figures, message = run_case(name, *options)
        self.assertNotEqual(code, 0)
        self.assertNotIn("err_pct", figures)
        self.assertIn(words, message)

    def test_truncated(self):
        self.assert_fails("truncated", "before the run's stop")

    def test_garbled(self):
        self.assert_fails("garbled", "not a number")

    def test_missing_params(self):
        self.assert_fails("no_params", "missing settle, stop")

    def test_drift_before_start(self):
        self.assert_fails("drift_early", "starts before the waveform")

    def test_stop_after_the_run(self):
        self.assert_fails("sine", "not inside the run", "--stop", "0.4e-3")

    def test_missing_file(self):
        self.assert_fails("absent", "cannot read")


if __name__ == "__main__":
    unittest.main(verbosity=2)
