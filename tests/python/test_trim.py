# ==============================================================================
# test_trim.py    Production trim procedure on forced-code readings
# ==============================================================================
import math

import pytest

from vetra import codes, stage, trim

STEP = 0.0026               # one bank step in e, 0.13 % of the gain


# ------------------------------------------------------------------------------
# Stand-in converter
# ------------------------------------------------------------------------------
def converter(e0, k, step=STEP, asked=None, gain=None):
    """Ideal 8-bit converter whose stage 1 has J(word) = (1 + e0 + word step) k.

    Stage 1 gives the digit D + 1 of weight 64, and the back end digitises
    the residue with 1 LSB of 2 LSB of the input, clipped to 0 .. 127. A
    given gain replaces (2 + e) k, so that only the jump moves."""
    def read_codes(word, test):
        if asked is not None:
            asked.append((word, test))
        e = e0 + word * step
        slope = (2 + e) * k if gain is None else gain
        decision = {"zero": 0, "plus": 1}[test]
        found = []
        for vin in trim.levels():
            residue = slope * vin - (1 + e) * k * decision * stage.VREF
            back = min(max(math.floor(residue / (2 * codes.LSB) + 64), 0), 127)
            found.append(64 * (decision + 1) + back)
        return found
    return read_codes


def best_word(e0, k, step=STEP):
    return min(range(trim.WORDS), key=lambda word: abs((1 + e0 + word * step) * k - 1))


def jump_error(e0, k, word, step=STEP):
    return abs((1 + e0 + word * step) * k - 1)


# ------------------------------------------------------------------------------
# Levels and reading
# ------------------------------------------------------------------------------
def test_levels_are_63_64_lsb_apart_about_a_quarter_of_vref_and_inside_half():
    found = trim.levels()
    assert len(found) == 64
    assert all(b - a == pytest.approx(63 / 64 * codes.LSB) for a, b in zip(found, found[1:]))
    assert sum(found) / 64 == pytest.approx(stage.VREF / 4)
    assert 0 < found[0] and found[-1] < stage.VREF / 2


def test_an_ideal_stage_reads_zero_and_a_planted_jump_reads_its_sign_and_size():
    ideal = converter(0.0, 1.0)
    assert trim.reading(ideal(0, "zero"), ideal(0, "plus")) == 0
    for planted in (0.01, -0.01, 0.003, -0.0013):
        read_codes = converter(planted, 1.0, gain=2.0)
        assert trim.reading(read_codes(0, "zero"), read_codes(0, "plus")) == pytest.approx(planted, abs=1 / 4096)


def test_a_gain_away_from_2_biases_the_reading_but_keeps_its_sign():
    # The 64 levels cover one code evenly only at a gain of 2, so the
    # reading of the whole stage is off by up to 0.6 of itself.
    for planted in (0.02, 0.01, 0.002, -0.002, -0.01, -0.02):
        read_codes = converter(planted, 1.0)
        found = trim.reading(read_codes(0, "zero"), read_codes(0, "plus"))
        assert found * planted > 0
        assert abs(found - planted) <= 0.6 * abs(planted)


def test_a_jump_above_one_lowers_the_codes_with_d_plus_one():
    read_codes = converter(0.01, 1.0)
    zero, plus = read_codes(0, "zero"), read_codes(0, "plus")
    assert trim.reading(zero, plus) > 0
    assert trim.reading(plus, zero) < 0


def test_a_missing_level_fails():
    read_codes = converter(0.0, 1.0)
    zero, plus = read_codes(0, "zero"), read_codes(0, "plus")
    with pytest.raises(ValueError):
        trim.reading(zero[:-1], plus[:-1])
    with pytest.raises(ValueError):
        trim.reading(zero, plus[1:])
    with pytest.raises(ValueError):
        trim.reading(zero[1:], plus)
    with pytest.raises(ValueError):
        trim.reading(None, plus)


@pytest.mark.parametrize("garbled", [256, -1, 12.0, "12", None, True])
def test_a_garbled_code_fails(garbled):
    read_codes = converter(0.0, 1.0)
    zero, plus = read_codes(0, "zero"), read_codes(0, "plus")
    with pytest.raises(ValueError):
        trim.reading(zero[:10] + [garbled] + zero[11:], plus)
    with pytest.raises(ValueError):
        trim.reading(zero, plus[:63] + [garbled])


