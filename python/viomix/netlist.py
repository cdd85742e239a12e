"""Flattened device connectivity of a SPICE deck, for benches that must not rely on device names."""

import os
import re
from pathlib import Path

# nets each element kind takes before its value or model
NET_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "e": 4, "g": 4, "f": 2, "h": 2,
              "m": 4, "q": 3, "j": 3, "b": 2}
INLINE_COMMENT = re.compile(r"\s(?:\$|;).*$")


# READER

def logical_lines(path, seen=None, title=True):
    """The deck's lines with continuations joined, comments dropped and relative includes read in.

    The first line of the deck itself is its title, whatever it says; included files have none.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise ValueError(f"{path}: included twice")
    seen.add(path.resolve())
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")

    lines = []
    for raw in path.read_text().splitlines()[1 if title else 0:]:
        text = INLINE_COMMENT.sub("", raw).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: a continuation line opens the file")
            lines[-1] = lines[-1] + " " + text[1:].strip()
        else:
            lines.append(text)

    # the kit's files hold only models and device cells, which stay leaves
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    joined = []
    for text in lines:
        words = text.split()
        if words[0].lower() == ".include":
            target = path.parent / words[1].strip("\"'")
            if kit not in target.resolve().parents:
                joined += logical_lines(target, seen, title=False)
                continue
        joined.append(text)
    return joined


def parse(path, title=True):
    """Top-level elements and subcircuit bodies of a deck, as lists of (name, nets, cell, parameters).

    A netlist file that is no deck (a cell's schematic) has no title line: give title=False.
    """
    top, cells, body, name = [], {}, None, None
    in_control = False
    for text in logical_lines(path, title=title):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".subckt":
            if body is not None:
                raise ValueError(f"{path}: .subckt {words[1]} opens inside {name}")
            name = words[1].lower()
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            body = []
            cells[name] = (ports, body)
        elif keyword == ".ends":
            if body is None:
                raise ValueError(f"{path}: .ends without .subckt")
            body, name = None, None
        elif keyword.startswith("."):
            continue
        else:
            (top if body is None else body).append(element(words, path))
    if body is not None:
        raise ValueError(f"{path}: .subckt {name} is not closed")
    return top, cells


def element(words, path):
    name = words[0].lower()
    kind = name[0]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise ValueError(f"{path}: instance {words[0]} has no nets")
        return name, [word.lower() for word in plain[:-1]], plain[-1].lower(), params
    if kind not in NET_COUNTS:
        raise ValueError(f"{path}: element {words[0]} is of a kind this reader does not know")
    count = NET_COUNTS[kind]
    if len(words) < count + 1:
        raise ValueError(f"{path}: element {words[0]} has fewer than {count} nets")
    return name, [word.lower() for word in words[1:count + 1]], None, params


# FLATTENING

def instances(path, top_cell=None, title=True):
    """Every leaf device by its ngspice instance path, as (flattened nets in order, cell, parameters).

    An instance of a subcircuit that the deck does not define (a kit device) is a leaf. With
    top_cell, the walk starts inside that subcircuit and its ports keep their names.
    """
    top, cells = parse(path, title)
    leaves = {}
    if top_cell is not None:
        if top_cell.lower() not in cells:
            raise ValueError(f"{path}: no subcircuit {top_cell}")
        ports, top = cells[top_cell.lower()]

    def walk(elements, prefix, mapping, depth):
        if depth > 20:
            raise ValueError(f"{path}: subcircuits nest more than 20 deep")
        for name, nets, cell, params in elements:
            local = [mapping.get(net, net if net == "0" else prefix + net) for net in nets]
            path_name = prefix + name
            if cell is not None and cell in cells:
                ports, body = cells[cell]
                if len(ports) != len(local):
                    raise ValueError(f"{path}: {path_name} gives {len(local)} nets to {cell}, "
                                     f"which has {len(ports)} ports")
                walk(body, path_name + ".", dict(zip(ports, local)), depth + 1)
            else:
                leaves[path_name] = (local, cell, params)

    walk(top, "", {}, 0)
    return leaves


def devices(path):
    """Every leaf device by its ngspice instance path, with the set of nets on its terminals."""
    return {name: set(nets) for name, (nets, _, _) in instances(path).items()}


def side_devices(path, nets, excluded_nets):
    """Devices with a terminal on one of nets and none on excluded_nets."""
    wanted = {net.lower() for net in nets}
    excluded = {net.lower() for net in excluded_nets}
    leaves = devices(path)
    for net in wanted | excluded:
        if not any(net in terminals for terminals in leaves.values()):
            raise ValueError(f"{path}: no device touches net {net!r}")
    return {name for name, terminals in leaves.items()
            if terminals & wanted and not terminals & excluded}


def owner(instance, leaves):
    """The leaf device that a simulator generator name such as xcore.xgm.xm1.nsg13_lv_nmos belongs to."""
    parts = instance.lower().split(".")
    for length in range(len(parts), 0, -1):
        candidate = ".".join(parts[:length])
        if candidate in leaves:
            return candidate
    return None
