# ---------------------------------------------------------------------------
# test_plots.py  tests of the datasheet plot readers
# ---------------------------------------------------------------------------
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import plots  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read_case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def sine_codes(amplitude, cycles=7, count=128):
    return [round(512 + amplitude * math.sin(2 * math.pi * cycles * n / count + 0.3))
            for n in range(count)]


def run_main(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = plots.main(list(argv))
    return status, out.getvalue(), err.getvalue()


class KnownAnswer(unittest.TestCase):
    def test_vtc_points_sorted_by_input(self):
        points = plots.parse_points(read_case("vtc_curve_known.log"))
        self.assertEqual([point[0] for point in points], [-20.0001, -1.0001, 0.1, 1, 20.0001])
        self.assertEqual(points[0], (-20.0001, 19.5459, 13.9161, 21.9706, 0))
        self.assertEqual(points[-1], (20.0001, 13.876, 19.591, 21.968, 1))

    def test_vtc_points_both_orders(self):
        text = read_case("vtc_curve_known.log")
        lines = text.splitlines()
        reordered = "\n".join(sorted(lines, reverse=True))
        self.assertEqual(plots.parse_points(reordered), plots.parse_points(text))

    def test_figure(self):
        self.assertAlmostEqual(plots.figure(read_case("vtc_curve_known.log"), "gain_ps_per_mv"), 280.986)

    def test_tone_level(self):
        codes = plots.parse_codes(read_case("model_codes_known.txt"))
        self.assertEqual(codes, sine_codes(256))
        levels = plots.spectrum_dbfs(codes)
        self.assertAlmostEqual(levels[6], -6.02, delta=0.05)
        self.assertLess(max(levels[:6] + levels[7:]), -40)

    def test_tone_doubled(self):
        half = plots.spectrum_dbfs(sine_codes(256))[6]
        full = plots.spectrum_dbfs(sine_codes(511))[6]
        self.assertAlmostEqual(full - half, 6.0, delta=0.05)
        self.assertAlmostEqual(full, -0.02, delta=0.05)

    def test_codes_without_index_fail(self):
        text = "\n".join(str(code) for code in sine_codes(100))
        with self.assertRaises(plots.PlotError):
            plots.parse_codes(text)

    def test_offset_samples_in_seed_order(self):
        folder = os.path.join(CASES, "offset_run", "spec", "offset")
        samples = plots.offset_samples(folder, "tt")
        self.assertEqual(samples, [(1, -1.0), (2, 3.0), (10, 1.0)])
        self.assertAlmostEqual(plots.sample_sigma([value for _, value in samples]), 2.0, places=9)

    def test_netlist_source(self):
        source = plots.netlist_source(read_case("cells_converter.spice"))
        self.assertEqual(source, "extracted comparator_core, schematic sample_switch, bias")

    def test_model_bench_listed(self):
        self.assertTrue(plots.model_bench_listed(os.path.join(CASES, "config_model.toml")))
        self.assertFalse(plots.model_bench_listed(os.path.join(CASES, "config_no_model.toml")))

    def test_model_plot_waits_for_its_bench(self):
        status, out, _ = run_main("--plot", "model", "--config", os.path.join(CASES, "config_no_model.toml"))
        self.assertEqual(status, 0)
        self.assertIn("no model bench yet", out)


class BadInput(unittest.TestCase):
    def test_garbled_point_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.parse_points(read_case("vtc_curve_garbled.log"))

    def test_failed_point_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.parse_points(read_case("vtc_curve_failed.log"))

    def test_point_count_mismatch_fails(self):
        text = read_case("vtc_curve_known.log").replace("points = 5", "points = 6")
        with self.assertRaises(plots.PlotError):
            plots.parse_points(text)

    def test_one_sign_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.parse_points(read_case("vtc_curve_one_sign.log"))

    def test_repeated_figure_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.figure("vos_mv = 1\nvos_mv = 2\n", "vos_mv")

    def test_garbled_codes_fail(self):
        with self.assertRaises(plots.PlotError):
            plots.parse_codes(read_case("plot_codes_garbled.txt"))

    def test_code_out_of_range_fails(self):
        text = "\n".join(f"{n} {code}" for n, code in enumerate(sine_codes(100))) + "\n100 1024\n"
        with self.assertRaises(plots.PlotError):
            plots.parse_codes(text)

    def test_code_index_out_of_order_fails(self):
        text = read_case("model_codes_known.txt").replace("\n5 ", "\n6 ", 1)
        with self.assertRaises(plots.PlotError):
            plots.parse_codes(text)

    def test_short_record_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.parse_codes("512\n513\n")

    def test_sample_without_offset_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.offset_samples(os.path.join(CASES, "offset_short", "spec", "offset"), "tt")

    def test_missing_log_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_text(os.path.join(CASES, "no_such.log"))

    def test_netlist_without_blocks_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.netlist_source("* The cells of bench vtc_curve\n")

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as build:
            for name in ("vtc", "dc", "offset"):
                status, _, err = run_main("--plot", name, "--build", build, "--out", build)
                self.assertEqual(status, 1, name)
                self.assertIn("no run of", err)

    def test_offset_run_short_of_samples_fails(self):
        with tempfile.TemporaryDirectory() as out:
            status, _, err = run_main("--plot", "offset", "--out", out, os.path.join(CASES, "offset_run"))
        self.assertEqual(status, 1)
        self.assertIn("3 samples at tt, the offset rows take 30", err)

    def test_model_run_missing_fails(self):
        with tempfile.TemporaryDirectory() as build:
            status, _, err = run_main("--plot", "model", "--build", build, "--out", build,
                                      "--config", os.path.join(CASES, "config_model.toml"))
        self.assertEqual(status, 1)
        self.assertIn("no run of model", err)


if __name__ == "__main__":
    unittest.main()
