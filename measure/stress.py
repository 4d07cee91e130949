"""Largest terminal-pair voltages of MOS devices from a transient table."""

import re
from pathlib import Path

from .waves import WaveError, column

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)\b", re.IGNORECASE)


def subcircuit(path, name):
    """Ports and MOS devices (name, drain, gate, source, bulk) of one subcircuit."""
    lines, joined = Path(path).read_text().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif not line.startswith("*"):
            joined.append(line.split("$")[0])
    ports, devices, inside = None, [], False
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "xXmM" and len(words) > 5 and MOS.fullmatch(words[5]):
            devices.append((words[0].lower(), *[word.lower() for word in words[1:5]]))
    if ports is None:
        raise WaveError(f"{path}: no subcircuit {name}")
    return ports, devices


def mapped(ports, devices, prefix, connections):
    """Devices with their nets as vector names: a port becomes the net it is connected to,
    an inner net becomes prefix.net."""
    if len(connections) != len(ports):
        raise WaveError(f"{len(connections)} connections for {len(ports)} ports")
    outside = dict(zip(ports, connections))
    return [(f"{prefix}.{name}", *[outside.get(net, f"{prefix}.{net}") for net in nets])
            for name, *nets in devices]


def worst(table, devices, ground=("0", "vss")):
    """Per device, the largest |Vgs|, |Vgd|, |Vds| (the stress) and, on their own, the largest
    |Vgb| and junction bias |Vdb|, |Vsb|, in volts, over the whole table."""
    length = len(table["time"])

    def wave(net):
        return [0.0] * length if net in ground else column(table, net)

    found = []
    for name, drain, gate, source, bulk in devices:
        d, g, s, b = (wave(net) for net in (drain, gate, source, bulk))
        stress = max(max(abs(g[i] - s[i]), abs(g[i] - d[i]), abs(d[i] - s[i])) for i in range(length))
        gate_bulk = max(abs(g[i] - b[i]) for i in range(length))
        junction = max(max(abs(d[i] - b[i]), abs(s[i] - b[i])) for i in range(length))
        found.append((name, stress, gate_bulk, junction))
    if not found:
        raise WaveError("no devices")
    return found


def connections(path, parent, instance):
    """Nets on one instance line of a parent subcircuit, parameters and model left out."""
    text = Path(path).read_text().splitlines()
    joined = []
    for line in text:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif not line.startswith("*"):
            joined.append(line.split("$")[0])
    inside = False
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == parent.lower()
        elif inside and words[0].lower() == instance.lower():
            nets = [word.lower() for word in words[1:] if "=" not in word]
            return nets[:-1]
    raise WaveError(f"{path}: no instance {instance} in {parent}")
