import re

from .table import MeasureError

ROWS = ("device", "vds", "vdsat", "id")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_show(text, source="show output"):
    """Devices of ngspice's 'show m : vds vdsat id', each a dict of name, vds, vdsat and id."""
    devices = []
    block = {}

    def close():
        if not block:
            return
        missing = [row for row in ROWS if row not in block]
        if missing:
            raise MeasureError(f"{source}: a device block lacks the row(s) {', '.join(missing)}")
        count = len(block["device"])
        for row in ROWS[1:]:
            if len(block[row]) != count:
                raise MeasureError(f"{source}: row '{row}' has {len(block[row])} values for {count} devices")
        for index, name in enumerate(block["device"]):
            devices.append({"name": name, **{row: block[row][index] for row in ROWS[1:]}})
        block.clear()

    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            close()
            block["device"] = words[1:]
        elif words[0] in ROWS[1:]:
            if "device" not in block:
                raise MeasureError(f"{source}: row '{words[0]}' comes before any device row")
            values = words[1:]
            bad = [value for value in values if not NUMBER.match(value)]
            if bad:
                raise MeasureError(f"{source}: row '{words[0]}' holds '{bad[0]}', not a number")
            block[words[0]] = [float(value) for value in values]
    close()
    if not devices:
        raise MeasureError(f"{source}: no MOS device found")
    return devices


def instance_nets(netlist):
    """Drain, gate and source of every X instance in the netlist's subcircuits, by lower-case name."""
    nets = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0][:1] in "xX" and "sky130_fd_pr__" in line and "fet" in line:
            nets.setdefault(words[0].lower(), tuple(words[1:4]))
    return nets


def instance_of(name):
    """The netlist instance of a device path such as m.xdut.xbq1.x12.msky130_fd_pr__..."""
    parts = name.lower().split(".")
    return parts[-2] if len(parts) >= 3 else None


def margin(device):
    return abs(device["vds"]) - abs(device["vdsat"])


def carrying(devices, least_current):
    chosen = [device for device in devices if abs(device["id"]) >= least_current]
    if not chosen:
        raise MeasureError(f"no device carries {least_current:g} A or more")
    return chosen


def on_nets(devices, nets, names):
    """Devices whose drain or source is one of names (matched on the last part of the net)."""
    wanted = {name.lower() for name in names}
    chosen = []
    for device in devices:
        terminals = nets.get(instance_of(device["name"]) or "")
        if terminals is None:
            continue
        ends = {re.split(r"[._]", net.lower())[-1] for net in (terminals[0], terminals[2])}
        if ends & wanted:
            chosen.append(device)
    if not chosen:
        raise MeasureError(f"no device has its drain or source on {', '.join(sorted(wanted))}")
    return chosen


def worst(devices):
    """The device with the least V_DS - V_DSsat, and that margin."""
    least = min(devices, key=margin)
    return least, margin(least)


def swing_margins(time, vectors, period):
    """Least |V_DS| - |V_DSsat| of each device over the last period of a transient.

    vectors maps a device name to its (vds, vdsat) waveforms."""
    if period <= 0 or time[-1] - time[0] < period:
        raise MeasureError(f"the transient is shorter than one period ({period:g} s)")
    window = time >= time[-1] - period
    if window.sum() < 8:
        raise MeasureError("fewer than 8 points in the last period")
    least = {}
    for name, (vds, vdsat) in vectors.items():
        least[name] = float((abs(vds[window]) - abs(vdsat[window])).min())
    if not least:
        raise MeasureError("no device to measure")
    return least
