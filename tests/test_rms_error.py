#!/usr/bin/env python3
"""Tests of the RMS error script."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "rms_error.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run_case(name):
    done = subprocess.run([sys.executable, SCRIPT, "--dir", os.path.join(CASES, name)], capture_output=True, text=True)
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


class BadInputs(unittest.TestCase):
    def assert_fails(self, name, words):
        code, figures, message = run_case(name)
        self.assertNotEqual(code, 0)
        self.assertNotIn("err_pct", figures)
        self.assertIn(words, message)

    def test_truncated(self):
        self.assert_fails("truncated", "before the run's stop")

    def test_garbled(self):
        self.assert_fails("garbled", "not a number")

    def test_missing_params(self):
        self.assert_fails("no_params", "missing settle, stop")

    def test_missing_file(self):
        self.assert_fails("absent", "cannot read")


if __name__ == "__main__":
    unittest.main(verbosity=2)
