"""Stages of the simulated netlist: names, sizes and terminal straps."""

import os
import re
from dataclasses import dataclass, field

from measure import MeasureError

DEVICE_CELL = "npn13g2"
STRAP = re.compile(r"^r(\w*?)(emitter|collector)([pn])$")
TERMINAL_POSITION = {"emitter": 2, "collector": 0}

# The kit's npn13G2 wraps one VBIC device. Its [ic] is the collector current
# of the junction model without the charge currents, for all m copies.
DEVICE_INSTANCE = "qnpn13g2"
TRANSPORT = "ic"


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    params: dict
    instances: list = field(default_factory=list)
    resistors: dict = field(default_factory=dict)


@dataclass
class Row:
    """One row of devices a side, read between its emitter and collector straps."""
    name: str
    emitters: int
    emitter_node: dict
    collector_node: dict
    emitter_strap: dict
    collector_strap: dict
    emitter_sign: dict
    collector_sign: dict
    transport: dict


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def split_params(tokens):
    """Split tokens into positional words and key=value parameters."""
    text = " ".join(tokens)
    text = re.sub(r"\s*=\s*", "=", text)
    words = []
    params = {}
    for token in re.findall(r"\S+=\{[^}]*\}|\S+", text):
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(token.lower())
    return words, params


def parse(text):
    """Return the subcircuits of a netlist, by name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            words, params = split_params(line.split()[1:])
            if not words:
                raise MeasureError(f"a .subckt line has no name: {line}")
            current = Subcircuit(words[0], words[1:], params)
            subcircuits[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            words, params = split_params(line.split()[1:])
            if len(words) < 2:
                raise MeasureError(f"an instance line has no cell: {line}")
            current.instances.append(Instance(head, words[:-1], words[-1], params))
        elif current is not None and head.startswith("r") and len(line.split()) >= 4:
            current.resistors[head] = [word.lower() for word in line.split()[1:3]]
    return subcircuits


def read_run_netlist(folder):
    """Parse the deck and the cells that one run simulated."""
    text = ""
    for name in ("cells.spice", "run.sp"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise MeasureError(f"the run's netlist {path} is missing")
        with open(path) as handle:
            text += handle.read() + "\n"
    return parse(text)


def number(value, where):
    """Read a plain SPICE number such as 10, 4 or 2.5."""
    try:
        return float(str(value).strip("{}"))
    except ValueError as error:
        raise MeasureError(f"{where}: {value} is not a plain number") from error


def devices_on(cell, node, terminal):
    """Devices of a cell whose emitter or collector is the node."""
    position = TERMINAL_POSITION[terminal]
    return [device for device in cell.instances
            if device.cell == DEVICE_CELL and device.nets[position] == node]


def count_emitters(devices, merged, where):
    emitters = 0
    for device in devices:
        nx = number(device.params.get("nx", "1"), f"{where} {device.name} nx")
        count = device.params.get("m", "1")
        count = merged.get(count.strip("{}").lower(), count)
        emitters += int(round(nx * number(count, f"{where} {device.name} m")))
    return emitters


def record_strap(rows, key, terminal, side, found):
    """Enter one strap of a row side, checking that the row's sides match."""
    row = rows.setdefault(key, {"emitters": found["emitters"], "emitter_node": {}, "collector_node": {},
                                "emitter_strap": {}, "collector_strap": {}, "emitter_sign": {},
                                "collector_sign": {}, "transport": {}})
    if row["emitters"] != found["emitters"]:
        raise MeasureError(f"row {found['row']} has unequal sides")
    if side in row[f"{terminal}_strap"]:
        raise MeasureError(f"row {found['row']} has two {side} {terminal} straps")
    row[f"{terminal}_node"][side] = found["node"]
    row[f"{terminal}_strap"][side] = found["strap"]
    # Signs turn the strap current (first node to second) into current into
    # the emitter and current out of the collector
    row[f"{terminal}_sign"][side] = (1.0 if found["into_device"] else -1.0) * (1.0 if terminal == "emitter" else -1.0)
    if terminal == "collector":
        row["transport"][side] = found["transport"]


def transport_vectors(path, devices):
    return [f"@q.{path}.{device.name}.{DEVICE_INSTANCE}[{TRANSPORT}]" for device in devices]


def rows_in_cell(cell, merged, path):
    """Rows whose straps sit inside the cell, keyed by the strap's row word."""
    rows = {}
    for resistor, (first, second) in cell.resistors.items():
        match = STRAP.match(resistor)
        if not match:
            continue
        row_word, terminal, side = match.groups()
        touching = {node: devices_on(cell, node, terminal) for node in (first, second)}
        nodes = [node for node, devices in touching.items() if devices]
        if not nodes:
            raise MeasureError(f"strap {resistor} of {cell.name} touches no device")
        if len(nodes) > 1:
            raise MeasureError(f"strap {resistor} of {cell.name} touches devices on both of its nodes")
        device_node = nodes[0]
        record_strap(rows, row_word, terminal, side, {
            "row": f"{row_word or 'main'} of {cell.name}",
            "emitters": count_emitters(touching[device_node], merged, cell.name),
            "node": f"v({path}.{device_node})",
            "strap": f"@r.{path}.{resistor}[i]",
            "into_device": second == device_node,
            "transport": transport_vectors(path, touching[device_node])})
    return rows


