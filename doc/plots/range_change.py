from bqmeas.series import corner_series
from bqmeas.table import read_table
from plotting import arguments, caption, figure, finish, main, run_folders

START = 1.6e-6            # s, after power-up, with range A settled


def draw(args):
    folder = run_folders(args.log, "function", ["tt"])["tt"]
    table = read_table(folder / "function.txt")
    time = table.expect_scale("time")
    shown = time >= START
    plot, axes = figure(2, height_ratios=[3, 1])
    current, pin = axes[0, 0], axes[1, 0]
    current.plot(time[shown] * 1e6, table.real("iout")[shown] * 1e6, linewidth=0.5)
    current.set_ylabel("output current (uA)")

    pin.plot(time[shown] * 1e6, table.real("range")[shown], color="tab:red")
    pin.set_ylabel("RANGE (V)")
    pin.set_xlabel("time (us)")
    pin.set_xlim(START * 1e6, time[-1] * 1e6)

    excursion = corner_series(args.log, ["function.excursion_ab_ua", "function.excursion_ba_ua"], ["tt"])
    pin.text(0.99, 0.5, "excursion A to B {:.2f} uA\nB to A {:.2f} uA".format(
        excursion["function.excursion_ab_ua"][0], excursion["function.excursion_ba_ua"][0]),
        transform=pin.transAxes, fontsize=7, horizontalalignment="right", verticalalignment="center")
    finish(plot, axes[:, 0], caption(args.log, args.run) + ", tt", args.output)


if __name__ == "__main__":
    main(draw, arguments("Output current through a change from range A to B and back at tt"))
