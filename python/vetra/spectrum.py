# ==============================================================================
# spectrum.py    Coherent sine inputs and SNDR of output codes
# ==============================================================================
import math

import numpy as np

from vetra import codes

MINUS_1_DBFS = codes.FULL_SCALE / 2 * 10 ** (-1 / 20)      # V peak, differential
MIN_COUNT    = 64


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def nyquist_cycles(count):
    """The largest prime number of cycles below count / 2."""
    if not isinstance(count, int) or count < MIN_COUNT:
        raise ValueError(f"count {count}, expected an integer of at least {MIN_COUNT}")
    cycles = (count - 1) // 2
    while not (is_prime(cycles) and count % cycles):
        cycles -= 1
    return cycles


def check_cycles(count, cycles):
    if not isinstance(cycles, (int, np.integer)) or isinstance(cycles, bool):
        raise ValueError(f"cycles {cycles!r} is not an integer")
    if not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles, expected 1 to below {count} / 2")


def coherent_inputs(count, cycles, amplitude=MINUS_1_DBFS):
    """count samples of a sine of amplitude (V peak) over a prime number of cycles."""
    if not isinstance(count, int) or count < MIN_COUNT:
        raise ValueError(f"count {count}, expected an integer of at least {MIN_COUNT}")
    check_cycles(count, cycles)
    if not is_prime(cycles) or count % cycles == 0:
        raise ValueError(f"{cycles} cycles is not a prime prime to {count}")
    if not 0 < amplitude <= codes.FULL_SCALE / 2:
        raise ValueError(f"amplitude {amplitude} V outside the full scale")
    return [amplitude * math.sin(2 * math.pi * cycles * n / count) for n in range(count)]


def sndr_db(samples, cycles):
    """Signal to noise and distortion of a coherent record.

    The signal is the one bin at cycles; noise and distortion are every
    other bin but DC."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < MIN_COUNT:
        raise ValueError(f"expected a 1-D record of at least {MIN_COUNT} samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not finite")
    check_cycles(values.size, cycles)

    # One-sided power: bins other than DC and Nyquist stand for two
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:(values.size + 1) // 2] *= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if not signal > 0:
        raise ValueError("no signal in the signal bin")
    if not rest > 0:
        raise ValueError("no noise or distortion, the SNDR is undecided")
    return 10 * math.log10(signal / rest)
