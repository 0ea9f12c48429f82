"""Layout of int1 with its bias, switches, phase buffers and capacitors, drawn from spice/int1.spice."""

import math
import os
import re
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NETLIST = ROOT / "spice" / "int1.spice"
KIT_CELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"

# LAYERS (layer, datatype)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
METAL4_PIN, METAL4_TEXT = (50, 2), (50, 25)

# RULES USED
VIA = 0.19          # Via1 to Via4
PAD = 0.31          # Metal1 pad around a contact or Via1, above the minimum area
STUB = 0.2          # Metal2 stubs
TRACK = 0.3         # Metal3 tracks and Metal4 trunks
PITCH = 0.6         # track pitch
TRUNK_PITCH = 1.2   # trunks run the height of the block: wider apart
GAP = 0.3           # between the diffusions of neighbouring devices
TM1_PITCH = 5.0     # TopMetal1 lines over the arrays: 2 um wide, 3 um apart
ROW_GAP = 3.0       # between the rows of capacitor plates, for the bottom-plate lines
CAP_GAP = 1.0       # between the Metal5 plates of neighbouring capacitors
GRID = 0.005


def snap(x):
    return round(round(x / GRID) * GRID, 3)


# NETLIST

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+.\d]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1)


def read_netlist(path):
    """Instances of .subckt int1: name, nodes, model and sizes in um."""
    devices, inside = [], False
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.lower().startswith(".subckt int1"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line[:1].upper() == "X":
            words = line.split()
            nodes = [word for word in words[1:] if "=" not in word]
            sizes = {key.lower(): value(text) for key, text in (word.split("=") for word in words if "=" in word)}
            devices.append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1],
                            **{key: size * 1e6 for key, size in sizes.items() if key in ("w", "l")},
                            "ng": int(sizes.get("ng", 1)), "m": int(sizes.get("m", 1))})
    if not devices:
        sys.exit(f"{path}: no instances in .subckt int1")
    for device in devices:
        if device["m"] != 1:
            sys.exit(f"{device['name']} has m={device['m']}: draw its copies as instances of their own")
    return {device["name"]: device for device in devices}


# KIT PCELLS

def kit_pcells(requests):
    """Generate each PCell variant with the kit's library, one at a time, and return them as gdstk cells."""
    klayout_python = PDK / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(klayout_python), str(klayout_python / "pycell4klayout-api" / "source" / "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    source = pya.Layout()
    source.technology_name = "sg13g2"
    target = pya.Layout()
    target.dbu = source.dbu
    for name, (pcell, parameters) in sorted(requests.items()):
        variant = source.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            sys.exit(f"PCell {pcell} {parameters} was not generated")
        target.create_cell(name).copy_tree(variant)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pcells.gds"
        target.write(str(path))
        library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells if cell.name in requests}
    for cell in cells.values():
        cell.flatten()
    return cells


def mos_key(model, width, length, fingers):
    kind = "pmos" if "pmos" in model else "nmos"
    return f"{kind}_w{width:.3f}_l{length:.3f}_ng{fingers}".replace(".", "p"), kind


def shapes(cell, layer):
    """Bounding boxes of the merged shapes of a layer, left to right."""
    polygons = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    merged = gdstk.boolean(polygons, [], "or")
    return sorted((polygon.bounding_box() for polygon in merged), key=lambda box: (box[0][0], box[0][1]))


class Layout:
    def __init__(self):
        self.top = gdstk.Cell("int1")
        self.cells = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.cells[cell.name] = cell
        self.top.add(gdstk.Reference(cell, (x, y)))


# TRANSISTOR ROWS
# Each device's sources and drains rise on Metal2 to the tracks above its row, its gate falls on Metal2 to the
# tracks below. Tracks are Metal3; nets that leave a channel climb to Metal4 trunks at the right.

class Row:
    def __init__(self, name, kind):
        self.name, self.kind = name, kind
        self.items = []      # (cell, x, terminals as (net, x, y, up))
        self.width = 0.0

    def add(self, cell, width, terminals):
        self.items.append((cell, self.width, terminals))
        self.width += width


