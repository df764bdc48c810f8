#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# residue.py  last-decision residues of the converter benches
# ---------------------------------------------------------------------------
"""The residue of a conversion is the top-plate difference (topp minus topn)
at decision 10, in units of the G0 step. The benches print it on lines of
its own, ``residue INDEX VALUE``.

Decision k sees r(k) and steps the CDAC by w(k) against its sign, with
w = 256, 128, ..., 2, 1 LSB for k = 1 to 9. For an input x in LSB about
midscale, r(10) = x - (code - b10) + 511, where b10 is bit d0. Within one
code r(10) moves with x over (0, 1] when b10 is 1 and over (-1, 0] when b10
is 0. The code changes where r(10) crosses 0 (decision 10 flips) and where
it wraps between +1 and -1 (an earlier decision flips), so a level lies
min(|r|, |1 - |r||) from its nearest transition.
"""

import math
import re

RESIDUE_LINE = re.compile(r"^residue\s+(\S+)\s+(\S+)\s*$")

# Bit d0 must agree with the sign of a residue this far from zero.
SIGN_MARGIN = 0.1

# On transistors the comparator's clock edge kicks the two top plates
# unequally near full scale, which moves its threshold at decision 10 by up
# to about 0.3 LSB at ff_hot (design notes, Section 3.28). A transistor
# level whose bit d0 disagrees with a residue within this margin was decided
# by that kick, so it lies on its transition.
KICK_MARGIN = 0.4


class ResidueError(Exception):
    pass


def parse_residues(text, expected):
    """Residues of levels 1 to expected, in their order."""
    residues = {}
    for line in text.splitlines():
        if not line.startswith("residue"):
            continue
        match = RESIDUE_LINE.match(line)
        if not match:
            raise ResidueError(f"unparsed residue line: {line!r}")
        try:
            index = int(match.group(1))
            value = float(match.group(2))
        except ValueError:
            raise ResidueError(f"unparsed residue line: {line!r}") from None
        if not math.isfinite(value) or abs(value) > 4:
            raise ResidueError(f"residue {index} is out of range: {line!r}")
        if index in residues:
            raise ResidueError(f"residue {index} is given twice")
        residues[index] = value

    if sorted(residues) != list(range(1, expected + 1)):
        raise ResidueError(f"{len(residues)} residues found, levels 1 to {expected} expected")
    return [residues[index] for index in range(1, expected + 1)]


def transition_distance(residue):
    """Distance in LSB from a level to its nearest code transition."""
    magnitude = abs(residue)
    return min(magnitude, abs(1.0 - magnitude))


def disagrees(code, residue, margin):
    """True when bit d0 disagrees with a residue more than margin from zero."""
    bit = code & 1
    return (residue > margin and not bit) or (residue < -margin and bit)


def check_sign(code, residue, margin=SIGN_MARGIN):
    """Fails when bit d0 disagrees with a residue clear of zero."""
    if disagrees(code, residue, margin):
        raise ResidueError(f"code {code} has bit d0 = {code & 1} against a residue of {residue:+.3f} LSB")


def decided_by_kick(code, residue):
    """True for a transistor level whose bit d0 disagrees with its residue,
    within KICK_MARGIN, which the check above leaves to this function."""
    check_sign(code, residue, KICK_MARGIN)
    return disagrees(code, residue, SIGN_MARGIN)


def fine_value(code, residue):
    """Code plus residue, x + 511 in LSB, free of quantization."""
    check_sign(code, residue)
    return code - (code & 1) + residue


def far_mismatches(transistor, model, residues, margin):
    """Levels whose codes differ although the transistor residue lies more
    than margin LSB from a transition, as (index, transistor, model). A
    level decided by the clock edge's kick lies on its transition."""
    if not len(transistor) == len(model) == len(residues):
        raise ResidueError("the code and residue lists differ in length")
    found = []
    for index, (real, modelled, residue) in enumerate(zip(transistor, model, residues), start=1):
        if real != modelled and transition_distance(residue) > margin and not decided_by_kick(real, residue):
            found.append((index, real, modelled))
    return found
