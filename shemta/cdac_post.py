"""DNL and INL of the array from the weights that the cdac bench wrote."""

import os
import sys
from pathlib import Path

import numpy as np

from shemta import linearity

BITS = 10


def read_weights(path):
    """Ten bit steps and the termination step, from 'name value' lines."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}: cannot read '{line}'")
        found[words[0]] = float(words[1])
    names = [f"step{i}" for i in range(BITS)] + ["step_term"]
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    steps = np.array([found[name] for name in names])
    if not np.all(np.isfinite(steps)) or steps.min() <= 0:
        raise ValueError(f"{path}: a step is not a positive number")
    return steps[:BITS] * (1 << BITS) / steps.sum()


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
