import argparse
import datetime
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .conveyors import split
from .fit import fit_folder, write_params
from .headroom import headroom
from .linearity import compression, intermod, tone_point
from .loop import check_injection, loop_gain, margins
from .margins import carrying, instance_nets, judged, on_nets, parse_show, read_cells, swing_margins, worst
from .pending import check as check_pending
from .records import corner_rows, corner_table, joined_table, spread_table
from .response import noise_at, peak, response_figures
from .spectrum import thd, tone_gain
from .table import MeasureError, Table, read_table
from .transient import check_window, edge_before, edges, excursion, recovery, step_response

NAME = re.compile(r"[A-Za-z0-9_]+")
DIRECTION = {"rise": 1, "fall": -1}


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def positive(text):
    value = finite(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' must be above zero")
    return value


def figure_name(text, what):
    if not NAME.fullmatch(text):
        raise MeasureError(f"{what} '{text}' must be letters, digits and underscores")
    return text


def vector_suffix(text):
    name, colon, suffix = text.rpartition(":")
    if not colon or not name:
        raise MeasureError(f"--vector '{text}' must be NAME:SUFFIX")
    return name, figure_name(suffix, "suffix")


def location(args):
    return Path(args.dir or args.top_dir or os.environ.get("SIGNOFF_DIR") or ".")


def load(args, file, scale=True):
    return read_table(location(args) / file, scale=scale)


# COMMANDS
def run_response(args):
    table = load(args, args.file)
    frequency = table.expect_scale("frequency")
    figures, suffixes, centres = [], set(), {}
    for text in args.vector:
        name, suffix = vector_suffix(text)
        if suffix in suffixes:
            raise MeasureError(f"suffix '{suffix}' is given twice")
        suffixes.add(suffix)
        response = table.complex(name)
        try:
            centre, gain, attenuation = response_figures(frequency, response)
        except MeasureError as error:
            raise MeasureError(f"{table.path}, {name}: {error}") from None
        figures += [(f"fc_{suffix}_mhz", centre / 1e6), (f"gain_{suffix}_db", gain),
                    (f"atten_{suffix}_db", attenuation)]
        centres[suffix] = centre

    # fc of one vector against another's, in percent of the reference
    for text in args.error or []:
        suffix, colon, reference = text.partition(":")
        if not colon or suffix == reference:
            raise MeasureError(f"--error '{text}' must be SUFFIX:REFERENCE, two different suffixes")
        for name in (suffix, reference):
            if name not in centres:
                raise MeasureError(f"--error '{text}': no --vector has the suffix '{name}'")
        figures.append((f"fc_{suffix}_error_pct", 100 * (centres[suffix] / centres[reference] - 1)))
    return figures


def run_noise(args):
    name, suffix = vector_suffix(args.vector)
    response = load(args, args.acfile)
    frequency = response.expect_scale("frequency")
    transfer = response.complex(name)
    try:
        centre, _ = peak(frequency, transfer)
    except MeasureError as error:
        raise MeasureError(f"{response.path}, {name}: {error}") from None
    noise = load(args, args.noisefile)
    frequency = noise.expect_scale("frequency")
    spectrum = noise.real(args.spectrum)
    try:
        density = noise_at(frequency, spectrum, centre)
    except MeasureError as error:
        raise MeasureError(f"{noise.path}, {args.spectrum}: {error}") from None
    return [(f"noise_{suffix}_pa", density * 1e12)]


def on_waveform(args, file, measure, *parameters):
    """measure(time, signal, *parameters) on the vector args.vector of a transient, errors naming both."""
    table = load(args, file)
    time = table.expect_scale("time")
    signal = table.real(args.vector)
    try:
        return measure(time, signal, *parameters)
    except MeasureError as error:
        raise MeasureError(f"{table.path}, {args.vector}: {error}") from None


def run_thd(args):
    figure = figure_name(args.name, "--name")
    return [(figure, on_waveform(args, args.file, thd, args.freq, args.periods, args.harmonics))]


def run_tone(args):
    figure = figure_name(args.name, "--name")
    if len(args.freq) != len(args.window):
        raise MeasureError(f"{len(args.freq)} --freq against {len(args.window)} --window, "
                           "each tone needs one of each")
    table = load(args, args.file)
    time = table.expect_scale("time")
    output = table.real(args.out)
    reference = table.real(args.source)
    figures = []
    for frequency, (start, stop) in zip(args.freq, args.window):
        try:
            figures.append((figure, tone_gain(time, output, reference, frequency, start, stop)))
        except MeasureError as error:
            raise MeasureError(f"{table.path}, tone at {frequency:.6g} Hz: {error}") from None
    return figures


def run_loop(args):
    figures, notes, results = [], [], []
    for name, voltage_file, current_file in args.probe:
        figure_name(name, "probe")
        if name in (result[0] for result in results):
            raise MeasureError(f"probe {name} is given twice")
        runs = []
        for file in (voltage_file, current_file):
            table = load(args, file)
            runs.append((table.expect_scale("frequency"),
                         {vector: table.complex(vector) for vector in ("vd", "vs", "ip")}))
        (frequency, voltage_run), (frequency_i, current_run) = runs
        check_injection(frequency, voltage_run, frequency_i, current_run, name)
        try:
            phase_margin, gain_margin, bound = margins(frequency, loop_gain(voltage_run, current_run))
        except MeasureError as error:
            raise MeasureError(f"probe {name}: {error}") from None
        results.append((name, phase_margin, gain_margin))
        figures += [(f"pm_{name}_deg", phase_margin), (f"gm_{name}_db", gain_margin)]
        if bound:
            notes.append(f"gm_{name}_db is a lower bound, the phase of T stays above -180 deg "
                         f"up to {frequency[-1]:.4g} Hz")

    worst = min(results, key=lambda result: result[1])
    figures += [("pm_deg", worst[1]), ("gm_db", min(result[2] for result in results))]
    return figures + [("worst_pm", worst[0])] + [("note", note) for note in notes]


def read_text(args, file):
    path = location(args) / file
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None


def netlist_nets(args):
    if args.nets and not args.netlist:
        raise MeasureError("--nets needs --netlist to find the devices' drains and sources")
    return instance_nets(read_text(args, args.netlist)) if args.netlist else {}


def chosen_devices(args, file, nets):
    devices = carrying(parse_show(read_text(args, file), file), args.least_current)
    return on_nets(devices, nets, args.nets) if args.nets else devices


def run_margins(args):
    cells = read_cells([(file, read_text(args, file)) for file in args.netlist])
    devices = judged(parse_show(read_text(args, args.file), args.file), cells, args.block, args.least_current)
    device, least = worst(devices)
    drain, gate, source = device["nets"]
    instance = device["path"].rpartition(".")[2]
    where = (f"{args.name} set by {device['block']}, {instance} (drain {drain}, gate {gate}, source {source}): "
             f"vds {device['vds']:.4g} V, vdsat {device['vdsat']:.4g} V, id {1e6 * device['id']:.4g} uA")
    return [(f"{args.name}_mv", 1e3 * least), where]


def run_swing(args):
    table = load(args, args.file)
    time = table.expect_scale("time")
    vectors = {}
    for device in args.device:
        name, _, path = device.partition("=")
        name = figure_name(name, "--device")
        if not path:
            raise MeasureError(f"--device '{device}' must be NAME=PATH")
        vectors[name] = (table.real(f"@{path}[vds]"), table.real(f"@{path}[vdsat]"))
    least = swing_margins(time, vectors, args.periods / args.freq)
    figures = [(f"{args.name}_{name}_mv", 1e3 * value) for name, value in least.items()]
    return figures + [(f"{args.name}_least_mv", 1e3 * min(least.values()))]


def run_headroom(args):
    table = load(args, args.file, scale=False)
    if args.show:
        if "margin_v" in table.index:
            raise MeasureError(f"{table.path}: the table has its own margin_v column, so --show is ambiguous")
        # margins of the chosen devices, one show file for each supply step
        nets = netlist_nets(args)
        slack = [worst(chosen_devices(args, args.show.format(vdd=vdd), nets))[1] for vdd in table.real("vdd")]
        table = Table(table.path, list(table.names) + ["margin_v"], list(table.columns) + [np.array(slack)])
    lowest, gain_ref, margin_ref, ended = headroom(table, args.ref_vdd, args.limit_db, args.margin_v)
    figures = [("vdd_min_v", lowest), ("gain_ref_db", gain_ref), ("margin_ref_v", margin_ref)]
    if ended:
        figures.append(("note", "every point passes, so vdd_min_v is the lowest swept supply "
                                "and the sweep ended first"))
    return figures


def run_records(args):
    if args.command == "corners":
        rows = corner_table(args.log, args.bench, args.corner, args.figure or (), args.relative_to or "")
    else:
        rows = spread_table(args.log, args.bench, args.corner)
    date = args.date or datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    text = [f"# {args.title}, from `{args.run_command}` on {date}", ""]
    for note in args.note or []:
        text += [note, ""]
    text += rows
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return []


def run_join(args):
    wanted, _ = corner_rows(args.config, args.corner)
    rows = joined_table(args.run_pair, args.drawn, wanted)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(rows) + "\n")
    return []


