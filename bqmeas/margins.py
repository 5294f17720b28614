import re

from .table import MeasureError

ROWS = ("device", "vds", "vdsat", "id")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_show(text, source="show output"):
    """Devices of ngspice's 'show m : vds vdsat id', each a dict of name, path, vds, vdsat and id.

    show cuts every column to 21 characters. The model row keeps the instance path up to its colon
    (xdut.xbq2.x378:nlowvt), so path is taken from there, and is None where the colon was cut off."""
    devices = []
    block = {}

    def close():
        if not block:
            return
        missing = [row for row in ROWS if row not in block]
        if missing:
            raise MeasureError(f"{source}: a device block lacks the row(s) {', '.join(missing)}")
        count = len(block["device"])
        for row in ROWS[1:] + ("model",):
            if row in block and len(block[row]) != count:
                raise MeasureError(f"{source}: row '{row}' has {len(block[row])} values for {count} devices")
        for index, name in enumerate(block["device"]):
            device = {"name": name, **{row: block[row][index] for row in ROWS[1:]}}
            if "model" in block:
                path, colon, _ = block["model"][index].partition(":")
                device["path"] = path.lower() if colon else None
                device["shown"] = path.lower()
            devices.append(device)
        block.clear()

    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            close()
            block["device"] = words[1:]
        elif words[0] in ROWS[1:] + ("model",):
            if "device" not in block:
                raise MeasureError(f"{source}: row '{words[0]}' comes before any device row")
            values = words[1:]
            if words[0] == "model":
                block["model"] = values
                continue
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


# ROLE OF EACH DEVICE
def netlist_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped, each with its number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\$ ", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_cells(sources):
    """Instances of each subcircuit and of the top level (''), as {cell: {instance: (nets, master)}}.

    sources is a list of (name, text); ngspice's lower case is used throughout."""
    cells = {"": {}}
    for source, text in sources:
        cell, control = "", False
        for number, line in netlist_lines(text):
            words = line.lower().split()
            if words[0] in (".control", ".endc"):
                control = words[0] == ".control"
            elif control:
                continue
            elif words[0] == ".subckt":
                if len(words) < 2 or words[1] in cells:
                    raise MeasureError(f"{source}, line {number}: subcircuit without a name, or defined twice")
                cell = words[1]
                cells[cell] = {}
            elif words[0] == ".ends":
                cell = ""
            elif words[0][0] == "x":
                end = next((index for index, word in enumerate(words[1:]) if "=" in word), len(words) - 1)
                if end < 2:
                    raise MeasureError(f"{source}, line {number}: an instance without nets and master ({line})")
                tokens = words[1:end + 1]
                cells[cell][words[0]] = (tuple(tokens[:-1]), tokens[-1])
    return cells


def walk(path, cells):
    """The (instance, master) pairs along an instance path from the top level."""
    cell, chain = "", []
    for instance in path.split("."):
        entry = cells.get(cell, {}).get(instance)
        if entry is None:
            raise MeasureError(f"{path}: no instance {instance} in {cell or 'the top level'}")
        chain.append((instance, entry[1]))
        cell = entry[1]
    return chain


def locate(path, cells):
    """The (instance, master) pairs along a device path, the last one the device."""
    chain = walk(path, cells)
    if chain[-1][1] in cells:
        raise MeasureError(f"{path} is the subcircuit {chain[-1][1]}, not a device")
    return chain


def block_of(chain, nets, blocks):
    """The judged block that holds a device, as a path (xdut.xbq2.xfil), or None.

    A block is found by its instance on the path (schematic) or, for a device drawn flat in its cell,
    by the instance name that the extraction puts before its drain, gate or source net (xfil_px)."""
    names = [instance for instance, _ in chain]
    for index, instance in enumerate(names[:-1]):
        if instance in blocks:
            return ".".join(names[:index + 1])
    found = sorted({net.split("_")[0] for net in nets[:3]} & set(blocks))
    if len(found) > 1:
        raise MeasureError(f"{'.'.join(names)} has nets of {' and '.join(found)}")
    return ".".join(names[:-1] + found) if found else None


def judged(devices, cells, blocks, least_current):
    """Devices meant to be in saturation, each with its block and nets added.

    A device counts if it sits in one of blocks, carries least_current, and has its drain apart from its
    source. That leaves out MOS capacitors, dummies and everything outside the blocks."""
    blocks = {block.lower() for block in blocks}
    chosen = []
    for device in devices:
        if "path" not in device:
            raise MeasureError(f"{device['name']}: the show output has no model row to name the device")
        if device["path"] is None:
            cut_short(device["shown"], cells, blocks)
            continue
        chain = locate(device["path"], cells)
        parent = chain[-2][1] if len(chain) > 1 else ""
        nets = cells[parent][chain[-1][0]][0]
        if len(nets) < 3:
            raise MeasureError(f"{device['path']}: fewer than three nets")
        block = block_of(chain, nets, blocks)
        if block is None or nets[0] == nets[2] or abs(device["id"]) < least_current:
            continue
        chosen.append({**device, "block": block, "nets": nets[:3]})
    if not chosen:
        raise MeasureError(f"no device of {', '.join(sorted(blocks))} carries {least_current:g} A or more")
    return chosen


def cut_short(shown, cells, blocks):
    """Pass a device whose path show cut off only if no device of its cell could be judged."""
    names = shown.split(".")
    try:
        chain = walk(".".join(names[:-1]), cells) if len(names) > 1 else []
    except MeasureError:
        chain = None
    if chain is not None and not any(instance in blocks for instance, _ in chain):
        cell = chain[-1][1] if chain else ""
        inside = cells.get(cell, {})
        if not any(block_of(chain + [(instance, master)], nets, blocks)
                   for instance, (nets, master) in inside.items() if master not in cells):
            return
    raise MeasureError(f"show cut the device name '{shown}' short, so it cannot be told apart; "
                       "shorten the instance names on its path")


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
