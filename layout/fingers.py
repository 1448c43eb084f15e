#!/usr/bin/env python3
# Merged fingers of an extracted netlist

import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"cannot read number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def lines_of(path):
    """Lines of a SPICE file with continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing file {path}")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def subckt(lines, name):
    """Header and body lines of one subcircuit."""
    start = next((k for k, line in enumerate(lines)
                  if line.lower().startswith(".subckt ") and line.split()[1] == name), None)
    if start is None:
        raise NetlistError(f"no subcircuit {name}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return lines[start], lines[start + 1:end]


def library_lines(path):
    """Lines of a SPICE file and of the files that it includes."""
    path = Path(path)
    lines = []
    for line in lines_of(path):
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) > 1:
            lines += library_lines(path.parent / words[1].strip("'\""))
        else:
            lines.append(line)
    return lines


def flat_devices(lines, name, prefix="", nets=None):
    """MOS devices of a subcircuit with its own subcircuits expanded, named as Magic names them.

    A net inside instance Xa of the top cell becomes xa_net, and a device XM in it xa_XM.
    """
    header, body = subckt(lines, name)
    nets = nets if nets is not None else {port: port for port in header.split()[2:]}
    defined = {line.split()[1] for line in lines if line.lower().startswith(".subckt ")}

    def net(node):
        return nets.get(node, prefix + node)

    devices = []
    for line in body:
        device = mos(line)
        if device:
            devices.append(dict(device, name=prefix + device["name"], nodes=[net(node) for node in device["nodes"]]))
            continue
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if plain and plain[-1] in defined:
            child_header, _ = subckt(lines, plain[-1])
            ports = child_header.split()[2:]
            if len(ports) != len(plain) - 1:
                raise NetlistError(f"{words[0]} joins {len(plain) - 1} nets to {plain[-1]}'s {len(ports)} ports")
            mapping = {port: net(node) for port, node in zip(ports, plain[:-1])}
            devices += flat_devices(lines, plain[-1], prefix + words[0].lower() + "_", mapping)
    return devices


def mos(line):
    """Nodes, model and parameters of a MOS instance line, or None for other lines."""
    words = line.split("$")[0].split()
    if not words or not words[0].upper().startswith("X") or len(words) < 6:
        return None
    if not words[5].startswith("sg13_"):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} in {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return {"name": words[0], "nodes": words[1:5], "model": words[5], "params": params}


def layout_params(params):
    """A finger's parameters with the kit's gate fringe and overlap kept.

    Magic's extraction marks every device pre_layout=0, under which the kit's model drops part of
    its gate capacitance on the assumption that the extractor adds it back, and Magic does not.
    """
    kept = dict(params)
    kept["pre_layout"] = "1"
    return kept


def merge(extracted, schematic, name):
    """The extracted subcircuit with each schematic device's fingers as one instance of its name."""
    lines = lines_of(extracted)
    if not lines or not lines[0].rstrip().endswith("extracted by Magic"):
        raise NetlistError(f"{extracted} is not Magic's own extraction")
    header, body = subckt(lines, name)
    devices = flat_devices(library_lines(schematic), name)

    # group the extracted fingers by the schematic device they belong to
    groups = {device["name"]: [] for device in devices}
    dummies = []
    kept = []
    for line in body:
        finger = mos(line)
        if finger is None:
            kept.append(line)
            continue
        drain, gate, source, bulk = finger["nodes"]
        if number(finger["params"].get("ng", "1")) != 1:
            raise NetlistError(f"{finger['name']} already has several fingers")
        if drain == source:
            dummies.append(finger)
            continue
        length = number(finger["params"]["l"])
        owners = [device for device in devices
                  if device["model"] == finger["model"]
                  and device["nodes"][1] == gate and device["nodes"][3] == bulk
                  and {device["nodes"][0], device["nodes"][2]} == {drain, source}
                  and abs(number(device["params"]["l"]) - length) < 1e-9]
        if len(owners) != 1:
            raise NetlistError(f"finger {finger['name']} ({' '.join(finger['nodes'])}) matches "
                               f"{len(owners)} schematic devices")
        groups[owners[0]["name"]].append(finger)

    # one instance for each schematic device, areas summed on its own drain and source
    merged = []
    for device in devices:
        fingers = groups[device["name"]]
        if not fingers:
            raise NetlistError(f"{device['name']} has no finger in the extracted netlist")
        drain, gate, source, bulk = device["nodes"]
        width = sum(number(finger["params"]["w"]) for finger in fingers)
        expected = number(device["params"]["w"])
        if abs(width - expected) > 1e-3 * expected:
            raise NetlistError(f"{device['name']}: fingers add up to {width * 1e6:g} um, schematic {expected * 1e6:g} um")
        totals = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for finger in fingers:
            same = finger["nodes"][0] == drain
            for side, other in (("d", "s"), ("s", "d")):
                own = side if same else other
                totals[f"a{side}"] += number(finger["params"].get(f"a{own}", "0"))
                totals[f"p{side}"] += number(finger["params"].get(f"p{own}", "0"))
        extra = " ".join(f"{key}={value}" for key, value in layout_params(fingers[0]["params"]).items()
                         if key not in ("w", "l", "ng", "ad", "pd", "as", "ps"))
        merged.append(f"{device['name']} {drain} {gate} {source} {bulk} {device['model']} "
                      f"w={width:.6g} l={device['params']['l']} ng={len(fingers)} "
                      f"ad={totals['ad']:.6g} pd={totals['pd']:.6g} as={totals['as']:.6g} ps={totals['ps']:.6g}"
                      + (f" {extra}" if extra else ""))

    # dummies keep their own instances, under names of their own
    for index, finger in enumerate(dummies):
        merged.append(f"XD{index} " + " ".join(finger["nodes"]) + f" {finger['model']} "
                      + " ".join(f"{key}={value}" for key, value in layout_params(finger["params"]).items()))
    return header, merged, kept, len(body) - len(kept), len(devices)


def main():
    parser = argparse.ArgumentParser(description="Merge the fingers of an extracted subcircuit into the schematic's devices")
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("schematic", help="the cell's schematic")
    parser.add_argument("out", help="netlist to write")
    parser.add_argument("--cell", required=True, help="subcircuit name")
    args = parser.parse_args()

    try:
        header, merged, kept, fingers, devices = merge(args.extracted, args.schematic, args.cell)
    except NetlistError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1

    # write the netlist
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* {args.cell}, Magic's extraction with its fingers merged by layout/fingers.py", header]
    text += merged + [line for line in kept if not line.startswith("*")] + [f".ends {args.cell}", ""]
    out.write_text("\n".join(text))
    print(f"fingers: {fingers} fingers of {args.cell} merged into {devices} devices, wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