def run_rows(args):
    _, benches = corner_rows(args.config, args.corner)
    return [" ".join(benches)]


def timed_run(args, column, window, what):
    """Table, time, output, the named column and the window of a transient, checked."""
    table = load(args, args.file)
    time = table.expect_scale("time")
    output, other = table.real(args.out), table.real(column)
    start, stop = window
    check_window(time, start, stop, what)
    return table, time, output, other, start, stop


def run_change(args):
    suffix = figure_name(args.name, "--name")
    table, time, output, control, start, stop = timed_run(args, args.range, args.settled, "settled")
    try:
        change = edge_before(time, control, start, DIRECTION[args.edge], args.range)
        late = [at for at, _ in edges(time, control) if start < at <= stop]
        if late:
            raise MeasureError(f"{args.range} has an edge at {late[0]:g} s, inside the settled window")
        beyond = excursion(time, output, change, start, stop)
        settle = recovery(time, output, args.freq, change, start, stop, args.limit_db)
    except MeasureError as error:
        raise MeasureError(f"{table.path}, {args.out}: {error}") from None
    return [(f"excursion_{suffix}_ua", beyond * 1e6), (f"recovery_{suffix}_ns", settle * 1e9)]


def run_step(args):
    suffix = figure_name(args.name, "--name")
    table, time, output, source, start, stop = timed_run(args, args.source, args.final, "final")
    try:
        step = edge_before(time, source, start, DIRECTION[args.edge], args.source)
        overshoot, settle = step_response(time, output, step, start, stop, args.band)
    except MeasureError as error:
        raise MeasureError(f"{table.path}, {args.out}: {error}") from None
    return [(f"overshoot_{suffix}_pct", overshoot), (f"settling_{suffix}_ns", settle * 1e9)]


