"""Shares of the added noise (F - 1) by part of the amplifier, from ngspice's noise summary."""
import argparse
import math
import os
import re
import sys

GROUPS = ["Lg", "M1", "Rq1", "Ld1", "M2", "M3", "Ls", "rest"]
LABELS = {
    "Lg": "Lg coil loss",
    "M1": "M1",
    "Rq1": "damping resistor on d1",
    "Ld1": "Ld1 coil loss",
    "M2": "M2",
    "M3": "M3",
    "Ls": "Ls coil loss",
    "rest": "the rest",
}
COILS = {"xlg": "Lg", "xls": "Ls", "xld1": "Ld1"}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim")
ENTRY = re.compile(r"^onoise_total(?:_(.+?))? = (\S+)$")
# the print-out of one run holds every device, so a lost or doubled entry shows in the sum of squares
SUM_TOLERANCE = 0.02


class NoiseError(Exception):
    pass


def read_summary(path):
    """onoise_total and the rms value of every device and noise type."""
    total = None
    entries = {}
    with open(path) as handle:
        for line in handle:
            match = ENTRY.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{path}: not a number in '{line.strip()}'")
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"{path}: bad value in '{line.strip()}'")
            if match.group(1) is None:
                total = value
            else:
                entries[match.group(1)] = value
    if total is None or total <= 0:
        raise NoiseError(f"{path}: no onoise_total")
    if not entries:
        raise NoiseError(f"{path}: no device entries")
    return total, entries


def device_totals(entries):
    """Entries without a noise type; a type entry is its device's name, an underscore and the type."""
    devices = {}
    for name, value in entries.items():
        cuts = [k for k, char in enumerate(name) if char == "_"]
        if not any(name[:k] in entries for k in cuts):
            devices[name] = value
    return devices


def read_lna_core(path):
    """Each lna_core instance with its nodes and model, from the netlist that the run simulated."""
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    match = re.search(r"^\.subckt lna_core .*?^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise NoiseError(f"{path}: no lna_core subcircuit")
    devices = {}
    for line in match.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        lowered = [field.lower() for field in fields]
        if lowered[0][0] in "rc" and len(lowered) >= 4:
            model, nodes = ("resistor" if lowered[0][0] == "r" else "capacitor"), lowered[1:3]
        else:
            model = next((field for field in lowered[1:] if field in MODELS), None)
            if model is None:
                continue
            nodes = lowered[1:lowered.index(model)]
        devices[lowered[0]] = (model, nodes)
    if not devices:
        raise NoiseError(f"{path}: lna_core holds no device")
    return devices


def classify(model, nodes):
    if model.startswith("sg13_lv_") and len(nodes) == 4:
        drain, gate, source, _ = nodes
        ends = {drain, source}
        if gate == "g1" and ends == {"n1", "s1"}:
            return "M1"
        if gate == "vcas" and ends == {"d1", "n1"}:
            return "M2"
        if gate == "g3" and "vss" in ends:
            return "M3"
    if model in ("rppd", "rsil", "rhigh", "resistor") and set(nodes[:2]) == {"d1", "vdd"}:
        return "Rq1"
    return "rest"


def group_of(name, lna_core):
    parts = name.lower().split(".")
    if "xlna" in parts:
        index = parts.index("xlna")
        if index + 1 >= len(parts) or parts[index + 1] not in lna_core:
            raise NoiseError(f"'{name}' is not an lna_core device of the netlist")
        return classify(*lna_core[parts[index + 1]])
    if len(parts) >= 2 and parts[-1] == "r1" and parts[-2] in COILS:
        return COILS[parts[-2]]
    return "rest"


def shares(summary, netlist):
    total, entries = read_summary(summary)
    lna_core = read_lna_core(netlist)
    groups = {group: 0.0 for group in GROUPS}
    found = set()
    squares = 0.0
    for name, value in device_totals(entries).items():
        group = group_of(name, lna_core)
        groups[group] += value ** 2
        squares += value ** 2
        found.add(group)
    if abs(squares / total ** 2 - 1) > SUM_TOLERANCE:
        raise NoiseError(f"{summary}: the device squares add up to {100 * squares / total ** 2:.1f} % of onoise_total squared")
    for group in ("Lg", "M1", "Ld1", "M2", "M3", "Ls"):
        if group not in found:
            raise NoiseError(f"{summary}: no device of {group}")
    return {group: 100 * value / total ** 2 for group, value in groups.items()}, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("CORNER", "FOLDER"), required=True,
                        help="a run folder with noise_summary.txt and the netlist cells.spice")
    arguments = parser.parse_args(argv)

    columns = []
    try:
        for corner, folder in arguments.run:
            table, found = shares(os.path.join(folder, "noise_summary.txt"), os.path.join(folder, "cells.spice"))
            columns.append((corner, table, found))
    except (NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    width = max(len(label) for label in LABELS.values())
    print(f"{'part':<{width}}" + "".join(f"{corner:>10}" for corner, _, _ in columns))
    for group in GROUPS:
        cells = "".join(f"{table[group]:>9.1f}%" if group in found or group == "rest" else f"{'none':>10}"
                        for _, table, found in columns)
        print(f"{LABELS[group]:<{width}}" + cells)
    for corner, table, _ in columns:
        for group in GROUPS:
            print(f"noise_{corner}_{group.lower()}_pct = {table[group]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
