"""Flattening of a SPICE deck into its 1.8 V MOSFETs and their terminal nets."""

import re
from dataclasses import dataclass

CORE_DEVICES = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
)
GROUND = ("0", "gnd!")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.body}


def _lines(text):
    joined = []
    for raw_line in text.splitlines():
        line = raw_line.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError("continuation line with nothing before it")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def _split_instance(tokens):
    # nodes run up to the first name=value; the last of them is the subcircuit
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"instance {tokens[0]} has no nodes")
    return positional[:-1], positional[-1]


def parse(text):
    subckts = {}
    top = []
    current = None
    in_control = False
    for line in _lines(text):
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        tokens = lower.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = {"ports": ports, "instances": []}
            subckts[tokens[1]] = current
            continue
        if tokens[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
            continue
        if tokens[0].startswith("x"):
            nodes, model = _split_instance(tokens)
            entry = (tokens[0], nodes, model)
            (current["instances"] if current is not None else top).append(entry)
    if current is not None:
        raise NetlistError("missing .ends")
    return subckts, top


def flatten(text):
    subckts, top = parse(text)
    devices = []

    def walk(instances, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError("subcircuits nest too deep")
        for name, nodes, model in instances:
            resolved = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            full_name = prefix + name
            if model in CORE_DEVICES:
                if len(resolved) != 4:
                    raise NetlistError(f"{full_name}: a MOSFET needs four nodes")
                devices.append(Device(full_name, model, *resolved))
            elif model.startswith("sky130_fd_pr__"):
                continue
            elif model in subckts:
                body = subckts[model]
                if len(body["ports"]) != len(resolved):
                    raise NetlistError(f"{full_name}: {len(resolved)} nodes for {len(body['ports'])} ports of {model}")
                inner = dict(zip(body["ports"], resolved))
                walk(body["instances"], full_name + ".", inner, depth + 1)
            else:
                raise NetlistError(f"{full_name}: unknown subcircuit {model}")

    walk(top, "", {}, 0)
    if not devices:
        raise NetlistError("no 1.8 V MOSFET in the netlist")
    return devices


def read_deck(*paths):
    text = []
    for path in paths:
        with open(path) as handle:
            content = handle.read()
        # the title line of a deck is not a statement
        if path.endswith(".sp") and not content.lstrip().startswith("."):
            content = content.split("\n", 1)[1] if "\n" in content else ""
        text.append(content)
    return "\n".join(text)


def node_name(node):
    return re.sub(r"\s+", "", node.lower())
