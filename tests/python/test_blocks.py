# ==============================================================================
# test_blocks.py    Parameter file and block-run readings
# ==============================================================================
import math

import pytest

from vetra import bench, blocks

CASES = __import__("pathlib").Path(__file__).resolve().parents[1] / "cases"


def ideal():
    return blocks.read_params(CASES / "model_blocks_ideal.params")


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def test_written_file_reads_back(tmp_path):
    values = ideal()
    values["s1_cs"] = 4.125e-13
    blocks.write_params(values, tmp_path / "model.params", "corner tt")
    assert blocks.read_params(tmp_path / "model.params") == values


def test_write_refuses_a_missing_key(tmp_path):
    values = ideal()
    del values["flash_offset_middle"]
    with pytest.raises(blocks.ParamsError):
        blocks.write_params(values, tmp_path / "model.params")


def test_write_refuses_an_extra_key(tmp_path):
    values = ideal()
    values["s7_cs"] = 1e-13
    with pytest.raises(blocks.ParamsError):
        blocks.write_params(values, tmp_path / "model.params")


@pytest.mark.parametrize("bad", [math.nan, math.inf, "1e-13", None, True])
def test_write_refuses_a_value_that_is_not_a_finite_number(tmp_path, bad):
    values = ideal()
    values["s2_a0"] = bad
    with pytest.raises(blocks.ParamsError):
        blocks.write_params(values, tmp_path / "model.params")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("s3_tau", "s3_time"),                      # unknown key
    lambda text: text + "vref = 0.5\n",                                   # repeated key
    lambda text: text.replace("period", "# period"),                      # missing key
    lambda text: text.replace("= 0.5", "= half", 1),                      # not a number
    lambda text: text.replace("= 0.5", "= nan", 1),                       # not finite
    lambda text: text.replace("vref", "vref 0.5 =", 1),                   # garbled line
])
def test_read_refuses_a_garbled_file(tmp_path, change):
    path = tmp_path / "model.params"
    path.write_text(change((CASES / "model_blocks_ideal.params").read_text()))
    with pytest.raises(blocks.ParamsError):
        blocks.read_params(path)


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(blocks.ParamsError):
        blocks.read_params(tmp_path / "none.params")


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
def test_threshold_is_the_midpoint_of_the_flip():
    levels = [0.109, 0.111, 0.113, 0.115]
    assert blocks.thresholds(levels, [False, False, True, True]) == pytest.approx(0.112)
    assert blocks.thresholds(levels, [False, True, True, True]) == pytest.approx(0.110)


@pytest.mark.parametrize("decisions", [[False] * 4, [True] * 4, [True, True, False, False], [False, True, False, True]])
def test_threshold_refuses_no_flip_a_reversed_or_a_double_flip(decisions):
    with pytest.raises(bench.BenchError):
        blocks.thresholds([0.0, 0.01, 0.02, 0.03], decisions)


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