def device_row(name, kind, units, pcells):
    """units: (pcell name, source net, gate net, drain net). Places them left to right with a tap strip on top."""
    row = Row(name, kind)
    row.width = 1.2
    for unit in units:
        if unit is None:
            row.width += 2.0
            continue
        pcell, source, gate, drain = unit
        cell = pcells[pcell]
        activ = shapes(cell, ACTIV)[0]
        strips = [box for box in shapes(cell, METAL1)]
        fingers = [box for box in shapes(cell, GATPOLY)]
        terminals, metal = [], []
        top = activ[1][1]
        for index, strip in enumerate(strips):
            x = (strip[0][0] + strip[1][0]) / 2
            metal.append(("strip", strip, x))
            terminals.append((source if index % 2 == 0 else drain, x, top + 0.205, True))
        middle = fingers[len(fingers) // 2]
        gate_x = (middle[0][0] + middle[1][0]) / 2
        terminals.append((gate, gate_x, -0.48, False))
        row.add(("mos", cell, strips, fingers, gate_x, activ), activ[1][0] - activ[0][0] + GAP, terminals)
    row.width += 0.9
    return row


def draw_device_row(layout, row, y, pcells, taps):
    """Draws the devices of a row with Activ bottom at y, and returns the terminals placed and the row's top."""
    placed, height = [], 0.0
    for (_, cell, strips, fingers, gate_x, activ), x, terminals in row.items:
        layout.place(cell, x - activ[0][0], y)
        x -= activ[0][0]
        top = activ[1][1]
        height = max(height, top)
        for strip in strips:
            cx = (strip[0][0] + strip[1][0]) / 2 + x
            layout.rect(METAL1, strip[0][0] + x, strip[1][1] + y - 0.05, strip[1][0] + x, top + y + 0.36)
            layout.square(METAL1, cx, top + y + 0.205, PAD)
            layout.square(VIA1, cx, top + y + 0.205, VIA)
        # gate: fingers joined by a poly bar below the diffusion, one contact under the middle finger
        x0 = min(finger[0][0] for finger in fingers) + x
        x1 = max(finger[1][0] for finger in fingers) + x
        for finger in fingers:
            layout.rect(GATPOLY, finger[0][0] + x, y - 0.3, finger[1][0] + x, finger[0][1] + y + 0.01)
        gx = gate_x + x
        layout.rect(GATPOLY, min(x0, gx - 0.18), y - 0.66, max(x1, gx + 0.18), y - 0.3)
        layout.square(CONT, gx, y - 0.48, 0.16)
        layout.square(METAL1, gx, y - 0.48, PAD)
        layout.square(VIA1, gx, y - 0.48, VIA)
        for net, tx, ty, up in terminals:
            placed.append((net, tx + x, ty + y if up else y - 0.48, up))
    # tap strip above the pads, tied on its left end
    tap_y = y + height + 0.36 + (0.7 if row.kind == "pmos" else 0.45)
    tap = taps[row.name]
    layout.place(tap, 0.0, tap_y)
    tap_height = 1.0 if row.kind == "pmos" else 0.78
    layout.square(VIA1, 0.5, tap_y + tap_height / 2, VIA)
    placed.append(("VDD" if row.kind == "pmos" else "VSS", 0.5, tap_y + tap_height / 2, True))
    if row.kind == "pmos":
        layout.rect(NWELL, -0.31, y - 0.31, row.width + 0.31, tap_y + tap_height + 0.24)
    return placed, tap_y + tap_height


def kit_row(layout, instances, library, originals, y):
    """Kit cells abutted on one row; inputs fall to the tracks below, outputs rise, rails leave at the left."""
    placed, x = [], 0.0
    pins = {"sg13g2_inv_1": (("Y", True), ("A", False)),
            "sg13g2_nand2_1": (("Y", True), ("A", False), ("B", False)),
            "sg13g2_nor2_1": (("Y", True), ("A", False), ("B", False))}
    for device in instances:
        cell = library[device["model"]]
        layout.place(cell, x, y)
        for (pin, up), net in zip(pins[device["model"]], device["nodes"]):
            box = cell_pin(originals[device["model"]], pin)
            px = snap((box[0][0] + box[1][0]) / 2 + x)
            py = snap((box[0][1] + box[1][1]) / 2 + y)
            if pin == "Y":
                py = box[1][1] + y - 0.2
            layout.square(VIA1, px, py, VIA)
            placed.append((net, px, py, up))
        x += cell.bounding_box()[1][0] - 0.24
    layout.rect(METAL1, -1.2, y - 0.22, 0.0, y + 0.22)
    layout.rect(METAL1, -1.2, y + 3.56, 0.0, y + 4.0)
    layout.square(VIA1, -0.7, y, VIA)
    layout.square(VIA1, -0.7, y + 3.78, VIA)
    placed += [("VSS", -0.7, y, False), ("VDD", -0.7, y + 3.78, True)]
    return placed, x


def cell_pin(cell, pin):
    label = next(label for label in cell.labels if label.text == pin)
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (8, 2):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1:
                return (x0, y0), (x1, y1)
    sys.exit(f"{cell.name}: no Metal1 pin under {pin}")


def rank(net):
    """0 for the nets that float while int1 integrates (amplifier gates, floating source), 2 for the nets that
    swing or switch, 1 for the rest. A floating gate that sees the output through a femtofarad loses gain."""
    if re.fullmatch(r"[gf][pn]_[pn]", net):
        return 0
    if re.fullmatch(r"OUT[PN]|cm[pn]|PH1E?|PH2E?|RST|ph\w*|rst\w*|clear\w*|gap\w*|gc[np]2[12]", net):
        return 2
    return 1


def twin(net):
    """The same net of the other half, or the net itself where both halves share it."""
    swaps = {"SUMP": "SUMN", "SUMN": "SUMP", "OUTP": "OUTN", "OUTN": "OUTP", "cmp": "cmn", "cmn": "cmp"}
    if net in swaps:
        return swaps[net]
    match = re.fullmatch(r"([gfx][pn])_([pn])", net)
    return f"{match[1]}_{'n' if match[2] == 'p' else 'p'}" if match else net


def p_half(net):
    return net in ("SUMP", "OUTP", "cmp") or net.endswith("_p")


SHIELD = "shield"


def is_gate(net):
    return re.fullmatch(r"g[np]_[pn]", net) is not None


def ordered(nets, own="p"):
    """Tracks of a channel: floating nets, quiet nets, switching nets, a free track between any two (the cascode
    gate and bias lines swing apart at every swap). The two halves' twins lie side by side between two VSS shield
    tracks, in the same order in every channel, so that each sees what its twin sees."""
    slots = []
    for level in (0, 1, 2):
        level_nets = {net for net in nets if rank(net) == level}
        for net in sorted(net for net in level_nets if twin(net) == net):
            slots += [None, net] if slots else [net]
        for first in sorted({net if p_half(net) == (own == "p") else twin(net) for net in level_nets if twin(net) != net}):
            if not slots or slots[-1] != SHIELD:
                slots += [None, SHIELD] if slots else [SHIELD]
            pair = [net for net in (first, twin(first)) if net in level_nets]
            if is_gate(first):
                # the gates of the two halves, which swing apart, each between shields two free tracks away
                for net in pair:
                    slots += [None, None, net, None, None, SHIELD]
            else:
                for net in pair:
                    slots += [None, net]
                slots += [None, SHIELD]
    return slots


def ordered_plain(nets, own="p"):
    """Bottom-plate lines in a row gap of an array: by rank, the array's own half first, a free track between two."""
    slots = []
    for level in (0, 1, 2):
        for net in sorted((net for net in nets if rank(net) == level), key=lambda net: (twin(net) != net and p_half(net) != (own == "p"), twin(net) if twin(net) != net and not p_half(net) else net)):
            slots += [None, net] if slots else [net]
    return slots


def channel(layout, terminals, edge, up, tracks):
    """Metal2 stubs from terminals to one Metal3 track a net, above (up) or below the row edge; the shield slots
    become VSS tracks as long as the channel."""
    going = [(net, x, y) for net, x, y, direction in terminals if direction == up]
    nets = ordered({net for net, _, _ in going})
    at = lambda index: edge + (0.7 + PITCH * index if up else -(0.72 + PITCH * index))
    ys = {net: at(index) for index, net in enumerate(nets) if net and net != SHIELD}
    for index, net in enumerate(nets):
        if net == SHIELD:
            tracks["VSS", snap(at(index))].append(max(x for _, x, _ in going))
    for net, x, y in going:
        ty = ys[net]
        layout.rect(METAL2, x - STUB / 2, y - (0.145 if up else -0.145), x + STUB / 2, ty + (0.145 if up else -0.145))
        layout.square(VIA2, x, ty, VIA)
        tracks[net, ty].append(x)
    return edge + (0.7 + PITCH * len(nets) if up else -(0.72 + PITCH * len(nets)))


# CAPACITORS

def common_centroid(group):
    """Units of one half on a point-symmetric grid of columns, each column holding one top-plate net (two for the Cc
    columns, whose units sit over a summing-node line). Each Cc fills two mirrored columns of its own, fenced by
    dummy columns, so that the TopMetal2 line of an amplifier gate runs over nothing but its own units; Ci and the
    Ccm on the same summing node share the columns beside them, and the other Ccm the two outer columns, each in
    mirrored pairs. Returns the grid of names, None for a dummy."""
    (gate_p, count_p, _, _), (gate_n, count_n, _, _), (ci, count_ci, _, _) = group[:3]
    (same, count_same, _, _), (other, count_other, _, _) = group[3:]
    if count_p != count_n or count_p % 2:
        sys.exit("the two Cc of a half need equal, even unit counts")
    rows = count_p // 2
    side = -(-(count_ci + count_same) // (2 * rows))
    outer = -(-count_other // (2 * rows))
    kinds = (["far"] * outer + ["own"] * side + ["dummy", gate_n, gate_p, "dummy", gate_p, gate_n, "dummy"]
             + ["own"] * side + ["far"] * outer)
    columns = len(kinds)
    grid = [[kinds[c] if kinds[c] in (gate_p, gate_n) else None for c in range(columns)] for _ in range(rows)]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for kind, counts in (("own", {ci: count_ci, same: count_same}), ("far", {other: count_other})):
        spots = sorted(((r, c) for r in range(rows) for c in range(columns) if kinds[c] == kind),
                       key=lambda spot: (abs(spot[0] - centre[0]) + abs(spot[1] - centre[1]), spot))
        left, seen = dict(counts), set()
        for r, c in spots:
            mirror = (rows - 1 - r, columns - 1 - c)
            if (r, c) in seen:
                continue
            seen.update({(r, c), mirror})
            name = max(counts, key=lambda one: (left[one] / counts[one], -list(counts).index(one)))
            if left[name] <= 0:
                break
            grid[r][c] = grid[mirror[0]][mirror[1]] = name
            left[name] -= 2
        if any(left.values()):
            sys.exit("the capacitor counts do not fit the common-centroid grid")
    return grid


def cap_array(layout, columns, y, pcells, channel_top, tracks_bottom, order=None):
    """Columns of capacitor units, bottom to top, as (cell, top net, bottom net). Each top net of a column has a
    TopMetal2 line over the column, with TopVia2 on its units, which rises to a TopMetal1 line above the array
    (in the given order). Each bottom plate reaches down with a Metal5 tab into the gap below its row, where Via4
    and Via3 take it to a Metal3 line of its net: no line runs under another net's plate. Returns the array's top."""
    side = lambda cell: pcells[cell].bounding_box()[1][0] - 0.6
    own = "n" if order and order[0] == "SUMN" else "p"
    rows = max(len(column) for column in columns)
    heights = [max(side(column[r][0]) for column in columns if r < len(column)) for r in range(rows)]
    row_y = [y + ROW_GAP + sum(heights[:r]) + r * (1.2 + ROW_GAP) for r in range(rows)]
    top_of_array = row_y[-1] + heights[-1]
    top_nets = sorted({top for column in columns for _, top, _ in column}, key=lambda net: (order or []).index(net) if net in (order or []) else net)
    # the other half's summing-node line one pitch farther from the gate lines
    channel_y = {net: top_of_array + 2.8 + TM1_PITCH * (index + (order is not None and net == order[-1]))
                 for index, net in enumerate(top_nets)}

    x = 0.6
    for column in columns:
        width = max(side(cell) for cell, _, _ in column)
        nets = sorted({top for _, top, _ in column}, key=lambda net: top_nets.index(net), reverse=True)
        if len(nets) > 2:
            sys.exit(f"a capacitor column holds {len(nets)} top-plate nets: {nets}")
        line_x = {net: snap(x + (2.5 if index == 0 else width - 2.5)) for index, net in enumerate(nets)}
        for net, lx in line_x.items():
            layout.rect(TOPMETAL2, lx - 1.0, row_y[0] + 1.0, lx + 1.0, channel_y[net] + 1.0)
            layout.square(TOPVIA2, lx, channel_y[net], 0.9)
            channel_top[net, channel_y[net]].append(lx)
        if len({bottom for _, _, bottom in column}) == 1 and len(nets) == 2:
            # one Metal5 plate under a whole Cc column: the gate plates see no bottom-plate line in the row gaps
            layout.rect(METAL5, x - 0.6, row_y[0] - 0.6, x + width + 0.6, row_y[-1] + heights[-1] + 0.6)
        for r, (cell, top, bottom) in enumerate(column):
            layout.place(pcells[cell], x, row_y[r])
            layout.square(TOPVIA2, line_x[top], row_y[r] + side(cell) / 2, 0.9)
            bottoms = ordered_plain({col[r][2] for col in columns if r < len(col)}, own)
            gap = row_y[r] - 0.6 - ROW_GAP
            by = snap(gap + 0.9 + PITCH * bottoms.index(bottom))
            cx = snap(x + side(cell) / 2)
            layout.rect(METAL5, cx - 0.3, by - 0.3, cx + 0.3, row_y[r])
            layout.square(VIA4, cx, by, VIA)
            layout.square(METAL4, cx, by, 0.4)
            layout.square(VIA3, cx, by, VIA)
            tracks_bottom[bottom, by].append(cx)
        x += width + 1.2 + CAP_GAP
    return max(channel_y.values()) + 1.0


# DRAWING

def main():
    devices = read_netlist(NETLIST)
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "int1.gds"

    mos = {name: d for name, d in devices.items() if d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")}
    caps = {name: d for name, d in devices.items() if d["model"] == "cap_cmim"}
    kit = [d for d in devices.values() if d["model"].startswith("sg13g2_")]
    # wire loads of the schematic are the extraction's to give
    loads = {name for name, d in devices.items() if d["model"] == "cparasitic"}
    unknown = set(devices) - set(mos) - set(caps) - {d["name"] for d in kit} - loads
    if unknown:
        sys.exit(f"no drawing for {sorted(unknown)}")

    # MATCHED GROUPS
    # Mn1, Mp1 and M1 of the two halves interleave unit by unit. The cascodes of a row match in pairs across the
    # halves (Mn21_p with Mn21_n, Mn22_p with Mn22_n): units of one width, half of each device left of the centre and
    # its mirror image right of it, so that every device's centroid sits at the row's centre.
    matched = {
        "Mn1": ([("XMn1_p", "XMn1_n")], "interleaved"),
        "Mp1": ([("XMp1_p", "XMp1_n")], "interleaved"),
        "M1": ([("XM1_p", "XM1_n")], "interleaved"),
        "Mn2": ([("XMn21_p", "XMn21_n"), ("XMn22_p", "XMn22_n")], "centroid"),
        "Mp2": ([("XMp21_p", "XMp21_n"), ("XMp22_p", "XMp22_n")], "centroid"),
    }
    requests, units_of = {}, {}

    def request(model, width, length, fingers):
        key, kind = mos_key(model, width, length, fingers)
        requests[key] = (kind, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
        return key

    def terminals(name):
        drain, gate, source, _ = mos[name]["nodes"]
        return source, gate, drain

    def interleaved(pair):
        d = mos[pair[0]]
        count = d["ng"] if d["ng"] > 1 else max(2, 2 * round(d["w"] / 8.0))
        order = [pair[index % 2 if (index // 2) % 2 == 0 else 1 - index % 2] for index in range(2 * count)]
        return d["w"] / count, d["l"], order

    def centroid(pairs):
        """Units as wide as half the narrowest device; a mirror-symmetric row in which each device's units spread
        evenly over each half."""
        lengths = {mos[name]["l"] for pair in pairs for name in pair}
        if len(lengths) != 1:
            sys.exit(f"{pairs}: a centroid row needs one channel length")
        unit = min(mos[name]["w"] for pair in pairs for name in pair) / 2
        counts = {}
        for pair in pairs:
            for name in pair:
                count = mos[name]["w"] / unit
                if abs(count - round(count)) > 1e-6 or round(count) % 2 or mos[name]["ng"] != 1:
                    sys.exit(f"{name}: w={mos[name]['w']}u is no even number of {unit}u units")
                counts[name] = round(count) // 2
        names = [pair[0] for pair in pairs] + [pair[1] for pair in pairs]
        total = sum(counts.values())
        left, placed = [], dict.fromkeys(names, 0)
        for position in range(total):
            name = max(names, key=lambda one: (counts[one] * (position + 1) / total - placed[one], -names.index(one)))
            placed[name] += 1
            left.append(name)
        return unit, lengths.pop(), left + left[::-1]

    for group, (pairs, style) in matched.items():
        for pair in pairs:
            first, second = (mos[name] for name in pair)
            if (first["w"], first["l"], first["ng"]) != (second["w"], second["l"], second["ng"]):
                sys.exit(f"{pair[1]} differs from {pair[0]}: its matched pair needs equal devices")
        width, length, order = interleaved(pairs[0]) if style == "interleaved" else centroid(pairs)
        key = request(mos[pairs[0][0]]["model"], width, length, 1)
        rail = "VDD" if "pmos" in mos[pairs[0][0]]["model"] else "VSS"
        # each row is its own mirror image: the units right of its centre flipped
        flipped = lambda index, name: terminals(name)[::-1] if index >= len(order) // 2 else terminals(name)
        units_of[group] = ([(key, rail, rail, rail)] + [(key, *flipped(index, name)) for index, name in enumerate(order)]
                           + [(key, rail, rail, rail)])
    matched = {group: ([name for pair in pairs for name in pair], style) for group, (pairs, style) in matched.items()}
    grouped = {name for names, _ in matched.values() for name in names}

    def single(name):
        d = mos[name]
        return (request(d["model"], d["w"], d["l"], d["ng"]), *terminals(name))

    rest = [name for name in mos if name not in grouped]

    def cascode_switch(name):
        return re.match(r"XSw_c[np](21|22|_share)", name) is not None

    def switches(model):
        """The switches on floating nets first, set apart from those on switching nets."""
        units = [single(n) for n in rest if mos[n]["model"] == model and n.startswith("XSw") and not cascode_switch(n)]
        floating = [unit for unit in units if min(map(rank, unit[1:])) == 0]
        others = [unit for unit in units if unit not in floating]
        # the N half's switch flipped, so that the two switches face each other with their gate nodes
        floating = [(unit[0], *unit[1:][::-1]) if any(twin(net) != net and not p_half(net) for net in unit[1:]) else unit
                    for unit in floating]
        return floating + [None] + others

    switches_n, switches_p = switches("sg13_lv_nmos"), switches("sg13_lv_pmos")
    # the cascode gates' switches sit between the input rows, a row or two from the cascodes they swap
    swap_n = [single(n) for n in rest if mos[n]["model"] == "sg13_lv_nmos" and cascode_switch(n)]
    swap_p = [single(n) for n in rest if mos[n]["model"] == "sg13_lv_pmos" and cascode_switch(n)]
    bias_n = [single(n) for n in rest if mos[n]["model"] == "sg13_lv_nmos" and not n.startswith("XSw")]
    bias_p = [single(n) for n in rest if mos[n]["model"] == "sg13_lv_pmos" and not n.startswith("XSw")]

    # CAPACITOR UNITS
    halves = {
        "p": ["XCc_gp_p", "XCc_gn_p", "XCi_p", "XCcm_pp", "XCcm_pn"],
        "n": ["XCc_gp_n", "XCc_gn_n", "XCi_n", "XCcm_nn", "XCcm_np"],
    }
    cap_groups = {}
    for half, names in halves.items():
        area = {name: caps[name]["w"] * caps[name]["l"] for name in names}
        unit = min(area.values()) / 8
        group = []
        for name in names:
            count = round(area[name] / unit)
            count += count % 2
            side = math.sqrt(area[name] / count)
            side = round(side / 0.005) * 0.005
            key = f"cmim_{side:.3f}".replace(".", "p")
            requests[key] = ("cmim", {"w": f"{side:.3f}u", "l": f"{side:.3f}u"})
            group.append((name, count, key, caps[name]["nodes"]))
        cap_groups[half] = group
    loose_caps = [name for name in caps if not any(name in names for names in halves.values())]
    for name in loose_caps:
        key = f"cmim_{caps[name]['w']:.3f}_{caps[name]['l']:.3f}".replace(".", "p")
        requests[key] = ("cmim", {"w": f"{caps[name]['w']:.3f}u", "l": f"{caps[name]['l']:.3f}u"})

    # ROWS
    rows = [
        ("switches_n", "nmos", switches_n),
        ("bias_n", "nmos", bias_n),
        ("source_n", "nmos", units_of["M1"]),
        ("cascode_n", "nmos", units_of["Mn2"]),
        ("input_n", "nmos", units_of["Mn1"]),
        ("swap_n", "nmos", swap_n),
        ("swap_p", "pmos", swap_p),
        ("input_p", "pmos", units_of["Mp1"]),
        ("cascode_p", "pmos", units_of["Mp2"]),
        ("bias_p", "pmos", bias_p),
        ("switches_p", "pmos", switches_p),
    ]
    pcells = kit_pcells(requests)
    built = [device_row(name, kind, units, pcells) for name, kind, units in rows]
    # a tap strip as long as each row; an ntap1 1 um wide keeps its buried layer legal (NBL.a)
    pcells |= kit_pcells({f"tap_{row.name}": ("ntap1", {"w": f"{row.width:.2f}u", "l": "1u"}) if row.kind == "pmos"
                          else ("ptap1", {"w": f"{row.width:.2f}u", "l": "0.78u"}) for row in built})
    taps = {row.name: pcells[f"tap_{row.name}"] for row in built}

    layout = Layout()
    tracks = defaultdict(list)        # (net, y) -> stub xs on Metal3

    # kit cells
    library = {cell.name: cell for cell in gdstk.read_gds(str(KIT_CELLS)).cells}
    kit_cells = {}
    for device in kit:
        cell = library[device["model"]].copy(device["model"])
        cell.remove(*cell.labels)
        kit_cells[device["model"]] = cell
    y = 0.0
    placed, _ = kit_row(layout, kit, kit_cells, library, y)
    channel(layout, placed, y - 0.22 - 0.3, False, tracks)
    edge = channel(layout, placed, y + 4.17 + 0.3, True, tracks)

    for row in built:
        downs = len(ordered({net for _, _, terminals in row.items for net, _, _, up in terminals if not up}))
        y = edge + 1.0 + 0.72 + PITCH * downs + 0.8
        placed, top = draw_device_row(layout, row, y, pcells, taps)
        channel(layout, placed, y - 0.8, False, tracks)
        edge = channel(layout, placed, top + 0.2, True, tracks)

    # the bias's decoupling capacitors next to the rows, then the arrays of the P and N halves
    channel_top, tracks_bottom = defaultdict(list), defaultdict(list)
    loose = []
    for name in loose_caps:
        key = f"cmim_{caps[name]['w']:.3f}_{caps[name]['l']:.3f}".replace(".", "p")
        loose.append([(key, *caps[name]["nodes"])])
    y = cap_array(layout, loose, edge + 4.0, pcells, channel_top, tracks_bottom) + 3.0
    for half, group in cap_groups.items():
        grid = common_centroid(group)
        info = {name: (key, nodes) for name, _, key, nodes in group}
        unit = group[2][2]
        own, far = group[2][3][0], group[4][3][0]

        # dummies are shorted on the half's own summing node, which no bottom-plate line of the other half's meets
        dummy = (unit, own, own)
        columns = [[dummy] * (len(grid) + 2)]
        for c in range(len(grid[0])):
            columns.append([dummy] + [dummy if line[c] is None else (info[line[c]][0], *info[line[c]][1]) for line in grid] + [dummy])
        columns.append([dummy] * (len(grid) + 2))
        order = [own, group[0][3][0], group[1][3][0], far]
        y = cap_array(layout, columns, y, pcells, channel_top, tracks_bottom, order) + 3.0
    # TRUNKS
    ports = ["VDD", "VSS", "SUMP", "SUMN", "OUTP", "OUTN", "IBIAS", "VCM", "PH1", "PH1E", "PH2", "PH2E", "RST"]
    places = defaultdict(set)
    for net, ty in list(tracks) + list(channel_top) + list(tracks_bottom):
        places[net].add(ty)
    # The band of trunks stands left of the rows, so that no track runs farther than its row. The switching nets'
    # trunks stand nearest, so that their tracks cross no other trunk. The trunks of a net's two halves stand side by
    # side between two VSS shields, so that both halves' tracks cross the same trunks and each trunk has the same
    # neighbours as its twin.
    left = layout.top.bounding_box()[0][0]
    wanted = {net for net, ys in places.items() if len(ys) > 1} | set(ports)
    sequence = []
    for level in (2, 1, 0):
        level_nets = {net for net in wanted if rank(net) == level}
        sequence += sorted(net for net in level_nets if twin(net) == net)
        for first in sorted({net if p_half(net) else twin(net) for net in level_nets if twin(net) != net}):
            if not sequence or sequence[-1] != SHIELD:
                sequence.append(SHIELD)
            pair = [net for net in (first, twin(first)) if net in level_nets]
            if is_gate(first):
                for net in pair:
                    sequence += [None, net, None, SHIELD]
            else:
                sequence += pair + [SHIELD]
    trunk_x, shields = {}, []
    for index, net in enumerate(sequence):
        x = snap(left - 3.0 - TRUNK_PITCH * index)
        if net == SHIELD:
            shields.append(x)
        elif net:
            trunk_x[net] = x

    for (net, ty), xs in list(tracks.items()) + list(tracks_bottom.items()):
        x0 = trunk_x.get(net, min(xs))
        taps = [x0] + (shields if net == "VSS" else [])
        layout.rect(METAL3, min(taps) - 0.15, ty - TRACK / 2, max(xs) + 0.25, ty + TRACK / 2)
        if net in trunk_x:
            for x in taps:
                layout.square(VIA3, x, ty, VIA)
    for (net, ty), xs in channel_top.items():
        x0 = trunk_x.get(net, min(xs))
        layout.rect(TOPMETAL1, x0 - 1.0, ty - 1.0, max(xs) + 1.0, ty + 1.0)
        if net in trunk_x:
            # TopMetal1 down to the trunk: TopVia1, Metal5, Via4
            layout.square(TOPVIA1, x0, ty, 0.42)
            layout.square(METAL5, x0, ty, 0.62)
            layout.square(VIA4, x0, ty, VIA)
    # shields from the lowest VSS track to the top of the halves' trunks
    halves_top = max(y for net, ys in places.items() if twin(net) != net for y in ys) + 0.4
    for x in shields:
        layout.rect(METAL4, x - TRACK / 2, min(places["VSS"]) - 0.4, x + TRACK / 2, halves_top)
    for net, x in trunk_x.items():
        ys = sorted(places.get(net, ()))
        if not ys:
            ys = [edge + 1.0, edge + 3.0]
        y0, y1 = ys[0] - 0.4, max(ys[-1] + 0.4, ys[0] + 1.6)
        layout.rect(METAL4, x - TRACK / 2, y0, x + TRACK / 2, y1)
        if net in ports:
            layout.rect(METAL4_PIN, x - TRACK / 2, y0, x + TRACK / 2, y0 + 1.2)
            layout.top.add(gdstk.Label(net, (x, y0 + 0.6), layer=METAL4_TEXT[0], texttype=METAL4_TEXT[1]))

    library_out = gdstk.Library("int1", unit=1e-6, precision=1e-9)
    library_out.add(layout.top, *layout.cells.values())
    out.parent.mkdir(parents=True, exist_ok=True)
    library_out.write_gds(str(out))
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(mos)} transistors, {len(caps)} capacitors, {len(kit)} kit cells")


if __name__ == "__main__":
    main()
