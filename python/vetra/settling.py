# ==============================================================================
# settling.py    Settling figures of an amplify phase
# ==============================================================================
"""Figures of one amplify phase read from its waveforms, and the two-pole
envelope that a loop's unity-gain frequency and phase margin imply."""

import math

from . import spicedata

FULL_SCALE = 0.5            # residue full scale, V
READ_AFTER = 20e-9          # read after the DAC connects, s
FINAL_AFTER = 150e-9        # final value after the DAC connects, s
TAIL_FROM = 0.01            # tail measured from 1 % ...
TAIL_TO = 0.0001            # ... to 0.01 % of full scale
LINEAR_TIME = 18e-9         # amplify time left after 2 ns of slew, s


def rising_edges(trace, level):
    """Times at which the trace rises through level, interpolated."""
    times, values = trace
    edges = []
    for i in range(1, len(times)):
        if values[i - 1] < level <= values[i]:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            edges.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return edges


def envelope_from_future(values):
    """Largest magnitude at or after each sample, which never rises."""
    result = [0.0] * len(values)
    largest = 0.0
    for i in range(len(values) - 1, -1, -1):
        largest = max(largest, abs(values[i]))
        result[i] = largest
    return result


def falls_below(times, envelope, level, after):
    """First time after 'after' at which the envelope falls below level."""
    for i in range(1, len(times)):
        if times[i] > after and envelope[i] < level <= envelope[i - 1]:
            share = (envelope[i - 1] - level) / (envelope[i - 1] - envelope[i])
            return times[i - 1] + share * (times[i] - times[i - 1])
    raise ValueError(f"the error never falls below {level:.3g} V after {after:.4g} s")


def tail_time_constant(times, errors, after, high=TAIL_FROM * FULL_SCALE, low=TAIL_TO * FULL_SCALE):
    """Time constant of the error's envelope between two levels, in s."""
    envelope = envelope_from_future(errors)
    start = falls_below(times, envelope, high, after)
    stop = falls_below(times, envelope, low, start)
    return (stop - start) / math.log(high / low)


def amplify_figures(table):
    """Figures of the last amplify phase from a table with o1p, o1n, sump, sumn, p2 and dac."""
    p2_level = max(table["p2"][1]) / 2
    dac_level = max(table["dac"][1]) / 2
    starts = rising_edges(table["p2"], p2_level)
    if not starts:
        raise ValueError("p2 never rises")
    start = starts[-1]
    connects = [time for time in rising_edges(table["dac"], dac_level) if time > start]
    if not connects:
        raise ValueError("the DAC never connects in the last amplify phase")
    dac = connects[0]
    times = table["o1p"][0]
    if times[-1] < dac + FINAL_AFTER:
        raise ValueError(f"the run ends {times[-1]:.4g} s, before the final value at {dac + FINAL_AFTER:.4g} s")

    def residue(time):
        return spicedata.value_at(table["o1p"], time) - spicedata.value_at(table["o1n"], time)

    read, final = residue(dac + READ_AFTER), residue(dac + FINAL_AFTER)
    residues = [p - n for p, n in zip(table["o1p"][1], table["o1n"][1])]
    window = [i for i, time in enumerate(times) if start <= time <= dac + READ_AFTER]
    summing = max(abs(table["sump"][1][i] - table["sumn"][1][i]) for i in window)
    tail = [i for i, time in enumerate(times) if time >= dac]
    tau = tail_time_constant([times[i] for i in tail], [residues[i] - final for i in tail], dac)
    return {"error_pct": 100 * abs(read - final) / FULL_SCALE, "start_residue_v": residue(start),
            "final_residue_v": final, "summing_max_mv": 1000 * summing, "dac_delay_ns": 1e9 * (dac - start),
            "tail_tau_ns": 1e9 * tau}


def one_pole(crossing_hz, time=LINEAR_TIME):
    """Time constant of an integrator loop and its envelope at 'time'."""
    if crossing_hz <= 0:
        raise ValueError(f"no loop crossing at {crossing_hz:.4g} Hz")
    tau = 1 / (2 * math.pi * crossing_hz)
    return tau, math.exp(-time / tau)


def two_pole(ugf_hz, pm_deg, time=LINEAR_TIME):
    """Time constant of the slower envelope and its size at 'time', for a unit start.

    The loop is taken as an integrator with one more pole, placed so that the
    loop crosses unity at ugf_hz with pm_deg of margin. A margin of 90 degrees
    or more leaves the integrator alone."""
    if ugf_hz <= 0 or not 0 < pm_deg < 180:
        raise ValueError(f"no loop with {ugf_hz:.4g} Hz and {pm_deg:.4g} degrees")
    unity = 2 * math.pi * ugf_hz
    if pm_deg >= 90:
        return one_pole(ugf_hz, time)
    pole = unity * math.tan(math.radians(pm_deg))
    gain = unity * math.sqrt(1 + (unity / pole) ** 2)
    natural = math.sqrt(gain * pole)
    damping = pole / (2 * natural)
    if damping < 1:
        tau = 1 / (damping * natural)
        return tau, math.exp(-time / tau) / math.sqrt(1 - damping ** 2)
    root = math.sqrt(damping ** 2 - 1)
    slow, fast = natural * (damping - root), natural * (damping + root)
    if fast - slow < 1e-9 * fast:
        return 1 / slow, (1 + slow * time) * math.exp(-slow * time)
    return 1 / slow, (fast * math.exp(-slow * time) - slow * math.exp(-fast * time)) / (fast - slow)