# ------------------------------------------------------------------------------
# Search on the stand-in
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("e0, k", [
    (-16 * STEP + 0.010, 1.0),      # Cs high, best word near 12
    (-16 * STEP - 0.015, 1.0),      # Cs low, best word near 22
    (-16 * STEP + 0.0395, 1.0),     # best word 1
    (-16 * STEP - 0.0395, 1.0),     # best word 31
    (-16 * STEP, 0.992),            # A0 low, best word near 19
    (-16 * STEP + 0.012, 0.995),    # Cs high and A0 low
])
def test_choose_finds_the_planted_best_word_within_one_step(e0, k):
    asked = []
    found = trim.choose(converter(e0, k, asked=asked))
    best = best_word(e0, k)
    assert abs(found.word - best) <= 1
    assert jump_error(e0, k, found.word) <= jump_error(e0, k, best) + STEP
    assert 5 <= len(found.readings) <= 7
    assert list(found.readings)[0] == trim.START
    assert {word for word, _ in asked} == set(found.readings)
    for word, value in found.readings.items():
        planted = (1 + e0 + word * STEP) * k - 1
        assert abs(value - planted) <= 0.6 * abs(planted) + 1e-3


def test_the_best_word_lies_far_from_the_power_on_word_for_large_errors():
    assert trim.choose(converter(-16 * STEP + 0.010, 1.0)).word < 14
    assert trim.choose(converter(-16 * STEP - 0.015, 1.0)).word > 19


# ------------------------------------------------------------------------------
# Search on given readings
# ------------------------------------------------------------------------------
def linear(crossing, slope=STEP):
    return lambda word: (word - crossing) * slope


def test_every_crossing_gives_the_nearest_word_in_five_or_six_reads():
    for tenth in range(-20, 335, 3):
        crossing = tenth / 10 + 0.013
        found = trim.search(linear(crossing))
        assert found.word == min(range(32), key=lambda word: abs(word - crossing))
        assert len(found.readings) in (5, 6)


def test_a_shifted_target_picks_what_a_shifted_search_would():
    for tenth in range(-5, 320, 7):
        crossing = tenth / 10 + 0.013
        found = trim.search(linear(crossing))
        assert found.nearest(0.0) == found.word
        for target in (0.0007, -0.0007):
            shifted = trim.search(lambda word: linear(crossing)(word) - target)
            assert found.nearest(target) == shifted.word


def test_a_shifted_target_moves_the_word_toward_its_sign():
    found = trim.search(linear(12.4))
    assert found.word == 12
    assert found.nearest(0.0007) == 13
    assert found.nearest(-0.0007) == 12


@pytest.mark.parametrize("low, high, expected", [
    (-0.001, 0.002, 9),
    (-0.002, 0.001, 10),
])
def test_the_smaller_of_two_unequal_neighbours_wins_in_both_orders(low, high, expected):
    def read(word):
        return {9: low, 10: high}.get(word, (word - 9.5) * STEP)
    found = trim.search(read)
    assert found.word == expected
    assert {9, 10} <= set(found.readings)


def test_a_wrong_sign_near_zero_still_ends_on_the_smallest_reading():
    def read(word):
        # word 16 reads +0.0001 where it should read -0.0001
        return 0.0001 if word == 16 else (word - 16.04) * STEP
    found = trim.search(read)
    assert found.word == 16
    assert len(found.readings) <= 7


@pytest.mark.parametrize("start", [-1, 32, 40, 16.0, True])
def test_a_start_outside_the_words_fails_before_any_read(start):
    asked = []
    with pytest.raises(ValueError):
        trim.search(lambda word: asked.append(word) or 0.0, start=start)
    assert asked == []


def test_a_bisection_led_outside_the_words_fails():
    asked = []
    with pytest.raises(ValueError):
        trim.search(lambda word: asked.append(word) or 0.01, start=3)
    assert all(0 <= word < 32 for word in asked)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.001"])
def test_a_reading_that_is_not_a_finite_number_fails(bad):
    with pytest.raises(ValueError):
        trim.search(lambda word: bad if word == 8 else (word - 3.2) * STEP)


def test_a_failing_code_reader_fails_the_choice():
    def read_codes(word, test):
        found = converter(0.0, 1.0)(word, test)
        return found[:-1] if word == 8 else found
    with pytest.raises(ValueError):
        trim.choose(read_codes)
