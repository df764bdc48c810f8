# ---------------------------------------------------------------------------
# test_model.py  tests of the model bench's readers and fits
# ---------------------------------------------------------------------------
import contextlib
import io
import math
import os
import re
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import codefit  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(HERE, "cases")
CDAC = os.path.join(HERE, "..", "cells", "cdac_half.spice")
GROUPS = [128, 64, 32, 16, 8, 4, 2, 1]


def cdac_text(*changes):
    with open(CDAC, encoding="utf-8") as handle:
        text = handle.read()
    for old, new in changes:
        if old not in text:
            raise AssertionError(f"{old!r} is not in cdac_half.spice")
        text = text.replace(old, new)
    return text


class Netlist(unittest.TestCase):
    def test_drawn_groups(self):
        lines, fixed, unit = model.cdac_units(cdac_text())
        self.assertEqual(lines, GROUPS + GROUPS + [1])
        self.assertEqual(fixed, 1)
        self.assertEqual(unit, (3.0, 3.0))

    def test_swapped_control_lines(self):
        text = cdac_text(("xdh3  ctl_h3  bottom_h3", "xdh3  ctl_h2  bottom_h3"),
                         ("xdh2  ctl_h2  bottom_h2", "xdh2  ctl_h3  bottom_h2"))
        lines, _, _ = model.cdac_units(text)
        self.assertEqual(lines[5:7], [2, 4])
        self.assertEqual(lines[13:15], [4, 2])

    def test_group_of_wrong_size(self):
        lines, _, _ = model.cdac_units(cdac_text(("xl7   top  bottom_l7  cdac_unit64",
                                                  "xl7   top  bottom_l7  cdac_unit32")))
        self.assertEqual(lines[9], 32)
        self.assertEqual(lines[1], 64)

    def test_continuation_lines(self):
        text = cdac_text(("xh8   top  bottom_h8  cdac_unit128", "xh8   top\n+ bottom_h8  cdac_unit128"))
        self.assertEqual(model.cdac_units(text)[0][0], 128)

    def test_undriven_bottom_fails(self):
        with self.assertRaises(model.ModelError):
            model.cdac_units(cdac_text(("xdl5  ctl_l5  bottom_l5", "xdl5  ctl_l5  bottom_l9")))

    def test_multiplier_fails(self):
        with self.assertRaises(model.ModelError):
            model.cdac_units(cdac_text(("xl6   top  bottom_l6  cdac_unit32", "xl6   top  bottom_l6  cdac_unit32  m=2")))

    def test_unequal_units_fail(self):
        with self.assertRaises(model.ModelError):
            model.cdac_units(cdac_text(("xfix  top  vss        cdac_unit1",
                                        "xfix  top  vss  sky130_fd_pr__cap_mim_m3_1  w=4  l=3")))

    def test_missing_half_fails(self):
        with self.assertRaises(model.ModelError):
            model.cdac_units(cdac_text((".subckt cdac_half", ".subckt cdac_whole")))


class FlatNetlist(unittest.TestCase):
    # H8 to H1, L8 to L1 and G0 of the hand-written flat case
    REDUCED = [4, 2, 1, 1, 1, 1, 1, 1] * 2 + [1]

    def flat_text(self, *changes):
        with open(os.path.join(CASES, "cdac_half_flat.spice"), encoding="utf-8") as handle:
            text = handle.read()
        for old, new in changes:
            if old not in text:
                raise AssertionError(f"{old!r} is not in cdac_half_flat.spice")
            text = text.replace(old, new)
        return text

    def test_lines_by_driver(self):
        lines, fixed, unit = model.cdac_units(self.flat_text())
        self.assertEqual(lines, self.REDUCED)
        self.assertEqual(fixed, 1)
        self.assertEqual(unit, (3.0, 3.0))

    def test_misleading_net_name(self):
        # bottom_h7 belongs to L7, so moving a unit onto it adds to L7
        lines, _, _ = model.cdac_units(self.flat_text(
            ("X12 top bottom_h6 ", "X12 top bottom_h7 ")))
        self.assertEqual(lines[1], 2)
        self.assertEqual(lines[9], 3)
        self.assertEqual(lines[2], 0)

    def test_dummies_left_out(self):
        lines, fixed, _ = model.cdac_units(self.flat_text(
            ("X26 vss vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3", "X26 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4")))
        self.assertEqual((sum(lines), fixed), (sum(self.REDUCED), 1))

    def test_single_inverter_fails(self):
        text = self.flat_text(("X49 bottom_h6 xdh6_ctl_b vss", "X49 bottom_h6 ctl_h6 vss"),
                              ("X50 bottom_h6 xdh6_ctl_b vref", "X50 bottom_h6 ctl_h6 vref"))
        with self.assertRaises(model.ModelError):
            model.cdac_units(text)

    def test_two_drivers_fail(self):
        with self.assertRaises(model.ModelError):
            model.cdac_units(self.flat_text(("X61 bottom_l5 xdl5_ctl_b", "X61 bottom_l5 xdl4_ctl_b")))

    def test_undriven_unit_fails(self):
        with self.assertRaises(model.ModelError):
            model.cdac_units(self.flat_text(("X24 top bottom_0 ", "X24 top a_12_n40# ")))

    def test_schematic_and_flat_agree_in_form(self):
        schematic = model.cdac_units(cdac_text())
        flat = model.cdac_units(self.flat_text())
        self.assertEqual(len(schematic[0]), len(flat[0]))
        self.assertEqual(schematic[2], flat[2])


