#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spectrum.py  harmonic distortion of coherently held samples
# ---------------------------------------------------------------------------
"""Reads the ``held INDEX VALUE`` lines that tracking.sp writes to its log
and prints thd_dbc, the power of harmonics 2 to 10 over the fundamental, and
worst_harmonic_dbc, the largest single harmonic.

Usage: spectrum.py SAMPLES CYCLES [LOG]
"""

import cmath
import math
import os
import re
import sys

HELD_LINE = re.compile(r"^held\s+(\S+)\s+(\S+)\s*$")
HARMONICS = range(2, 11)


class SpectrumError(Exception):
    pass


def parse_held(text, expected):
    values = {}
    for line in text.splitlines():
        if not line.startswith("held"):
            continue
        match = HELD_LINE.match(line)
        if not match:
            raise SpectrumError(f"unparsed held line: {line!r}")
        try:
            index = int(match.group(1))
            value = float(match.group(2))
        except ValueError:
            raise SpectrumError(f"unparsed held line: {line!r}") from None
        if not math.isfinite(value):
            raise SpectrumError(f"sample {index} is not finite")
        if index in values:
            raise SpectrumError(f"sample {index} is given twice")
        values[index] = value

    if sorted(values) != list(range(expected)):
        raise SpectrumError(f"{len(values)} samples found, 0 to {expected - 1} expected")
    return [values[index] for index in range(expected)]


def bin_power(samples, index):
    count = len(samples)
    total = sum(value * cmath.exp(-2j * math.pi * index * n / count)
                for n, value in enumerate(samples))
    return abs(total) ** 2


def folded_bin(harmonic, cycles, count):
    index = (harmonic * cycles) % count
    return min(index, count - index)


def distortion(samples, cycles):
    """Returns (THD, largest harmonic), both in dBc."""
    count = len(samples)
    if math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles in {count} samples is not coherent")

    bins = {harmonic: folded_bin(harmonic, cycles, count) for harmonic in HARMONICS}
    if cycles in bins.values() or len(set(bins.values())) != len(bins) or 0 in bins.values():
        raise SpectrumError("harmonics share a bin with each other, the tone or DC")

    mean = sum(samples) / count
    centred = [value - mean for value in samples]
    tone = bin_power(centred, cycles)
    others = max(bin_power(centred, index) for index in range(1, count // 2 + 1) if index != cycles)
    if tone <= others:
        raise SpectrumError("the tone is not the largest line of the spectrum")

    powers = [bin_power(centred, index) for index in bins.values()]
    floor = tone * 1e-30
    thd = 10 * math.log10(max(sum(powers), floor) / tone)
    worst = 10 * math.log10(max(max(powers), floor) / tone)
    return thd, worst


def harmonic(samples, cycles, order):
    """Level of one harmonic against the tone, in dBc, from its folded bin."""
    count = len(samples)
    if count < 8 or math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles in {count} samples is not coherent")
    if not all(map(math.isfinite, samples)):
        raise SpectrumError("a sample is not finite")
    index = folded_bin(order, cycles, count)
    if index in (0, cycles) or 2 * index == count:
        raise SpectrumError(f"harmonic {order} falls on DC, the tone or Nyquist")

    mean = sum(samples) / count
    centred = [value - mean for value in samples]
    tone = bin_power(centred, cycles)
    others = max(bin_power(centred, line) for line in range(1, count // 2 + 1) if line != cycles)
    if tone <= others:
        raise SpectrumError("the tone is not the largest line of the spectrum")
    return 10 * math.log10(max(bin_power(centred, index), tone * 1e-30) / tone)


def sndr(samples, cycles):
    """Tone power over every other line from bin 1 to Nyquist, in dB.

    A line below Nyquist stands for itself and its mirror, so it counts
    twice against the Nyquist line of an even record.
    """
    count = len(samples)
    if count < 8 or math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles in {count} samples is not coherent")

    mean = sum(samples) / count
    centred = [value - mean for value in samples]
    tone = 2 * bin_power(centred, cycles)
    rest = 0.0
    for index in range(1, count // 2 + 1):
        if index == cycles:
            continue
        weight = 1 if 2 * index == count else 2
        rest += weight * bin_power(centred, index)
    if tone <= 0:
        raise SpectrumError("the record holds no tone")
    if rest <= 0:
        raise SpectrumError("the record holds nothing but the tone, so its SNDR is not finite")
    return 10 * math.log10(tone / rest)


def main(argv):
    if len(argv) < 3:
        print("spectrum: usage: spectrum.py SAMPLES CYCLES [LOG]", file=sys.stderr)
        return 1
    count, cycles = int(argv[1]), int(argv[2])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[3] if len(argv) > 3 else os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            samples = parse_held(handle.read(), count)
        thd, worst = distortion(samples, cycles)
    except (OSError, SpectrumError) as problem:
        print(f"spectrum: {problem}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {thd:.2f}")
    print(f"worst_harmonic_dbc = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
