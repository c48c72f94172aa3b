# ==============================================================================
# trim.py    Production trim of the stage-1 gain
# ==============================================================================
"""The tester forces the stage-1 decision to 0 and then to +1 at each of 64
input levels and reads the output codes. With the residue
Vout = (2 + e)k Vin - (1 + e)k D Vref and the back end at half the weight of
stage 1, the code with D = 0 less the code with D = +1 is 64 (J - 1) on
average, where J = (1 + e)k. A jump above 1 lowers the code with D = +1, so
that difference is positive."""

import math
import numbers
from dataclasses import dataclass, field

from . import codes, stage

# ------------------------------------------------------------------------------
# Levels and reading
# ------------------------------------------------------------------------------
LEVELS     = 64
SPACING    = 63 / 64                             # LSB between levels
JUMP_CODES = stage.VREF / (2 * codes.LSB)        # 64 codes for J - 1 = 1
TESTS      = ("zero", "plus")


def levels(vref=stage.VREF):
    """64 differential inputs 63/64 LSB apart, centred on vref/4.

    Levels exactly 1 LSB apart would all sit at one point of the code
    step, so the mean difference would move in whole codes and six trim
    words could read alike (design review case C1). At 63/64 LSB each
    level sits 1/64 LSB further along the step than the one before."""
    centre = vref / 4
    found = [centre + (n - (LEVELS - 1) / 2) * SPACING * codes.LSB for n in range(LEVELS)]
    if not 0 < found[0] < found[-1] < vref / 2:
        raise ValueError(f"the levels {found[0]:.4f} to {found[-1]:.4f} V leave 0 to vref/2")
    return found


def _sequence(name, found):
    if isinstance(found, (str, bytes)) or not hasattr(found, "__len__") or not hasattr(found, "__iter__"):
        raise ValueError(f"the {name} codes are {type(found).__name__}, not a list")
    return found


def _checked(name, found):
    if len(found) != LEVELS:
        raise ValueError(f"{len(found)} {name} codes, expected one for each of {LEVELS} levels")
    for n, code in enumerate(found):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < 2 ** codes.BITS:
            raise ValueError(f"{name} code {n} is {code!r}, not an integer 0 to {2 ** codes.BITS - 1}")
    return [int(code) for code in found]


def reading(codes_zero, codes_plus):
    """J - 1 from the codes of the 64 levels with D forced to 0 and to +1."""
    zero = _sequence("D = 0", codes_zero)
    plus = _sequence("D = +1", codes_plus)
    if len(zero) != len(plus):
        raise ValueError(f"{len(zero)} codes with D = 0 against {len(plus)} with D = +1")
    zero = _checked("D = 0", zero)
    plus = _checked("D = +1", plus)
    return sum(a - b for a, b in zip(zero, plus)) / LEVELS / JUMP_CODES


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------
WORDS       = 32
START       = 16            # power-on word
STEPS       = (8, 4, 2, 1)
MOST_VISITS = 7


@dataclass
class Search:
    """The chosen word and every word read, in the order read, with J - 1."""

    word: int
    readings: dict = field(default_factory=dict)

    def nearest(self, target):
        """The word read whose J - 1 lies nearest the target.

        For a target within a third of a step of zero this is the word that
        a search on readings shifted by the target would choose, because
        both words about the sign change are always read."""
        return min(self.readings, key=lambda word: (abs(self.readings[word] - target), word))


def search(read, start=START):
    """The word with the smallest |J - 1|, where read(word) returns J - 1.

    J rises with the word. A bisection on the sign from the start word
    ends on an odd word, whose two neighbours are then read too, since the
    sign change lies next to it. If the best reading so far points to a
    neighbour not yet read (a reading near zero can take the wrong sign),
    that one is read as well. Five to seven words are read. A start other
    than 15 or 16 can lead the bisection outside the words, which raises."""
    if isinstance(start, bool) or not isinstance(start, numbers.Integral) or not 0 <= start < WORDS:
        raise ValueError(f"start word {start!r} lies outside 0 to {WORDS - 1}")
    readings = {}

    def visit(word):
        if isinstance(word, bool) or not isinstance(word, numbers.Integral) or not 0 <= word < WORDS:
            raise ValueError(f"trim word {word!r} lies outside 0 to {WORDS - 1}")
        if word not in readings:
            value = read(word)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"the reading of word {word} is {value!r}, not a finite number")
            readings[word] = float(value)
        return readings[word]

    word = start
    for step in STEPS:
        word += -step if visit(word) > 0 else step
    visit(word)

    for neighbour in (word - 1, word + 1):
        if 0 <= neighbour < WORDS:
            visit(neighbour)

    best = min(readings, key=lambda w: (abs(readings[w]), w))
    toward = best - 1 if readings[best] > 0 else best + 1
    if 0 <= toward < WORDS and toward not in readings:
        visit(toward)
    if len(readings) > MOST_VISITS:
        raise ValueError(f"the search read {len(readings)} words")

    best = min(readings, key=lambda w: (abs(readings[w]), w))
    return Search(best, readings)


def choose(read_codes, start=START):
    """The whole procedure on codes; read_codes(word, test) gives the 64 codes for "zero" or "plus"."""
    return search(lambda word: reading(read_codes(word, "zero"), read_codes(word, "plus")), start)
