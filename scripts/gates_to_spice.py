#!/usr/bin/env python3
"""Gate netlist to SPICE."""

import json
import os
import re
import sys

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {name: (pins, raw lines, joined lines)} for every kit .subckt."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE {path}: {error.strerror}")

    # Join continuation lines, keeping the raw text for the copy
    logical = []
    for line in raw:
        if line.startswith("+") and logical:
            logical[-1][0] += " " + line[1:]
            logical[-1][1].append(line)
        else:
            logical.append([line, [line]])

    subckts = {}
    current = None
    for text, lines in logical:
        words = text.split()
        if not words:
            if current:
                current[2].extend(lines)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = [words[1], words[2:], list(lines), []]
        elif current is not None:
            current[2].extend(lines)
            current[3].append(text)
            if keyword == ".ends":
                subckts[current[0]] = tuple(current[1:])
                current = None
    if not subckts:
        raise NetlistError(f"no .subckt found in the kit SPICE {path}")
    return subckts


def children(joined, subckts):
    """Kit subckts instantiated inside one kit subckt."""
    found = set()
    for line in joined:
        words = line.split()
        if words and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1] in subckts:
                found.add(names[-1])
    return found


def transistors(kind, subckts):
    """MOS devices in one kit subckt, those of the subckts it calls included."""
    count = 0
    for line in subckts[kind][2]:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        names = [word for word in words[1:] if "=" not in word]
        if names and names[-1] in subckts:
            count += transistors(names[-1], subckts)
        elif any("fet" in word for word in names):
            count += 1
    return count


DEVICE = re.compile(r"^(X\S+\s.*\ssky130_fd_pr__\S+\s.*\bw=)([0-9.e+-]+)u(\s.*)?$", re.IGNORECASE)


def with_junctions(lines):
    """Give each kit transistor the drain and source areas of an unshared diffusion.

    The kit's cell netlists carry none, so ngspice would simulate the cells
    with no junction capacitance; 0.29 um of diffusion either side is what the
    kit's schematic symbols assume.
    """
    out = []
    for index, line in enumerate(lines):
        follows = index + 1 < len(lines) and lines[index + 1].startswith("+")
        match = DEVICE.match(line)
        if match and not follows and " ad=" not in line.lower():
            width = float(match.group(2)) * 1e-6
            area = width * 0.29
            perimeter = 2 * (width + 0.29)
            line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        out.append(line)
    return out


def load_design(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} has no modules, so it is not a Yosys JSON netlist")

    # Pick the top module
    tops = [name for name, module in modules.items()
            if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if not tops:
        tops = [name for name, module in modules.items()
                if module.get("cells") and "blackbox" not in module.get("attributes", {})]
    if len(tops) != 1:
        raise NetlistError(f"{path}: cannot tell the top module among {sorted(tops) or 'none'}")
    name = tops[0]
    module = modules[name]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {name} lacks '{key}'")
    return name, module, modules


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "n"


def name_nets(module):
    """Map every bit number to a SPICE node name, ports first."""
    names = {}
    taken = {"vdd", "vss", "0"}

    for port, info in module["ports"].items():
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to the constant '{bit}'")
            node = spice_name(port if len(bits) == 1 else f"{port}_{index}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} share one net, "
                                   "which the SPICE subckt cannot express without a device")
            if node in taken:
                raise NetlistError(f"port name {node} clashes with another node")
            names[bit] = node
            taken.add(node)

    # Prefer the shortest public name of each internal net
    candidates = sorted(module["netnames"].items(),
                        key=lambda item: (item[1].get("hide_name", 0), len(item[0]), item[0]))
    for net, info in candidates:
        if info.get("hide_name", 0):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            node = spice_name(net if len(bits) == 1 else f"{net}_{index}")
            while node in taken:
                node += "_"
            names[bit] = node
            taken.add(node)
    return names, taken


def convert(json_path, spice_path, kit_path):
    top, module, modules = load_design(json_path)
    print(f"gates_to_spice: top module {top}, {len(module['cells'])} cells")
    subckts = read_kit(kit_path)
    names, taken = name_nets(module)

    def node(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to the constant '{bit}'; "
                               "map constants to tie cells (hilomap) before export")
        if bit not in names:
            candidate = f"n{bit}"
            while candidate in taken:
                candidate += "_"
            names[bit] = candidate
            taken.add(candidate)
        return names[bit]

    # Write one X line per cell
    lines = []
    total = 0
    used = set()
    instance_names = set()
    for count, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell.get("type", "")
        if kind not in subckts:
            raise NetlistError(f"cell {cell_name} is of type '{kind}', which is not in {kit_path}")
        pins = subckts[kind][0]
        connections = cell.get("connections", {})
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                # Give an open output a node of its own; an open input is an error
                library_ports = modules.get(kind, {}).get("ports", {})
                direction = cell.get("port_directions", {}).get(pin) \
                    or library_ports.get(pin, {}).get("direction")
                if direction != "output":
                    raise NetlistError(f"cell {cell_name} ({kind}) leaves input {pin} open")
                open_node = f"open_{count}_{pin.lower()}"
                taken.add(open_node)
                nodes.append(open_node)
                continue
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}) pin {pin} has {len(bits)} bits")
            nodes.append(node(bits[0], f"pin {pin} of {cell_name}"))
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} "
                               "that the kit subckt lacks")

        instance = f"X{count}_{kind.replace('sky130_fd_sc_hd__', '')}"
        if not cell.get("hide_name", 0):
            instance = "X" + spice_name(cell_name)
        while instance.lower() in instance_names:
            instance += "_"
        instance_names.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
        used.add(kind)
        total += transistors(kind, subckts)

    # Pull in the kit subckts that the used ones call
    pending = list(used)
    while pending:
        for child in children(subckts[pending.pop()][2], subckts):
            if child not in used:
                used.add(child)
                pending.append(child)

    ports = []
    for port, info in module["ports"].items():
        ports.extend(names[bit] for bit in info.get("bits", []))

    script = os.path.relpath(os.path.abspath(__file__), os.getcwd())
    out = [f"* Generated by {script} from {json_path}; do not edit",
           "",
           f".subckt {top} {' '.join(ports)} vdd vss"]
    out.extend(lines)
    out.append(f".ends {top}")
    for kind in sorted(used):
        out.append("")
        out.extend(with_junctions(subckts[kind][1]))
    out.append("")

    os.makedirs(os.path.dirname(os.path.abspath(spice_path)), exist_ok=True)
    with open(spice_path, "w") as handle:
        handle.write("\n".join(out))
    print(f"gates_to_spice: wrote {spice_path} with {len(lines)} instances, "
          f"{total} transistors and {len(used)} kit subckts")


def main(argv):
    if len(argv) != 3:
        print("usage: gates_to_spice.py NETLIST.json OUTPUT.spice", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("gates_to_spice: error: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        convert(argv[1], argv[2], os.path.join(pdk_root, KIT_SPICE))
    except NetlistError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
