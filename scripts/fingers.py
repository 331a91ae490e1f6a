"""Finger count of every MOS in an extracted netlist against the schematic's ng, and the pieces of
every resistor against the schematic's.

The kit's netgen set-up drops ng, so LVS passes a device drawn with the right total width in the
wrong number of fingers. Magic writes one device per finger: the fingers of a device are the
extracted MOS that share its terminals, and there must be ng * m of them, each w / ng wide.
LVS does not compare resistor bodies either, so each resistor piece must be drawn at the
schematic's length and width.
"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}
PASSIVE_MODELS = {"cap_cmim", "cap_rfcmim"}
DOT_COMMANDS = {".subckt", ".ends", ".param", ".end"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
TOLERANCE = 0.01


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    value = float(match.group(1))
    return value * SCALE.get(match.group(2), 1.0) if match.group(2) else value


def statements(path):
    """Lines of a SPICE file with continuations joined, as (line number, words)."""
    joined = []
    for index, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{index}: continuation with nothing before it")
            joined[-1][1].extend(text[1:].split())
            continue
        joined.append((index, text.split()))
    return joined


def parse(path):
    """Subcircuits of a SPICE file: name -> (ports, elements), elements as dicts."""
    subcircuits = {}
    current = None
    for index, words in statements(path):
        where = f"{path}:{index}"
        head = words[0].lower()
        if head.startswith("."):
            if head not in DOT_COMMANDS:
                raise NetlistError(f"{where}: {words[0]} is not understood here")
            if head == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{where}: misplaced .subckt")
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = words[1].lower()
                subcircuits[current] = (ports, [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends outside a subcircuit")
                current = None
            continue
        if current is None:
            raise NetlistError(f"{where}: element outside a subcircuit")
        subcircuits[current][1].append(element(words, where))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    if not subcircuits:
        raise NetlistError(f"{path}: no subcircuit")
    return subcircuits


def element(words, where):
    name = words[0]
    kind = name[0].lower()
    if kind in "rc":
        if len(words) < 4:
            raise NetlistError(f"{where}: {name} needs two nodes and a value")
        return {"kind": kind, "name": name}
    if kind != "x":
        raise NetlistError(f"{where}: element {name} is not understood")
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"{where}: {name} needs nodes and a model")
    if any("=" in word for word in words[1 : len(positional) + 1]):
        raise NetlistError(f"{where}: {name} has a parameter among its nodes")
    parameters = {}
    for word in words[len(positional) + 1 :]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: bad parameter {word!r}")
        parameters[key.lower()] = value
    return {
        "kind": "x",
        "name": name,
        "nodes": [node.lower() for node in positional[:-1]],
        "model": positional[-1].lower(),
        "parameters": parameters,
        "where": where,
    }


def mos(item, path, nodes):
    """A MOS element with its nodes resolved, sizes in metres."""
    if len(nodes) != 4:
        raise NetlistError(f"{item['where']}: {item['name']} has {len(nodes)} nodes, not 4")
    parameters = item["parameters"]
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{item['where']}: {item['name']} has no {key}")
    count = number(parameters.get("m", "1"), item["where"])
    fingers = number(parameters.get("ng", "1"), item["where"])
    if count != int(count) or count < 1 or fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{item['where']}: {item['name']} has a fractional m or ng")
    drain, gate, source, bulk = nodes
    return {
        "name": path + item["name"],
        "model": item["model"],
        "w": number(parameters["w"], item["where"]),
        "l": number(parameters["l"], item["where"]),
        "ng": int(fingers),
        "m": int(count),
        "drain": drain,
        "gate": gate,
        "source": source,
        "bulk": bulk,
    }


def resistor(item, path, nodes):
    """A resistor piece in the form of a MOS with no gate, whose ends are its drain and source."""
    if len(nodes) != 3:
        raise NetlistError(f"{item['where']}: {item['name']} has {len(nodes)} nodes, not 3")
    first, second, body = nodes
    return mos(item, path, [first, "", second, body])


def flatten(subcircuits, top):
    """MOS devices and resistor pieces of a cell, nets named as signoff names them (x1/n becomes x1_n)."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    devices = []
    nets = set(subcircuits[top][0])

    def walk(cell, mapping, prefix, path, depth):
        if depth > 20:
            raise NetlistError(f"{cell}: hierarchy too deep")
        for item in subcircuits[cell][1]:
            if item["kind"] != "x":
                continue

            def net(node):
                if node in mapping:
                    return mapping[node]
                name = prefix + node
                nets.add(name)
                return name

            nodes = [net(node) for node in item["nodes"]]
            if item["model"] in subcircuits:
                ports = subcircuits[item["model"]][0]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{item['where']}: {item['name']} has {len(nodes)} nodes for {len(ports)} ports")
                instance = item["name"].lower()
                walk(item["model"], dict(zip(ports, nodes)), prefix + instance + "_", path + item["name"] + "/", depth + 1)
            elif MOS_MODELS.match(item["model"]):
                devices.append(mos(item, path, nodes))
            elif item["model"] in RESISTOR_MODELS:
                devices.append(resistor(item, path, nodes))
            elif item["model"] not in PASSIVE_MODELS:
                raise NetlistError(f"{item['where']}: model {item['model']} is not known")

    walk(top, {port: port for port in subcircuits[top][0]}, "", "", 0)
    return devices, nets


