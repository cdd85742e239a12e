"""Parallel fingers of an extracted core merged back into the schematic's devices.

signoff's extraction gives one MOS device a finger, renumbered, which simulates
several times slower than the schematic. Fingers with the same model, length,
gate, bulk and source-drain pair are one schematic device: their widths and
junction areas add up, and the device takes the schematic's instance path as
its name (xgm.xm1 becomes xgm_xm1). Schematic devices in parallel (the units of
a mirror) merge into one, named after the first. Shorted dummies are dropped. Every other
line, the parasitic capacitors and the devices without fingers among them,
passes unchanged.
"""

import argparse
import math
import sys
from pathlib import Path

from viomix.gain import spice_number
from viomix.netlist import instances

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
WIDTH_TOLERANCE = 0.01  # relative
JUNCTION = (("ad", "as"), ("pd", "ps"))


# READER

def read_extracted(path):
    """Header, MOS fingers and the other lines of a flat extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"{path}: continuation lines are not expected in a flat extraction")
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        raise ValueError(f"{path}: {len(headers)} subcircuits, one expected")

    fingers, others = [], []
    for number, line in enumerate(lines[headers[0] + 1:], headers[0] + 2):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".ends", ".end"):
            continue
        model = next((word.lower() for word in words if word.lower() in MOS_MODELS), None)
        if model is None:
            others.append(line)
            continue
        if words.index(next(word for word in words if word.lower() == model)) != 5:
            raise ValueError(f"{path}:{number}: a MOS device needs four nets before its model")
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise ValueError(f"{path}:{number}: {word!r} is not a parameter")
            key, value = word.lower().split("=", 1)
            params[key] = value
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise ValueError(f"{path}:{number}: finger {words[0]} has no {key}")
        if spice_number(params.get("m", "1")) != 1 or spice_number(params.get("ng", "1")) != 1:
            raise ValueError(f"{path}:{number}: finger {words[0]} has m or ng other than 1")
        fingers.append((words[0], [net.lower() for net in words[1:5]], model, params))
    return lines[headers[0]], fingers, others


# MERGE

def key_of(nets, model, length):
    drain, gate, source, bulk = nets
    return model, round(length * 1e9, 3), gate, bulk, frozenset((drain, source))


def schematic_devices(path, cell):
    """Schematic MOS devices by merge key, with their names and total widths."""
    devices = {}
    for name, (nets, model, params) in instances(path, cell, title=False).items():
        if model not in MOS_MODELS:
            continue
        flat = [net.replace(".", "_") for net in nets]
        key = key_of(flat, model, spice_number(params["l"]))
        width = spice_number(params["w"])
        if key in devices:
            # parallel schematic devices are one device to the extraction, named after the first
            first, first_nets, first_width = devices[key]
            devices[key] = (first, first_nets, first_width + width)
            continue
        devices[key] = (name.replace(".", "_"), flat, width)
    return devices


def merge(extracted, schematic, cell="mixer_core"):
    """Text of the merged netlist, and the number of fingers, devices and dropped dummies."""
    header, fingers, others = read_extracted(extracted)
    devices = schematic_devices(schematic, cell)

    groups, dummies = {}, 0
    for name, nets, model, params in fingers:
        if len(set(nets)) == 1:
            dummies += 1
            continue
        key = key_of(nets, model, spice_number(params["l"]))
        groups.setdefault(key, []).append((name, nets, params))

    for key, members in groups.items():
        if key not in devices:
            name, nets, _ = members[0]
            raise ValueError(f"{extracted}: finger {name} on {' '.join(nets)} belongs to no schematic device")

    merged = []
    for key, members in groups.items():
        device, nets, schematic_width = devices.pop(key)
        drain = nets[0]
        width = sum(spice_number(params["w"]) for _, _, params in members)
        if abs(width - schematic_width) > WIDTH_TOLERANCE * schematic_width:
            raise ValueError(f"{extracted}: {device} has {width * 1e6:g}u of fingers, "
                             f"the schematic {schematic_width * 1e6:g}u")

        # a finger drawn the other way round gives its drain area to the source
        totals = {name: 0.0 for pair in JUNCTION for name in pair}
        for _, finger_nets, params in members:
            flipped = finger_nets[0] != drain
            for drain_key, source_key in JUNCTION:
                first, second = (source_key, drain_key) if flipped else (drain_key, source_key)
                totals[drain_key] += spice_number(params[first])
                totals[source_key] += spice_number(params[second])

        length = members[0][2]["l"]
        extra = " ".join(f"{key}={value}" for key, value in members[0][2].items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps", "m", "ng"))
        junctions = " ".join(f"{name}={value:.6g}" for name, value in totals.items())
        merged.append(f"{device} {' '.join(nets)} {key[0]} w={width * 1e6:.6g}u l={length} "
                      f"ng={len(members)} {junctions} {extra}".rstrip())

    if devices:
        missing = ", ".join(sorted(name for name, _, _ in devices.values()))
        raise ValueError(f"{extracted}: no fingers found for {missing}")

    text = "\n".join([f"* {Path(extracted).name} with its parallel fingers merged by viomix.fingers",
                      header, "* MERGED DEVICES", *sorted(merged), "* OTHER ELEMENTS", *others, ".ends"])
    return text + "\n", len(fingers), len(merged), dummies


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m viomix.fingers",
                                     description="Merge the parallel fingers of an extracted core.")
    parser.add_argument("extracted", help="flat netlist from signoff extract")
    parser.add_argument("schematic", help="the cell's schematic netlist")
    parser.add_argument("output", help="merged netlist to write")
    parser.add_argument("--cell", default="mixer_core")
    arguments = parser.parse_args(argv)
    try:
        text, fingers, devices, dummies = merge(arguments.extracted, arguments.schematic, arguments.cell)
    except (ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"fingers = {fingers}")
    print(f"devices = {devices}")
    print(f"dummies = {dummies}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
