import numpy as np

from bqmeas.table import read_table
from plotting import CORNER_COLOURS, RANGES, arguments, caption, figure, finish, main, run_folders

CORNERS = ("tt", "ss_cold", "ff_hot")


def draw(args):
    folders = run_folders(args.log, "ac", CORNERS)
    plot, axes = figure()
    axis = axes[0, 0]
    for corner in CORNERS:
        table = read_table(folders[corner] / "ac.txt")
        frequency = table.expect_scale("frequency")
        for suffix, label, style in RANGES:
            gain = 20 * np.log10(np.abs(table.complex(f"h{suffix}")))
            axis.semilogx(frequency / 1e6, gain, style, color=CORNER_COLOURS[corner], label=f"{corner}, {label}")
    axis.set_xlim(2, 1000)
    axis.set_ylim(-40, 20)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("current gain (dB)")
    axis.legend(fontsize=7, ncol=2)
    finish(plot, axes[:, 0], caption(args.log, args.run), args.output)


if __name__ == "__main__":
    main(draw, arguments("Response in both ranges at tt, ss_cold and ff_hot"))
