"""Flatten a SPICE hierarchy down to the kit's device instances."""

import re
from dataclasses import dataclass

KIT_PREFIX = "sky130_fd_pr__"
LOW_VOLTAGE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
HIGH_VOLTAGE = re.compile(r"^sky130_fd_pr__[np]fet_g5v0d10v5$")
GROUND = ("0", "gnd")        # ngspice takes gnd as node 0, at every level


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str       # hierarchical instance name, e.g. xdut.xhigh.xmin
    model: str
    nets: list      # flattened terminal nets in the model's pin order

    @property
    def is_low_voltage(self):
        return bool(LOW_VOLTAGE.match(self.model))

    @property
    def is_high_voltage(self):
        return bool(HIGH_VOLTAGE.match(self.model))

    @property
    def is_p_type(self):
        return self.model.startswith(KIT_PREFIX + "pfet")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse(text):
    """Return (subcircuits, top-level instance lines).

    A subcircuit is name -> (ports, instance token lists)."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in logical_lines(text):
        tokens = line.lower().split()
        word = tokens[0]
        if word == ".control":
            in_control = True
            continue
        if word == ".endc":
            in_control = False
            continue
        if in_control:
            continue
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]}")
            ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            current = (tokens[1], ports, [])
            continue
        if word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if word.startswith("x"):
            (current[2] if current is not None else top).append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def instance_parts(tokens):
    positional = [t for t in tokens[1:] if "=" not in t]
    if len(positional) < 2:
        raise NetlistError(f"instance {tokens[0]} has no subcircuit name")
    return tokens[0], positional[:-1], positional[-1]


def flatten(subcircuits, name, nets, prefix, devices, depth=0):
    if depth > 20:
        raise NetlistError("hierarchy too deep (recursive subcircuit?)")
    ports, body = subcircuits[name]
    if len(ports) != len(nets):
        raise NetlistError(f"{prefix or name}: {len(nets)} nets for {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nets))

    def net(local):
        if local in GROUND:
            return "0"
        return mapping.get(local, f"{prefix}{local}")

    for tokens in body:
        instance, local_nets, model = instance_parts(tokens)
        flat_nets = [net(n) for n in local_nets]
        if model in subcircuits:
            flatten(subcircuits, model, flat_nets, f"{prefix}{instance}.", devices, depth + 1)
        elif model.startswith(KIT_PREFIX):
            devices.append(Device(f"{prefix}{instance}", model, flat_nets))
        else:
            raise NetlistError(f"{prefix}{instance}: unknown subcircuit {model}")


def devices_of(text, top_cell):
    """Every kit device below each top-level instance of top_cell."""
    subcircuits, top = parse(text)
    if top_cell not in subcircuits:
        raise NetlistError(f"no subcircuit {top_cell}")
    devices = []
    found = False
    for tokens in top:
        instance, nets, model = instance_parts(tokens)
        if model == top_cell:
            found = True
            nets = ["0" if n in GROUND else n for n in nets]
            flatten(subcircuits, model, nets, f"{instance}.", devices)
    if not found:
        raise NetlistError(f"no instance of {top_cell} at the top level")
    return devices


def mos_devices(devices):
    return [d for d in devices if d.is_low_voltage or d.is_high_voltage]
