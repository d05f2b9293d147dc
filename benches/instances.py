#!/usr/bin/env python3
"""Counts the instances of M1 and of its bias diode in the simulated lna_core netlist.

M1 is every NMOS with its gate on g1 and a terminal on s1. The diode is every
NMOS of M1's geometry whose gate is on ilna1, the top of the diode stack.
Both must be repeated instances of one device, because the kit draws length
mismatch for each instance and not for each finger. Every device line is one
instance with one draw, whatever its finger count (ng) or multiplier (m). The
simulated extraction merges fingers only within one drawn transistor, and
Magic may name either end of a device its source.
"""
import os
import re
import sys

PORTS = ["vdd", "vss", "rf_in", "lg_in", "g1", "s1", "d1", "out", "ilna1", "ilna2", "icas"]


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    body, inside, ports = [], False, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if inside and words[0].lower().startswith(".ends"):
            return ports, body
        if inside:
            body.append(line)
    raise NetlistError(f"no complete subcircuit {name}")


def devices(body):
    found = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith(("x", "m")):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if len(nodes) < 5 or nodes[4] != "sg13_lv_nmos":
            continue
        sizes = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
        for key in ("w", "l"):
            if key not in sizes:
                raise NetlistError(f"{words[0]} has no {key}")
        found.append({"name": words[0], "drain": nodes[0], "gate": nodes[1], "source": nodes[2],
                      "shape": (sizes["w"], sizes["l"], sizes.get("ng", "1"), sizes.get("m", "1"))})
    return found


def count(text):
    ports, body = subcircuit(logical_lines(text), "lna_core")
    if len(ports) != len(PORTS):
        raise NetlistError(f"lna_core has {len(ports)} ports, not {len(PORTS)}")
    net = dict(zip(PORTS, ports))
    nmos = devices(body)
    first = [d for d in nmos if d["gate"] == net["g1"] and net["s1"] in (d["source"], d["drain"])]
    if not first:
        raise NetlistError("no NMOS with its gate on g1 and a terminal on s1")
    shapes = {d["shape"] for d in first}
    if len(shapes) != 1:
        raise NetlistError(f"M1 instances differ in size: {sorted(shapes)}")
    shape = shapes.pop()
    diode = [d for d in nmos if d["gate"] == net["ilna1"] and d["shape"] == shape]
    return {"m1_instances": len(first), "m1_diode_instances": len(diode)}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not path or not os.path.isfile(path):
            raise NetlistError(f"no netlist at '{path}'")
        with open(path) as handle:
            figures = count(handle.read())
    except NetlistError as error:
        print(f"instances: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
