"""Stages of the simulated netlist: names, sizes and terminal straps."""

import os
import re
from dataclasses import dataclass, field

from measure import MeasureError

DEVICE_CELL = "npn13g2"
STRAP = re.compile(r"^r(\w*?)(emitter|collector)([pn])$")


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


def rows_of_cell(cell, params):
    """Return the device rows of one cell instance, found by their straps."""
    rows = {}
    for resistor, (first, second) in cell.resistors.items():
        match = STRAP.match(resistor)
        if not match:
            continue
        row_name, terminal, side = match.groups()
        devices = [instance for instance in cell.instances if instance.cell == DEVICE_CELL]
        # The device node is the strap's node that a device terminal touches
        position = 2 if terminal == "emitter" else 0
        touching = [device for device in devices if device.nets[position] in (first, second)]
        if not touching:
            raise MeasureError(f"strap {resistor} of {cell.name} touches no device")
        device_node = touching[0].nets[position]
        if any(device.nets[position] != device_node for device in touching):
            raise MeasureError(f"strap {resistor} of {cell.name} touches devices on both of its nodes")
        merged = dict(cell.params)
        merged.update(params)
        emitters = 0
        for device in touching:
            nx = number(device.params.get("nx", "1"), f"{cell.name} {device.name} nx")
            count = device.params.get("m", "1")
            count = merged.get(count.strip("{}").lower(), count)
            emitters += int(round(nx * number(count, f"{cell.name} {device.name} m")))
        row = rows.setdefault(row_name, {"emitters": emitters, "emitter_node": {}, "collector_node": {},
                                         "emitter_strap": {}, "collector_strap": {},
                                         "emitter_sign": {}, "collector_sign": {}})
        if row["emitters"] != emitters:
            raise MeasureError(f"row {row_name or 'main'} of {cell.name} has unequal sides")
        row[f"{terminal}_node"][side] = device_node
        row[f"{terminal}_strap"][side] = resistor
        # Signs turn the strap current (first node to second) into current into
        # the emitter and current out of the collector
        into_device = second == device_node
        row[f"{terminal}_sign"][side] = (1.0 if into_device else -1.0) * (1.0 if terminal == "emitter" else -1.0)
    return rows


def nx_value(value, merged):
    value = value.strip("{}").lower()
    return merged.get(value, value)


def stages(subcircuits, top="pa", prefix="xpa"):
    """Return the amplifier's device rows in netlist order, named by instance and row.

    prefix is the bench's instance of the top cell, so that vectors are named
    as the bench saves them.
    """
    if top not in subcircuits:
        raise MeasureError(f"the netlist has no subcircuit {top}")
    found = []
    for instance in subcircuits[top].instances:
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
        for row_name, row in sorted(rows_of_cell(resolved, instance.params).items()):
            for side in "pn":
                for terminal in ("emitter", "collector"):
                    if side not in row[f"{terminal}_node"]:
                        raise MeasureError(f"{instance.name} row {row_name or 'main'} lacks its {side} {terminal} strap")
            name = instance.name[1:] + (f"_{row_name}" if row_name else "")
            path = f"{prefix}.{instance.name}"
            found.append(Row(
                name=name, emitters=row["emitters"],
                emitter_node={side: f"v({path}.{node})" for side, node in row["emitter_node"].items()},
                collector_node={side: f"v({path}.{node})" for side, node in row["collector_node"].items()},
                emitter_strap={side: f"@r.{path}.{strap}[i]" for side, strap in row["emitter_strap"].items()},
                collector_strap={side: f"@r.{path}.{strap}[i]" for side, strap in row["collector_strap"].items()},
                emitter_sign=row["emitter_sign"], collector_sign=row["collector_sign"]))
    if not found:
        raise MeasureError(f"{top} has no device rows with emitter and collector straps")
    return found

