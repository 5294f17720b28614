import argparse
import datetime
import os
import re
import sys
from pathlib import Path

import numpy as np

from .records import cell, read_runs, select
from .table import MeasureError

CLOSING = re.compile(r"Not a sign-off\. (?:Schematic of (?P<cells>.+?)|Configured netlists|Extracted netlists);"
                     r" runs in (?P<folder>.+)")
POINT = re.compile(r"(?P<name>\w+)=(?P<value>\S+)")


def split_figure(text):
    bench, dot, name = text.partition(".")
    if not dot or not bench or not name:
        raise MeasureError(f"figure '{text}' must be BENCH.NAME")
    return bench, name


def number(path, where, figures, name):
    if name not in figures:
        raise MeasureError(f"{path}: {where} printed no {name}")
    value = figures[name]
    if isinstance(value, str):
        raise MeasureError(f"{path}: {where} printed {name}={value}, not a number")
    return value


# SIGNOFF SIM LOGS
def closing_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    found = [CLOSING.fullmatch(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if not found:
        raise MeasureError(f"{path}: no closing line of signoff sim, so its netlists and runs are unknown")
    return found


def run_folder(path):
    """The folder that holds the runs of the log, bench by bench and corner by corner."""
    folders = {match["folder"].strip() for match in closing_lines(path)}
    if len(folders) > 1:
        raise MeasureError(f"{path}: the runs are in more than one folder ({', '.join(sorted(folders))})")
    return Path(folders.pop())


def schematic_cells(path):
    """The run folder and the cells that ran as schematics, for each closing line of signoff sim in the log."""
    runs = []
    for match in closing_lines(path):
        words = match["cells"] or ""
        if re.search(r" and \d+ more$", words):
            raise MeasureError(f"{path}: the list of schematic cells is cut short ({words})")
        runs.append((Path(match["folder"].strip()), [name.strip() for name in words.split(",") if name.strip()]))
    return runs


def netlist_of(path, name):
    """'schematic' or 'extracted' for one cell, the same in every signoff sim run of the log."""
    kinds = set()
    for folder, cells in schematic_cells(path):
        if name in cells:
            kinds.add("schematic")
            continue

        # A cell missing from the list may just be misspelt, so its extraction must be beside the runs
        if not (folder.parent / "cells" / name).is_dir():
            raise MeasureError(f"{path}: {name} is neither among the schematics nor extracted in {folder.parent}")
        kinds.add("extracted")
    if len(kinds) > 1:
        raise MeasureError(f"{path}: {name} ran as a schematic in some runs and extracted in others")
    return kinds.pop()


def corner_series(path, figures, corners):
    """One array for each BENCH.NAME, its value at each corner in the given order."""
    pairs = [split_figure(text) for text in figures]
    benches = list(dict.fromkeys(bench for bench, _ in pairs))
    chosen = select(read_runs(path), path, benches, corners, mismatch=False)
    series = {}
    for text, (bench, name) in zip(figures, pairs):
        values = []
        for corner in corners:
            points = chosen[bench, corner]
            if "" not in points:
                raise MeasureError(f"{path}: {bench} at {corner} has only swept runs ({', '.join(points)})")
            values.append(number(path, f"{bench} at {corner}", points[""], name))
        series[text] = np.array(values)
    return series


def sweep_series(path, figure, corner):
    """Swept parameter and figure at one corner, both in increasing order of the parameter."""
    bench, name = split_figure(figure)
    points = select(read_runs(path), path, [bench], [corner], mismatch=False)[bench, corner]
    parameters, values, swept = [], [], set()
    for point, figures in points.items():
        match = POINT.fullmatch(point)
        if not match:
            raise MeasureError(f"{path}: {bench} at {corner} has a run at '{point or 'its own values'}', "
                               "not at one NAME=VALUE")
        swept.add(match["name"])
        try:
            parameters.append(float(match["value"]))
        except ValueError:
            raise MeasureError(f"{path}: {bench} at {corner} {point} is not a number") from None
        values.append(number(path, f"{bench} at {corner} {point}", figures, name))
    if len(swept) != 1:
        raise MeasureError(f"{path}: {bench} at {corner} sweeps {', '.join(sorted(swept))}, expected one parameter")
    order = np.argsort(parameters)
    return swept.pop(), np.array(parameters)[order], np.array(values)[order]


# TABLE, A CORNER A ROW
def corner_rows(path, figures, rows, heading):
    """Markdown rows under a heading column, one for each (corner, label), and a column for each BENCH.NAME."""
    corners = [corner for corner, _ in rows]
    if len(set(corners)) != len(corners):
        raise MeasureError("a corner is given twice")
    series = corner_series(path, figures, corners)
    lines = [f"| {heading} | " + " | ".join(figures) + " |", "|---" * (len(figures) + 1) + "|"]
    for position, (_, label) in enumerate(rows):
        lines.append(f"| {label} | " + " | ".join(cell(series[text][position]) for text in figures) + " |")
    return lines


def row_pair(text):
    corner, equals, label = text.partition("=")
    if not equals or not corner or not label:
        raise argparse.ArgumentTypeError(f"'{text}' must be CORNER=LABEL")
    return corner, label


def parser():
    top = argparse.ArgumentParser(prog="python3 -m bqmeas.series")
    commands = top.add_subparsers(dest="command", required=True)
    command = commands.add_parser("rows", help="markdown table of what signoff sim printed, a corner a row")
    command.add_argument("log", help="the output of signoff sim")
    command.add_argument("--figure", action="append", required=True, metavar="BENCH.NAME")
    command.add_argument("--row", action="append", type=row_pair, required=True, metavar="CORNER=LABEL")
    command.add_argument("--heading", required=True, help="heading of the label column")
    command.add_argument("--cell", action="append", dest="cells", metavar="NAME",
                         help="say whether this cell ran extracted or as a schematic")
    command.add_argument("--title", required=True)
    command.add_argument("--run", dest="run_command", required=True, metavar="COMMAND")
    command.add_argument("--note", action="append", help="a paragraph under the heading")
    command.add_argument("--out", required=True)
    command.add_argument("--date", help="default the log's own date, UTC")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        rows = corner_rows(args.log, args.figure, args.row, args.heading)
        notes = list(args.note or [])
        if args.cells:
            kinds = [(name, netlist_of(args.log, name)) for name in args.cells]
            words = [f"the {name} " + ("extracted from its layout" if kind == "extracted" else "as its schematic")
                     for name, kind in kinds]
            notes.append("Every run had " + " and ".join(words) + ".")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # The table is dated by its log, so a table remade later keeps the date of its runs
    date = args.date or datetime.datetime.fromtimestamp(os.path.getmtime(args.log), datetime.timezone.utc).strftime("%Y-%m-%d")
    text = [f"# {args.title}, from `{args.run_command}` on {date}", ""]
    for note in notes:
        text += [note, ""]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text + rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
