from helpers import ROOT


def body(path, name):
    """Pins and device lines of one subcircuit, lower case, without comments."""
    lines = [line.split(";")[0].split() for line in (ROOT / path).read_text().lower().splitlines()]
    lines = [fields for fields in lines if fields and not fields[0].startswith("*")]
    start = next(index for index, fields in enumerate(lines) if fields[:2] == [".subckt", name])
    stop = next(index for index in range(start, len(lines)) if lines[index][0] == ".ends")
    return lines[start][2:], lines[start + 1:stop]


def test_step_bench_follows_the_top_level():
    # The step bench copies the filter's top level to put an ammeter between the biquads, so a change
    # to spice/wispbq.spice must be made in benches/step.sp too.
    pins, devices = body("spice/wispbq.spice", "wispbq")
    opened_pins, opened = body("benches/step.sp", "opened")
    assert opened_pins == pins[:2] + ["out1", "in2"] + pins[2:]
    joined = [["mid" if field in ("out1", "in2") else field for field in fields] for fields in opened]
    assert joined == devices
