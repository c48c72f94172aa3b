# ==============================================================================
# test_stage.py    Stage-1 gain, jump and trim figures
# ==============================================================================
import pytest

from vetra import stage


def residue(vin, decision, gain=2.0, jump=1.0):
    """Vout = G Vin - J D Vref."""
    return gain * vin - jump * decision * stage.VREF


def test_gain_recovers_a_known_slope_and_its_sign():
    assert stage.gain(residue(0.15, 0, 1.99), residue(-0.15, 0, 1.99), 0.15, -0.15) == pytest.approx(1.99)
    assert stage.gain(residue(-0.15, 0, 1.99), residue(0.15, 0, 1.99), -0.15, 0.15) == pytest.approx(1.99)
    assert stage.gain(-residue(0.15, 0), -residue(-0.15, 0), 0.15, -0.15) == pytest.approx(-2.0)


def test_gain_refuses_equal_inputs():
    with pytest.raises(ValueError):
        stage.gain(0.1, 0.1, 0.1, 0.1)


def test_jump_from_forced_decisions():
    assert stage.jump(residue(0.0, -1, jump=1.003), residue(0.0, 1, jump=1.003)) == pytest.approx(1.003)
    assert stage.jump(residue(0.0, 1, jump=1.003), residue(0.0, -1, jump=1.003)) == pytest.approx(-1.003)


def test_trim_jump_from_d_zero_and_plus():
    assert stage.trim_jump(residue(0.125, 0, jump=1.003), residue(0.125, 1, jump=1.003)) == pytest.approx(1.003)
    assert stage.trim_jump(residue(0.125, 0, 1.99, jump=0.996), residue(0.125, 1, 1.99, jump=0.996)) == pytest.approx(0.996)
    assert stage.trim_jump(residue(0.125, 1, jump=1.003), residue(0.125, 0, jump=1.003)) == pytest.approx(-1.003)


def test_gain_error_in_percent():
    assert stage.gain_error_pct(2.0) == 0
    assert stage.gain_error_pct(2.01) == pytest.approx(0.5)
    assert stage.gain_error_pct(1.99) == pytest.approx(-0.5)


def linear_gains(low=1.96, high=2.04, carry=0.0):
    gains = {code: low + (high - low) * code / 31 for code in range(32)}
    gains[16] += carry
    return gains


def test_range_figures_of_a_centred_bank():
    figures = stage.range_figures(linear_gains())
    assert figures["span_pct"] == pytest.approx(4.0)
    assert figures["step_pct"] == pytest.approx(4.0 / 31)
    assert figures["inside_pct"] == pytest.approx(2.0)


def test_range_inside_is_the_nearer_end_in_both_orders():
    assert stage.range_figures(linear_gains(1.99, 2.07))["inside_pct"] == pytest.approx(0.5)
    assert stage.range_figures(linear_gains(1.93, 2.01))["inside_pct"] == pytest.approx(0.5)
    assert stage.range_figures(linear_gains(2.01, 2.09))["inside_pct"] == pytest.approx(-0.5)


def test_largest_carry_step_is_found():
    figures = stage.range_figures(linear_gains(carry=0.004))
    assert figures["largest_step_pct"] == pytest.approx((0.08 / 31 + 0.004) / 2 * 100)


def test_carry_steps_at_every_carry_and_the_larger_in_both_orders():
    step = 0.08 / 31 / 2 * 100
    gains = linear_gains()
    gains[8] += 0.002
    gains[24] -= 0.001
    steps = stage.carry_steps(gains)
    assert steps == pytest.approx({8: step + 0.1, 16: step, 24: step - 0.05})
    assert stage.range_figures({code: gains[code] for code in (0, 7, 8, 15, 16, 31)})["largest_step_pct"] == pytest.approx(step + 0.1)
    gains[8], gains[24] = gains[8] - 0.003, gains[24] + 0.003
    assert stage.range_figures(gains)["largest_step_pct"] == pytest.approx(step + 0.1)


def test_carry_steps_need_the_main_carry():
    gains = linear_gains()
    del gains[15]
    with pytest.raises(ValueError):
        stage.carry_steps(gains)
    with pytest.raises(ValueError):
        stage.range_figures(gains)


def test_codes_are_parsed_and_garbled_lists_refused():
    assert stage.parse_codes("0 7 8 15 16 23 24 31") == [0, 7, 8, 15, 16, 23, 24, 31]
    for text in ("", "0 7 x", "0 32", "0 -1", "0 0 31", "0,7"):
        with pytest.raises(ValueError):
            stage.parse_codes(text)


def test_memory_of_a_known_residue_in_both_orders():
    assert stage.memory_pct(-0.2995, -0.3, 0.48, -0.48) == pytest.approx(0.5e-3 / 0.96 * 100)
    assert stage.memory_pct(-0.3, -0.2995, -0.48, 0.48) == pytest.approx(0.5e-3 / 0.96 * 100)
    assert stage.memory_pct(-0.3, -0.3, 0.48, -0.48) == 0
    with pytest.raises(ValueError):
        stage.memory_pct(-0.2995, -0.3, 0.48, 0.48)


def test_shift_is_the_larger_departure_in_both_orders():
    assert stage.shift_pct(-0.3, [-0.2997, -0.3006]) == pytest.approx(0.2)
    assert stage.shift_pct(-0.3, [-0.3006, -0.2997]) == pytest.approx(0.2)
    assert stage.shift_pct(0.3, [0.3003]) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        stage.shift_pct(-0.3, [])
    with pytest.raises(ValueError):
        stage.shift_pct(0.0, [0.1])


def test_range_refuses_missing_codes():
    gains = linear_gains()
    del gains[31]
    with pytest.raises(ValueError):
        stage.range_figures(gains)
