import re

from .table import MeasureError

PORTS = ("Y", "X", "XS", "Z", "IBP", "IBX", "VDD", "VSS")
LEAST_DEVICES = 20


def cards(text):
    """Lines of a netlist with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subckt(lines, name, where):
    """Header fields and body cards of one .subckt."""
    start = [number for number, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"{where}: {len(start)} definitions of .subckt {name}, expected one")
    end = next((number for number in range(start[0] + 1, len(lines))
                if re.match(r"\.ends\b", lines[number], re.I)), None)
    if end is None:
        raise MeasureError(f"{where}: .subckt {name} has no .ends")
    return lines[start[0]].split(), lines[start[0] + 1:end]


def terminals(card):
    """How many fields after the element's name are nets."""
    fields = card.split()
    kind = fields[0][0].lower()
    if kind in "cr":
        return 2
    if kind != "x":
        raise MeasureError(f"unexpected element '{fields[0]}' in the biquad")
    model = next((field.lower() for field in fields[1:] if field.lower().startswith("sky130_")), "")
    if "fet" in model:
        return 4
    if "res_" in model:
        return 3
    if "cap_" in model:
        return 2
    if model:
        raise MeasureError(f"'{fields[0]}' is a kit device of unknown kind ({model})")
    # an instance of a cell: every field up to the cell's name
    return len([field for field in fields[1:] if "=" not in field]) - 1


def conveyor_instances(schematic):
    """The ccii instances of spice/biquad.spice: name and the biquad nets on its eight ports."""
    found = {}
    for card in cards(schematic):
        fields = card.split()
        if fields[0][0].lower() == "x" and fields[-1].lower() == "ccii":
            if len(fields) != len(PORTS) + 2:
                raise MeasureError(f"'{card}' does not have the {len(PORTS)} ports of ccii")
            found[fields[0].lower()] = [net.lower() for net in fields[1:-1]]
    if not found:
        raise MeasureError("the schematic biquad has no ccii instance")
    return found


def split(netlist, schematic):
    """Each conveyor as a cell of its own (ccii_in for xin) and the biquad that calls those cells.

    Magic keeps the instance name on the inner nets of a flattened conveyor (xin_g), so a device on such
    a net is that conveyor's, and so are the diodes on its bias pins. A capacitor from an inner net to a
    net that is not a port of the conveyor is returned to VSS in the cell. A schematic biquad still calls
    ccii, and its conveyors are then left empty, because they are ccii itself.
    """
    instances = conveyor_instances(schematic)
    header, body = subckt(cards(netlist), "biquad", "the netlist")
    cells, rest = {}, list(body)

    for name, nets in instances.items():
        cell = f"ccii_{name[1:]}"
        own = [card for card in rest if card.split()[0].lower() == name]
        if own:
            rest.remove(own[0])
            cells[cell] = []
            continue
        prefix = name + "_"
        ports = dict(zip(nets, PORTS))
        pins = {nets[4], nets[5]}
        taken, devices = [], 0
        for card in rest:
            fields = card.split()
            count = terminals(card)
            card_nets = [net.lower() for net in fields[1:1 + count]]
            inner = any(net.startswith(prefix) for net in card_nets)
            diode = count == 4 and card_nets[1] in pins and set(card_nets[:3]) <= pins | {nets[6]}
            if not inner and not diode:
                continue
            taken.append(card)
            devices += fields[0][0].lower() == "x"
            mapped = [net if net.startswith(prefix) else ports.get(net, "VSS") for net in card_nets]
            cells.setdefault(cell, []).append(" ".join([fields[0]] + mapped + fields[1 + count:]))
        if devices < LEAST_DEVICES:
            raise MeasureError(f"{devices} devices carry the prefix '{prefix}' in the extracted biquad, "
                               f"so conveyor {name} cannot be cut out")
        rest = [card for card in rest if card not in taken]
        cells[cell] = [f".subckt {cell} {' '.join(PORTS)}"] + cells[cell] + [".ends"]

    left = [card for card in rest for name in instances
            if any(net.lower().startswith(name + "_") for net in card.split()[1:1 + terminals(card)])]
    if left:
        raise MeasureError(f"'{left[0]}' still reaches a conveyor after the conveyors were cut out")
    calls = [f"{name} {' '.join(nets)} ccii_{name[1:]}" for name, nets in instances.items()]
    biquad = [" ".join(header)] + rest + calls + [".ends"]
    return cells, biquad