def run_amplitude(args):
    suffix = figure_name(args.name, "--name")
    rows = []
    for drive, file in args.point:
        drive = positive(drive)
        gain, distortion = on_waveform(args, file, tone_point, args.freq, args.periods, args.harmonics, drive)
        rows.append((drive, gain, distortion))
    rows.sort()
    if args.out:
        lines = ["drive_ua gain_db thd_db"]
        lines += [f"{1e6 * drive:.6g} {gain:.4f} {distortion:.4f}" for drive, gain, distortion in rows]
        Path(args.out).write_text("\n".join(lines) + "\n")
    point = compression([row[0] for row in rows], [row[1] for row in rows])
    figures = [(f"gain_{suffix}_db", rows[0][1])]
    for drive, gain, distortion in rows:
        figures.append((f"thd_{suffix}_{1e6 * drive:.6g}ua_db".replace(".", "p"), distortion))
    if point is None:
        figures.append((f"compression_{suffix}_ua", f"above {1e6 * rows[-1][0]:.6g}"))
    else:
        figures.append((f"compression_{suffix}_ua", 1e6 * point))
    return figures


def run_intermod(args):
    suffix = figure_name(args.name, "--name")
    result = on_waveform(args, args.file, intermod, args.base, args.tone[0], args.tone[1], args.periods, args.drive)
    return [(f"gain_{suffix}_db", result["gain_db"]), (f"im3_{suffix}_dbc", result["im3_dbc"]),
            (f"iip3_{suffix}_ua", result["iip3_ua"])]


