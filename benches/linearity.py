# ---------------------------------------------------------------------------
# linearity.py  code records and ramp histogram INL and DNL
# ---------------------------------------------------------------------------
"""Code records of ``INDEX CODE`` lines, as the model testbench writes them,
and the DNL and INL of a linear ramp by the code histogram, with the end
codes left out and an end-point line.
"""

import math

FULL_CODE = 1023


class LinearityError(Exception):
    pass


def parse_codes(text, expected):
    codes = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            index, code = int(words[0]), int(words[1])
        except ValueError:
            raise LinearityError(f"unparsed line {number}: {line!r}") from None
        if not 0 <= code <= FULL_CODE:
            raise LinearityError(f"code {code} of sample {index} is out of range")
        if index in codes:
            raise LinearityError(f"sample {index} is given twice")
        codes[index] = code

    if sorted(codes) != list(range(expected)):
        raise LinearityError(f"{len(codes)} samples found, 0 to {expected - 1} expected")
    return [codes[index] for index in range(expected)]


def histogram(codes):
    hits = [0] * (FULL_CODE + 1)
    for code in codes:
        hits[code] += 1
    return hits


def ramp_linearity(codes):
    """Returns (largest |DNL|, largest |INL|) in LSB of a ramp's codes.

    Code k is as wide as its share of the hits. The average width of codes
    1 to 1022 is one LSB, and transition k lies at the sum of the widths of
    codes 1 to k-1, so INL is zero at the first and last transition.
    """
    hits = histogram(codes)
    if hits[0] == 0 or hits[FULL_CODE] == 0:
        raise LinearityError("the ramp does not reach both end codes")

    inner = hits[1:FULL_CODE]
    width = sum(inner) / len(inner)
    if width < 4:
        raise LinearityError(f"{width:.2f} hits a code are too few for a histogram")

    dnl = [count / width - 1 for count in inner]
    inl = [0.0]
    for step in dnl:
        inl.append(inl[-1] + step)
    worst_dnl = max(abs(value) for value in dnl)
    worst_inl = max(abs(value) for value in inl)
    if not math.isfinite(worst_dnl) or not math.isfinite(worst_inl):
        raise LinearityError("the histogram gives no finite INL or DNL")
    return worst_dnl, worst_inl

