# ==============================================================================
# test_model.py    Real-number converter model and its parameter file
# ==============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

from vetra import codes, model, spectrum

IDEAL = Path(__file__).resolve().parents[1] / "cases" / "model_ideal.params"
VREF  = 0.5

# 64 levels 63/64 LSB apart on 0 to vref/2 (vetra-mdac architecture, section 2)
TRIM_LEVELS = [i * 63 / 64 * codes.LSB for i in range(64)]

# Four inputs inside each code, none on a code edge
RAMP = [(i + 0.5) / 1024 - 0.5 for i in range(1024)]


@pytest.fixture(scope="module")
def ideal():
    model.build()
    return model.read_params(IDEAL)


def params_file(folder, values, **changes):
    values = dict(values, **changes)
    path = Path(folder) / "model.params"
    model.write_params(values, path)
    return path


def forced_difference(folder, path, rate=10, trim=16, repeats=1, seed=1):
    """Mean code of D1 = 0 less that of D1 = +1 over the 64 trim levels."""
    levels = TRIM_LEVELS * repeats
    zero = model.run(path, levels, folder, test="zero", rate=rate, trim=trim, seed=seed)
    plus = model.run(path, levels, folder, test="plus", rate=rate, trim=trim, seed=seed + 1)
    assert all(c.digits[0] == 0 for c in zero) and all(c.digits[0] == 1 for c in plus)
    return float(np.mean([a.dout - b.dout for a, b in zip(zero, plus)]))


def noiseless_difference(gain, jump):
    """The same reading from the residues gain * 2 vin and gain * 2 vin - jump * vref.

    The model's comparators take a level on a threshold as below it, so a
    residue r digitises to 64 + ceil(64 r / vref) - 1 in the back end, which
    clips at 0 and 127 (the lowest levels with D = +1 and J > 1)."""
    def back_end(residue):
        return np.clip(64 + np.ceil(64 * residue / VREF) - 1, 0, 127)

    residue = gain * 2 * np.array(TRIM_LEVELS)
    return float(np.mean(back_end(residue) - back_end(residue - jump * VREF) - 64))


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def test_ideal_file_holds_every_key_once(ideal):
    assert sorted(ideal) == sorted(model.KEYS)
    assert len(model.KEYS) == 66
    assert ideal["s1_cs"] == ideal["s1_cf"] == 80e-15


def test_params_round_trip(ideal, tmp_path):
    path = params_file(tmp_path, ideal, s3_a0=1234.5, sub2_offset_low=-0.0625)
    assert model.read_params(path) == dict(ideal, s3_a0=1234.5, sub2_offset_low=-0.0625)


@pytest.mark.parametrize("case", ["missing", "unknown", "repeated", "garbled", "infinite", "nan",
                                  "no value", "no equals"])
def test_bad_params_stop_the_reader_and_the_model(ideal, tmp_path, case):
    lines = IDEAL.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("s2_a0"))
    if case == "missing":
        del lines[index]
    elif case == "unknown":
        lines.append("s7_a0 = 1e9")
    elif case == "repeated":
        lines.append("s2_a0 = 1e9")
    elif case == "garbled":
        lines[index] = "s2_a0 = 1e9x"
    elif case == "infinite":
        lines[index] = "s2_a0 = inf"
    elif case == "nan":
        lines[index] = "s2_a0 = nan"
    elif case == "no value":
        lines[index] = "s2_a0 ="
    else:
        lines[index] = "s2_a0 1e9"
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ValueError):
        model.read_params(path)
    with pytest.raises(model.ModelError):
        model.run(path, [0.1, 0.2], tmp_path)


def test_write_params_refuses_missing_and_infinite_values(ideal, tmp_path):
    values = dict(ideal)
    del values["flash_offset_low"]
    with pytest.raises(ValueError):
        model.write_params(values, tmp_path / "a.params")
    with pytest.raises(ValueError):
        model.write_params(dict(ideal, s1_tau=math.inf), tmp_path / "b.params")
    with pytest.raises(ValueError):
        model.write_params(dict(ideal, s9_tau=1.0), tmp_path / "c.params")


