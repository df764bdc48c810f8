# ---------------------------------------------------------------------------
# test_sine.py  tests of the converter sine's reading
# ---------------------------------------------------------------------------
import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import sine  # noqa: E402
import spectrum  # noqa: E402
from test_residue import ideal_conversion  # noqa: E402

LSB_MV = 2.3
AMPLITUDE = 1.05


def converter_log(third=0.0, lsb_mv=LSB_MV, amplitude=AMPLITUDE):
    """Log of an ideal converter on the bench's record, with a third
    harmonic of the given share of the tone in the sampled input."""
    lines = [f"lsb_mv = {lsb_mv}"]
    for index in range(sine.SAMPLES):
        phase = 2 * math.pi * sine.CYCLES * (index + 1) / sine.SAMPLES + 0.2
        volts = amplitude * (math.sin(phase) + third * math.sin(3 * phase))
        code, remainder = ideal_conversion(volts / (LSB_MV * 1e-3))
        lines += [f"level {index + 1} {volts:.6f} {code}",
                  f"residue {index + 1} {remainder:.9f}",
                  f"held {index} {volts:.9f}"]
    return "\n".join(lines) + "\n"


class Reading(unittest.TestCase):
    def test_known_third_harmonic(self):
        _, _, fine, held = sine.transistor_figures(converter_log(1e-3), AMPLITUDE)
        self.assertAlmostEqual(spectrum.harmonic(fine, sine.CYCLES, 3), -60.0, places=3)
        self.assertAlmostEqual(spectrum.harmonic(held, sine.CYCLES, 3), -60.0, places=3)

    def test_both_signs(self):
        for third in (3e-4, -3e-4):
            _, _, fine, _ = sine.transistor_figures(converter_log(third), AMPLITUDE)
            self.assertAlmostEqual(spectrum.harmonic(fine, sine.CYCLES, 3), -70.46, places=2)

    def test_quantization_removed(self):
        codes, _, fine, _ = sine.transistor_figures(converter_log(), AMPLITUDE)
        self.assertLess(spectrum.harmonic(fine, sine.CYCLES, 3), -120.0)
        self.assertGreater(spectrum.harmonic(codes, sine.CYCLES, 3), -90.0)

    def test_tone_amplitude(self):
        samples = [0.4 + 0.8 * math.sin(2 * math.pi * 7 * n / 16 + 1.0) for n in range(16)]
        self.assertAlmostEqual(sine.tone_amplitude(samples, 7), 0.8, places=9)

    def test_wrong_lsb_fails(self):
        with self.assertRaises(sine.SineError):
            sine.transistor_figures(converter_log(lsb_mv=2 * LSB_MV), AMPLITUDE)

    def test_wrong_amplitude_fails(self):
        with self.assertRaises(sine.SineError):
            sine.transistor_figures(converter_log(), AMPLITUDE / 2)


class BadInput(unittest.TestCase):
    def test_garbled_residue_fails(self):
        text = converter_log().replace("residue 4 ", "residue 4 x", 1)
        with self.assertRaises(sine.SineError):
            sine.transistor_figures(text, AMPLITUDE)

    def test_missing_sample_fails(self):
        text = "\n".join(line for line in converter_log().splitlines() if not line.startswith("held 9 "))
        with self.assertRaises(sine.SineError):
            sine.transistor_figures(text, AMPLITUDE)

    def test_missing_lsb_fails(self):
        text = converter_log().replace("lsb_mv = ", "lsb = ")
        with self.assertRaises(sine.SineError):
            sine.transistor_figures(text, AMPLITUDE)

    def test_residue_against_code_fails(self):
        lines = converter_log().splitlines()
        index = next(int(line.split()[1]) for line in lines
                     if line.startswith("residue") and abs(float(line.split()[2])) > 0.2)
        code_line = next(line for line in lines if line.startswith(f"level {index} "))
        code = int(code_line.split()[3])
        text = "\n".join(lines).replace(code_line, code_line.rsplit(" ", 1)[0] + f" {code ^ 1}")
        with self.assertRaises(sine.SineError):
            sine.transistor_figures(text, AMPLITUDE)

    def test_parameter_set(self):
        deck = "title\n.param   samples   = 16\n.param   cycles    = 7\n"
        deck = sine.set_parameters(deck, {"samples": 32, "cycles": 15})
        self.assertIn(".param   samples = 32", deck)
        self.assertIn(".param   cycles = 15", deck)

    def test_missing_parameter_fails(self):
        with self.assertRaises(sine.SineError):
            sine.set_parameters("title\n.param cycles = 7\n", {"samples": 16})


if __name__ == "__main__":
    unittest.main()
