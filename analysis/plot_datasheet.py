import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

from .datasheet import CORNERS, read_figures
from .noise import noise_figure_db
from .report import MeasurementError
from .wrdata import read_wrdata

COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:red", "tab:green", "tab:orange")))


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    return path


def sparam_plot(spec, png):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        network = skrf.Network(str(existing(Path(spec) / "sparam" / corner / "neeband.s2p")))
        frequency = network.f / 1e9
        colour = COLOURS[corner]
        axes.semilogx(frequency, network.s_db[:, 1, 0], color=colour, label=f"S21 {corner}")
        axes.semilogx(frequency, network.s_db[:, 0, 0], color=colour, linestyle="--", linewidth=0.8)
        axes.semilogx(frequency, network.s_db[:, 1, 1], color=colour, linestyle=":", linewidth=0.8)
    axes.axhline(11, color="gray", linewidth=0.5)
    axes.axhline(-8, color="gray", linewidth=0.5)
    axes.axvspan(0.05, 1.5, color="0.93")
    axes.set_xlim(0.01, 10)
    axes.set_ylim(-30, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (solid), S11 (dashed), S22 (dotted) (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def compression_points(folder):
    figures = read_figures(folder)
    points = []
    index = 1
    while f"pin_dbm_{index}" in figures:
        if f"gain_db_{index}" not in figures:
            raise MeasurementError(f"{folder}: pin_dbm_{index} without gain_db_{index}")
        points.append((figures[f"pin_dbm_{index}"], figures[f"gain_db_{index}"]))
        index += 1
    if len(points) < 2:
        raise MeasurementError(f"{folder}: fewer than two compression steps")
    return np.array(points)


def compression_plot(spec, png):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        points = compression_points(Path(spec) / "compression" / corner)
        axes.plot(points[:, 0], points[:, 1], marker="o", color=COLOURS[corner], label=corner)
    axes.set_xlabel("available input power at 1 GHz (dBm)")
    axes.set_ylabel("transducer gain (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def noise_curve(noise_txt, rs=50.0):
    table = read_wrdata(existing(noise_txt), scale="frequency")
    frequency = np.asarray(table.scale_values(), dtype=float)
    density = np.asarray(table.vector("inoise_spectrum", complex_values=False), dtype=float)
    if len(frequency) < 2:
        raise MeasurementError(f"{noise_txt}: a curve needs two frequencies or more")
    return frequency, np.array([noise_figure_db(value, rs) for value in density])


def noise_plot(sweeps, png):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        noise_txt = Path(sweeps) / f"noise_{corner}" / "spec" / "noise_sweep" / corner / "noise.txt"
        frequency, nf = noise_curve(noise_txt)
        axes.semilogx(frequency / 1e9, nf, color=COLOURS[corner], label=corner)
    axes.axhline(5.5, color="gray", linewidth=0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="analysis.plot_datasheet")
    parser.add_argument("spec", help="the spec folder of a signoff run")
    parser.add_argument("sweeps", help="the folder of the noise sweeps")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    out = Path(args.out)
    try:
        sparam_plot(args.spec, out / "datasheet_sparam.png")
        compression_plot(args.spec, out / "datasheet_compression.png")
        noise_plot(args.sweeps, out / "datasheet_nf.png")
    except MeasurementError as error:
        print(f"analysis.plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
