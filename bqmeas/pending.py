import fnmatch
import json
import re
from dataclasses import dataclass
from pathlib import Path

from .records import numbers_of, read_values, run_rows
from .table import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?P<value>{NUMBER}) (?P<unit>[^\s,;()]+)")
WORST = re.compile(rf"(?P<value>{NUMBER})(?: (?P<unit>[^\s(]+))? \((?P<limits>[^)]*)\) at (?P<where>[^;]+)")
PLACED = re.compile(rf"(?<![\w.+-])(?P<value>{NUMBER}) (?P<unit>[^\s,;()]+) at (?=(?P<place>[^,;()]+))")
LIMIT = re.compile(rf"(at least|at most) ({NUMBER})")


@dataclass
class Value:
    value: float
    unit: str
    where: str
    least: float = None        # the row's min, None without one
    most: float = None         # the row's max, None without one


@dataclass
class Row:
    key: str
    item: str
    reason: str


def limits(text, source):
    bounds = dict(LIMIT.findall(text))
    if not bounds or ", ".join(f"{word} {value}" for word, value in LIMIT.findall(text)) != text.strip():
        raise MeasureError(f"{source}: cannot read the limits '{text}'")
    least, most = bounds.get("at least"), bounds.get("at most")
    return (None if least is None else float(least)), (None if most is None else float(most))


def margin(value):
    """Distance inside the nearer limit, negative outside it."""
    sides = []
    if value.least is not None:
        sides.append(value.value - value.least)
    if value.most is not None:
        sides.append(value.most - value.value)
    return min(sides)


def worst(values):
    return min(values, key=margin)


# PENDING FILE
def read_pending(path, config):
    """Rows keyed CONFIG:spec:ITEM, and the number of rows with other keys."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    rows, others = [], 0
    prefix = f"{config}:spec:"
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith(prefix) and key != prefix:
            rows.append(Row(key, key[len(prefix):], reason.strip()))
        else:
            others += 1
    return rows, others


# SIGNOFF RUN
def to_values(entries, least, most):
    """Values of one row, or the reason it has none."""
    numbers = numbers_of(entries)
    if numbers is None:
        return "a value that is not a finite number in values.csv"
    return [Value(number, entry["unit"], entry["where"], least, most) for number, entry in zip(numbers, entries)]


def read_report(path, config):
    """Every value of each spec item of a signoff run, from its report.json and the spec/values.csv beside it."""
    try:
        report = json.loads(Path(path).read_text())
        name = report["name"]
        items = report["checks"]["spec"]["items"]
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a signoff report with a spec check ({error})") from None
    if name != config:
        raise MeasureError(f"{path}: the report is of {name}, not {config}")
    if not isinstance(items, list):
        raise MeasureError(f"{path}: the spec check has no list of items")
    rows = read_values(Path(path).parent / "spec" / "values.csv")

    figures = {}
    for item in items:
        try:
            label, text = item["name"], item.get("text", "")
        except (KeyError, TypeError, AttributeError):
            raise MeasureError(f"{path}: a spec item without a name ({item!r})") from None
        match = WORST.match(text or "")
        if match is None:
            figures[label] = f"no figure in '{text}'"
            continue
        least, most = limits(match["limits"], f"{path}, item {label}")
        printed = Value(float(match["value"]), match["unit"] or "", match["where"].strip(), least, most)
        values = to_values(rows[label], least, most) if label in rows else [printed]
        if not isinstance(values, str) and not close(match["value"], worst(values).value, 1e-6):
            raise MeasureError(f"{path}: item {label} gives {printed.value:g} at {printed.where}, "
                               f"and values.csv {worst(values).value:g} at {worst(values).where}")
        figures[label] = values
    return figures


# SIGNOFF SIM FOLDERS
def read_sim(folder):
    """Every value of each row in the spec/values.csv of a signoff sim --out folder, with its limits from the
    row's line in spec/table.md, which carries the row's description, not its name."""
    figures = {}
    for name, cells, entries in run_rows(folder)[1]:
        figures[name] = to_values(entries, *limits(cells[1], f"{folder}/spec/table.md, row {name}"))
    return figures


def close(text, number, relative=1e-4):
    try:
        return abs(float(text) - number) <= relative * abs(number) + 1e-12
    except ValueError:
        return False


def read_runs(paths, config):
    """Values by row name over every run given, a report.json or a signoff sim --out folder each."""
    figures = {}
    for path in paths:
        found = read_report(path, config) if Path(path).suffix == ".json" else read_sim(path)
        for name, values in found.items():
            known = figures.get(name, [])
            if isinstance(values, str) or isinstance(known, str):
                figures[name] = values if isinstance(values, str) else known
            else:
                figures[name] = known + values
    return figures


# COMPARISON
def place_named(text, values):
    """Values of the longest place of the row that text begins with, or None."""
    best = ""
    for value in values:
        place = value.where
        rest = text[len(place):len(place) + 1]
        if len(place) > len(best) and text.startswith(place) and not (rest.isalnum() or rest in ("_", "=", ".")):
            best = place
    return [value for value in values if value.where == best] if best else None


def difference(written, unit, value, tolerance):
    figure = float(written)
    text = f"pending {written} {unit}, run {value.value:.6g} {value.unit} at {value.where}"
    if unit != value.unit:
        return False, text + ", not the same unit"
    off = figure - value.value
    if value.value:
        text += f", {100 * off / abs(value.value):+.1f}%"
    return abs(off) <= tolerance * abs(value.value), text


def compare(row, figures, tolerance):
    """Return (passed, lines) for one pending row."""
    match = FIGURE.match(row.reason)
    if match is None:
        return False, ["the row does not begin with a figure and its unit"]

    names = [name for name in figures if fnmatch.fnmatchcase(name, row.item)]
    if not names:
        return False, [f"the run holds no row {row.item}"]
    values = []
    for name in names:
        if isinstance(figures[name], str):
            return False, [f"row {name} has {figures[name]}"]
        values += figures[name]
    passed, text = difference(match["value"], match["unit"], worst(values), tolerance)
    results = [(passed, text)]

    # figures at a named place
    for placed in PLACED.finditer(row.reason):
        found = place_named(placed["place"], values)
        if found and not (placed.start() == 0 and worst(found) is worst(values)):
            results.append(difference(placed["value"], placed["unit"], worst(found), tolerance))
    lines = [text] + [("ok    " if passed else "FAIL  ") + text for passed, text in results[1:]]
    return all(passed for passed, _ in results), lines


def check(pending, runs, config, tolerance):
    """Printed lines of the comparison, and the number of rows that failed."""
    rows, others = read_pending(pending, config)
    figures = read_runs(runs, config)
    lines, failed = [], 0
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        passed, texts = compare(row, figures, tolerance)
        failed += not passed
        lines.append(f"{'ok  ' if passed else 'FAIL'} {row.key:<{width}}  {texts[0]}")
        lines += [f"     {'':<{width}}  {text}" for text in texts[1:]]
    lines.append(f"{len(rows)} rows of {config}:spec compared within {100 * tolerance:g}%, {failed} failed; "
                 f"{others} rows of other keys not compared")
    return lines, failed
