import argparse
import re
from pathlib import Path

import numpy as np

from bqmeas.table import MeasureError, read_table
from plotting import RANGES, figure, finish, log_date

FIGURE = re.compile(r"^(thd_[ab]_db) = (\S+)$")


def transistor_points(folder):
    path = folder / "thd_transistors.txt"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    points = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: cannot read '{line}'")
        points[match.group(1)] = float(match.group(2))
    return points


def amplitude_plot(folder, output, title):
    points = transistor_points(folder)
    plot, axes = figure(2)
    for suffix, label, style in RANGES:
        table = read_table(folder / f"amplitude_{suffix}.txt")
        drive = table.expect_scale("drive_ua")
        line, = axes[0, 0].plot(drive, table.real("thd_db"), style, marker="o", markersize=3, label=f"model, {label}")
        axes[0, 0].plot(10, points[f"thd_{suffix}_db"], "s", color=line.get_color(), label=f"transistors, {label}")
        axes[1, 0].plot(drive, table.real("gain_db"), style, marker="o", markersize=3, color=line.get_color())
    axes[0, 0].axhline(-40, color="black", linestyle=":", linewidth=0.8)
    axes[0, 0].set_ylabel("THD (dB)")
    axes[0, 0].legend(fontsize=7, ncol=2)
    axes[1, 0].set_ylabel("gain at fc (dB)")
    axes[1, 0].set_xlabel("input peak (uA)")
    finish(plot, axes[:, 0], title, output)


def noise_plot(folder, output, title):
    plot, axes = figure()
    axis = axes[0, 0]
    for suffix, label, style in RANGES:
        table = read_table(folder / "run" / f"noise_{suffix}.txt")
        frequency = table.expect_scale("frequency") / 1e6
        line, = axis.loglog(frequency, 1e12 * table.real("inoise_spectrum"), style, label=f"input-referred, {label}")
        axis.loglog(frequency, 1e12 * table.real("onoise_current"), style, color=line.get_color(), alpha=0.5,
                    label=f"output, {label}")
    axis.set_xlim(1, 300)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("noise current (pA/rtHz)")
    axis.legend(fontsize=7, ncol=2)
    finish(plot, axes[:, 0], title, output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="THD against amplitude and the noise spectrum of the model filter")
    parser.add_argument("folder", help="the folder that benches/sweeps/run.sh fills")
    parser.add_argument("figures", help="folder of the PNG files")
    parser.add_argument("--run", required=True, metavar="COMMAND")
    args = parser.parse_args()
    folder = Path(args.folder)
    stamp = folder / "amplitude_a.txt"
    if not stamp.is_file():
        raise SystemExit(f"error: {stamp}: no such file")
    title = f"{args.run}\nVerilog-A model in the extracted biquad, {log_date(stamp)}"
    try:
        amplitude_plot(folder, Path(args.figures) / "thd_amplitude_model.png", title)
        noise_plot(folder, Path(args.figures) / "noise_model.png", title)
    except MeasureError as error:
        raise SystemExit(f"error: {error}")
