# ---------------------------------------------------------------------------
# test_linearity.py  tests of the ramp histogram INL and DNL
# ---------------------------------------------------------------------------
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import linearity  # noqa: E402

CASES = os.path.join(HERE, "cases")
HITS = 16


def ramp(widths=None, ends=5):
    """Codes of a ramp with HITS hits a code, or the hits given by code."""
    widths = widths or {}
    codes = [0] * ends
    for code in range(1, 1023):
        codes += [code] * widths.get(code, HITS)
    return codes + [1023] * ends


def as_record(codes):
    return "".join(f"{index} {code}\n" for index, code in enumerate(codes))


class KnownAnswer(unittest.TestCase):
    def test_ideal_ramp(self):
        dnl, inl = linearity.ramp_linearity(ramp())
        self.assertAlmostEqual(dnl, 0.0, places=12)
        self.assertAlmostEqual(inl, 0.0, places=12)

    def test_wide_code(self):
        # 24 and 8 hits against 16 are +0.5 and -0.5 LSB, and transition
        # 301 sits half an LSB late
        dnl, inl = linearity.ramp_linearity(ramp({300: 24, 301: 8}))
        self.assertAlmostEqual(dnl, 0.5, places=12)
        self.assertAlmostEqual(inl, 0.5, places=12)

    def test_worst_in_both_orders(self):
        for first, second in (((24, 8), (4, 28)), ((4, 28), (24, 8))):
            widths = {300: first[0], 301: first[1], 700: second[0], 701: second[1]}
            dnl, inl = linearity.ramp_linearity(ramp(widths))
            self.assertAlmostEqual(dnl, 0.75, places=12)
            self.assertAlmostEqual(inl, 0.75, places=12)

    def test_bow(self):
        # lower half one hit wide, upper half one hit narrow
        widths = {code: (17 if code < 512 else 15) for code in range(1, 1023)}
        dnl, inl = linearity.ramp_linearity(ramp(widths))
        self.assertAlmostEqual(dnl, 1 / 16, places=12)
        self.assertAlmostEqual(inl, 511 / 16, places=9)

    def test_missing_code(self):
        dnl, _ = linearity.ramp_linearity(ramp({400: 0, 401: 32}))
        self.assertAlmostEqual(dnl, 1.0, places=12)

    def test_record_round_trip(self):
        codes = ramp()
        self.assertEqual(linearity.parse_codes(as_record(codes), len(codes)), codes)


class BadInput(unittest.TestCase):
    def test_ramp_short_of_an_end(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.ramp_linearity(ramp(ends=0))

    def test_too_few_hits(self):
        codes = [0] + list(range(1, 1023)) + [1023]
        with self.assertRaises(linearity.LinearityError):
            linearity.ramp_linearity(codes)

    def test_garbled_record_fails(self):
        with open(os.path.join(CASES, "model_codes_garbled.txt"), encoding="utf-8") as handle:
            text = handle.read()
        with self.assertRaises(linearity.LinearityError):
            linearity.parse_codes(text, 4)

    def test_missing_sample_fails(self):
        text = as_record(ramp()).replace("\n17 ", "\n170000 ")
        with self.assertRaises(linearity.LinearityError):
            linearity.parse_codes(text, len(ramp()))

    def test_repeated_sample_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.parse_codes("0 5\n1 6\n1 7\n", 2)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.parse_codes("0 5\n1 1024\n", 2)

    def test_empty_record_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.parse_codes("", 2)


if __name__ == "__main__":
    unittest.main()
