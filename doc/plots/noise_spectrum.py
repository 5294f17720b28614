import numpy as np

from bqmeas.response import noise_at, peak
from bqmeas.table import read_table
from plotting import RANGES, arguments, caption, figure, finish, main, run_folders


def draw(args):
    folder = run_folders(args.log, "noise", ["tt"])["tt"]
    response = read_table(folder / "ac.txt")
    plot, axes = figure()
    axis = axes[0, 0]
    for suffix, label, style in RANGES:
        centre, _ = peak(response.expect_scale("frequency"), response.complex(f"h{suffix}"))
        table = read_table(folder / f"noise_{suffix}.txt")
        frequency = table.expect_scale("frequency")
        density = table.real("inoise_spectrum") * 1e12
        line, = axis.semilogx(frequency / 1e6, density, style, label=label)
        at_centre = noise_at(frequency, density, centre)
        axis.plot(centre / 1e6, at_centre, "o", color=line.get_color(),
                  label=f"{at_centre:.1f} pA/rtHz at {centre / 1e6:.1f} MHz")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=7)
    finish(plot, axes[:, 0], caption(args.log, args.run) + ", tt", args.output)


if __name__ == "__main__":
    main(draw, arguments("Input-referred noise current in both ranges at tt"))