class Weights(unittest.TestCase):
    UNIT = 20e-15
    COUNTS = GROUPS + GROUPS + [1]

    def test_wiring_accepted(self):
        measured = [count * self.UNIT for count in self.COUNTS]
        measured[0] += 1.5 * self.UNIT
        measured[16] += 0.3 * self.UNIT
        self.assertEqual(model.line_weights(measured, self.COUNTS, self.UNIT), measured)

    def test_drawn_array_accepted(self):
        measured = [count * 1.05 * self.UNIT for count in self.COUNTS]
        self.assertEqual(model.line_weights(measured, self.COUNTS, self.UNIT), measured)

    def test_array_above_wiring_fails(self):
        measured = [count * 1.15 * self.UNIT for count in self.COUNTS]
        with self.assertRaises(model.ModelError):
            model.line_weights(measured, self.COUNTS, self.UNIT)

    def test_array_below_lone_unit_fails(self):
        measured = [count * 0.95 * self.UNIT for count in self.COUNTS]
        with self.assertRaises(model.ModelError):
            model.line_weights(measured, self.COUNTS, self.UNIT)

    def test_swapped_lines_fail(self):
        measured = [count * self.UNIT for count in self.COUNTS]
        measured[1], measured[2] = measured[2], measured[1]
        with self.assertRaises(model.ModelError):
            model.line_weights(measured, self.COUNTS, self.UNIT)

    def test_doubled_line_fails(self):
        measured = [count * self.UNIT for count in self.COUNTS]
        measured[7] *= 2
        with self.assertRaises(model.ModelError):
            model.line_weights(measured, self.COUNTS, self.UNIT)

    def test_short_group_fails(self):
        measured = [count * self.UNIT for count in self.COUNTS]
        measured[9] = 32 * self.UNIT
        with self.assertRaises(model.ModelError):
            model.line_weights(measured, self.COUNTS, self.UNIT)

    def test_full_scale(self):
        # the sample sees 10.0 + 0.3 pF, the steps 10.0 + 0.3 + 0.1 pF
        cdac = {"ct": 10e-12, "parasitic": 0.4e-12, "gate": 0.1e-12}
        self.assertAlmostEqual(model.full_scale({"vref": 1.2}, cdac), 2.4 * 10 / 10.3, places=9)


class Logs(unittest.TestCase):
    def test_figures(self):
        found = model.figures("noise\ntd_ns = 19.76\nvn_mv = 0.1678\n", ["td_ns", "vn_mv"], "noise")
        self.assertEqual(found, {"td_ns": 19.76, "vn_mv": 0.1678})

    def test_missing_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.figures("td_ns = 19.76\n", ["td_ns", "vn_mv"], "noise")

    def test_garbled_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.figures("td_ns = 19.7.6\nvn_mv = 0.1\n", ["td_ns", "vn_mv"], "noise")

    def test_repeated_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.figures("vn_mv = 0.1\nvn_mv = 0.2\n", ["vn_mv"], "noise")

    def test_rows(self):
        text = "ron_point 1 0.05 120.5\nron_point 0 0.001 110\n"
        self.assertEqual(model.rows(text, "ron_point", 2, "switch"), [[0.001, 110.0], [0.05, 120.5]])

    def test_garbled_row_fails(self):
        with open(os.path.join(CASES, "vtc_garbled.log"), encoding="utf-8") as handle:
            text = handle.read()
        with self.assertRaises(model.ModelError):
            model.rows(text, "vtc_forced", 3, "vtc_forced")

    def test_missing_row_fails(self):
        with self.assertRaises(model.ModelError):
            model.rows("ron_point 0 0.0 110\nron_point 2 0.1 112\n", "ron_point", 3, "switch")

    def test_error_line_fails(self):
        with self.assertRaises(model.ModelError):
            model.check_log("vtc", "Circuit: vtc\nError: no such vector v(x0.detp)\n")

    def test_exit_code_fails(self):
        with self.assertRaises(model.ModelError):
            model.check_log("vtc", "Circuit: vtc\n", 1)

    def test_model_output(self):
        text = "level 1 -1.140000 15\nresidue 1 -0.412000\nconversions 9\nunresolved 2\n"
        self.assertEqual(model.model_output(text, 9, "dc"), ("level 1 -1.140000 15\nresidue 1 -0.412000", 2))

    def test_unparsed_model_line_fails(self):
        with self.assertRaises(model.ModelError):
            model.model_output("conversions 9\nunresolved 0\nVCD info: dumpfile\n", 9, "dc")

    def test_short_model_run_fails(self):
        with self.assertRaises(model.ModelError):
            model.model_output("conversions 8\nunresolved 0\n", 9, "dc")


