import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bqmeas.table import read_table


def main(folder, output, run):
    table = read_table(Path(folder) / "ac.txt")
    frequency = table.expect_scale("frequency")
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in (("ha", "range A"), ("hb", "range B")):
        axis.semilogx(frequency / 1e6, 20 * np.log10(np.abs(table.vector(name))), label=label)
    axis.set_xlim(2, 1000)
    axis.set_ylim(-30, 20)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("current gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title(run, fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
