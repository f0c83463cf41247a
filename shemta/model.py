"""Behavioural model of the converter and its self-test."""

from dataclasses import dataclass, replace

import numpy as np

from shemta import linearity

BITS = 10
CYCLES = linearity.CYCLES
BOLTZMANN = 1.380649e-23

# Array and integrator
UNITS_IN_SPAN = 32          # unit capacitors behind the full span of one side
SPAN_VOLT = 1.0             # bottom-plate swing of one side, vrefn to vrefp
FEEDBACK_VOLT = 0.5         # CsR bottom-plate step, vcm to a reference
MSB_UNITS = (1, 2, 4, 8, 16)
LSB_UNITS = (1, 2, 4, 8, 16)
BRIDGE_UNITS = 2
SHUNT_UNITS = 28
LSB_NODE_UNITS = 62         # everything on A but the bridge, in units

# Kit's MIM law (cap_cmim), typical area term; corners take theirs from the kit
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
MIM_MISMATCH_UM = 0.01      # relative sigma times sqrt(area in um2)

# A clipped pair only says that the width lies beyond the reading's full scale
FAILED_LSB = linearity.FEEDBACK_LSB


@dataclass(frozen=True)
class Parameters:
    """Everything the model needs at one corner, in LSB of one side's charge."""

    weights: np.ndarray                 # ten bit weights, span of 1024
    feedback_lsb: float = 4.0           # CsR charge per cycle
    leak: float = 0.0                   # fraction of the integrator state lost per cycle
    offset_lsb: float = 0.0             # integrator offset charge per cycle
    threshold_lsb: float = 0.0          # test comparator offset, referred to the state
    decision_noise_lsb: float = 0.0     # test comparator noise, referred to the state
    reset_noise_lsb: float = 0.0        # kT/C of the resets, per cycle
    sar_noise_lsb: float = 0.0          # SAR comparator noise referred to the input
    sampling_noise_lsb: float = 0.0     # kT/C of sampling referred to the input


# Capacitance

def mim_farad(width_um, length_um, area_f_per_um2=MIM_AREA_F_PER_UM2):
    """Capacitance of one cap_cmim, area and perimeter terms."""
    area = width_um * length_um * area_f_per_um2
    return area + 2 * (width_um + length_um) * MIM_PERIMETER_F_PER_UM


def mim_sigma(width_um, length_um):
    """Relative one-sigma mismatch of one cap_cmim."""
    return MIM_MISMATCH_UM / np.sqrt(width_um * length_um)


def lsb_coulomb(unit_farad):
    """Charge of one LSB on one side."""
    return unit_farad * SPAN_VOLT / UNITS_IN_SPAN


# Parameters from block figures

def feedback_lsb(csr_farad, unit_farad):
    """CsR charge of one feedback step, in LSB."""
    return csr_farad * FEEDBACK_VOLT / lsb_coulomb(unit_farad)


def leak_per_cycle(gain_db, reset_farad, cf_farad):
    """Charge lost each phi1, because the summing node's error is reset with X."""
    gain = 10 ** (gain_db / 20)
    return reset_farad / (gain * cf_farad)


def offset_lsb(offset_volt, reset_farad, unit_farad):
    """Charge that a differential OTA offset puts on each side every phi2."""
    return 0.5 * offset_volt * reset_farad / lsb_coulomb(unit_farad)


def state_lsb(output_volt, cf_farad, unit_farad):
    """Integrator state of a differential output voltage."""
    return 0.5 * output_volt * cf_farad / lsb_coulomb(unit_farad)


def reset_noise_lsb(reset_farad, unit_farad, kelvin):
    """Differential kT/C of one reset of X, per side."""
    return np.sqrt(BOLTZMANN * kelvin * reset_farad / 2) / lsb_coulomb(unit_farad)


def sampling_noise_lsb(total_farad, unit_farad, kelvin):
    """Differential kT/C of sampling, referred to the input."""
    signal_farad = UNITS_IN_SPAN * unit_farad
    return np.sqrt(BOLTZMANN * kelvin * total_farad / 2) / (signal_farad * SPAN_VOLT / 1024)


def sar_noise_lsb(noise_volt, total_farad, unit_farad):
    """Comparator noise on X, referred to the input through the attenuation of X."""
    attenuation = UNITS_IN_SPAN * unit_farad / total_farad
    return noise_volt / attenuation / (2 * SPAN_VOLT / 1024)


# Mismatch

def unit_errors(rng, instances, unit_sigma):
    """Relative errors of every unit of one side, for each instance."""
    count = sum(MSB_UNITS) + sum(LSB_UNITS) + 1 + BRIDGE_UNITS + SHUNT_UNITS
    return rng.normal(0.0, unit_sigma, size=(instances, count))


def weight_factors(errors):
    """Each bit's weight over its nominal, from one side's unit errors."""
    cursor = 0
    msb = []
    for units in MSB_UNITS:
        msb.append(1 + errors[:, cursor:cursor + units].mean(axis=1))
        cursor += units
    lsb = []
    for units in LSB_UNITS:
        lsb.append(1 + errors[:, cursor:cursor + units].sum(axis=1) / units)
        cursor += units
    termination = 1 + errors[:, cursor]
    cursor += 1
    bridge = BRIDGE_UNITS + errors[:, cursor:cursor + BRIDGE_UNITS].sum(axis=1)
    cursor += BRIDGE_UNITS
    shunt = errors[:, cursor:cursor + SHUNT_UNITS].sum(axis=1)

    # Divide the LSB array's charge by the bridge
    lsb_units = np.array(LSB_UNITS, dtype=float)
    node = LSB_NODE_UNITS + (np.stack(lsb, axis=1) - 1) @ lsb_units + (termination - 1) + shunt
    division = bridge / (node + bridge) * (LSB_NODE_UNITS + BRIDGE_UNITS) / BRIDGE_UNITS
    factors = [factor * division for factor in lsb] + msb
    return np.stack(factors, axis=1)