class DcComparison(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "adc_dc_residue.log"), encoding="utf-8") as handle:
            self.log = handle.read()
        self.transistor = codefit.parse_levels(self.log, 8)

    def model_log(self, changes):
        """The transistor log with (level, code, residue) changed."""
        text = self.log
        for level, code, value in changes:
            vin, old_code = self.transistor[level - 1]
            text = text.replace(f"level {level} {vin:g} {old_code}\n", f"level {level} {vin:g} {code}\n")
            text = re.sub(rf"(?m)^residue {level} \S+$", f"residue {level} {value}", text)
        return text

    def compare(self, changes):
        text = self.model_log(changes)
        with contextlib.redirect_stdout(io.StringIO()):
            return model.dc_comparison(self.transistor, codefit.parse_levels(text, 8), self.log, text)

    def test_equal_codes(self):
        self.assertEqual(self.compare([]), 0)

    def test_near_ties_excused(self):
        # level 8 lies 0.095 LSB and level 7 0.058 LSB from a transition
        self.assertEqual(self.compare([(8, 550, -0.1), (7, 460, -0.95)]), 0)

    def test_far_levels_counted(self):
        # level 1 lies 0.28 LSB and level 4 0.26 LSB from a transition
        self.assertEqual(self.compare([(1, 17, 0.3)]), 1)
        self.assertEqual(self.compare([(1, 17, 0.3), (4, 845, 0.5)]), 2)

    def test_residue_against_code_fails(self):
        with self.assertRaises(model.ModelError):
            self.compare([(2, 998, 0.4)])


class Fits(unittest.TestCase):
    def test_vtc(self):
        points = [(volts, 400e-9 * (volts + 0.1e-3)) for volts in (-1e-3, -0.3e-3, 0.0, 0.3e-3, 1e-3)]
        gain, offset = model.vtc_fit(points)
        self.assertAlmostEqual(gain * 1e9, 400.0, places=6)
        self.assertAlmostEqual(offset * 1e3, -0.1, places=9)

    def test_inverted_vtc_fails(self):
        with self.assertRaises(model.ModelError):
            model.vtc_fit([(-1e-3, 4e-10), (1e-3, -4e-10)])

    def test_regeneration(self):
        # delay = 25 + 0.2 ln(0.4 / |lead|) in ns, leads of both signs
        leads = [-0.4e-9, -0.1e-9, -0.01e-9, 0.02e-9, 0.2e-9]
        points = [(lead, 1e-9 * (25 + 0.2 * math.log(0.4e-9 / abs(lead)))) for lead in leads]
        fast, tau, knee = model.regeneration_fit(points)
        self.assertAlmostEqual(fast, 25.0, places=9)
        self.assertAlmostEqual(tau, 0.2, places=9)
        self.assertAlmostEqual(knee, 0.4, places=9)

    def test_regeneration_against_lead_fails(self):
        points = [(lead, 25e-9 + lead * 10) for lead in (1e-11, 1e-10, 1e-9)]
        with self.assertRaises(model.ModelError):
            model.regeneration_fit(points)


class Hold(unittest.TestCase):
    # a held difference 500 ppm short of its input, 13 uV below zero
    POINTS = [(volts, -500 * volts - 13) for volts in model.HOLD_INPUTS]

    def test_gain(self):
        self.assertAlmostEqual(model.hold_fit(self.POINTS), 0.9995, places=9)

    def test_gain_above_one(self):
        points = [(volts, 500 * volts) for volts in model.HOLD_INPUTS]
        self.assertAlmostEqual(model.hold_fit(points), 1.0005, places=9)

    def test_bench_log(self):
        text = "\n".join(["hold_point 0 -1.1 484.77", "hold_point 1 -0.55 329.3", "hold_point 2 0 -13",
                          "hold_point 3 0.55 -363.2", "hold_point 4 1.1 -475.91"])
        points = model.rows(text, "hold_point", len(model.HOLD_INPUTS), "hold")
        self.assertAlmostEqual(model.hold_fit(points), 1 - 475.2e-6, delta=1e-6)

    def test_input_off_its_point_fails(self):
        points = list(self.POINTS)
        points[1] = (-0.5, 0.0)
        with self.assertRaises(model.ModelError):
            model.hold_fit(points)

    def test_missing_point_fails(self):
        with self.assertRaises(model.ModelError):
            model.hold_fit(self.POINTS[:4])

    def test_gain_out_of_range_fails(self):
        points = [(volts, 2e4 * volts) for volts in model.HOLD_INPUTS]
        with self.assertRaises(model.ModelError):
            model.hold_fit(points)


