"""Codes, DNL and INL from bit weights, and their rebuild from MCT count pairs."""

from pathlib import Path

import numpy as np

# Self-test reading: 128 cycles, feedback of +-4 LSB
CYCLES = 128
FEEDBACK_LSB = 4.0


def bit_matrix(bits):
    """Rows of code bits, least significant first, for every code 0 .. 2**bits - 1."""
    codes = np.arange(1 << bits)
    return (codes[:, None] >> np.arange(bits)) & 1


def transitions(weights):
    """DAC level at the lower edge of each code 1 .. 2**n - 1, in weight units."""
    weights = np.asarray(weights, dtype=float)
    return bit_matrix(len(weights))[1:] @ weights


def code_widths(weights):
    """Width of each inner code 1 .. 2**n - 2, in weight units."""
    return np.diff(transitions(weights))


def dnl(weights):
    """DNL of the inner codes, end-point LSB."""
    levels = transitions(weights)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return np.diff(levels) / lsb - 1.0


def inl(weights):
    """INL of the transitions 1 .. 2**n - 1, end-point fit."""
    levels = transitions(weights)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return (levels - levels[0]) / lsb - np.arange(len(levels))


def worst(values):
    """Value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst needs finite values")
    return float(values[np.argmax(np.abs(values))])


def mct_widths(weights):
    """V_i = W_i minus the sum of the lower weights."""
    weights = np.asarray(weights, dtype=float)
    lower = np.concatenate(([0.0], np.cumsum(weights)[:-1]))
    return weights - lower


def weights_from_widths(widths):
    """Inverse of mct_widths: W_i = V_i plus the sum of the lower weights."""
    weights = []
    for width in np.asarray(widths, dtype=float):
        weights.append(width + sum(weights))
    return np.array(weights)


def counts_from_width(width_lsb, offset_lsb=0.0):
    """Ideal direct and inverted counts of one MCT reading."""
    scale = CYCLES / (2 * FEEDBACK_LSB)
    return CYCLES / 2 + scale * (width_lsb + offset_lsb), CYCLES / 2 + scale * (offset_lsb - width_lsb)


def width_from_counts(count_direct, count_inverted):
    """Width and integrator offset in LSB from a count pair."""
    scale = CYCLES / (2 * FEEDBACK_LSB)
    width = (np.asarray(count_direct, float) - np.asarray(count_inverted, float)) / (2 * scale)
    offset = (np.asarray(count_direct, float) + np.asarray(count_inverted, float) - CYCLES) / (2 * scale)
    return width, offset


def incremental_count(input_lsb, cycles=CYCLES, feedback_lsb=FEEDBACK_LSB, start=0.0):
    """Count of high decisions of a first-order incremental reading of a constant input."""
    state, count = start, 0
    for _ in range(cycles):
        high = state > 0
        count += high
        state += input_lsb - (feedback_lsb if high else -feedback_lsb)
    return count


def read_codes(path):
    """A code file: 'bits = N', 'samples = M', then M integer codes, one a line."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = {}
    for line in lines[:2]:
        name, _, value = line.partition("=")
        header[name.strip()] = value.strip()
    try:
        bits, samples = int(header["bits"]), int(header["samples"])
        codes = np.array([int(line) for line in lines[2:]])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: not a code file ({error})") from None
    if len(codes) != samples:
        raise ValueError(f"{path}: {len(codes)} codes where the header gives {samples}")
    if codes.size and (codes.min() < 0 or codes.max() >= 1 << bits):
        raise ValueError(f"{path}: a code lies outside {bits} bits")
    return bits, codes


def histogram_dnl(codes, bits):
    """DNL of the inner codes from a ramp histogram, end codes dropped."""
    hits = np.bincount(codes, minlength=1 << bits)[1:-1].astype(float)
    if hits.sum() == 0:
        raise ValueError("the histogram has no inner codes")
    return hits / hits.mean() - 1.0