def test_model_refuses_a_zero_capacitor(ideal, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(params_file(tmp_path, ideal, s4_cf=0.0), [0.1], tmp_path)


# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["0.1\nabc\n0.2\n", "0.1\n0.2x\n", "0.1\nnan\n", "0.1\n1e\n", "\n"])
def test_garbled_inputs_file_fails(tmp_path, text):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text(text)
    with pytest.raises(model.ModelError):
        model.run_files(IDEAL, inputs, tmp_path / "codes.txt")


def test_missing_files_and_bad_arguments_fail(tmp_path):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.1\n")
    with pytest.raises(model.ModelError):
        model.run_files(IDEAL, tmp_path / "none.txt", tmp_path / "codes.txt")
    with pytest.raises(model.ModelError):
        model.run_files(tmp_path / "none.params", inputs, tmp_path / "codes.txt")
    with pytest.raises(ValueError):
        model.run(IDEAL, [0.1, math.nan], tmp_path)
    with pytest.raises(ValueError):
        model.run(IDEAL, [], tmp_path)
    with pytest.raises(ValueError):
        model.run(IDEAL, [0.1], tmp_path, trim=32)
    with pytest.raises(ValueError):
        model.run(IDEAL, [0.1], tmp_path, test="force")
    with pytest.raises(ValueError):
        model.run(IDEAL, [0.1], tmp_path, rate=15)


def test_unfinished_output_is_refused(tmp_path):
    output = tmp_path / "codes.txt"
    output.write_text("# index input d1 d2 d3 d4 d5 d6 flash own_code dout\n"
                      "0 1.0e-01 0 1 -1 0 0 1 2 153 153\n")
    with pytest.raises(model.ModelError):
        model.read_output(output)
    output.write_text(output.read_text() + "# conversions 2\n")
    with pytest.raises(model.ModelError):
        model.read_output(output)
    output.write_text(output.read_text().replace("2\n", "1\n"))
    assert model.read_output(output)[0].dout == 153


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rate", [10, 20])
def test_ideal_model_gives_the_ideal_code_on_a_ramp(tmp_path, rate):
    conversions = model.run(IDEAL, RAMP, tmp_path, rate=rate)
    assert [c.own_code for c in conversions] == [codes.ideal_code(vin) for vin in RAMP]
    assert [c.dout for c in conversions] == [c.own_code for c in conversions]
    assert conversions[0].dout == 0 and conversions[-1].dout == 255


def test_test_mode_forces_stage_1(tmp_path):
    conversions = model.run(IDEAL, RAMP[::16], tmp_path, test="minus")
    assert all(c.digits[0] == -1 for c in conversions)
    assert all(c.dout == c.own_code for c in conversions)


@pytest.mark.parametrize("rate", [10, 20])
def test_ideal_model_sndr_near_49_db(tmp_path, rate):
    count = 4096
    cycles = spectrum.nyquist_cycles(count)
    conversions = model.run(IDEAL, spectrum.coherent_inputs(count, cycles), tmp_path, rate=rate)
    assert spectrum.sndr_db([c.dout for c in conversions], cycles) == pytest.approx(48.9, abs=0.4)


# ------------------------------------------------------------------------------
# Stage-1 jump, J = (1 + e) k
# ------------------------------------------------------------------------------
# The forced-code difference of D = 0 less D = +1 is 64 (J - 1) in the mean
# when the residues' quantisation phases are spread evenly: a larger Cs makes
# it positive, a finite gain negative. Stage-2 noise of half a back-end LSB
# and 32 passes over the levels spread them here. The back end clips the
# lowest level with D = +1 and the highest with D = 0 when the noise takes
# them past vref, which lowers the reading by up to 0.05 code.
DITHER    = {"s2_noise": 4e-3}
PASSES    = 32
TOLERANCE = 0.08


@pytest.mark.parametrize("error", [0.02, -0.02, 0.01, -0.01])
def test_cs_error_moves_the_forced_difference(ideal, tmp_path, error):
    path = params_file(tmp_path, ideal, s1_cs=ideal["s1_cf"] * (1 + error), **DITHER)
    reading = forced_difference(tmp_path, path, repeats=PASSES)
    assert reading == pytest.approx(64 * error, abs=TOLERANCE)


@pytest.mark.parametrize("cp_units", [0, 1])
def test_finite_gain_moves_the_forced_difference(ideal, tmp_path, cp_units):
    a0 = 200.0
    beta = 1 / (2 + cp_units)
    jump = 1 / (1 + 1 / (beta * a0))
    path = params_file(tmp_path, ideal, s1_a0=a0, s1_cp=cp_units * ideal["s1_cf"], **DITHER)
    reading = forced_difference(tmp_path, path, repeats=PASSES)
    assert reading == pytest.approx(64 * (jump - 1), abs=TOLERANCE)


@pytest.mark.parametrize("trim, error", [(0, 0.0), (16, 0.016), (15, 0.015), (8, 0.008)])
def test_trim_bits_add_to_stage_1_cs(ideal, tmp_path, trim, error):
    bits = {f"s1_bit{b}": 2 ** b * 1e-3 * ideal["s1_cf"] for b in range(5)}
    path = params_file(tmp_path, ideal, **bits, **DITHER)
    reading = forced_difference(tmp_path, path, trim=trim, repeats=PASSES)
    assert reading == pytest.approx(64 * error, abs=TOLERANCE)


# Without noise the 64 levels spread the phases evenly only when the residue
# gain is 2, so the reading bends away from 64 (J - 1) as J leaves 1 (a 2 %
# Cs error reads 1.00 code, not 1.28); its sign and its null hold.
@pytest.mark.parametrize("error", [0.02, -0.02, 0.005, -0.005, 0.001, -0.001])
def test_noiseless_reading_follows_the_residues(ideal, tmp_path, error):
    path = params_file(tmp_path, ideal, s1_cs=ideal["s1_cf"] * (1 + error))
    reading = forced_difference(tmp_path, path)
    assert reading == pytest.approx(noiseless_difference(1 + error / 2, 1 + error), abs=1.5 / 64)
    assert math.copysign(1, reading) == math.copysign(1, error)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_linear_settling_scales_the_residue(ideal, tmp_path):
    # tau leaves 1 % of the residue at 10 MS/s and exp(-18.5 / 8.903) at 20 MS/s
    tau = ideal["amplify"] / math.log(100)
    path = params_file(tmp_path, ideal, s1_tau=tau, **DITHER)
    reading = forced_difference(tmp_path, path, rate=10, repeats=PASSES)
    assert reading == pytest.approx(-0.64, abs=TOLERANCE)
    left = math.exp(-ideal["amplify_20m"] / tau)
    reading = forced_difference(tmp_path, path, rate=20, repeats=PASSES)
    assert reading == pytest.approx(-64 * left, abs=TOLERANCE)


def test_slew_limits_a_large_residue(ideal, tmp_path):
    # The output slews to 0.26 V in the amplify time and stops there
    slew = 0.26 / ideal["amplify"]
    path = params_file(tmp_path, ideal, s1_slew=slew)
    large, small = model.run(path, [0.2, 0.05], tmp_path, test="zero")
    assert large.dout == 64 + 64 + math.floor(64 * 0.26 / VREF)
    assert small.dout == codes.ideal_code(0.05)


# ------------------------------------------------------------------------------
# Offsets and noise
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("high, low", [(0.1, -0.1), (-0.1, 0.1), (0.12, 0.12), (-0.12, -0.12)])
def test_stage_2_offset_inside_the_redundancy_changes_no_code(ideal, tmp_path, high, low):
    path = params_file(tmp_path, ideal, sub2_offset_high=high, sub2_offset_low=low)
    conversions = model.run(path, RAMP, tmp_path)
    assert [c.dout for c in conversions] == [codes.ideal_code(vin) for vin in RAMP]


@pytest.mark.parametrize("high, low", [(0.15, 0.0), (0.0, -0.15)])
def test_stage_2_offset_past_the_redundancy_changes_codes(ideal, tmp_path, high, low):
    path = params_file(tmp_path, ideal, sub2_offset_high=high, sub2_offset_low=low)
    conversions = model.run(path, RAMP, tmp_path)
    wrong = sum(c.dout != codes.ideal_code(vin) for c, vin in zip(conversions, RAMP))
    assert wrong > 10
    assert all(c.dout == c.own_code for c in conversions)


def test_stage_1_noise_sets_the_sndr(ideal, tmp_path):
    count = 4096
    cycles = spectrum.nyquist_cycles(count)
    inputs = spectrum.coherent_inputs(count, cycles)
    quiet = model.run(IDEAL, inputs, tmp_path)
    quantisation = spectrum.MINUS_1_DBFS ** 2 / 2 / 10 ** (spectrum.sndr_db([c.dout for c in quiet], cycles) / 10)

    sigma = 2e-3
    path = params_file(tmp_path, ideal, s1_noise=sigma)
    noisy = model.run(path, inputs, tmp_path, seed=3)
    expected = 10 * math.log10(spectrum.MINUS_1_DBFS ** 2 / 2 / (quantisation + sigma ** 2))
    assert spectrum.sndr_db([c.dout for c in noisy], cycles) == pytest.approx(expected, abs=0.5)


def test_noise_follows_the_seed(ideal, tmp_path):
    path = params_file(tmp_path, ideal, s2_noise=2e-3)
    first = [c.dout for c in model.run(path, RAMP, tmp_path, seed=3)]
    again = [c.dout for c in model.run(path, RAMP, tmp_path, seed=3)]
    other = [c.dout for c in model.run(path, RAMP, tmp_path, seed=4)]
    assert first == again
    assert first != other
