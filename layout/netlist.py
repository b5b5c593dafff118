# Subcircuit reader for the block scripts

import re
from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


def value(text):
    """A SPICE number in um for lengths given with u, as a plain float otherwise."""
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9, "m": 1e3, "k": 1e3}
    match = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]*)", text)
    number, unit = float(match.group(1)), match.group(2).lower()
    return number * scale.get(unit[:1], 1.0) if unit else number


def read(path, name):
    """Ports and devices of one subcircuit; continuation lines are joined and comments dropped."""
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(words[0], plain[:-1], plain[-1], params))
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, devices
