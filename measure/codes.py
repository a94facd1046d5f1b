"""Converter transfer: ideal codes, staircase error after gain and offset, code changes."""

import math

from measure.linefit import departures

BOTTOM_V = 0.4
SPAN_V = 1.0
CODES = 1024


def ideal_code(vin):
    """Code whose centre lies at vin, as a real number (0.4 V is the lower edge of code 0)."""
    return (vin - BOTTOM_V) / SPAN_V * CODES - 0.5


def pair_codes(inputs, codes):
    """The first len(inputs) codes, one a conversion; too few is an error."""
    if len(codes) < len(inputs):
        raise ValueError(f"{len(inputs)} conversions were run but {len(codes)} codes were logged")
    return [code for _, code in codes[: len(inputs)]]


def staircase_errors(inputs, codes):
    """Each code's error in LSB against ideal, after gain and offset are removed."""
    return departures([ideal_code(v) for v in inputs], codes)


def rms_change(reference, codes):
    """Rms difference in LSB of codes against one reference code."""
    if not codes:
        raise ValueError("no codes to compare")
    return math.sqrt(sum((c - reference) ** 2 for c in codes) / len(codes))


def is_monotonic(inputs, codes):
    """True when the codes never fall as the input rises."""
    order = sorted(range(len(inputs)), key=lambda k: inputs[k])
    ordered = [codes[k] for k in order]
    return all(b >= a for a, b in zip(ordered, ordered[1:]))
