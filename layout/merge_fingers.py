#!/usr/bin/env python3
"""Merges the parallel MOS fingers of an extracted netlist into one device each.

Magic writes one device line for every drawn finger. Fingers with the same model,
length, gate and bulk between the same two nets become one device with the summed
width, finger count and junction areas, so the kit's area-scaled mismatch still
holds for the group. Every other line is kept as it stands.

With --regions, fingers are merged only within one diffusion region of the drawn
layout, so each drawn transistor stays one device with its own mismatch draw. The
folder is the one where signoff extracted the cell (flat.ext, flat.spice, flat.gds).

usage: merge_fingers.py EXTRACTED.spice MERGED.spice [--regions FOLDER]
"""
import os
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
# diffusion, layer and datatype
ACTIV = (1, 0)


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise NetlistError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def statements(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def transistor(line):
    words = line.split()
    if not words or words[0][0].lower() not in "xm" or len(words) < 6:
        return None
    if not MOS.fullmatch(words[5].lower()):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: cannot read '{word}'")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{words[0]} has no {key}")
    if number(params.get("m", "1")) != 1:
        raise NetlistError(f"{words[0]} has m={params['m']}, which shares one mismatch draw")
    values = {key: number(params[key]) for key in params if key in SUMMED + ("l",)}
    values.setdefault("ng", 1.0)
    other = tuple(sorted((k, params[k]) for k in params if k not in SUMMED + ("l", "m")))
    return {"name": words[0], "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5], "values": values, "other": other}


def merge(text, regions=None):
    lines = statements(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups, order, kept = {}, [], []
    for line in lines:
        device = transistor(line)
        if device is None:
            kept.append(line)
            continue
        # parameters that are not summed, such as pre_layout, must agree within a group
        key = (device["model"].lower(), device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])), round(device["values"]["l"] * 1e12), device["other"])
        if regions is not None:
            if device["name"] not in regions:
                raise NetlistError(f"{device['name']} lies in no diffusion region")
            key += (regions[device["name"]],)
        if key not in groups:
            groups[key] = dict(device, values=dict(device["values"]))
            order.append(key)
            kept.append(key)
            continue
        total = groups[key]["values"]
        swapped = device["drain"] != groups[key]["drain"]
        for name in SUMMED:
            source = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(name, name) if swapped else name
            if name in total or source in device["values"]:
                total[name] = total.get(name, 0.0) + device["values"].get(source, 0.0)
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        device = groups[item]
        values = device["values"]
        sizes = " ".join(f"{name}={int(round(values[name])) if name == 'ng' else format(values[name], '.6g')}"
                         for name in ("w", "l") + SUMMED[1:] if name in values)
        other = "".join(f" {key}={value}" for key, value in device["other"])
        out.append(f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                   f"{device['model']} {sizes}{other}")
    return "\n".join(out) + "\n", len(order)


def ext_devices(text):
    """MOS devices of a flat Magic .ext file: model, location, sizes and terminals in metres."""
    unit = None
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            if len(words) != 4:
                raise NetlistError(f"cannot read the scale line '{line}'")
            # lambda in centimicrons
            unit = number(words[3]) * 1e-8
        if words[0] != "device" or len(words) < 3 or not MOS.fullmatch(words[2].lower()):
            continue
        if unit is None:
            raise NetlistError("a device comes before the scale line")
        try:
            x1, y1, x2, y2 = (int(word) for word in words[3:7])
            sizes = dict(word.split("=", 1) for word in words[7:] if "=" in word and not word.startswith('"'))
            quoted = [index for index, word in enumerate(words) if word.startswith('"')]
            bulk, gate, first, second = (words[index].strip('"') for index in quoted[:4])
            # a terminal that Magic found no diffusion for reads 0 instead of area,perimeter
            area = [[int(value) for value in words[index + 2].split(",")] for index in quoted[2:4]]
            area = [pair * 2 if pair == [0] else pair for pair in area]
            width, length = int(sizes["w"]), int(sizes["l"])
            if any(len(pair) != 2 for pair in area):
                raise ValueError
        except (ValueError, KeyError, IndexError):
            raise NetlistError(f"cannot read the device line '{line}'")
        found.append({"model": words[2].lower(), "centre": ((x1 + x2) / 2 * unit, (y1 + y2) / 2 * unit),
                      "bulk": bulk, "gate": gate,
                      "ends": ((first, area[0][0] * unit ** 2, area[0][1] * unit),
                               (second, area[1][0] * unit ** 2, area[1][1] * unit)),
                      "w": width * unit, "l": length * unit})
    if unit is None:
        raise NetlistError("no scale line in the .ext file")
    return found


