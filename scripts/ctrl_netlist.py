#!/usr/bin/env python3
"""Read the control logic's gate-level netlists, compare their logic cells and check the phase order."""
import collections
import re
import sys

USAGE = """usage: ctrl_netlist.py order NETLIST
       ctrl_netlist.py compare REFERENCE OTHER"""
TOP = "akagate_ctrl"
SUPPLIES = ("VDD", "VSS")
OUTPUT_PINS = ("X", "Y")
# the only cells that the flow may add to the netlist
ADDED = re.compile(r"sg13g2_(fill_\d+|tiehi|tielo)$")
PHASES = ("gr", "pr", "prb", "ps", "psb", "bal")

# each group of phases must wait for the group before it
RELEASE = [
    (("pr", "prb"), ("gr",)),
    (("ps", "psb"), ("pr", "prb")),
    (("bal",), ("ps", "psb")),
]
RESET_RISING = [
    (("psb",), ("ps",)),
    (("pr", "prb"), ("psb",)),
    (("gr",), ("pr", "prb")),
]
LOOPS = [("gr", "prb", "pr"), ("psb", "prb", "pr", "ps")]


class NetlistError(Exception):
    pass


Cell = collections.namedtuple("Cell", "name kind pins")


def subckt_pins(library):
    pins = {}
    with open(library) as handle:
        for line in handle:
            match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
            if match:
                pins[match.group(1)] = match.group(2).split()
    return pins


def read_spice(path):
    text = open(path).read()
    include = re.search(r"^\.include\s+(\S+)", text, re.MULTILINE)
    if not include:
        raise NetlistError(f"{path}: no .include of the cell library")
    library = subckt_pins(include.group(1))
    header = re.search(rf"^\.subckt\s+{TOP}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise NetlistError(f"{path}: no .subckt {TOP}")
    nodes = header.group(1).split()
    if nodes[:2] != list(SUPPLIES):
        raise NetlistError(f"{path}: {TOP} does not start with VDD VSS")
    ports = nodes[2:]
    body = text[header.end():]
    end = re.search(r"^\.ends", body, re.MULTILINE | re.IGNORECASE)
    if not end:
        raise NetlistError(f"{path}: {TOP} has no .ends")
    cells = []
    for line in body[:end.start()].splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].lower().startswith("x"):
            raise NetlistError(f"{path}: unexpected line {line.strip()!r}")
        name, kind, connected = fields[0], fields[-1], fields[1:-1]
        if kind not in library:
            raise NetlistError(f"{path}: {kind} is not in {include.group(1)}")
        if len(connected) != len(library[kind]):
            raise NetlistError(f"{path}: {name} has {len(connected)} nodes for {kind}")
        cells.append(Cell(name, kind, dict(zip(library[kind], connected))))
    return ports, cells


def read_verilog(path):
    text = re.sub(r"//.*", "", open(path).read())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    module = re.search(rf"\bmodule\s+{TOP}\s*\((.*?)\);(.*?)\bendmodule", text, re.DOTALL)
    if not module:
        raise NetlistError(f"{path}: no module {TOP}")
    ports = [port.strip() for port in module.group(1).split(",") if port.strip()]
    cells = []
    for statement in module.group(2).split(";"):
        statement = statement.strip()
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        match = re.fullmatch(r"(\w+)\s+(\S+)\s*\((.*)\)", statement, re.DOTALL)
        if not match:
            raise NetlistError(f"{path}: cannot read {statement.split()[0]!r} statement")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", match.group(3)):
            if not net:
                raise NetlistError(f"{path}: pin {pin} of {match.group(2)} is unconnected")
            pins[pin] = net.lstrip("\\")
        if not pins and match.group(3).strip():
            raise NetlistError(f"{path}: cannot read the pins of {match.group(2)}")
        cells.append(Cell(match.group(2), match.group(1), pins))
    return ports, cells


