#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist."""

import re
import sys
from pathlib import Path
from typing import NamedTuple

DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$")
DEVICE_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
GEOMETRY = ("ad", "as", "pd", "ps")

# Magic gives no source and drain squares, and the kit's models then take 0.14 um / W, while
# the schematics (and so the bias block's replica of an amplifier half) take the 0.29 um / W
# of the kit's symbols. Left so, the drawn amplifier's PMOS inputs ran 3% off their replica,
# and the CMFB's standing error rose from 21 to 52 mV at tt.
SOURCE_DRAIN_LENGTH = 0.29


class NetlistError(Exception):
    pass


class SchematicDevice(NamedTuple):
    name: str
    width: float
    fingers: int
    units: int


def read_finger(match):
    """Return the nets, model, finger width, length and diffusion of one extracted transistor."""
    _, drain, gate, source, body, model, rest = match.groups()
    values = dict(PARAMETER.findall(rest))
    try:
        width = float(values["w"])
        length = float(values["l"])
        geometry = {key: float(values.get(key, 0)) for key in GEOMETRY}
    except (KeyError, ValueError):
        raise NetlistError(f"transistor without numeric w, l and diffusion: {match.group(0)}")
    if values.keys() - {"w", "l", *GEOMETRY}:
        raise NetlistError(f"transistor with parameters that a merge would lose: {match.group(0)}")

    # Orient every finger of a pair of nets alike
    if source < drain:
        drain, source = source, drain
        geometry = {"ad": geometry["as"], "as": geometry["ad"], "pd": geometry["ps"], "ps": geometry["pd"]}
    return (drain, gate, source, body, model, width, length), geometry


def schematic_devices(text):
    """Return {(drain, gate, source, body, model, length): SchematicDevice} of a schematic netlist.

    Drain and source are in the order that read_finger gives them, and a key that two
    schematic devices share is left out.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, shared = {}, set()
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][:1] not in "Xx" or not DEVICE_MODEL.match(words[5]):
            continue
        values = {key.lower(): value for key, value in PARAMETER.findall(line)}
        try:
            device = SchematicDevice(words[0], float(values["w"]), int(values.get("nf", 1)),
                                     int(values.get("m", 1)))
            length = float(values["l"])
        except (KeyError, ValueError):
            raise NetlistError(f"schematic transistor without numeric W, L, nf and m: {line}")
        drain, gate, source, body = words[1:5]
        if source < drain:
            drain, source = source, drain
        key = (drain, gate, source, body, words[5], length)
        if key in devices:
            shared.add(key)
        devices[key] = device
    return {key: device for key, device in devices.items() if key not in shared}


def merge(text, schematic=None):
    """Return the netlist with each group of parallel fingers as one transistor line.

    Fingers are parallel when they share every net, the model, the finger width and the
    length. A group that the schematic describes with the same nets, model and length, the
    same finger width and the same total width takes that device's name, units (m, and
    mult for the mismatch) and fingers, with its diffusion shared among the units, so the
    drawn device simulates as the schematic's and a testbench can probe it by name. Any
    other group becomes one finger repeated by m, with the mean diffusion of its fingers,
    which simulates as they do. Either way the single mismatch draw of the merged device
    scales with its whole area through mult. Every merged transistor gets the source and
    drain squares of the schematic's convention. A transistor whose four terminals are one
    net (a shorted dummy) carries no current and is left out.
    """
    schematic = schematic or {}
    out, groups = [], {}
    for line in text.splitlines():
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        match = DEVICE.match(line)
        if match is None:
            if line.lower().startswith(".ends"):
                out.extend(group_lines(groups, schematic))
                groups = {}
            out.append(line)
            continue
        key, geometry = read_finger(match)
        drain, gate, source, body = key[:4]
        if drain == gate == source == body:
            continue
        groups.setdefault(key, []).append(geometry)
    if groups:
        raise NetlistError("transistors after the last .ends")
    return "\n".join(out) + "\n"


def group_lines(groups, schematic):
    used = set()
    for index, (key, fingers) in enumerate(groups.items()):
        drain, gate, source, body, model, width, length = key
        total = {part: sum(finger[part] for finger in fingers) for part in GEOMETRY}
        device = schematic.get(key[:5] + key[6:])
        if device and device.name not in used and matches(device, width, len(fingers)):
            used.add(device.name)
            name, units, shape = device.name, device.units, (device.width, device.fingers)
        else:
            name, units, shape = f"Xf{index}", len(fingers), (width, 1)
        unit = {part: value / units for part, value in total.items()}
        squares = SOURCE_DRAIN_LENGTH / shape[0]
        line = (f"{name} {drain} {gate} {source} {body} {model} w={shape[0]:.6g} l={length:.6g} "
                f"nf={shape[1]} ad={unit['ad']:.6g} as={unit['as']:.6g} pd={unit['pd']:.6g} "
                f"ps={unit['ps']:.6g} nrd={squares:.6g} nrs={squares:.6g}")
        yield line + (f" mult={units} m={units}" if units > 1 else "")


def matches(device, finger_width, count):
    """True when the schematic device has these fingers in all."""
    return (device.fingers * device.units == count
            and abs(device.width / device.fingers - finger_width) <= 1e-3 * finger_width)


def main(source, schematic, target):
    text = Path(source).read_text()
    merged = merge(text, schematic_devices(Path(schematic).read_text()))
    before = sum(1 for line in text.splitlines() if DEVICE.match(line))
    after = sum(1 for line in merged.splitlines() if DEVICE.match(line))
    named = sum(1 for line in merged.splitlines() if DEVICE.match(line) and not line.startswith("Xf"))
    Path(target).write_text(merged)
    print(f"merge_fingers: {source}: {before} transistors as {after}, {named} of them as in "
          f"{schematic}, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice")
    try:
        main(*sys.argv[1:])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
