# ---------------------------------------------------------------------------
# test_codefit.py  tests of the DC code-error fit
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import codefit  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "codefit.py")


def read_case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def run_script(case):
    return subprocess.run([sys.executable, SCRIPT, "8", os.path.join(CASES, case)],
                          capture_output=True, text=True)


class KnownAnswer(unittest.TestCase):
    # The residual of the known case is orthogonal to the line, so the fit
    # recovers 60 LSB a step exactly and leaves 14 LSB at the top level.
    def test_known_case(self):
        points = codefit.parse_levels(read_case("adc_dc_known.log"), 8)
        self.assertAlmostEqual(codefit.code_error(points), 14.0, places=6)

    def test_both_orders(self):
        points = codefit.parse_levels(read_case("adc_dc_known.log"), 8)
        self.assertAlmostEqual(codefit.code_error(points[::-1]), 14.0, places=6)
        self.assertAlmostEqual(codefit.code_error(points), 14.0, places=6)

    def test_gain_and_offset_removed(self):
        line = [(vin, round(300 + 400 * vin)) for vin in (-1.0, -0.5, 0.0, 0.5, 1.0)]
        self.assertAlmostEqual(codefit.code_error(line), 0.0, places=9)

    def test_fit_line(self):
        line = [(vin, 300 + 400 * vin) for vin in (-1.0, -0.5, 0.0, 0.5, 1.0)]
        gain, offset = codefit.fit_line(line[::-1])
        self.assertAlmostEqual(gain, 400.0, places=9)
        self.assertAlmostEqual(offset, 300.0, places=9)

    def test_residue_lines_are_left_alone(self):
        points = codefit.parse_levels(read_case("adc_dc_residue.log"), 8)
        self.assertEqual(points[0], (-1.14, 16))
        self.assertEqual(points[7], (0.09, 551))

    def test_script_prints_figure(self):
        result = run_script("adc_dc_known.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip(), "code_error_lsb = 14.0000")


class BadInput(unittest.TestCase):
    def test_inverted_gain_fails(self):
        points = codefit.parse_levels(read_case("adc_dc_inverted.log"), 8)
        with self.assertRaises(codefit.FitError):
            codefit.code_error(points)

    def test_missing_level_fails(self):
        with self.assertRaises(codefit.FitError):
            codefit.parse_levels(read_case("adc_dc_short.log"), 8)

    def test_garbled_code_fails(self):
        with self.assertRaises(codefit.FitError):
            codefit.parse_levels(read_case("adc_dc_garbled.log"), 8)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(codefit.FitError):
            codefit.parse_levels("level 1 0.1 1024\n", 1)

    def test_repeated_level_fails(self):
        with self.assertRaises(codefit.FitError):
            codefit.parse_levels("level 1 0.1 5\nlevel 1 0.2 9\n", 2)

    def test_script_fails_without_log(self):
        result = run_script("no_such.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_script_fails_on_garbled_log(self):
        result = run_script("adc_dc_garbled.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