def run_fit(args):
    folder = location(args)
    prefix = f"ccii_{figure_name(args.name, '--name')}" if args.name else "ccii"
    params, figures = fit_folder(folder, args.name)
    write_params(folder / args.out, params, prefix)
    return figures


def run_compare(args):
    model, reference = load(args, args.model), load(args, args.reference)
    errors = []
    for text in args.vector:
        name, _ = vector_suffix(text)
        gains = []
        for table in (model, reference):
            try:
                gains.append(response_figures(table.expect_scale("frequency"), table.complex(name))[1])
            except MeasureError as error:
                raise MeasureError(f"{table.path}, {name}: {error}") from None
        errors.append(abs(gains[0] - gains[1]))
    return [(f"{args.name}_db", max(errors))]


def run_pending(args):
    lines, failed = check_pending(args.pending, args.runs, args.config, args.tolerance)
    print("\n".join(lines))
    if failed:
        raise MeasureError(f"{failed} pending rows do not carry the figure of the run")
    return []


def run_conveyors(args):
    folder = location(args)
    cells, biquad = split(read_text(args, args.netlist), read_text(args, args.schematic))
    folder.mkdir(parents=True, exist_ok=True)
    figures = []
    for name, lines in cells.items():
        # The block benches take each conveyor under the name ccii, so an empty cell leaves them the netlist's.
        text = [f".subckt ccii {lines[0].split(None, 2)[2]}"] + lines[1:] if lines else [f"* {name} is ccii itself"]
        (folder / f"{name}.spice").write_text("\n".join(text) + "\n")
        figures.append((f"{name}_devices", sum(1 for line in lines if line[0] in "xX")))
    (folder / "biquad.spice").write_text("\n".join(biquad) + "\n")
    return figures


