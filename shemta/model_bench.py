"""Self-test and SNDR of the model at one corner."""

import numpy as np

from shemta import corner as corners
from shemta import linearity, model

INSTANCES = 100
SEED = 1
UNIT_SIDE_UM = 7.2


def offsets(limit_volt, caps, instances):
    """Integrator offsets at the limit, alternating in sign."""
    signs = np.where(np.arange(instances) % 2 == 0, 1.0, -1.0)
    return signs * model.offset_lsb(limit_volt, caps.reset, caps.unit)


def write_worst(path, weights, direct, inverted):
    """Rebuilt and all-code INL of one instance, a line a transition level."""
    with np.errstate(invalid="ignore", divide="ignore"):
        rebuilt = model.rebuilt_inl(direct, inverted)
    true = linearity.inl(weights)
    lines = ["code,inl_all_code_lsb,inl_rebuilt_lsb"]
    lines += [f"{code},{a:.5f},{b:.5f}" for code, (a, b) in enumerate(zip(true, rebuilt), start=1)]
    path.write_text("\n".join(lines) + "\n")


def main():
    corner = corners.corner_from_environment()
    print(f"model at {corner.name}")
    figures, array = corners.finish_blocks(corners.start_blocks(corner))
    weights = array.rebuilt
    print("weights rebuilt from the pattern widths: " + " ".join(f"{weight:.3f}" for weight in weights))
    parameters, caps = corners.parameters(corner, figures, weights)

    # Draw the instances
    rng = np.random.default_rng(SEED)
    instances = model.mismatched_weights(weights, rng, INSTANCES, model.mim_sigma(UNIT_SIDE_UM, UNIT_SIDE_UM))
    limit_volt = corners.spec_limit("ota_offset", "max") * 1e-3
    signs = np.where(rng.random(INSTANCES) < 0.5, -1.0, 1.0)
    drawn = model.replace(parameters,
                          offset_lsb=offsets(limit_volt, caps, INSTANCES),
                          threshold_lsb=signs * parameters.threshold_lsb)
    print(f"{INSTANCES} instances, integrator offset +-{limit_volt * 1e3:.1f} mV "
          f"({abs(drawn.offset_lsb[0]):.3f} LSB a cycle)")

    # Read and rebuild every instance
    errors, direct, inverted, clips = model.self_test(instances, drawn, rng)
    worst = int(np.argmax(errors))
    print(f"worst instance {worst}: counts direct {direct[worst].tolist()}, inverted {inverted[worst].tolist()}")
    write_worst(corner.folder / "selftest_worst.csv", instances[worst], direct[worst], inverted[worst])
    print(f"clipped_pairs = {int(clips.sum())}")
    print(f"worst_instance = {worst}")
    print(f"inl_err_rms_lsb = {errors[worst]:.5f}")

    # Convert a coherent sine with the measured weights
    print(f"sampling noise {parameters.sampling_noise_lsb:.4f} LSB, "
          f"SAR comparator noise {parameters.sar_noise_lsb:.4f} LSB rms (an estimate from .noise)")
    print(f"sndr_db = {model.sine_sndr_db(parameters, rng):.3f}")


if __name__ == "__main__":
    corners.run_command(main, "model")