class Trim(unittest.TestCase):
    SHARES = [4.6e-5, 1.37e-3, 6.85e-4, 3.42e-4, 1.71e-4, 8.55e-5]

    def test_bridge_left_out_of_the_units(self):
        lines, fixed, unit = model.cdac_units(cdac_text())
        self.assertEqual(sum(lines) + fixed, 512)
        self.assertEqual(unit, (3.0, 3.0))

    def test_bridge_without_units_fails(self):
        text = cdac_text(*((f"xt{unit}   bridge  bottom_t{unit}", f"xt{unit}   top  bottom_t{unit}")
                           for unit in range(5)),
                         ("xt5   bridge  bottom_t5", "xt5   top  bottom_t5"))
        with self.assertRaises(model.ModelError):
            model.cdac_units(text)

    def test_shares(self):
        self.assertEqual(model.trim_shares(self.SHARES), self.SHARES)

    def test_units_swapped_fail(self):
        shares = list(self.SHARES)
        shares[2], shares[3] = shares[3], shares[2]
        with self.assertRaises(model.ModelError):
            model.trim_shares(shares)

    def test_unit_of_double_size_fails(self):
        shares = list(self.SHARES)
        shares[4] *= 2
        with self.assertRaises(model.ModelError):
            model.trim_shares(shares)

    def test_quarter_unit_of_wrong_size_fails(self):
        for factor in (1.6, 0.7):
            shares = list(self.SHARES)
            shares[0] *= factor
            with self.assertRaises(model.ModelError):
                model.trim_shares(shares)

    def test_downward_unit_fails(self):
        with self.assertRaises(model.ModelError):
            model.trim_shares([-share for share in self.SHARES])

    def test_dies(self):
        text = "die 0 -4.999200 -25 -0.062683\ndie 1 0.536405 2 -0.075867\ndies 2\n"
        dies = model.trim_output(text, 2)
        self.assertEqual(dies[1], (0.536405, 2, -0.075867))
        self.assertEqual(max(abs(residual) for _, _, residual in dies), 0.075867)

    def test_garbled_die_fails(self):
        for text in ("die 0 -4.9 -25 x\ndies 1\n", "die 0 -4.9 40 -0.06\ndies 1\n",
                     "die 1 -4.9 -25 -0.06\ndies 1\n", "die 0 -4.9 -25 -0.06\nwarning\ndies 1\n"):
            with self.assertRaises(model.ModelError):
                model.trim_output(text, 1)

    def test_short_run_fails(self):
        with self.assertRaises(model.ModelError):
            model.trim_output("die 0 -4.9 -25 -0.06\ndies 1\n", 2)
        with self.assertRaises(model.ModelError):
            model.trim_output("die 0 -4.9 -25 -0.06\n", 1)


class Setup(unittest.TestCase):
    def test_matching_constant(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "models_global.spice")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(".param\n+ sw_mm_cvpp = 9.000e-03\n+ sw_mm_cmim = 4.700e-03 ;  MIM\n")
            header = f"* tt\n.include {path}\n.temp 27\n"
            self.assertEqual(model.matching_constant(header), 4.7e-3)

    def test_header_without_constant_fails(self):
        with self.assertRaises(model.ModelError):
            model.matching_constant("* tt\n.temp 27\n")

    def test_missing_setting_fails(self):
        environ = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.2"}
        with self.assertRaises(model.ModelError):
            model.corner_settings(environ)
        environ["SIGNOFF_FCLK"] = "2.8e6"
        self.assertEqual(model.corner_settings(environ)["fclk"], 2.8e6)

    def test_bench_deck(self):
        deck = model.assemble("benches/adc_dc.sp", {"header": "/run/header.spice", "netlist": "/run/cells.spice"})
        lines = deck.splitlines()
        self.assertTrue(lines[0].startswith("adc_dc"))
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertNotIn("$ROOT", deck)
        self.assertIn('sim_args=["./sar_ctrl.vvp"]', deck)
        self.assertIn(".subckt thole_sar", deck)


if __name__ == "__main__":
    unittest.main()
