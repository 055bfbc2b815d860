"""Datasheet plots: detected Gamma from a signoff run, DTC phase from a make dtc-sweep run."""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]


def dtc_phase(spec_folder, out):
    """Q-to-I phase against code at every corner that printed a sweep."""
    runs = sorted((spec_folder / "dtc").glob("*/dtc_phases.txt"))
    if not runs:
        raise FileNotFoundError(f"no dtc sweeps under {spec_folder}")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for path in runs:
        phases = np.loadtxt(path)
        axis.plot(np.arange(phases.size), phases, label=path.parent.name.split("_codes")[0], linewidth=1)
    axis.axhline(90, color="k", linewidth=0.6)
    axis.set_xlabel("code")
    axis.set_ylabel("Q lags I (degrees)")
    axis.set_xlim(0, 255)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("DTC phase at the dtc outputs, full sweep (schematic)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def detected_gamma(table, out, title):
    """Detected against true Gamma of the four loads, from a detect_gamma.txt table."""
    rows = [line.split() for line in table.read_text().splitlines() if line.startswith("load_")]
    if not rows or any(len(row) != 7 for row in rows):
        raise ValueError(f"{table} holds no loads, or a row that is not a load's seven columns")
    figure = plt.figure(figsize=(4.2, 4.2))
    axis = figure.add_subplot(projection="polar")
    for name, true_mag, true_deg, mag, deg, _, _ in rows:
        axis.plot(np.radians(float(true_deg)), float(true_mag), "o", color="0.6", markersize=8)
        axis.plot(np.radians(float(deg)), float(mag), "x", color="C3", markersize=8)
    axis.set_rmax(0.7)
    axis.set_title(title, fontsize=9)
    figure.legend(["true", "detected"], loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff output folder, such as build/signoff/decal")
    parser.add_argument("--sweep", help="the output folder of make dtc-sweep, for the DTC plot")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    arguments = parser.parse_args()
    spec_folder = pathlib.Path(arguments.run) / "spec"
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if arguments.sweep:
        dtc_phase(pathlib.Path(arguments.sweep) / "spec", out / "dtc_phase.png")
    for bench in ("detect", "function"):
        table = spec_folder / bench / "tt" / "detect_gamma.txt"
        if table.is_file():
            detected_gamma(table, out / f"{bench}_gamma_tt.png",
                           f"{bench} bench at tt (schematic): Gamma at ANT")


if __name__ == "__main__":
    main()
