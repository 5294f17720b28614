from bqmeas.series import sweep_series
from bqmeas.table import MeasureError
from plotting import CORNER_COLOURS, RANGES, arguments, caption, figure, finish, main


def draw(args):
    plot, axes = figure()
    axis = axes[0, 0]
    for corner, colour in CORNER_COLOURS.items():
        for suffix, label, style in RANGES:
            name, impedance, centre = sweep_series(args.log, f"vcm_check.fc_{suffix}_mhz", corner)
            if impedance[0] != 0:
                raise MeasureError(f"{args.log}: the sweep of {name} at {corner} does not start at 0")
            change = 100 * (centre / centre[0] - 1)
            axis.plot(impedance, change, style, marker="o", markersize=3, color=colour, label=f"{corner}, {label}")
    axis.set_xlabel("VCM source impedance (Ohm)")
    axis.set_ylabel("fc change from 0 Ohm (%)")
    axis.legend(fontsize=7, ncol=2)
    finish(plot, axes[:, 0], caption(args.log, args.run), args.output)


if __name__ == "__main__":
    main(draw, arguments("Centre frequency against the VCM source impedance"))