def rows_on_ports(top, instance, cell, merged, prefix, claimed):
    """Rows whose straps sit in the top cell on the ports of one instance.

    Such a strap is named r, the instance name without its x, the row word,
    then emitter or collector and the side (rstackupperemitterp). It joins a
    top net to a net of the instance whose port reaches the device terminal
    inside the cell.
    """
    rows = {}
    path = f"{prefix}.{instance.name}"
    own_name = instance.name[1:]
    for resistor, (first, second) in top.resistors.items():
        match = STRAP.match(resistor)
        if not match:
            continue
        row_word, terminal, side = match.groups()
        touching = {}
        for node in (first, second):
            ports = [port for port, net in zip(cell.ports, instance.nets) if net == node]
            devices = [device for port in ports for device in devices_on(cell, port, terminal)]
            if devices:
                touching[node] = devices
        if not touching:
            continue
        if len(touching) > 1:
            raise MeasureError(f"strap {resistor} of {top.name} reaches devices of {instance.name} on both of its nodes")
        if not row_word.startswith(own_name):
            raise MeasureError(f"strap {resistor} of {top.name} reaches {instance.name} but is not named after it")
        if resistor in claimed:
            raise MeasureError(f"strap {resistor} of {top.name} reaches devices of two instances")
        claimed.add(resistor)
        device_node = next(iter(touching))
        record_strap(rows, row_word[len(own_name):], terminal, side, {
            "row": f"{row_word} of {top.name}",
            "emitters": count_emitters(touching[device_node], merged, cell.name),
            "node": f"v({prefix}.{device_node})",
            "strap": f"@r.{prefix}.{resistor}[i]",
            "into_device": second == device_node,
            "transport": transport_vectors(path, touching[device_node])})
    return rows


def nx_value(value, merged):
    value = value.strip("{}").lower()
    return merged.get(value, value)


def stages(subcircuits, top="pa", prefix="xpa"):
    """Return the amplifier's device rows in netlist order, named by instance and row.

    A row's straps sit either inside its cell (the drivers) or in the top cell
    on the cell's ports (the stack, which is drawn and so holds no ideal
    element). prefix is the bench's instance of the top cell, so that vectors
    are named as the bench saves them.
    """
    if top not in subcircuits:
        raise MeasureError(f"the netlist has no subcircuit {top}")
    top_cell = subcircuits[top]
    claimed = set()
    found = []
    for instance in top_cell.instances:
        cell = subcircuits.get(instance.cell)
        if cell is None:
            continue
        merged = dict(cell.params)
        merged.update(instance.params)

        # Resolve nx given as a parameter name of the cell
        resolved = Subcircuit(cell.name, cell.ports, merged, [], cell.resistors)
        for device in cell.instances:
            params = dict(device.params)
            if "nx" in params:
                params["nx"] = nx_value(params["nx"], merged)
            resolved.instances.append(Instance(device.name, device.nets, device.cell, params))

        # Gather the straps inside the cell and those on its ports
        inside = rows_in_cell(resolved, merged, f"{prefix}.{instance.name}")
        around = rows_on_ports(top_cell, instance, resolved, merged, prefix, claimed)
        both = set(inside) & set(around)
        if both:
            raise MeasureError(f"{instance.name} row {sorted(both)[0] or 'main'} has straps both in and around its cell")
        rows = dict(inside)
        rows.update(around)

        for row_word, row in sorted(rows.items()):
            for side in "pn":
                for terminal in ("emitter", "collector"):
                    if side not in row[f"{terminal}_node"]:
                        raise MeasureError(f"{instance.name} row {row_word or 'main'} lacks its {side} {terminal} strap")
            found.append(Row(
                name=instance.name[1:] + (f"_{row_word}" if row_word else ""), emitters=row["emitters"],
                emitter_node=row["emitter_node"], collector_node=row["collector_node"],
                emitter_strap=row["emitter_strap"], collector_strap=row["collector_strap"],
                emitter_sign=row["emitter_sign"], collector_sign=row["collector_sign"],
                transport=row["transport"]))

    unclaimed = [resistor for resistor in top_cell.resistors if STRAP.match(resistor) and resistor not in claimed]
    if unclaimed:
        raise MeasureError(f"strap {unclaimed[0]} of {top} touches no device")
    if not found:
        raise MeasureError(f"{top} has no device rows with emitter and collector straps")
    return found
