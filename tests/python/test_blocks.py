# ==============================================================================
# test_blocks.py    Readings of the block runs
# ==============================================================================
import math

import pytest

from vetra import bench, blocks

# ------------------------------------------------------------------------------
# Capacitances from currents
# ------------------------------------------------------------------------------
def test_two_groups_in_quadrature():
    frequency = 1e5
    first, second = 1 - 0.00126j, 0.00126 + 1j
    current = 2j * math.pi * frequency * (400e-15 * first + 150e-15 * second)
    assert blocks.two_groups(current, first, second, frequency) == pytest.approx((400e-15, 150e-15), rel=1e-9)
    # swapped drives give swapped groups
    assert blocks.two_groups(current, second, first, frequency) == pytest.approx((150e-15, 400e-15), rel=1e-9)


def test_two_groups_refuses_drives_in_phase():
    with pytest.raises(bench.BenchError):
        blocks.two_groups(1e-7j, 1 + 0j, 1 + 0j, 1e5)


# ------------------------------------------------------------------------------
# Thresholds and logs
# ------------------------------------------------------------------------------
def test_approximation_follows_its_decisions():
    steps = [32e-3, 16e-3, 8e-3, 4e-3]
    # above, below, below, above: -32 + 16 + 8 - 4
    offset, levels = blocks.approximation(steps, [True, False, False, True])
    assert offset == pytest.approx(-12e-3)
    assert levels == pytest.approx([0, -32e-3, -16e-3, -8e-3])
    # the opposite decisions give the opposite offset
    assert blocks.approximation(steps, [False, True, True, False])[0] == pytest.approx(12e-3)


def test_slowest_decision_leaves_out_those_near_the_threshold():
    levels, offset = [0, -32e-3, -16e-3, -8e-3], -12e-3
    # the levels 4 mV away count, with the last step of 4 mV only beyond 5 mV
    assert blocks.slowest_decision(levels, offset, [1e-9, 2e-9, 3e-9, 4e-9], 1e-3) == pytest.approx(4e-9)
    assert blocks.slowest_decision(levels, offset, [4e-9, 3e-9, 2e-9, 1e-9], 1e-3) == pytest.approx(4e-9)
    assert blocks.slowest_decision(levels, offset, [1e-9, 2e-9, 3e-9, 4e-9], 4e-3) == pytest.approx(2e-9)


def test_slowest_decision_refuses_when_none_counts():
    with pytest.raises(bench.BenchError):
        blocks.slowest_decision([0.0005], 0.0, [1e-9], 1e-3)
    with pytest.raises(bench.BenchError):
        blocks.slowest_decision([0.0, 0.032], 0.016, [1e-9], 1e-3)


@pytest.mark.parametrize("decisions", [[False] * 4, [True] * 4, [True, False, True]])
def test_approximation_refuses_no_turn_or_a_missing_decision(decisions):
    with pytest.raises(bench.BenchError):
        blocks.approximation([32e-3, 16e-3, 8e-3, 4e-3], decisions)


def test_loop_figures_read_gain_beta_and_time_constant():
    log = "\n".join(["back_a0 = 5000", "back_gain_beta_re = 4000", "back_gain_beta_im = -3000",
                     "back_loop_beta_re = 1600", "back_loop_beta_im = -1200", "back_loop_cross = 6.2",
                     "back_slew           =  3e+08 at=  9.9e-08", "back_onoise = 2e-4", ""])
    found = blocks.loop_figures(log, "back")
    assert found["a0"] == 5000
    assert found["beta"] == pytest.approx(0.4)
    assert found["tau"] == pytest.approx(1 / (2 * math.pi * 62e6))
    assert found["slew"] == pytest.approx(3e8)


def test_loop_figures_refuse_a_garbled_line():
    log = "back_a0 = 5000\nback_gain_beta_re = 4000\nback_gain_beta_im = \n"
    with pytest.raises(bench.BenchError):
        blocks.loop_figures(log, "back")


def test_noise_is_kt_over_c_with_a_silent_amplifier():
    cs = cf = 80e-15
    expected = math.sqrt(2 * blocks.BOLTZMANN * 300.15 / 160e-15)
    assert blocks.noise(cs, cf, 1e9, 0.5, 0.0, 27) == pytest.approx(expected)
    # the amplifier's output noise is divided by the stage gain of 2
    assert blocks.noise(cs, cf, 1e9, 0.5, 1e-3, 27) == pytest.approx(math.sqrt(expected ** 2 + 0.5e-3 ** 2), rel=1e-6)


# ------------------------------------------------------------------------------
# Clock generator edges
# ------------------------------------------------------------------------------
def clock_log(changes=None):
    """Edges as the clock deck prints them, p2 rising 2.432 ns after CLK falls
    and falling 1.114 ns after CLK rises; every ramp 0.16 ns."""
    times = {name: (blocks.CLOCK_RISE + 2.4e-9, blocks.CLOCK_FALL + 1.1e-9) for name in blocks.PHASES}
    times["p2"] = (blocks.CLOCK_FALL + 2.432e-9, blocks.CLOCK_RISE + 1.114e-9)
    times["p2b"] = (blocks.CLOCK_RISE + 1.120e-9, blocks.CLOCK_FALL + 2.440e-9)
    times.update(changes or {})
    lines = []
    for name, (rise, fall) in times.items():
        lines += [f"{name}_rise = {rise!r}", f"{name}_fall = {fall!r}", f"{name}_rise_time = 1.28e-10", f"{name}_fall_time = 1.28e-10"]
    return "\n".join(lines) + "\n"


def test_phase_edges_place_each_edge_after_its_clock_edge():
    edges = blocks.phase_edges(clock_log())
    period = blocks.COMPARE_PERIOD
    assert edges["p2"] == pytest.approx((period / 2 + 2.432e-9, 1.6e-10, period + 1.114e-9, 1.6e-10))
    # a complement starts with its fall
    assert edges["p2b"] == pytest.approx((period / 2 + 2.440e-9, 1.6e-10, period + 1.120e-9, 1.6e-10))


def test_p2_width_follows_the_period():
    edges = blocks.phase_edges(clock_log())
    assert blocks.p2_width(edges, 100e-9) == pytest.approx(48.682e-9)
    assert blocks.p2_width(edges, 50e-9) == pytest.approx(23.682e-9)


def test_phase_edges_refuse_a_missing_or_misplaced_edge():
    with pytest.raises(bench.BenchError):
        blocks.phase_edges(clock_log().replace("l2_fall = ", "l2_fell = "))
    with pytest.raises(bench.BenchError):
        blocks.phase_edges(clock_log({"p1": (blocks.CLOCK_RISE - 2e-9, blocks.CLOCK_FALL)}))
