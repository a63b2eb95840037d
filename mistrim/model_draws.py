import math
import random
import re
from dataclasses import dataclass

from mistrim.linearity import linearity

# Library files whose corner sections have a mismatch twin in the kit
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                      "cornerHBT.lib")
SERIES = 7
LEGS = 8


class DrawError(ValueError):
    pass


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    lines = []
    seeded = False
    for line in text.split("\n"):
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and fields[1].endswith(MISMATCH_LIBRARIES):
            if not fields[2].endswith("_mismatch"):
                line = f"{fields[0]} {fields[1]} {fields[2]}_mismatch"
        elif re.match(r"\.option\s+seed\s*=", line.strip(), re.IGNORECASE):
            line = f".option seed={seed}"
            seeded = True
        lines.append(line)
    if not any(line.endswith("_mismatch") for line in lines):
        raise DrawError("the header loads no corner section that has a mismatch twin")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines)


def spread(values):
    """Sample standard deviation."""
    if len(values) < 3:
        raise DrawError(f"{len(values)} samples are too few for a spread")
    if not all(math.isfinite(value) for value in values):
        raise DrawError("a sample is not a finite number")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def relative_spread(values):
    mean = sum(values) / len(values)
    if mean <= 0:
        raise DrawError("the samples do not have a positive mean")
    return spread(values) / mean


@dataclass
class Draw:
    series: list           # relative error of each series unit, N0 to N7
    legs: list             # relative error of each leg, bit 0 first
    termination: float
    buffer_offset: float   # V, added to the fitted offset


def draw_models(count, seed, unit_sigma, buffer_sigma):
    """Independent draws of the ladder's units and the buffer's offset. A leg and the termination
    are two units in series, so their spread is the unit's over the square root of two."""
    if count < 1 or unit_sigma < 0 or buffer_sigma < 0:
        raise DrawError("a draw needs a positive count and sigmas that are not negative")
    generator = random.Random(seed)
    pair = unit_sigma / math.sqrt(2)
    draws = []
    for _ in range(count):
        series = [generator.gauss(0.0, unit_sigma) for _ in range(SERIES)]
        legs = [generator.gauss(0.0, pair) for _ in range(LEGS)]
        termination = generator.gauss(0.0, pair)
        offset = generator.gauss(0.0, buffer_sigma)
        draws.append(Draw(series, legs, termination, offset))
    return draws


def thresholds(levels, decisions):
    """Each column's level midway between the strobes where its decision first turns high.
    levels[k] is the input at strobe k, rising; decisions[k][c] is column c's decision there."""
    if len(levels) < 2 or len(decisions) != len(levels):
        raise DrawError(f"{len(levels)} levels for {len(decisions)} rows of decisions")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise DrawError("the levels do not rise")
    found = []
    for column in range(len(decisions[0])):
        high = [row[column] for row in decisions]
        if high[0]:
            raise DrawError(f"column {column} decides high at the bottom of the ramp")
        flips = [k for k in range(1, len(high)) if high[k] != high[k - 1]]
        if len(flips) != 1:
            raise DrawError(f"column {column} turns {len(flips)} times on the ramp")
        found.append((levels[flips[0] - 1] + levels[flips[0]]) / 2)
    return found


@dataclass
class Worst:
    inl: float
    inl_draw: int
    dnl: float
    dnl_draw: int


def worst_linearity(transfers):
    """Largest |INL| and |DNL| over the draws' transfers, with the draws that give them; the
    first of equal values wins."""
    if not transfers:
        raise DrawError("no transfers")
    worst = Worst(-1.0, -1, -1.0, -1)
    for index, transfer in enumerate(transfers):
        result = linearity(transfer)
        if result.inl_max > worst.inl:
            worst.inl, worst.inl_draw = result.inl_max, index
        if result.dnl_max > worst.dnl:
            worst.dnl, worst.dnl_draw = result.dnl_max, index
    return worst