def groups(devices):
    """Devices in parallel merged as LVS merges them; shorted dummies left out. w is the width of
    all ng fingers together, as the kit's model takes it."""
    merged = {}
    for device in devices:
        if device["drain"] == device["source"]:
            continue
        key = (device["model"], round(device["l"] * 1e9), device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])))
        entry = merged.setdefault(key, {"names": [], "fingers": 0, "width": 0.0, "finger_widths": []})
        entry["names"].append(device["name"])
        entry["fingers"] += device["ng"] * device["m"]
        entry["width"] += device["w"] * device["m"]
        entry["finger_widths"].append(device["w"] / device["ng"])
    return merged


def compatible(schematic_key, layout_key, schematic_nets):
    """Same kind and size of device on the same nets; a layout net with no schematic name fits any."""
    model, length, gate, bulk, ends = schematic_key
    layout_model, layout_length, layout_gate, layout_bulk, layout_ends = layout_key
    if (model, length) != (layout_model, layout_length):
        return False

    def fits(name, layout_name):
        return layout_name == name or layout_name not in schematic_nets

    if not (fits(gate, layout_gate) and fits(bulk, layout_bulk)):
        return False
    pair = sorted(ends) * (2 if len(ends) == 1 else 1)
    layout_pair = sorted(layout_ends) * (2 if len(layout_ends) == 1 else 1)
    return (fits(pair[0], layout_pair[0]) and fits(pair[1], layout_pair[1])) or \
        (fits(pair[0], layout_pair[1]) and fits(pair[1], layout_pair[0]))


def same_width(one, other):
    return abs(one - other) <= TOLERANCE * max(abs(one), abs(other))


def match(schematic, layout, schematic_nets, with_fingers):
    """A one-to-one pairing of schematic and layout groups (augmenting paths)."""
    schematic_keys = list(schematic)
    layout_keys = list(layout)
    options = {}
    for key in schematic_keys:
        expected = schematic[key]
        options[key] = [
            candidate for candidate in layout_keys
            if compatible(key, candidate, schematic_nets)
            and same_width(expected["width"], layout[candidate]["width"])
            and (not with_fingers or fingers_agree(expected, layout[candidate]))
        ]
    owner = {}

    def assign(key, seen):
        for candidate in options[key]:
            if candidate in seen:
                continue
            seen.add(candidate)
            if candidate not in owner or assign(owner[candidate], seen):
                owner[candidate] = key
                return True
        return False

    for key in schematic_keys:
        assign(key, set())
    return {key: candidate for candidate, key in owner.items()}


def fingers_agree(expected, drawn):
    if expected["fingers"] != drawn["fingers"]:
        return False
    width = expected["finger_widths"][0]
    if not all(same_width(width, other) for other in expected["finger_widths"]):
        return False
    return all(same_width(width, other) for other in drawn["finger_widths"])


def counted(key):
    return "ng" if MOS_MODELS.match(key[0]) else "pieces"


def check(extracted, schematic_path, out=sys.stdout):
    """Prints one line a schematic device and returns the number of disagreements."""
    layout_cells = parse(extracted)
    if len(layout_cells) != 1:
        raise NetlistError(f"{extracted}: a flat netlist has one subcircuit, this has {len(layout_cells)}")
    top = next(iter(layout_cells))
    layout_devices, _ = flatten(layout_cells, top)
    schematic_devices, schematic_nets = flatten(parse(schematic_path), top)
    if not schematic_devices:
        raise NetlistError(f"{schematic_path}: {top} holds no MOS and no resistor")
    schematic = groups(schematic_devices)
    layout = groups(layout_devices)

    pairs = match(schematic, layout, schematic_nets, with_fingers=True)
    failures = 0
    if len(pairs) == len(schematic) == len(layout):
        for key, candidate in pairs.items():
            expected = schematic[key]
            print(f"{'/'.join(expected['names']):40s} {counted(key)} {expected['fingers']:3d}  drawn {layout[candidate]['fingers']:3d}", file=out)
        print(f"fingers: {len(pairs)} devices of {top} agree with the schematic", file=out)
        return 0

    # explain the failure with a pairing on nets and width alone
    pairs = match(schematic, layout, schematic_nets, with_fingers=False)
    for key, expected in schematic.items():
        names = "/".join(expected["names"])
        if key not in pairs:
            print(f"{names:40s} {counted(key)} {expected['fingers']:3d}  no drawn device of its nets and width", file=out)
            failures += 1
            continue
        drawn = layout[pairs[key]]
        verdict = "ok" if fingers_agree(expected, drawn) else "WRONG"
        widths = ", ".join(sorted({f"{width * 1e6:.3g}u" for width in drawn["finger_widths"]}))
        print(f"{names:40s} {counted(key)} {expected['fingers']:3d}  drawn {drawn['fingers']:3d} of {widths}  {verdict}", file=out)
        failures += verdict != "ok"
    spare = [layout[key] for key in layout if key not in pairs.values()]
    for drawn in spare:
        print(f"{drawn['names'][0]:40s} drawn {drawn['fingers']} fingers with no schematic device", file=out)
    failures += len(spare)
    # with every pair agreeing on its own, only another pairing failed: the counts still differ
    failures = max(failures, 1)
    print(f"fingers: FAIL, {top} has {failures} device(s) whose fingers differ from the schematic", file=out)
    return failures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Finger counts of an extracted netlist against the schematic's ng.")
    parser.add_argument("extracted", help="flat netlist from signoff extract")
    parser.add_argument("schematic", help="schematic netlist holding the same cell")
    options = parser.parse_args(arguments)
    try:
        failures = check(options.extracted, options.schematic)
    except (NetlistError, OSError) as error:
        print(f"fingers: cannot check: {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
