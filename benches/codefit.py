#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# codefit.py  DC code error after gain and offset removal
# ---------------------------------------------------------------------------
"""Reads the level lines that adc_dc.sp writes to its log and prints
code_error_lsb, the largest distance of a code from the straight line fitted
through all levels by least squares.

A level line reads ``level INDEX VIN_V CODE``.
"""

import math
import os
import re
import sys

FULL_CODE = 1023
LEVEL_LINE = re.compile(r"^level\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class FitError(Exception):
    pass


def parse_levels(text, expected):
    levels = {}
    for line in text.splitlines():
        if not line.startswith("level"):
            continue
        match = LEVEL_LINE.match(line)
        if not match:
            raise FitError(f"unparsed level line: {line!r}")
        try:
            index = int(match.group(1))
            vin = float(match.group(2))
            code = float(match.group(3))
        except ValueError:
            raise FitError(f"unparsed level line: {line!r}") from None
        if not math.isfinite(vin) or code != int(code) or not 0 <= code <= FULL_CODE:
            raise FitError(f"level {index} is out of range: {line!r}")
        if index in levels:
            raise FitError(f"level {index} is given twice")
        levels[index] = (vin, int(code))

    if len(levels) != expected:
        raise FitError(f"{len(levels)} levels found, {expected} expected")
    return [levels[index] for index in sorted(levels)]


def least_squares(points):
    """(slope, intercept) of the least-squares line through (x, y) points."""
    count = len(points)
    if count < 2:
        raise FitError("a line needs two points")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise FitError("every point has the same input")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def fit_line(points):
    """Least-squares (gain, offset) of code against vin, in codes per volt."""
    if len(points) < 3:
        raise FitError("at least three levels are needed for a fit")
    gain, offset = least_squares(points)

    # An inverted converter must not hide behind the fit.
    if gain <= 0:
        raise FitError(f"codes fall as the input rises (gain {gain:.4g} per volt)")

    return gain, offset


def code_error(points):
    """Largest |code - (gain * vin + offset)| in LSB, least-squares line."""
    gain, offset = fit_line(points)
    return max(abs(code - (gain * vin + offset)) for vin, code in points)


def main(argv):
    expected = int(argv[1]) if len(argv) > 1 else 8
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[2] if len(argv) > 2 else os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            points = parse_levels(handle.read(), expected)
        error = code_error(points)
    except (OSError, FitError) as problem:
        print(f"codefit: {problem}", file=sys.stderr)
        return 1
    print(f"code_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
