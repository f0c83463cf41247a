"""MSB reading on transistors against the model at one corner."""

import numpy as np

from shemta import corner as corners
from shemta import model

SEED = 1
MSB = 9
READINGS = ("direct", "inverted")


def reading_deck(corner, reading):
    """The agree deck with the converter and a controller that starts the given reading."""
    return corners.cosim_deck(corner, corners.ROOT / "benches" / "agree.sp", corner.folder / reading,
                              corners.ROOT / "build" / f"agree_{reading}.vvp")


def main():
    corner = corners.corner_from_environment()
    print(f"agree at {corner.name}")

    # Start both readings and the block benches together
    readings = {}
    for reading in READINGS:
        deck = reading_deck(corner, reading)
        readings[reading] = (corners.start(deck), deck)
    blocks = corners.start_blocks(corner)

    # Predict the pair from the model, with the widths of the pattern steps
    figures, array = corners.finish_blocks(blocks)
    parameters, _ = corners.parameters(corner, figures, array.rebuilt)
    direct_width, inverted_width = array.direct_widths[MSB], array.inverted_widths[MSB]
    rng = np.random.default_rng(SEED)
    pair = model.read_pair(direct_width, parameters, rng, inverted_width_lsb=inverted_width)
    model_direct, model_inverted = (int(count[0]) for count in pair)
    continuous = model.continuous_pair(direct_width, parameters, inverted_width_lsb=inverted_width)
    print(f"MSB width {direct_width:.4f} LSB direct and {inverted_width:.4f} LSB inverted, from the pattern steps")
    print(f"model_count_d = {model_direct}")
    print(f"model_count_i = {model_inverted}")
    print(f"model_continuous_d = {continuous[0]:.3f}")
    print(f"model_continuous_i = {continuous[1]:.3f}")

    # Read the transistor pair
    results = {reading: corners.finish(*run) for reading, run in readings.items()}
    direct = corners.figure(results["direct"], "count_d", "agree direct")
    inverted = corners.figure(results["inverted"], "count_i", "agree inverted")
    margin = min(corners.figure(results[reading], "margin_ns", f"agree {reading}") for reading in READINGS)
    print(f"count_d = {direct:.0f}")
    print(f"count_i = {inverted:.0f}")
    print(f"count_diff = {abs((direct - inverted) - (model_direct - model_inverted)):.0f}")
    print(f"margin_ns = {margin:.3f}")


if __name__ == "__main__":
    corners.run_command(main, "agree")