def signature(model, bulk, gate, ends, width, length):
    """A device's identity without its name; ends are (net, area, perimeter) in either order."""
    def rounded(value):
        return float(f"{value:.4g}")
    return (model, bulk, gate, rounded(width), rounded(length),
            tuple(sorted((net, rounded(area), rounded(perimeter)) for net, area, perimeter in ends)))


def spice_signature(device):
    values = device["values"]
    return signature(device["model"].lower(), device["bulk"], device["gate"],
                     ((device["source"], values.get("as", 0.0), values.get("ps", 0.0)),
                      (device["drain"], values.get("ad", 0.0), values.get("pd", 0.0))),
                     values["w"], values["l"])


def diffusion_regions(extracted, folder):
    """Numbers each MOS of the extracted netlist by the drawn diffusion region under its gate.

    Magic's device lines carry no location, so each one is found again in the .ext file by
    its nets, sizes and junction areas. Fingers that match exactly are interchangeable, so
    any of them may take a given place.
    """
    import klayout.db as db

    with open(os.path.join(folder, "flat.ext")) as handle:
        placed = ext_devices(handle.read())
    with open(os.path.join(folder, "flat.spice")) as handle:
        flat = [device for device in map(transistor, statements(handle.read())) if device]
    named = [device for device in map(transistor, statements(extracted)) if device]

    # signoff renames the nets of Magic's netlist and keeps its device order
    if len(flat) != len(named):
        raise NetlistError(f"{len(named)} transistors in the netlist but {len(flat)} in Magic's")
    for ours, magic in zip(named, flat):
        if ours["name"] != magic["name"] or ours["model"].lower() != magic["model"].lower() \
                or any(abs(ours["values"].get(key, 0.0) - magic["values"].get(key, 0.0))
                       > 1e-6 * max(abs(magic["values"].get(key, 0.0)), 1e-30) for key in ("w", "l")):
            raise NetlistError(f"{ours['name']} differs from Magic's {magic['name']}")

    layout = db.Layout()
    layout.read(os.path.join(folder, "flat.gds"))
    if len(layout.top_cells()) != 1:
        raise NetlistError("flat.gds has more than one top cell")
    index = layout.find_layer(db.LayerInfo(*ACTIV))
    if index is None:
        raise NetlistError("flat.gds has no Activ layer")
    areas = list(db.Region(layout.top_cell().begin_shapes_rec(index)).merged().each())

    spots = {}
    for device in placed:
        point = db.Point(round(device["centre"][0] / (layout.dbu * 1e-6)),
                         round(device["centre"][1] / (layout.dbu * 1e-6)))
        inside = [number for number, area in enumerate(areas) if area.inside(point)]
        if len(inside) != 1:
            raise NetlistError(f"a {device['model']} at {device['centre']} lies in {len(inside)} diffusion regions")
        key = signature(device["model"], device["bulk"], device["gate"], device["ends"], device["w"], device["l"])
        spots.setdefault(key, []).append((device["centre"], inside[0]))

    # exact matches first, then terminals for which Magic wrote no area (0 in the .ext file),
    # which ext2spice fills in from the whole net
    regions, later = {}, []
    for ours, magic in zip(named, flat):
        places = spots.get(spice_signature(magic))
        if places:
            regions[ours["name"]] = places.pop()[1]
        else:
            later.append((ours, magic))
    for ours, magic in later:
        wanted = spice_signature(magic)
        found = None
        for key, places in spots.items():
            if places and key[:5] == wanted[:5] and any(all(
                    net == other[0] and (area == 0 or (area, perimeter) == other[1:])
                    for (net, area, perimeter), other in zip(key[5], order))
                    for order in (wanted[5], wanted[5][::-1])):
                found = places.pop()[1]
                break
        if found is None:
            raise NetlistError(f"{magic['name']} has no device of its nets and sizes in the .ext file")
        regions[ours["name"]] = found
    left = sum(len(places) for places in spots.values())
    if left:
        raise NetlistError(f"{left} devices of the .ext file have no line in Magic's netlist")
    return regions


def main(argv):
    if len(argv) not in (3, 5) or (len(argv) == 5 and argv[3] != "--regions"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            extracted = handle.read()
        regions = None
        if len(argv) == 5:
            regions = diffusion_regions(extracted, argv[4])
        text, count = merge(extracted, regions)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {count} devices written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
