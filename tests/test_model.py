"""Tests of the behavioural model with known answers."""

import numpy as np
import pytest

from shemta import linearity, model

BINARY = 2.0 ** np.arange(10)
UNIT = model.mim_farad(7.2, 7.2)


def ideal(**changes):
    return model.Parameters(weights=BINARY, **changes)


def test_one_lsb_width_reads_80_and_48():
    direct, inverted = model.read_pair(1.0, ideal())
    assert (direct[0], inverted[0]) == (80, 48)


def test_offset_of_one_lsb_adds_16_to_both_counts():
    direct, inverted = model.read_pair(1.0, ideal(offset_lsb=1.0))
    assert (direct[0], inverted[0]) == (96, 64)


def test_negative_width_swaps_the_counts():
    direct, inverted = model.read_pair(-1.0, ideal())
    assert (direct[0], inverted[0]) == (48, 80)


def test_leak_at_40_db_follows_the_leaky_integrator():
    leak = model.leak_per_cycle(40.0, reset_farad=36 * UNIT, cf_farad=2 * UNIT)
    assert leak == pytest.approx(0.18)
    parameters = ideal(leak=leak)
    count, states = model.read(1.0, parameters, trace=True)

    # Sum the state equation over the reading
    high = count[0]
    expected = 1.0 * model.CYCLES - parameters.feedback_lsb * (2 * high - model.CYCLES)
    assert states[-1, 0] - states[0, 0] + leak * states[:-1, 0].sum() == pytest.approx(expected)
    assert count[0] == 77


def test_feedback_ratio_follows_the_kit_law():
    ratio = model.mim_farad(3.6, 3.6) / model.mim_farad(7.2, 7.2)
    assert ratio == pytest.approx(0.2537, abs=1e-4)
    assert model.feedback_lsb(model.mim_farad(3.6, 3.6), UNIT) == pytest.approx(4 * ratio / 0.25)


def test_offset_of_3_9_mv_is_about_2_lsb():
    assert model.offset_lsb(3.9e-3, 32 * UNIT, UNIT) == pytest.approx(1.997, abs=1e-3)


def test_no_mismatch_keeps_the_measured_weights():
    rng = np.random.default_rng(1)
    weights = model.mismatched_weights(BINARY, rng, 3, unit_sigma=0.0)
    assert np.allclose(weights, BINARY)


def test_msb_spread_follows_its_16_units():
    rng = np.random.default_rng(1)
    sigma = model.mim_sigma(7.2, 7.2)
    weights = model.mismatched_weights(BINARY, rng, 20000, sigma)
    # two sides of 16 units each
    assert np.std(weights[:, 9] / 512) == pytest.approx(sigma / np.sqrt(32), rel=0.05)


def test_rebuild_finds_a_wide_msb():
    weights = BINARY.copy()
    weights[9] += 0.5
    widths = linearity.mct_widths(weights)
    direct, inverted = model.read_pair(widths, ideal())
    rebuilt = model.rebuilt_inl(direct, inverted)
    assert np.max(np.abs(rebuilt - linearity.inl(weights))) < 1 / 16


def test_clip_flags_a_count_next_to_a_rail():
    assert model.clipped(np.array([127, 64]), np.array([64, 64])).tolist() == [True, False]


def test_noiseless_conversion_is_the_floor_of_the_input():
    rng = np.random.default_rng(1)
    level = np.array([0.5, 1.5, 511.2, 512.7, 1022.9])
    assert model.convert(level, ideal(), rng).tolist() == [0, 1, 511, 512, 1022]


def test_ideal_quantiser_sndr_is_about_62_db():
    rng = np.random.default_rng(1)
    assert model.sine_sndr_db(ideal(), rng) == pytest.approx(61.96, abs=0.3)


def test_an_instance_with_a_clipped_pair_fails():
    rng = np.random.default_rng(1)
    errors, direct, _, clips = model.self_test(BINARY, ideal(offset_lsb=4.5), rng)
    assert clips[0] > 0 and errors[0] == model.FAILED_LSB


def test_widest_allowed_msb_at_the_offset_limit_does_not_clip():
    # feedback and offset charge of the model bench at tt: CsR 20.02 fF, unit 79.70 fF,
    # 2800 fF reset in phi1, 3.9 mV of OTA offset
    parameters = ideal(feedback_lsb=4.0185, offset_lsb=2.193, leak=0.0055)
    for offset in (2.193, -2.193):
        direct, inverted = model.read_pair(1.75, model.replace(parameters, offset_lsb=offset))
        assert not model.clipped(direct, inverted)[0]


def test_continuous_pair_of_one_lsb_is_80_and_48():
    assert model.continuous_pair(1.0, ideal()) == pytest.approx((80.0, 48.0))
    assert model.continuous_pair(1.0, ideal(offset_lsb=0.25)) == pytest.approx((84.0, 52.0))


def test_inverted_width_reads_apart_from_the_direct_one():
    direct, inverted = model.read_pair(1.0, ideal(), inverted_width_lsb=0.5)
    assert (direct[0], inverted[0]) == (80, 56)
    assert model.continuous_pair(1.0, ideal(), inverted_width_lsb=0.5) == pytest.approx((80.0, 56.0))
