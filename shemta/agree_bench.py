"""MSB reading on transistors against the model at one corner."""

import numpy as np

from shemta import corner as corners
from shemta import linearity, model

SEED = 1
READINGS = ("direct", "inverted")


def reading_deck(corner, reading):
    """The agree deck with the converter and a controller that starts the given reading."""
    folder = corner.folder / reading
    folder.mkdir(parents=True, exist_ok=True)
    vvp = corners.copy_file(corners.ROOT / "build" / f"agree_{reading}.vvp", folder)
    controller = (corners.ROOT / "spice" / "controller.sp").read_text()
    if "$ROOT/build/controller.vvp" not in controller:
        raise RuntimeError("spice/controller.sp names no $ROOT/build/controller.vvp")
    controller = controller.replace("$ROOT/build/controller.vvp", f"./{vvp.name}")
    converter = (corners.ROOT / "spice" / "adc.sp").read_text()
    return corners.write_deck(corners.ROOT / "benches" / "agree.sp", folder, corner, replace=(
        (".include ../spice/adc.sp", converter),
        (".include ../spice/controller.sp", controller),
    ))


def main():
    corner = corners.corner_from_environment()
    print(f"agree at {corner.name}")

    # Start both readings and the block benches together
    readings = {}
    for reading in READINGS:
        deck = reading_deck(corner, reading)
        readings[reading] = (corners.start(deck), deck)
    blocks = corners.start_blocks(corner)

    # Predict the pair from the model
    figures, weights = corners.finish_blocks(blocks)
    parameters, _ = corners.parameters(corner, figures, weights)
    width = linearity.mct_widths(weights)[9]
    rng = np.random.default_rng(SEED)
    model_direct, model_inverted = (int(count[0]) for count in model.read_pair(width, parameters, rng))
    print(f"MSB width {width:.4f} LSB from the cdac weights")
    print(f"model_count_d = {model_direct}")
    print(f"model_count_i = {model_inverted}")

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
