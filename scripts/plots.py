"""Datasheet plots from a sign-off run's outputs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CONVERSION = re.compile(r"^conversion (\d+) input (\S+) V code (\d+) error (\S+) LSB$")


def worst_instance(csv_paths):
    """The instance file with the largest RMS difference, of one or more corners."""
    worst, worst_rms = None, -1.0
    for path in csv_paths:
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.size < 1000 or not np.all(np.isfinite(data["inl_rebuilt_lsb"])):
            raise ValueError(f"{path}: not a complete instance")
        rms = np.sqrt(np.mean((data["inl_rebuilt_lsb"] - data["inl_all_code_lsb"]) ** 2))
        print(f"{path}: RMS difference {rms:.4f} LSB")
        if rms > worst_rms:
            worst, worst_rms = data, rms
    return worst


def selftest_plot(csv_paths, out):
    """Rebuilt against all-code INL of the worst self-test instance."""
    data = worst_instance(csv_paths)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(data["code"], data["inl_all_code_lsb"], label="all-code INL", linewidth=1.2)
    axis.plot(data["code"], data["inl_rebuilt_lsb"], label="rebuilt from ten count pairs", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.legend(loc="best", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def adc_dc_plot(log_path, out):
    """Codes of the DC conversions against their inputs."""
    rows = [CONVERSION.match(line.strip()) for line in Path(log_path).read_text().splitlines()]
    rows = [match.groups() for match in rows if match]
    if len(rows) != 8:
        raise ValueError(f"{log_path}: {len(rows)} conversion lines where 8 are expected")
    inputs = np.array([float(row[1]) for row in rows])
    codes = np.array([int(row[2]) for row in rows])
    errors = np.array([float(row[3]) for row in rows])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    line = np.linspace(-1, 1, 3)
    top.plot(line, (line + 1) * 512, color="0.7", linewidth=0.8, label="ideal")
    top.plot(inputs, codes, "o", markersize=4, label="transistors")
    top.set_ylabel("code")
    top.legend(loc="best", fontsize=8)
    bottom.plot(inputs, errors, "o", markersize=4)
    bottom.axhline(0, color="0.7", linewidth=0.8)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("error (LSB)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def ota_loop_plot(data_path, out):
    """Loop gain and phase of the integrator in phi2."""
    data = np.loadtxt(data_path)
    if data.ndim != 2 or data.shape[1] < 4:
        raise ValueError(f"{data_path}: expected frequency, gain, frequency, phase columns")
    frequency, gain_db, phase_deg = data[:, 0], data[:, 1], data[:, 3]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    top.semilogx(frequency, gain_db)
    top.axhline(0, color="0.7", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase_deg)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("phase (deg)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--selftest", type=Path, nargs="+", required=True, help="selftest_worst.csv of model runs")
    parser.add_argument("--adc-dc", type=Path, required=True, help="run.log of an adc_dc run")
    parser.add_argument("--ota-loop", type=Path, required=True, help="loop_gain_phi2.txt of an ota_loop run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    selftest_plot(arguments.selftest, arguments.out / "selftest_inl.png")
    adc_dc_plot(arguments.adc_dc, arguments.out / "adc_dc_codes.png")
    ota_loop_plot(arguments.ota_loop, arguments.out / "ota_loop_gain.png")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"plots: {error}")
