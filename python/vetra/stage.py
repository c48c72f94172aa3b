# ==============================================================================
# stage.py    Stage-1 gain, jump and trim figures
# ==============================================================================
"""The residue is Vout = (2 + e)k Vin - (1 + e)k D Vref, so the slope against
Vin is the gain G and the step between two forced decisions is the jump J."""

VREF = 0.5                  # VREFP - VREFN, V
TRIM_CODES = 32
CARRIES    = (8, 16, 24)    # codes whose carry switches the most bits


def gain(residue_high, residue_low, input_high, input_low):
    """Slope of the residue between two inputs with one decision."""
    if input_high == input_low:
        raise ValueError("the two inputs are equal")
    return (residue_high - residue_low) / (input_high - input_low)


def jump(residue_minus, residue_plus):
    """J from the residues of one input with D forced to -1 and to +1."""
    return (residue_minus - residue_plus) / (2 * VREF)


def trim_jump(residue_zero, residue_plus):
    """J from the residues of one input with D forced to 0 and to +1, as the trim reads it."""
    return (residue_zero - residue_plus) / VREF


def gain_error_pct(value):
    return (value / 2 - 1) * 100


def range_figures(gains):
    """inside, span, step and largest carry step in % from {code: gain}; needs codes 0, 15, 16 and 31."""
    for code in (0, 15, 16, 31):
        if code not in gains:
            raise ValueError(f"no gain at trim code {code}")
    low, high = gains[0], gains[31]
    span = (high - low) / 2 * 100
    inside = min(high - 2, 2 - low) / 2 * 100
    return {"inside_pct": inside, "span_pct": span, "step_pct": span / (TRIM_CODES - 1),
            "largest_step_pct": max(carry_steps(gains).values(), key=abs), "untrimmed_error_pct": gain_error_pct(gains[16])}


def carry_steps(gains):
    """{code: step in %} into each binary carry (8, 16, 24) read on both sides; needs 15 and 16."""
    if 15 not in gains or 16 not in gains:
        raise ValueError("no gains at trim codes 15 and 16")
    return {after: (gains[after] - gains[after - 1]) / 2 * 100 for after in CARRIES if after in gains and after - 1 in gains}


def parse_codes(text):
    """Distinct trim codes from a list such as "0 7 8 15"."""
    try:
        found = [int(word) for word in text.split()]
    except ValueError:
        raise ValueError(f"{text!r} is not a list of trim codes") from None
    if not found or len(set(found)) != len(found) or any(not 0 <= code < TRIM_CODES for code in found):
        raise ValueError(f"{text!r} is not a list of distinct trim codes 0 to 31")
    return found


def memory_pct(after_high, after_low, previous_high, previous_low):
    """Change of one input's residue in % of the change of the residue before it."""
    if previous_high == previous_low:
        raise ValueError("the two previous residues are equal")
    return abs(after_high - after_low) / abs(previous_high - previous_low) * 100


def shift_pct(reference, readings):
    """Largest departure of the readings of one input from its reference, in % of the reference."""
    if not readings or reference == 0:
        raise ValueError("no readings, or a zero reference")
    return max(abs(reading - reference) for reading in readings) / abs(reference) * 100