def mismatched_weights(weights, rng, instances, unit_sigma):
    """Weights of mismatched instances around measured ones, both sides drawn."""
    positive = weight_factors(unit_errors(rng, instances, unit_sigma))
    negative = weight_factors(unit_errors(rng, instances, unit_sigma))
    return np.asarray(weights)[None, :] * (positive + negative) / 2


# Self-test reading

def read(width_lsb, parameters, rng=None, cycles=CYCLES, trace=False):
    """Count of high decisions of one incremental reading, for arrays of widths."""
    width = np.atleast_1d(np.asarray(width_lsb, dtype=float))
    offset = np.broadcast_to(np.asarray(parameters.offset_lsb, dtype=float), width.shape)
    threshold = np.broadcast_to(np.asarray(parameters.threshold_lsb, dtype=float), width.shape)
    state = np.zeros_like(width)
    count = np.zeros(width.shape, dtype=int)
    states = []

    for _ in range(cycles):
        states.append(state.copy())

        # Decide at the start of phi1
        seen = state
        if rng is not None and parameters.decision_noise_lsb > 0:
            seen = state + rng.normal(0.0, parameters.decision_noise_lsb, width.shape)
        high = seen > threshold
        count += high

        # Integrate input and feedback in phi2
        feedback = np.where(high, -parameters.feedback_lsb, parameters.feedback_lsb)
        state = (1 - parameters.leak) * state + width + offset + feedback
        if rng is not None and parameters.reset_noise_lsb > 0:
            state = state + rng.normal(0.0, parameters.reset_noise_lsb, width.shape)

    if trace:
        states.append(state.copy())
        return count, np.array(states)
    return count


def read_pair(width_lsb, parameters, rng=None, inverted_width_lsb=None):
    """Direct and inverted counts of one transition.

    The inverted reading moves the complemented patterns, whose width can differ
    slightly from the direct one on transistors.
    """
    width = np.asarray(width_lsb, dtype=float)
    inverted = width if inverted_width_lsb is None else np.asarray(inverted_width_lsb, dtype=float)
    return read(width, parameters, rng), read(-inverted, parameters, rng)


def continuous_pair(width_lsb, parameters, inverted_width_lsb=None):
    """Direct and inverted counts of a lossless reading, before rounding to decisions."""
    inverted = width_lsb if inverted_width_lsb is None else inverted_width_lsb
    scale = CYCLES / (2 * parameters.feedback_lsb)
    offset = np.mean(parameters.offset_lsb)
    return CYCLES / 2 + scale * (width_lsb + offset), CYCLES / 2 + scale * (offset - inverted)


def rebuilt_inl(count_direct, count_inverted):
    """INL from ten count pairs, by the firmware's own code."""
    widths, _ = linearity.width_from_counts(count_direct, count_inverted)
    return linearity.inl(linearity.weights_from_widths(widths))


def clipped(count_direct, count_inverted):
    """Pairs that the controller flags, at or next to a rail."""
    counts = np.stack([count_direct, count_inverted])
    return np.any((counts <= 1) | (counts >= CYCLES - 1), axis=0)


def self_test(weights, parameters, rng):
    """RMS difference of rebuilt and all-code INL for each row of weights."""
    weights = np.atleast_2d(weights)
    instances = len(weights)
    widths = np.array([linearity.mct_widths(row) for row in weights])
    direct = np.zeros((instances, BITS), dtype=int)
    inverted = np.zeros((instances, BITS), dtype=int)

    # Read the transitions from the MSB down, as the controller does
    for bit in reversed(range(BITS)):
        direct[:, bit], inverted[:, bit] = read_pair(widths[:, bit], parameters, rng)

    # Count an instance with a clipped pair as failed at the reading's full scale
    errors = np.zeros(instances)
    clips = np.zeros(instances, dtype=int)
    for index in range(instances):
        clips[index] = clipped(direct[index], inverted[index]).sum()
        if clips[index]:
            errors[index] = FAILED_LSB
            continue
        rebuilt = rebuilt_inl(direct[index], inverted[index])
        true = linearity.inl(weights[index])
        errors[index] = np.sqrt(np.mean((rebuilt - true) ** 2))
        if not np.isfinite(errors[index]):
            raise ValueError(f"instance {index}: the counts give no INL")
    return errors, direct, inverted, clips


# Conversion

def convert(input_lsb, parameters, rng):
    """SAR codes of inputs on a 0 .. 1024 LSB scale, with sampling and decision noise."""
    level = np.asarray(input_lsb, dtype=float)
    level = level + rng.normal(0.0, parameters.sampling_noise_lsb, level.shape)
    code = np.zeros(level.shape, dtype=int)
    weights = np.asarray(parameters.weights, dtype=float)

    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        dac = ((trial[..., None] >> np.arange(BITS)) & 1) @ weights
        noise = rng.normal(0.0, parameters.sar_noise_lsb, level.shape)
        code = np.where(level + noise > dac, trial, code)
    return code


def sndr_db(codes, cycles):
    """SNDR of a coherent sine record, all other bins counted as noise and distortion."""
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    return 10 * np.log10(signal / rest)


def sine_sndr_db(parameters, rng, samples=4096, cycles=1021, amplitude_lsb=511.0):
    """SNDR of a coherent full-scale sine through the model."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    level = 512.0 + amplitude_lsb * np.sin(phase)
    return sndr_db(convert(level, parameters, rng), cycles)


def with_weights(parameters, weights):
    """The same corner with other weights."""
    return replace(parameters, weights=np.asarray(weights, dtype=float))
