#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist."""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$")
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


def merge(text):
    """Return the netlist with each group of parallel fingers as one transistor of nf fingers.

    Fingers are parallel when they share every net, the model, the finger width and the
    length. The merged transistor carries the total width and the summed diffusion, which
    is the form of the schematic's multi-finger devices, so its mismatch draw scales with
    the total area. A transistor whose four terminals are one net (a shorted dummy) carries
    no current and is left out.
    """
    out, groups = [], {}
    for line in text.splitlines():
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        match = DEVICE.match(line)
        if match is None:
            if line.lower().startswith(".ends"):
                out.extend(device_line(index, key, fingers)
                           for index, (key, fingers) in enumerate(groups.items()))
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


def device_line(index, key, fingers):
    drain, gate, source, body, model, width, length = key
    total = {name: sum(finger[name] for finger in fingers) for name in GEOMETRY}
    return (f"Xf{index} {drain} {gate} {source} {body} {model} w={width * len(fingers):.6g} "
            f"l={length:.6g} nf={len(fingers)} ad={total['ad']:.6g} as={total['as']:.6g} "
            f"pd={total['pd']:.6g} ps={total['ps']:.6g}")


def main(source, target):
    text = Path(source).read_text()
    merged = merge(text)
    before = sum(1 for line in text.splitlines() if DEVICE.match(line))
    after = sum(1 for line in merged.splitlines() if line.startswith("Xf"))
    Path(target).write_text(merged)
    print(f"merge_fingers: {source}: {before} transistors as {after}, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
