# ==============================================================================
# test_spectrum.py    Coherent inputs and SNDR
# ==============================================================================
import math

import numpy as np
import pytest

from vetra import codes, spectrum

COUNT = 4096


def test_nyquist_cycles_is_the_largest_prime_below_half():
    assert spectrum.nyquist_cycles(4096) == 2039
    assert spectrum.nyquist_cycles(1000) == 499
    assert spectrum.nyquist_cycles(128) == 61


def test_coherent_inputs_reach_minus_1_dbfs():
    cycles = spectrum.nyquist_cycles(COUNT)
    inputs = spectrum.coherent_inputs(COUNT, cycles)
    assert len(inputs) == COUNT
    assert max(inputs) == pytest.approx(0.5 * 10 ** (-1 / 20), rel=1e-4)
    assert min(inputs) == pytest.approx(-0.5 * 10 ** (-1 / 20), rel=1e-4)
    assert max(inputs) < codes.FULL_SCALE / 2


def test_coherent_inputs_refuse_bad_records():
    with pytest.raises(ValueError):
        spectrum.coherent_inputs(COUNT, 2040)              # not prime
    with pytest.raises(ValueError):
        spectrum.coherent_inputs(COUNT, 2053)              # above half
    with pytest.raises(ValueError):
        spectrum.coherent_inputs(COUNT, 2039, amplitude=0.6)
    with pytest.raises(ValueError):
        spectrum.coherent_inputs(10, 3)


def test_quantised_sine_gives_the_8_bit_sndr():
    cycles = spectrum.nyquist_cycles(COUNT)
    record = [codes.ideal_code(vin) for vin in spectrum.coherent_inputs(COUNT, cycles)]
    sndr = spectrum.sndr_db(record, cycles)
    ideal = 6.02 * codes.BITS + 1.76 - 1.0
    assert sndr == pytest.approx(ideal, abs=0.4)


@pytest.mark.parametrize("relative, expected", [(0.01, 40.0), (0.02, 33.98), (0.001, 60.0)])
def test_known_harmonic_sets_the_sndr(relative, expected):
    cycles = spectrum.nyquist_cycles(COUNT)
    n = np.arange(COUNT)
    amplitude = spectrum.MINUS_1_DBFS
    record = (amplitude * np.sin(2 * np.pi * cycles * n / COUNT)
              + relative * amplitude * np.sin(2 * np.pi * 3 * cycles * n / COUNT + 0.3) + 100.0)
    assert spectrum.sndr_db(record, cycles) == pytest.approx(expected, abs=0.01)


def test_known_noise_sets_the_sndr():
    cycles = 1021
    n = np.arange(COUNT)
    sigma = 1e-3
    noise = np.random.default_rng(5).normal(0.0, sigma, COUNT)
    record = 0.4 * np.sin(2 * np.pi * cycles * n / COUNT) + noise
    expected = 10 * math.log10(0.4 ** 2 / 2 / sigma ** 2)
    assert spectrum.sndr_db(record, cycles) == pytest.approx(expected, abs=0.3)


def test_sndr_refuses_garbled_records():
    cycles = spectrum.nyquist_cycles(COUNT)
    record = [codes.ideal_code(vin) for vin in spectrum.coherent_inputs(COUNT, cycles)]
    with pytest.raises(ValueError):
        spectrum.sndr_db([], cycles)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record[:10], cycles)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record[:-1] + [float("nan")], cycles)
    with pytest.raises(ValueError):
        spectrum.sndr_db([record, record], cycles)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record[:-1] + ["x"], cycles)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, 0)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, COUNT // 2)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, 2039.5)
    with pytest.raises(ValueError):
        spectrum.sndr_db([5.0] * COUNT, cycles)            # no signal

