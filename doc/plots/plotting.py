import argparse
import datetime
import os
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bqmeas.records import read_runs, select
from bqmeas.series import netlist_of, run_folder
from bqmeas.table import MeasureError

LARGEST = 150_000         # bytes, for a figure kept in the repository
SIZE = (6, 3.5)           # inches, at 100 dpi
RANGES = (("a", "range A", "-"), ("b", "range B", "--"))
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}


def arguments(description, log=True):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("log" if log else "file", help="output of signoff sim" if log else "input table")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", required=True, metavar="COMMAND", help="the command that made the runs")
    return parser


def log_date(path):
    stamp = os.path.getmtime(path)
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


def caption(log, command):
    """The run that made a figure: command, biquad netlist and the date of the log."""
    return textwrap.fill(command, 110) + f"\n{netlist_of(log, 'biquad')} biquad, {log_date(log)}"


def run_folders(log, bench, corners):
    """Folders of one bench's runs, after checking that each run in the log passed."""
    select(read_runs(log), log, [bench], corners, mismatch=False)
    top = run_folder(log)
    folders = {corner: top / bench / corner for corner in corners}
    for corner, folder in folders.items():
        if not folder.is_dir():
            raise MeasureError(f"{log}: the run of {bench} at {corner} is not in {folder}")
    return folders


def figure(rows=1, height_ratios=None):
    return plt.subplots(rows, 1, figsize=SIZE, dpi=100, sharex=True, squeeze=False,
                        gridspec_kw={"height_ratios": height_ratios} if height_ratios else None)


def finish(plot, axes, title, output):
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_title(title, fontsize=7)
    plot.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(output)
    size = Path(output).stat().st_size
    if size > LARGEST:
        raise MeasureError(f"{output} is {size} bytes, above {LARGEST}")


def main(draw, parser):
    args = parser.parse_args()
    try:
        draw(args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