def def_section(text, name, path):
    match = re.search(rf"^{name}\s+\d+\s*;(.*?)^END {name}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise NetlistError(f"{path}: no {name} section")
    return [item.strip() for item in match.group(1).split(";") if item.strip()]


def read_def(path):
    text = open(path).read()
    kinds = {}
    for item in def_section(text, "COMPONENTS", path):
        fields = item.split()
        if fields[0] != "-" or len(fields) < 3:
            raise NetlistError(f"{path}: cannot read component {item[:40]!r}")
        if "PLACED" not in fields and "FIXED" not in fields:
            raise NetlistError(f"{path}: {fields[1]} is not placed")
        kinds[fields[1]] = fields[2]
    ports = []
    for item in def_section(text, "PINS", path):
        fields = item.split()
        if fields[1] not in SUPPLIES:
            ports.append(fields[1])
    pins = {name: {} for name in kinds}
    for item in def_section(text, "NETS", path):
        net = item.split()[1]
        connections = re.split(r"\s\+\s", item, maxsplit=1)[0]
        for inst, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", connections):
            if inst == "PIN":
                continue
            if inst not in kinds:
                raise NetlistError(f"{path}: net {net} reaches unknown component {inst}")
            pins[inst][pin] = net
    return ports, [Cell(name, kinds[name], pins[name]) for name in kinds]


def read(path):
    if path.endswith(".sp") or path.endswith(".spice"):
        return read_spice(path)
    if path.endswith(".v"):
        return read_verilog(path)
    if path.endswith(".def"):
        return read_def(path)
    raise NetlistError(f"{path}: unknown netlist format")


def logic_cells(cells):
    return [cell for cell in cells if not ADDED.match(cell.kind)]


def signal_pins(cell):
    return {pin: net for pin, net in cell.pins.items() if pin not in SUPPLIES}


def drivers(cells):
    driven = {}
    for cell in cells:
        if not signal_pins(cell):
            continue
        outputs = [pin for pin in cell.pins if pin in OUTPUT_PINS]
        if len(outputs) != 1:
            raise NetlistError(f"{cell.name} ({cell.kind}) has no single output pin")
        net = cell.pins[outputs[0]]
        if net in driven:
            raise NetlistError(f"net {net} has two drivers")
        driven[net] = cell
    return driven


def signatures(ports, cells):
    """Cells as (kind, pins) with internal nets named after their drivers."""
    cells = [Cell(cell.name, cell.kind, signal_pins(cell)) for cell in logic_cells(cells)]
    driven = drivers(cells)
    names = {}

    def name(net, depth=0):
        if net in ports:
            return net
        if net not in driven:
            raise NetlistError(f"internal net {net} has no driver")
        if depth > len(cells):
            raise NetlistError(f"internal net {net} lies on a loop of internal nets")
        if net not in names:
            cell = driven[net]
            inputs = ",".join(f"{pin}={name(other, depth + 1)}"
                              for pin, other in sorted(cell.pins.items())
                              if pin not in OUTPUT_PINS)
            names[net] = f"{cell.kind}({inputs})"
        return names[net]

    result = collections.Counter()
    for cell in cells:
        result[(cell.kind, tuple(sorted((pin, name(net)) for pin, net in cell.pins.items())))] += 1
    return result


def compare(reference, other):
    """Differences between the logic cells of two netlists, as readable lines."""
    ports, cells = reference
    other_ports, other_cells = other
    if sorted(ports) != sorted(other_ports):
        return [f"ports {sorted(other_ports)} differ from {sorted(ports)}"]
    mine = signatures(ports, cells)
    theirs = signatures(ports, other_cells)
    lines = []
    for kind, pins in sorted(mine - theirs):
        lines.append(f"missing {kind} {dict(pins)}")
    for kind, pins in sorted(theirs - mine):
        lines.append(f"extra {kind} {dict(pins)}")
    return lines


def fan_in(net, group, ports, driven):
    """Ports and phases outside the group that net depends on, through internal nets."""
    seen, found, todo = set(), set(), [net]
    while todo:
        current = todo.pop()
        if current in seen:
            continue
        seen.add(current)
        if current != net and current not in group and (current in ports or current in PHASES):
            found.add(current)
            continue
        cell = driven.get(current)
        if cell:
            todo.extend(other for pin, other in cell.pins.items()
                        if pin not in OUTPUT_PINS and pin not in SUPPLIES)
    return found


def reaches(start, goal, cells):
    fanout = collections.defaultdict(set)
    for cell in cells:
        if not signal_pins(cell):
            continue
        output = next(net for pin, net in cell.pins.items() if pin in OUTPUT_PINS)
        for pin, net in cell.pins.items():
            if pin not in OUTPUT_PINS and pin not in SUPPLIES:
                fanout[net].add(output)
    seen, todo = set(), list(fanout[start])
    while todo:
        current = todo.pop()
        if current == goal:
            return True
        if current not in seen:
            seen.add(current)
            todo.extend(fanout[current])
    return False


def order_faults(ports, cells):
    """Lines naming each way in which the netlist loses the interlock order."""
    cells = logic_cells(cells)
    driven = drivers(cells)
    faults = [f"no cell drives {phase}" for phase in PHASES if phase not in driven]
    if faults:
        return faults
    for direction, steps in (("release", RELEASE), ("reset rising", RESET_RISING)):
        for group, previous in steps:
            for phase in group:
                if not fan_in(phase, group, ports, driven) & set(previous):
                    faults.append(f"{direction}: {phase} does not wait for {' or '.join(previous)}")
    for loop in LOOPS:
        ring = loop + loop[:1]
        if not all(reaches(a, b, cells) for a, b in zip(ring, ring[1:])):
            faults.append(f"no loop through {', '.join(loop)}")
    return faults


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "order":
            lines = order_faults(*read(argv[1]))
        elif len(argv) == 3 and argv[0] == "compare":
            lines = compare(read(argv[1]), read(argv[2]))
        else:
            sys.exit(USAGE)
    except (OSError, NetlistError) as error:
        sys.exit(f"ctrl_netlist: {error}")
    for line in lines:
        print(line)
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
