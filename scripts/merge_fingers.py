#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist."""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$")
DEVICE_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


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


def schematic_names(text):
    """Return {(drain, gate, source, body, model, length): name} of a schematic netlist's transistors.

    Drain and source are in the order that read_finger gives them, and a key that two
    schematic devices share is left out.
    """
    names, shared = {}, set()
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0][:1] in "Xx" or not DEVICE_MODEL.match(words[5]):
            continue
        values = {key.lower(): value for key, value in PARAMETER.findall(line)}
        try:
            length = float(values["l"])
        except (KeyError, ValueError):
            raise NetlistError(f"schematic transistor without a numeric L: {line}")
        drain, gate, source, body = words[1:5]
        if source < drain:
            drain, source = source, drain
        key = (drain, gate, source, body, words[5], length)
        if key in names:
            shared.add(key)
        names[key] = words[0]
    return {key: name for key, name in names.items() if key not in shared}


def merge(text, names=None):
    """Return the netlist with each group of parallel fingers as one transistor of nf fingers.

    Fingers are parallel when they share every net, the model, the finger width and the
    length. The merged transistor carries the total width and the summed diffusion, which
    is the form of the schematic's multi-finger devices, so its mismatch draw scales with
    the total area. A transistor whose four terminals are one net (a shorted dummy) carries
    no current and is left out. A merged transistor takes the name of the schematic device
    with the same nets, model and length where names holds one, so that a testbench can
    probe it as in the schematic.
    """
    names = names or {}
    out, groups = [], {}
    for line in text.splitlines():
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        match = DEVICE.match(line)
        if match is None:
            if line.lower().startswith(".ends"):
                used = set()
                for index, (key, fingers) in enumerate(groups.items()):
                    name = names.get(key[:5] + key[6:], f"Xf{index}")
                    if name in used:
                        name = f"Xf{index}"
                    used.add(name)
                    out.append(device_line(name, key, fingers))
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


def device_line(name, key, fingers):
    drain, gate, source, body, model, width, length = key
    total = {part: sum(finger[part] for finger in fingers) for part in GEOMETRY}
    return (f"{name} {drain} {gate} {source} {body} {model} w={width * len(fingers):.6g} "
            f"l={length:.6g} nf={len(fingers)} ad={total['ad']:.6g} as={total['as']:.6g} "
            f"pd={total['pd']:.6g} ps={total['ps']:.6g}")


def main(source, schematic, target):
    text = Path(source).read_text()
    names = schematic_names(Path(schematic).read_text())
    merged = merge(text, names)
    before = sum(1 for line in text.splitlines() if DEVICE.match(line))
    after = sum(1 for line in merged.splitlines() if DEVICE.match(line))
    named = sum(1 for line in merged.splitlines() if DEVICE.match(line) and not line.startswith("Xf"))
    Path(target).write_text(merged)
    print(f"merge_fingers: {source}: {before} transistors as {after}, {named} of them named "
          f"as in {schematic}, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice SCHEMATIC.spice MERGED.spice")
    try:
        main(*sys.argv[1:])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
