"""Tests of the linearity product code."""

import numpy as np
import pytest

from shemta import cdac_post, linearity

NOMINAL_4BIT = [1.0, 2.0, 4.0, 8.0]


def four_bit_wide_w2():
    weights = list(NOMINAL_4BIT)
    weights[2] *= 1.5
    return weights


def test_codes_3_and_11_three_units_wide():
    widths = linearity.code_widths(four_bit_wide_w2())
    # widths start at code 1
    assert widths[3 - 1] == pytest.approx(3.0)
    assert widths[11 - 1] == pytest.approx(3.0)
    assert widths[4 - 1] == pytest.approx(1.0)


def test_nominal_array_is_linear():
    weights = 2.0 ** np.arange(10)
    assert np.allclose(linearity.dnl(weights), 0.0)
    assert np.allclose(linearity.inl(weights), 0.0)


def test_msb_error_shows_at_mid_scale():
    weights = 2.0 ** np.arange(10)
    weights[9] += 1.0
    dnl = linearity.dnl(weights)
    # the jump sits between codes 511 and 512, so at index 510 of the inner codes
    assert np.argmax(np.abs(dnl)) == 510
    assert dnl[510] == pytest.approx(1.0, abs=0.01)


def test_worst_in_both_orders():
    assert linearity.worst([-0.9, 0.2, 0.5]) == pytest.approx(-0.9)
    assert linearity.worst([0.5, 0.2, -0.9]) == pytest.approx(-0.9)
    assert linearity.worst([0.7, -0.1, 0.3]) == pytest.approx(0.7)
    assert linearity.worst([0.3, -0.1, 0.7]) == pytest.approx(0.7)


def test_worst_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        linearity.worst([])
    with pytest.raises(ValueError):
        linearity.worst([0.1, float("nan")])


def test_widths_and_weights_round_trip():
    weights = np.array([1.02, 1.97, 4.05, 7.9, 16.1, 31.8, 64.3, 127.5, 256.4, 511.2])
    widths = linearity.mct_widths(weights)
    assert widths[1] == pytest.approx(1.97 - 1.02)
    assert np.allclose(linearity.weights_from_widths(widths), weights)


def test_rebuilt_inl_equals_direct_inl():
    rng = np.random.default_rng(7)
    weights = 2.0 ** np.arange(10) * (1 + 0.003 * rng.standard_normal(10))
    rebuilt = linearity.weights_from_widths(linearity.mct_widths(weights))
    assert np.allclose(linearity.inl(rebuilt), linearity.inl(weights))


def test_plus_one_lsb_width_counts_80_and_48():
    assert linearity.counts_from_width(1.0) == pytest.approx((80.0, 48.0))
    direct = linearity.incremental_count(1.0)
    inverted = linearity.incremental_count(-1.0)
    assert (direct, inverted) == (80, 48)
    width, offset = linearity.width_from_counts(direct, inverted)
    assert width == pytest.approx(1.0)
    assert offset == pytest.approx(0.0)


def test_offset_cancels_in_the_pair():
    direct = linearity.incremental_count(0.5 + 1.25)
    inverted = linearity.incremental_count(1.25 - 0.5)
    width, offset = linearity.width_from_counts(direct, inverted)
    assert width == pytest.approx(0.5, abs=1 / 16)
    assert offset == pytest.approx(1.25, abs=1 / 16)


def test_code_file_reads(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("bits = 4\nsamples = 3\n1\n7\n15\n")
    bits, codes = linearity.read_codes(path)
    assert bits == 4
    assert list(codes) == [1, 7, 15]


def test_truncated_code_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("bits = 4\nsamples = 5\n1\n7\n15\n")
    with pytest.raises(ValueError, match="3 codes"):
        linearity.read_codes(path)


def test_garbled_code_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("bits = 4\nsamples = 2\n1\n7x\n")
    with pytest.raises(ValueError):
        linearity.read_codes(path)
    path.write_text("bits = 4\nsamples = 1\n16\n")
    with pytest.raises(ValueError, match="outside"):
        linearity.read_codes(path)


def test_histogram_dnl_of_a_ramp():
    codes = np.repeat(np.arange(16), 10)
    codes = np.concatenate([codes, np.full(10, 5)])
    dnl = linearity.histogram_dnl(codes, 4)
    assert dnl[5 - 1] == pytest.approx(20 / (150 / 14) - 1)


def test_weights_file_reads(tmp_path):
    path = tmp_path / "weights.txt"
    lines = [f"step{i} {2.0 ** i * 1e-3}" for i in range(10)] + ["step_term 1e-3"]
    path.write_text("\n".join(lines) + "\n")
    assert np.allclose(cdac_post.read_weights(path), 2.0 ** np.arange(10))


def test_weights_file_missing_step_fails(tmp_path):
    path = tmp_path / "weights.txt"
    path.write_text("\n".join(f"step{i} {2.0 ** i}" for i in range(9)) + "\n")
    with pytest.raises(ValueError, match="step9"):
        cdac_post.read_weights(path)


def test_weights_file_garbled_fails(tmp_path):
    path = tmp_path / "weights.txt"
    path.write_text("step0 1.0 extra\n")
    with pytest.raises(ValueError, match="cannot read"):
        cdac_post.read_weights(path)


def write_binary_steps(path):
    lines = [f"step{i} {2.0 ** i * 1e-3}" for i in range(10)] + ["step_term 1e-3"]
    path.write_text("\n".join(lines) + "\n")


def test_pattern_widths_normalise_by_the_single_bit_steps(tmp_path):
    weights = tmp_path / "weights.txt"
    write_binary_steps(weights)
    steps = tmp_path / "steps.txt"
    lines = [f"direct{i} {-(1.0 + i / 10) * 1e-3}" for i in range(10)]
    lines += [f"inverted{i} {(1.0 - i / 100) * 1e-3}" for i in range(10)]
    steps.write_text("\n".join(lines) + "\n")
    direct, inverted = cdac_post.read_pattern_widths(steps, weights)
    assert direct == pytest.approx(1.0 + np.arange(10) / 10)
    assert inverted == pytest.approx(1.0 - np.arange(10) / 100)


def test_pattern_widths_missing_direction_fails(tmp_path):
    weights = tmp_path / "weights.txt"
    write_binary_steps(weights)
    steps = tmp_path / "steps.txt"
    steps.write_text("\n".join(f"direct{i} -1e-3" for i in range(10)) + "\n")
    with pytest.raises(ValueError, match="inverted0"):
        cdac_post.read_pattern_widths(steps, weights)


def test_pattern_widths_repeated_or_garbled_line_fails(tmp_path):
    weights = tmp_path / "weights.txt"
    write_binary_steps(weights)
    steps = tmp_path / "steps.txt"
    lines = [f"direct{i} -1e-3" for i in range(10)] + [f"inverted{i} 1e-3" for i in range(10)]
    steps.write_text("\n".join(lines + ["direct3 -2e-3"]) + "\n")
    with pytest.raises(ValueError, match="twice"):
        cdac_post.read_pattern_widths(steps, weights)
    steps.write_text("\n".join(lines[:-1] + ["inverted9 nan"]) + "\n")
    with pytest.raises(ValueError, match="not finite"):
        cdac_post.read_pattern_widths(steps, weights)
