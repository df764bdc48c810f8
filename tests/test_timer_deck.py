# ---------------------------------------------------------------------------
# test_timer_deck.py  tests of the timer bench's delay measures
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "..", "benches", "timer.sp")

VDD = 1.8
FCLK = 2.8e6
TFIRST = 200e-9
TFRAME = 14 / FCLK
TTRACK = 2 / FCLK
EDGE = 0.2e-9


def measure_part():
    """Parameter lines, the sampling source and the control block of the
    timer bench."""
    with open(DECK, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    params = [line for line in lines if line.startswith((".param", ".csparam"))]
    source = [line for line in lines if line.startswith("vsample")]
    start = lines.index(".control")
    end = lines.index(".endc")
    if len(params) < 4 or len(source) != 1:
        raise ValueError("timer bench changed its parameters or source")
    return params, source[0], lines[start:end + 1]


def go_source(rise_ns, fall_ns):
    """PWL for GO, high at the start, falling fall_ns after each SAMPLE
    rise and rising rise_ns after each SAMPLE fall, where a delay of None
    leaves that edge out."""
    points = [(0.0, VDD)]
    level = VDD
    for frame in range(3):
        rise = TFIRST + frame * TFRAME + EDGE / 2
        fall = rise + TTRACK
        for edge, delay, new in ((rise, fall_ns[frame], 0.0), (fall, rise_ns[frame], VDD)):
            if delay is None:
                continue
            centre = edge + delay * 1e-9
            points += [(centre - EDGE / 2, level), (centre + EDGE / 2, new)]
            level = new
    return "vgo go 0 pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def run(rise_ns, fall_ns):
    params, source, control = measure_part()
    deck = ["timer measure test", f".param vdd={VDD} fclk={FCLK}"] + params
    deck += [f"vdd vdd 0 {VDD}", source, go_source(rise_ns, fall_ns)]
    deck += control + [".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=120, check=False)
    figures = {}
    for name, value in re.findall(r"^(go_ns|go_fall_ns) = (\S+)$", result.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return figures, result.stdout


class Delays(unittest.TestCase):
    def test_known_delays(self):
        figures, _ = run([50.0, 52.0, 54.0], [1.5, 2.0, 2.5])
        self.assertEqual(len(figures["go_ns"]), 3)
        for value, expected in zip(figures["go_ns"], (50.0, 52.0, 54.0)):
            self.assertAlmostEqual(value, expected, delta=0.05)
        for value, expected in zip(figures["go_fall_ns"], (1.5, 2.0, 2.5)):
            self.assertAlmostEqual(value, expected, delta=0.05)

    def test_missing_rise_prints_nothing(self):
        figures, output = run([50.0, None, 50.0], [1.5, 1.5, 1.5])
        self.assertEqual(figures, {})
        self.assertIn("frames failed", output)

    def test_go_high_through_tracking_fails(self):
        figures, output = run([50.0, 50.0, 50.0], [1.5, 760.0, 1.5])
        self.assertEqual(figures, {})
        self.assertIn("frames failed", output)


if __name__ == "__main__":
    unittest.main()
