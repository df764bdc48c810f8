# ---------------------------------------------------------------------------
# test_residue.py  tests of the last-decision residue arithmetic
# ---------------------------------------------------------------------------
import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import residue  # noqa: E402

CASES = os.path.join(HERE, "cases")
STEPS = [256, 128, 64, 32, 16, 8, 4, 2, 1]


def ideal_conversion(x):
    """(code, residue at decision 10) of an ideal binary SAR, x in LSB
    about midscale."""
    remainder, code = x, 0
    for weight in STEPS:
        bit = remainder > 0
        code = 2 * code + bit
        remainder -= weight if bit else -weight
    return 2 * code + (remainder > 0), remainder


def read_case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


class Arithmetic(unittest.TestCase):
    def test_ideal_codes(self):
        for x in (-511.6, -300.25, -0.4, 0.3, 0.7, 1.2, 38.9, 255.5, 510.8):
            code, _ = ideal_conversion(x)
            self.assertEqual(code, math.floor(x + 512), x)

    def test_fine_value_recovers_input(self):
        for x in (-496.3, -52.17, -0.6, -0.2, 0.2, 0.6, 39.13, 486.9):
            code, remainder = ideal_conversion(x)
            self.assertAlmostEqual(residue.fine_value(code, remainder), x + 511, places=9)

    def test_distance_at_known_points(self):
        # (x, distance to the nearest integer of x + 512)
        for x, expected in ((0.3, 0.3), (-0.3, 0.3), (0.9, 0.1), (-0.9, 0.1),
                            (38.55, 0.45), (-52.17, 0.17), (255.98, 0.02), (-256.02, 0.02)):
            _, remainder = ideal_conversion(x)
            self.assertAlmostEqual(residue.transition_distance(remainder), expected, places=9)

    def test_distance_both_signs(self):
        self.assertAlmostEqual(residue.transition_distance(0.095), 0.095)
        self.assertAlmostEqual(residue.transition_distance(-0.095), 0.095)
        self.assertAlmostEqual(residue.transition_distance(0.942), 0.058)
        self.assertAlmostEqual(residue.transition_distance(-0.942), 0.058)
        self.assertAlmostEqual(residue.transition_distance(-0.5), 0.5)
        self.assertAlmostEqual(residue.transition_distance(1.2), 0.2)

    def test_wrap_at_major_transition(self):
        below, above = ideal_conversion(-1e-6), ideal_conversion(1e-6)
        self.assertEqual((below[0], above[0]), (511, 512))
        self.assertAlmostEqual(below[1], 1.0, places=5)
        self.assertAlmostEqual(above[1], -1.0, places=5)

    def test_sign_against_bit_fails(self):
        with self.assertRaises(residue.ResidueError):
            residue.fine_value(550, 0.4)
        with self.assertRaises(residue.ResidueError):
            residue.fine_value(551, -0.4)
        self.assertAlmostEqual(residue.fine_value(550, 0.05), 550.05)


class Mismatches(unittest.TestCase):
    def test_near_tie_is_excused(self):
        found = residue.far_mismatches([16, 551], [17, 550], [-0.28, 0.095], 0.25)
        self.assertEqual(found, [(1, 16, 17)])

    def test_both_orders(self):
        found = residue.far_mismatches([551, 16], [552, 16], [0.6, -0.28], 0.25)
        self.assertEqual(found, [(1, 551, 552)])
        found = residue.far_mismatches([16, 551], [16, 552], [-0.28, 0.6], 0.25)
        self.assertEqual(found, [(2, 551, 552)])

    def test_edge_near_one_is_excused(self):
        self.assertEqual(residue.far_mismatches([459], [460], [0.942], 0.25), [])
        self.assertEqual(residue.far_mismatches([458], [459], [-0.7], 0.25), [(1, 458, 459)])

    def test_level_decided_by_the_kick_is_a_tie(self):
        self.assertTrue(residue.decided_by_kick(997, -0.29))
        self.assertTrue(residue.decided_by_kick(996, 0.3))
        self.assertFalse(residue.decided_by_kick(997, -0.05))
        self.assertFalse(residue.decided_by_kick(996, -0.3))
        found = residue.far_mismatches([997, 551], [996, 552], [-0.29, 0.6], 0.25)
        self.assertEqual(found, [(2, 551, 552)])
        found = residue.far_mismatches([551, 997], [552, 996], [0.6, -0.29], 0.25)
        self.assertEqual(found, [(1, 551, 552)])

    def test_kick_beyond_its_margin_fails(self):
        with self.assertRaises(residue.ResidueError):
            residue.decided_by_kick(997, -0.5)
        with self.assertRaises(residue.ResidueError):
            residue.far_mismatches([996], [997], [0.6], 0.25)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(residue.ResidueError):
            residue.far_mismatches([1, 2], [1], [0.1, 0.2], 0.25)


class Lines(unittest.TestCase):
    def test_known_log(self):
        values = residue.parse_residues(read_case("adc_dc_residue.log"), 8)
        self.assertEqual(len(values), 8)
        self.assertAlmostEqual(values[0], -0.283544)
        self.assertAlmostEqual(values[7], 0.0953406)

    def test_missing_residue_fails(self):
        with self.assertRaises(residue.ResidueError):
            residue.parse_residues("residue 1 0.1\nresidue 3 0.2\n", 3)

    def test_garbled_residue_fails(self):
        with self.assertRaises(residue.ResidueError):
            residue.parse_residues(read_case("adc_dc_residue_garbled.log"), 8)

    def test_repeated_residue_fails(self):
        with self.assertRaises(residue.ResidueError):
            residue.parse_residues("residue 1 0.1\nresidue 1 0.2\n", 1)

    def test_residue_out_of_range_fails(self):
        with self.assertRaises(residue.ResidueError):
            residue.parse_residues("residue 1 12.5\n", 1)


if __name__ == "__main__":
    unittest.main()
