# ---------------------------------------------------------------------------
# test_spectrum.py  tests of the tracking distortion arithmetic
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import spectrum  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "spectrum.py")
COUNT = 200
CYCLES = 99


def tone(harmonics=(), count=COUNT, cycles=CYCLES, offset=0.3):
    """Sine of amplitude 1.2 with (order, relative amplitude) harmonics."""
    samples = []
    for n in range(count):
        phase = 2 * math.pi * cycles * n / count + 0.4
        value = offset + 1.2 * math.sin(phase)
        for order, amplitude in harmonics:
            value += 1.2 * amplitude * math.sin(order * phase + 1.1)
        samples.append(value)
    return samples


def as_log(samples):
    return "".join(f"held {index} {value:.12e}\n" for index, value in enumerate(samples))


class KnownAnswer(unittest.TestCase):
    def test_second_harmonic(self):
        thd, worst = spectrum.distortion(tone([(2, 1e-3)]), CYCLES)
        self.assertAlmostEqual(thd, -60.0, places=2)
        self.assertAlmostEqual(worst, -60.0, places=2)

    def test_doubled_harmonic(self):
        thd, _ = spectrum.distortion(tone([(2, 2e-3)]), CYCLES)
        self.assertAlmostEqual(thd, -53.98, places=2)

    def test_aliased_harmonic(self):
        # The 7th harmonic folds to bin 93 and must still be counted.
        thd, _ = spectrum.distortion(tone([(7, 1e-4)]), CYCLES)
        self.assertAlmostEqual(thd, -80.0, places=2)

    def test_pure_tone(self):
        thd, worst = spectrum.distortion(tone(), CYCLES)
        self.assertLess(thd, -200.0)
        self.assertLess(worst, -200.0)

    def test_two_harmonics_both_orders(self):
        expected_thd = 10 * math.log10(1e-6 + 9e-8)
        for pair in ([(2, 1e-3), (3, 3e-4)], [(2, 3e-4), (3, 1e-3)]):
            thd, worst = spectrum.distortion(tone(pair), CYCLES)
            self.assertAlmostEqual(thd, expected_thd, places=2)
            self.assertAlmostEqual(worst, -60.0, places=2)

    def test_script_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.log")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write("tracking ss_cold\n" + as_log(tone([(3, 1e-3)])))
            result = subprocess.run([sys.executable, SCRIPT, str(COUNT), str(CYCLES), path],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split("\n")[0], "thd_dbc = -60.00")


class SignalToNoise(unittest.TestCase):
    def test_second_tone(self):
        self.assertAlmostEqual(spectrum.sndr(tone([(2, 1e-3)]), CYCLES), 60.0, places=2)

    def test_doubled_tone(self):
        self.assertAlmostEqual(spectrum.sndr(tone([(2, 2e-3)]), CYCLES), 53.98, places=2)

    def test_nyquist_line_counts_once(self):
        # tone power 0.72 against 1.44e-6 at the Nyquist bin
        samples = [value + 1.2e-3 * (-1) ** n for n, value in enumerate(tone())]
        self.assertAlmostEqual(spectrum.sndr(samples, CYCLES), 56.99, places=2)

    def test_ten_bit_quantizer(self):
        # full-scale sine into 1024 codes, 6.02 N + 1.76 dB
        count, cycles = 1024, 511
        codes = [min(1023, math.floor(512 + 512 * math.sin(2 * math.pi * cycles * n / count + 0.3)))
                 for n in range(count)]
        self.assertAlmostEqual(spectrum.sndr(codes, cycles), 61.96, delta=0.5)

    def test_offset_ignored(self):
        self.assertAlmostEqual(spectrum.sndr(tone([(3, 1e-3)], offset=5.0), CYCLES), 60.0, places=2)

    def test_incoherent_record_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr(tone(cycles=100), 100)

    def test_silent_record_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sndr([0.25] * COUNT, CYCLES)


class ThirdHarmonic(unittest.TestCase):
    # 16 samples of 7 cycles, the converter sine's record, folds the third
    # harmonic to bin 5.
    def test_known_harmonic(self):
        samples = tone([(3, 1e-3)], count=16, cycles=7)
        self.assertAlmostEqual(spectrum.harmonic(samples, 7, 3), -60.0, places=6)

    def test_both_signs(self):
        for amplitude in (2.5e-4, -2.5e-4):
            samples = tone([(3, amplitude)], count=16, cycles=7)
            self.assertAlmostEqual(spectrum.harmonic(samples, 7, 3), -72.04, places=2)

    def test_doubled_harmonic(self):
        samples = tone([(3, 5e-4)], count=32, cycles=15)
        self.assertAlmostEqual(spectrum.harmonic(samples, 15, 3), -66.02, places=2)

    def test_other_harmonics_left_out(self):
        samples = tone([(2, 1e-2), (3, 1e-4), (5, 1e-2)], count=16, cycles=7)
        self.assertAlmostEqual(spectrum.harmonic(samples, 7, 3), -80.0, places=6)

    def test_harmonic_on_the_tone_fails(self):
        # in 16 samples of 7 cycles, harmonic 15 folds onto the tone and 8 onto Nyquist
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.harmonic(tone(count=16, cycles=7), 7, 15)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.harmonic(tone(count=16, cycles=7), 7, 8)

    def test_incoherent_record_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.harmonic(tone(count=16, cycles=6), 6, 3)

    def test_garbled_record_fails(self):
        samples = tone(count=16, cycles=7)
        samples[5] = float("nan")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.harmonic(samples, 7, 3)


class BadInput(unittest.TestCase):
    def test_garbled_line_fails(self):
        result = subprocess.run([sys.executable, SCRIPT, "3", "1",
                                 os.path.join(CASES, "tracking_garbled.log")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_log_fails(self):
        result = subprocess.run([sys.executable, SCRIPT, str(COUNT), str(CYCLES),
                                 os.path.join(CASES, "no_such.log")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_sample_fails(self):
        text = as_log(tone()).replace("held 17 ", "held 170 ")
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.parse_held(text, COUNT)

    def test_repeated_sample_fails(self):
        text = as_log(tone()) + "held 5 0.1\n"
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.parse_held(text, COUNT)

    def test_wrong_cycle_count_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.distortion(tone(), 97)

    def test_incoherent_record_fails(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.distortion(tone(cycles=100), 100)


if __name__ == "__main__":
    unittest.main()