# ARGUMENTS
def parser():
    top = argparse.ArgumentParser(prog="python3 -m bqmeas",
                                  description="Figures from ngspice wrdata files for signoff.")
    top.add_argument("--dir", dest="top_dir", metavar="DIR", help="folder of the data files (default $SIGNOFF_DIR or .)")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="folder of the data files (default $SIGNOFF_DIR or .)")
    devices = argparse.ArgumentParser(add_help=False)
    devices.add_argument("--netlist", help="netlist that names each device's drain, gate and source")
    devices.add_argument("--nets", nargs="+", help="only devices with a drain or source on these nets")
    devices.add_argument("--least-current", type=positive, default=0.5e-6)
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("response", parents=[common], help="fc, peak gain and 5 fc attenuation")
    command.add_argument("file")
    command.add_argument("--vector", action="append", required=True, metavar="NAME:SUFFIX")
    command.add_argument("--error", action="append", metavar="SUFFIX:REFERENCE",
                         help="print fc_SUFFIX_error_pct, fc against the reference's")
    command.set_defaults(run=run_response)

    command = commands.add_parser("noise", parents=[common], help="input-referred noise at fc")
    command.add_argument("acfile")
    command.add_argument("noisefile")
    command.add_argument("--vector", required=True, metavar="NAME:SUFFIX")
    command.add_argument("--spectrum", default="inoise_spectrum")
    command.set_defaults(run=run_noise)

    command = commands.add_parser("fit", parents=[common], help="conveyor model parameters from its block bench")
    command.add_argument("--out", default="model_params.spice", help="parameter file, in the data folder")
    command.add_argument("--name", help="conveyor name, put into the parameter and figure names")
    command.set_defaults(run=run_fit)

    command = commands.add_parser("compare", parents=[common],
                                  help="largest midband gain difference between two runs of the same vectors")
    command.add_argument("model")
    command.add_argument("reference")
    command.add_argument("--vector", action="append", required=True, metavar="NAME:SUFFIX")
    command.add_argument("--name", default="gain_err")
    command.set_defaults(run=run_compare)

    command = commands.add_parser("conveyors", parents=[common],
                                  help="the conveyors cut from the biquad, and the biquad that calls them")
    command.add_argument("netlist", help="netlist holding .subckt biquad")
    command.add_argument("schematic", help="spice/biquad.spice, which names the conveyors and their nets")
    command.set_defaults(run=run_conveyors)

    command = commands.add_parser("thd", parents=[common], help="THD of a coherently sampled tone")
    command.add_argument("file")
    command.add_argument("--vector", required=True)
    command.add_argument("--freq", type=positive, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--harmonics", type=int, default=9)
    command.add_argument("--name", required=True)
    command.set_defaults(run=run_thd)

    command = commands.add_parser("tone", parents=[common], help="gain of one or more tones")
    command.add_argument("file")
    command.add_argument("--out", required=True, metavar="NAME")
    command.add_argument("--in", dest="source", required=True, metavar="NAME")
    command.add_argument("--freq", type=positive, action="append", required=True)
    command.add_argument("--window", type=finite, nargs=2, action="append", required=True, metavar=("T0", "T1"))
    command.add_argument("--name", required=True)
    command.set_defaults(run=run_tone)

    command = commands.add_parser("loop", parents=[common], help="phase and gain margins by double injection")
    command.add_argument("--probe", nargs=3, action="append", required=True, metavar=("NAME", "VFILE", "IFILE"))
    command.set_defaults(run=run_loop)

    command = commands.add_parser("headroom", parents=[common, devices], help="lowest supply that keeps the gain")
    command.add_argument("file")
    command.add_argument("--ref-vdd", type=positive, required=True)
    command.add_argument("--limit-db", type=positive, required=True)
    command.add_argument("--margin-v", type=finite, required=True)
    command.add_argument("--show", help="show file of each step, as a pattern with {vdd}")
    command.set_defaults(run=run_headroom)

    command = commands.add_parser("swing", parents=[common],
                                  help="least V_DS - V_DSsat of each device over the last periods of a tone")
    command.add_argument("file")
    command.add_argument("--device", action="append", required=True,
                         help="NAME=PATH of a device whose @PATH[vds] and @PATH[vdsat] the file holds")
    command.add_argument("--freq", type=positive, required=True)
    command.add_argument("--periods", type=int, default=1)
    command.add_argument("--name", default="swing")
    command.set_defaults(run=run_swing)

    command = commands.add_parser("margins", parents=[common],
                                  help="least V_DS - V_DSsat of the devices of the named blocks")
    command.add_argument("file")
    command.add_argument("--netlist", action="append", required=True,
                         help="netlists that hold the device paths, the bench's own deck among them")
    command.add_argument("--block", action="append", required=True,
                         help="instance name of a block whose devices are judged (xin, xbias)")
    command.add_argument("--least-current", type=positive, default=0.5e-6)
    command.add_argument("--name", default="margin")
    command.set_defaults(run=run_margins)

    for name, summary in (("corners", "markdown table of what signoff sim printed, a corner a column"),
                          ("spread", "markdown table of the mismatch spread that signoff sim printed")):
        command = commands.add_parser(name, help=summary)
        command.add_argument("log", help="the output of signoff sim")
        command.add_argument("--bench", action="append", required=True)
        command.add_argument("--corner", action="append", required=True)
        command.add_argument("--title", required=True)
        command.add_argument("--run", dest="run_command", required=True, metavar="COMMAND",
                             help="the command that made the log, named in the heading")
        command.add_argument("--note", action="append", help="a paragraph under the heading")
        command.add_argument("--out", required=True)
        command.add_argument("--date", help="default today, UTC")
        if name == "corners":
            command.add_argument("--figure", action="append", help="only these figures, in this order")
            command.add_argument("--relative-to", metavar="NAME=VALUE",
                                 help="add rows of the change from this sweep point, in percent")
        command.set_defaults(run=run_records)

    command = commands.add_parser("rows", help="the benches that print the rows of one corner, without mismatch")
    command.add_argument("config")
    command.add_argument("--corner", required=True)
    command.set_defaults(run=run_rows)

    command = commands.add_parser("join", help="one table of a corner's rows from several signoff sim runs, "
                                               "naming the netlist")
    command.add_argument("--config", required=True, help="the configuration whose rows at --corner are kept")
    command.add_argument("--corner", required=True)
    command.add_argument("--run", dest="run_pair", nargs=2, action="append", required=True, metavar=("FOLDER", "LOG"),
                         help="the --out folder of a signoff sim run and its printed output")
    command.add_argument("--drawn", required=True, help="the drawn cell, named in each status")
    command.add_argument("--out", required=True)
    command.set_defaults(run=run_join)

    command = commands.add_parser("change", parents=[common],
                                  help="excursion and recovery of a tone after a RANGE change")
    command.add_argument("file")
    command.add_argument("--out", required=True, metavar="NAME")
    command.add_argument("--range", required=True, metavar="NAME")
    command.add_argument("--edge", choices=sorted(DIRECTION), required=True)
    command.add_argument("--freq", type=positive, required=True)
    command.add_argument("--settled", type=finite, nargs=2, required=True, metavar=("T0", "T1"))
    command.add_argument("--limit-db", type=positive, required=True)
    command.add_argument("--name", required=True)
    command.set_defaults(run=run_change)

    command = commands.add_parser("step", parents=[common], help="overshoot and settling of a step response")
    command.add_argument("file")
    command.add_argument("--out", required=True, metavar="NAME")
    command.add_argument("--in", dest="source", required=True, metavar="NAME")
    command.add_argument("--edge", choices=sorted(DIRECTION), required=True)
    command.add_argument("--final", type=finite, nargs=2, required=True, metavar=("T0", "T1"))
    command.add_argument("--band", type=positive, required=True)
    command.add_argument("--name", required=True)
    command.set_defaults(run=run_step)

    command = commands.add_parser("amplitude", parents=[common],
                                  help="gain and THD against drive, with the 1 dB compression point")
    command.add_argument("--vector", required=True)
    command.add_argument("--freq", type=positive, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--harmonics", type=int, default=9)
    command.add_argument("--point", nargs=2, action="append", required=True, metavar=("DRIVE", "FILE"),
                         help="input peak in A and the run at that drive")
    command.add_argument("--name", required=True)
    command.add_argument("--out", help="table of drive, gain and THD")
    command.set_defaults(run=run_amplitude)

    command = commands.add_parser("intermod", parents=[common], help="two-tone third-order intermodulation")
    command.add_argument("file")
    command.add_argument("--vector", required=True)
    command.add_argument("--base", type=positive, required=True, help="frequency grid of the tones, Hz")
    command.add_argument("--tone", type=int, nargs=2, required=True, metavar=("N1", "N2"))
    command.add_argument("--periods", type=int, required=True, help="periods of the base in the window")
    command.add_argument("--drive", type=positive, required=True, help="peak of each input tone, A")
    command.add_argument("--name", required=True)
    command.set_defaults(run=run_intermod)

    command = commands.add_parser("pending", help="each pending row's figure against the run it names")
    command.add_argument("pending", help="signoff/pending")
    command.add_argument("runs", nargs="+", help="a signoff run's report.json, or signoff sim --out folders")
    command.add_argument("--config", required=True, help="NAME of the rows NAME:spec:ROW to compare")
    command.add_argument("--tolerance", type=positive, default=0.1, help="largest relative difference")
    command.set_defaults(run=run_pending)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Print only once every figure is measured
    # A bare string is a line of text, which signoff does not judge.
    for item in figures:
        if isinstance(item, str):
            print(item)
            continue
        name, value = item
        text = value if isinstance(value, str) else f"{value:.8g}"
        print(f"{name} = {text}")
    return 0
