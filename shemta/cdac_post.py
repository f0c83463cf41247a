"""DNL and INL of the array from the weights that the cdac bench wrote."""

import os
import sys
from pathlib import Path

import numpy as np

from shemta import linearity

BITS = 10


def read_named(path, names):
    """Values of the given names from 'name value' lines, each exactly once."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}: cannot read '{line}'")
        if words[0] in found:
            raise ValueError(f"{path}: {words[0]} appears twice")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise ValueError(f"{path}: cannot read '{line}'") from None
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    values = np.array([found[name] for name in names])
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    return values


def read_steps(path):
    """Ten single-bit steps and the termination step on X, in volt."""
    steps = read_named(path, [f"step{i}" for i in range(BITS)] + ["step_term"])
    if steps.min() <= 0:
        raise ValueError(f"{path}: a step is not a positive number")
    return steps


def read_weights(path):
    """Bit weights, the steps normalised to a span of 1024 LSB."""
    steps = read_steps(path)
    return steps[:BITS] * (1 << BITS) / steps.sum()


def read_pattern_widths(path, weights_path):
    """Direct and inverted width of every transition from its pattern step, in LSB.

    The steps are normalised as the bit weights are, by the single-bit steps of the
    cdac bench at the same corner. The direct step moves X down for a positive width.
    """
    lsb_volt = read_steps(weights_path).sum() / (1 << BITS)
    direct = -read_named(path, [f"direct{i}" for i in range(BITS)]) / lsb_volt
    inverted = read_named(path, [f"inverted{i}" for i in range(BITS)]) / lsb_volt
    return direct, inverted


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", "."), "weights.txt")
    print(f"reading {path}")
    weights = read_weights(path)
    for bit, weight in enumerate(weights):
        print(f"weight{bit} = {weight:.5f}")
    print(f"dnl_max_lsb = {abs(linearity.worst(linearity.dnl(weights))):.5f}")
    print(f"inl_max_lsb = {abs(linearity.worst(linearity.inl(weights))):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"cdac_post: {error}")
