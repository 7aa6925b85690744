"""The CB-base connections of a schematic: their inductor models, and the core netlist that leaves them out."""
import math
import re

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# xschem's own names for unlabelled nets
UNNAMED = re.compile(r"#?net\d+")


class ConnectionsError(ValueError):
    pass


def model(name, henry):
    """The simulation subcircuit of one connection: one inductor between its two pins."""
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise ConnectionsError(f"model name {name!r} is not a SPICE identifier")
    if isinstance(henry, bool) or not isinstance(henry, (int, float)) or not math.isfinite(henry) or henry <= 0:
        raise ConnectionsError(f"{name}: inductance must be a positive number in H, not {henry!r}")
    return f".subckt {name} p1 p2\nL1 p1 p2 {henry:.12g}\n.ends {name}\n"


def parse(netlist):
    """The cell name, ports, .GLOBAL lines and element lines of a flat netlist as xschem writes it."""
    lines = []
    for number, line in enumerate(netlist.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip():
            lines.append((number, line.strip()))

    headers = [line for _, line in lines if line.lower().startswith("**.subckt ")]
    if len(headers) != 1:
        raise ConnectionsError(f"expected one '**.subckt NAME PORTS' line, found {len(headers)}")
    cell, *ports = headers[0].split()[1:]
    if not lines or lines[-1][1].lower() != ".end":
        raise ConnectionsError("the netlist does not end with .end")

    globals_, elements = [], []
    for number, line in lines[:-1]:
        if line.startswith("*"):
            continue
        if line.lower().startswith(".global "):
            globals_.append(line)
        elif line[0].isalpha() and len([field for field in line.split() if "=" not in field]) >= 3:
            elements.append((number, line.split()))
        else:
            raise ConnectionsError(f"line {number}: cannot take '{line}' into a .subckt")
    names = [fields[0] for _, fields in elements]
    if len(set(names)) != len(names):
        raise ConnectionsError("an instance name is used twice")
    return cell, ports, globals_, elements


def core(netlist, models, name=None):
    """The netlist as a .subckt without its connection instances, each end of which becomes a port.

    An end takes its net's label. An end on an unlabelled net takes the least instance name and pin of the
    connections that end there (XL2_p2), because xschem's own net numbers change when the schematic is edited.
    Ends that meet on one net give one port. The taps follow the netlist's own ports in sorted order.
    """
    models = set(models)
    if not models:
        raise ConnectionsError("no connection model given")
    cell, ports, globals_, elements = parse(netlist)
    grounds = {"0"} | {net for line in globals_ for net in line.split()[1:]}

    kept, ends, used = [], [], set()
    for number, fields in elements:
        nodes = [field for field in fields[1:] if "=" not in field]
        if fields[0][0] not in "Xx" or nodes[-1] not in models:
            kept.append(fields)
            continue
        if len(nodes) != 3:
            raise ConnectionsError(f"line {number}: {fields[0]} has {len(nodes) - 1} pins, a connection has 2")
        used.add(nodes[-1])
        for pin, net in zip(("p1", "p2"), nodes[:2]):
            if net in grounds:
                raise ConnectionsError(f"line {number}: {fields[0]} {pin} is on the global net {net}")
            ends.append((net, f"{fields[0]}_{pin}"))
    if models - used:
        raise ConnectionsError(f"the netlist uses no {', '.join(sorted(models - used))}")

    renamed = {}
    for net, end in ends:
        if UNNAMED.fullmatch(net) and net not in ports:
            renamed[net] = min(renamed.get(net, end), end)
    taps = sorted({renamed.get(net, net) for net, _ in ends} - set(ports))

    # a made-up tap name must not be a net of its own already
    nets = set(ports) | {field for fields in kept for field in fields[1:]}
    for port in renamed.values():
        if port in nets:
            raise ConnectionsError(f"tap name {port} is already a net of the netlist")

    name = name or f"{cell}_core"
    body = [" ".join([fields[0]] + [renamed.get(field, field) for field in fields[1:]]) for fields in kept]
    return "\n".join([*globals_, f".subckt {name} {' '.join(ports + taps)}", *body, f".ends {name}"]) + "\n"
