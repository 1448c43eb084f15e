#!/usr/bin/env python3
# Core layout: fennel_dda, fennel_rf and fennel_core

import argparse
import math
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICK_OXIDE = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# GDS property on each placed unit that names its schematic device. Magic reads attributes
# 61 and 98 as instance names and 99 as array limits, so the name goes in attribute 1.
DEVICE_PROPERTY = 1

TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
CHANNEL_MARGIN = 0.8
STUB_WIDTH = 0.3
VIA_SIZE = 0.19
VIA_SPACE = 0.22
TOPVIA_SIZE = 0.42
TOPMETAL_WIDTH = 1.64
PAD = 0.5
TAP_GAP = 1.0
UNIT_GAP = 1.2
WELL_GAP = 2.2
BAR = 0.5
BAR_OFFSET = 0.7

# Peak output current and the DC rating of one Via1 cut in the kit's technology LEF, which
# set the cut count on every strap that carries the output current
OUTPUT_PEAK_MA = 0.5
VIA1_CUT_MA = 0.4


def log(text):
    print(f"layout: {text}", flush=True)


def um(text):
    """Value of a SPICE number with a unit suffix, in um."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    if not match:
        raise ValueError(f"cannot read size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckt(path, name):
    """Devices of one subcircuit: instance name to nodes, model and parameters."""
    devices = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"nodes": plain[:-1], "model": plain[-1], "params": params}
    if not devices:
        raise SystemExit(f"layout: no devices of {name} in {path}")
    return devices


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


# Kit devices
class Kit:
    """The kit's PCells, generated one after another in KLayout and read back into gdstk."""

    def __init__(self):
        self.wanted = {}

    def device(self, pcell, **params):
        text = {key: (f"{value:g}u" if isinstance(value, float) else str(value)) for key, value in params.items()}
        name = pcell.lower() + "_" + "_".join(f"{key}{value}" for key, value in text.items())
        name = name.replace(".", "p")
        self.wanted[name] = (pcell, text)
        return name

    def build(self, path):
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        base = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        if not base.is_dir():
            raise SystemExit(f"layout: the SG13G2 kit's KLayout library is missing under {base}")
        sys.path += [str(base), str(base / "pycell4klayout-api" / "source" / "python")]
        import klayout.db as db
        sys.modules["pya"] = db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        layout = db.Layout()
        keep = []
        for name, (pcell, params) in sorted(self.wanted.items()):
            proxy = layout.create_cell(pcell, "SG13_dev", params)
            if proxy is None:
                raise SystemExit(f"layout: the kit has no PCell {pcell}")

            # Copy each variant into a plain cell of its own name, since KLayout calls them
            # pmosHV, pmosHV$1 and so on. Texts go, so that only the port labels name nets.
            static = layout.create_cell(name)
            static.copy_tree(proxy)
            for index in layout.layer_indexes():
                texts = [shape for shape in static.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    static.shapes(index).erase(shape)
            keep.append(static.cell_index())
            log(f"generated {name}")

        options = db.SaveLayoutOptions()
        options.clear_cells()
        for index in keep:
            options.add_this_cell(index)
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path), options)
        library = gdstk.read_gds(str(path))
        return {cell.name: cell for cell in library.cells}


# Transistor units
class Unit:
    """One PCell transistor with its fingers joined: a gate bar, a bar for the even strips (a)
    and one for the odd strips (b), and an optional tap on its right.

    Local frame: Activ from (0, 0) to (width, height); a, the gate bar and the gate pad lie
    below, b above.
    """

    def __init__(self, kit_cells, name, device, finger_w, length, fingers, tap=None,
                 tap_joined=True, dummy=False):
        self.cell = gdstk.Cell(name)
        self.height = finger_w
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.30
        self.cell.add(gdstk.Reference(kit_cells[device]))
        strips = [k * self.pitch + 0.07 for k in range(fingers + 1)]
        last_gate = 0.34 + (fingers - 1) * self.pitch + length

        # gate bar, contact and pad
        rect(self.cell, GATPOLY, -0.85, -0.50, last_gate, -0.10)
        rect(self.cell, CONT, -0.75, -0.38, -0.59, -0.22)
        rect(self.cell, METAL1, -0.80, -0.43, -0.54, -0.17)
        self.pins = {"g": (-0.80, -0.43, -0.54, -0.17)}

        # strips to the a and b bars
        even = strips[0::2]
        odd = strips[1::2]
        for x in even:
            rect(self.cell, METAL1, x, -BAR_OFFSET, x + 0.16, 0.0)
        for x in odd:
            rect(self.cell, METAL1, x, self.height, x + 0.16, self.height + BAR_OFFSET)
        a_left = -0.80 if dummy else even[0]
        a_right = even[-1] + 0.16
        b_left, b_right = odd[0], odd[-1] + 0.16
        right = self.width

        # tap on the right, joined to the a bar where it shares its net
        if tap is not None:
            tap_x = self.width + TAP_GAP
            self.cell.add(gdstk.Reference(kit_cells[tap], (tap_x, 0.0)))
            self.pins["t"] = (tap_x + 0.08, 0.0, tap_x + 0.92, self.height)
            rect(self.cell, METAL1, *self.pins["t"])
            if tap_joined:
                rect(self.cell, METAL1, tap_x + 0.08, -BAR_OFFSET - BAR, tap_x + 0.92, 0.0)
                a_right = tap_x + 0.92
            if dummy:
                rect(self.cell, METAL1, tap_x + 0.08, self.height, tap_x + 0.92,
                     self.height + BAR_OFFSET + BAR)
                b_right = tap_x + 0.92
            right = tap_x + 1.0
        if dummy:
            rect(self.cell, METAL1, -0.80, -BAR_OFFSET - BAR, -0.54, -0.17)

        rect(self.cell, METAL1, a_left, -BAR_OFFSET - BAR, a_right, -BAR_OFFSET)
        rect(self.cell, METAL1, b_left, self.height + BAR_OFFSET, b_right, self.height + BAR_OFFSET + BAR)
        self.pins["a"] = (a_left, -BAR_OFFSET - BAR, a_right, -BAR_OFFSET)
        self.pins["b"] = (b_left, self.height + BAR_OFFSET, b_right, self.height + BAR_OFFSET + BAR)

        # wells and thick oxide over the whole unit
        self.left = -1.05
        self.right = right + (0.7 if tap is not None else 0.62)
        self.bottom = -BAR_OFFSET - BAR
        self.top = self.height + BAR_OFFSET + BAR
        self.oxide = (self.left, -0.62, self.right, self.height + 0.62)


class Resistor:
    """One rppd PCell: head a at the bottom, head b at the top."""

    def __init__(self, kit_cells, name, device, width, length):
        self.cell = gdstk.Cell(name)
        self.cell.add(gdstk.Reference(kit_cells[device]))
        self.width = width
        self.height = length
        self.pins = {"a": (0.02, -0.43, width - 0.02, -0.13),
                     "b": (0.02, length + 0.13, width - 0.02, length + 0.43)}
        self.left, self.right = -0.2, width + 0.2
        self.bottom, self.top = -0.61, length + 0.61


class Placed:
    """A unit placed in the top cell, with its pins in the top cell's frame."""

    def __init__(self, top, unit, x, y, flip=False, device=None):
        self.unit = unit
        self.flip = flip
        self.origin = (x, y)
        reference = gdstk.Reference(unit.cell, (x, y), x_reflection=flip)
        if device is not None:
            reference.set_gds_property(DEVICE_PROPERTY, device)
        top.add(reference)
        self.pins = {key: self.map(box, x, y) for key, box in unit.pins.items()}
        self.box = self.map((unit.left, unit.bottom, unit.right, unit.top), x, y)
        if hasattr(unit, "oxide"):
            self.oxide = self.map(unit.oxide, x, y)

    def map(self, box, x, y):
        x0, y0, x1, y1 = box
        if self.flip:
            return (x + x0, y - y1, x + x1, y - y0)
        return (x + x0, y + y0, x + x1, y + y1)


class Channel:
    """Horizontal Metal2 tracks between two rows, reached by Metal1 stubs and Via1."""

    def __init__(self, name, nets, y_top):
        self.name = name
        self.nets = list(nets)
        self.y = {net: y_top - CHANNEL_MARGIN - (k + 0.5) * TRACK_PITCH for k, net in enumerate(self.nets)}
        self.top = y_top
        self.bottom = y_top - 2 * CHANNEL_MARGIN - len(self.nets) * TRACK_PITCH
        self.span = {}
        self.stubs = []

    def extend(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, cell, pin, net, x=None):
        """Join a pin to its track with a Metal1 stub, at x or at the first free place."""
        if net not in self.y:
            raise SystemExit(f"layout: channel {self.name} has no track {net}")
        x0, y0, x1, y1 = pin
        y_track = self.y[net]
        above = y0 >= y_track
        stub_y0, stub_y1 = (y_track - 0.2, y0 + 0.1) if above else (y1 - 0.1, y_track + 0.2)
        low, high = x0 + STUB_WIDTH / 2, x1 - STUB_WIDTH / 2
        if high < low:
            low = high = (x0 + x1) / 2
        centre = (low + high) / 2 if x is None else x
        candidates = [centre] + [centre + sign * step * 0.6 for step in range(1, 60) for sign in (1, -1)]
        for xc in candidates:
            if not low - 1e-9 <= xc <= high + 1e-9:
                continue
            box = (xc - STUB_WIDTH / 2, stub_y0, xc + STUB_WIDTH / 2, stub_y1)
            shared = [other for other, other_net, other_x in self.stubs
                      if other_net == net and abs(other_x - xc) < 1e-6]
            if all(not overlaps(box, other, 0.3) for other, other_net, other_x in self.stubs
                   if not (other_net == net and abs(other_x - xc) < 1e-6)):
                break
        else:
            raise SystemExit(f"layout: no room for a stub of {net} in channel {self.name}")

        # a stub of the same net at the same place from the other side shares its via
        self.stubs.append((box, net, xc))
        rect(cell, METAL1, *box)
        if not shared:
            via(cell, VIA1, xc, y_track)
        self.extend(net, xc - 0.3)
        self.extend(net, xc + 0.3)
        return xc

    def draw(self, cell):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            rect(cell, METAL2, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)


def overlaps(a, b, space):
    return not (a[2] + space <= b[0] or b[2] + space <= a[0] or a[3] + space <= b[1] or b[3] + space <= a[1])


def via(cell, layer, x, y):
    half = VIA_SIZE / 2
    rect(cell, layer, x - half, y - half, x + half, y + half)


def via_row(cell, layer, x, y, count):
    """A row of cuts centred on (x, y), spaced at the minimum."""
    pitch = VIA_SIZE + VIA_SPACE
    for k in range(count):
        via(cell, layer, x + (k - (count - 1) / 2) * pitch, y)
    return (count - 1) * pitch + VIA_SIZE


def output_cuts():
    return math.ceil(OUTPUT_PEAK_MA / VIA1_CUT_MA - 1e-9)


def stack(cell, x, y):
    """Vias from a Metal2 track up to Metal5, with square pads between."""
    half = PAD / 2
    for cut, metal in ((VIA2, METAL3), (VIA3, METAL4), (VIA4, None)):
        via(cell, cut, x, y)
        if metal:
            rect(cell, metal, x - half, y - half, x + half, y + half)


def spine(cell, net, x, channels):
    """Metal3 line joining the tracks of one net in several channels."""
    ys = [channel.y[net] for channel in channels]
    rect(cell, METAL3, x - TRACK_WIDTH / 2, min(ys) - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2, max(ys) + TRACK_WIDTH / 2)
    for channel in channels:
        via(cell, VIA2, x, channel.y[net])
        channel.extend(net, x - 0.3)
        channel.extend(net, x + 0.3)


def port(cell, channel, net, x=None):
    """Label a net on its Metal2 track."""
    low, high = channel.span[net]
    label(cell, METAL2_TEXT, net, (low + high) / 2 if x is None else x, channel.y[net])


# fennel_rf
def draw_rf(kit_cells, devices):
    rf = devices["XRf"]
    width, length = um(rf["params"]["w"]), um(rf["params"]["l"])
    top = gdstk.Cell("fennel_rf")
    resistor = Resistor(kit_cells, "fennel_rf_body", kit_cells["rf_body"].name, width, length)
    placed = Placed(top, resistor, 0.0, 0.0, device="XRf")

    # substrate tie beside the body
    tap = gdstk.Cell("fennel_rf_tie")
    tap.add(gdstk.Reference(kit_cells["rf_tie"]))
    tap_x = width + 2.0
    top.add(gdstk.Reference(tap, (tap_x, 0.0)))

    # Metal2 pad on each head, reached by a row of Via1 cuts sized for the output current
    out_pin, iout_pin = placed.pins["b"], placed.pins["a"]
    if rf["nodes"][:3] != ["out", "iout", "vss"]:
        raise SystemExit(f"layout: XRf joins {rf['nodes']}, drawn on out, iout and vss")
    pads = {}
    for net, pin in (("out", out_pin), ("iout", iout_pin)):
        x, y = (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2
        span = via_row(top, VIA1, x, y, output_cuts())
        if span + 0.1 > pin[2] - pin[0]:
            raise SystemExit(f"layout: Rf's head is too narrow for {output_cuts()} cuts")
        pads[net] = (x - span / 2 - 0.05, y - TRACK_WIDTH / 2, x + span / 2 + 0.05, y + TRACK_WIDTH / 2)
        rect(top, METAL2, *pads[net])

    # ports on the heads and the tie
    label(top, METAL1_TEXT, "out", (out_pin[0] + out_pin[2]) / 2, (out_pin[1] + out_pin[3]) / 2)
    label(top, METAL1_TEXT, "iout", (iout_pin[0] + iout_pin[2]) / 2, (iout_pin[1] + iout_pin[3]) / 2)
    label(top, METAL1_TEXT, "vss", tap_x + 0.5, 0.5)
    return top, pads


def finger(device):
    """Finger width, length and finger count of a MOS instance."""
    params = device["params"]
    fingers = int(params.get("ng", "1"))
    return um(params["w"]) / fingers, um(params["l"]), fingers


def same_size(devices, names):
    """Finger width, length and count shared by matched devices."""
    sizes = {finger(devices[name]) for name in names}
    if len(sizes) != 1:
        raise SystemExit(f"layout: {', '.join(names)} differ in size, so they cannot share units")
    return sizes.pop()


def split(fingers, parts):
    """Finger counts of near-equal units, larger ones first."""
    return [fingers // parts + (1 if k < fingers % parts else 0) for k in range(parts)]


class Units:
    """Unit cells of the DDA, requested from the kit first and drawn once it has built them."""

    def __init__(self, kit):
        self.kit = kit
        self.specs = {}
        self.made = {}

    def request(self, key, model, finger_w, length, fingers, tap=True, tap_joined=True, dummy=False):
        pmos = "pmos" in model
        device = self.kit.device("pmosHV" if pmos else "nmosHV", w=finger_w * fingers, l=length, ng=fingers)
        tap_device = None
        if tap:
            tap_device = self.kit.device("ntap1" if pmos else "ptap1", w=1.0, l=finger_w)
        self.specs[key] = (device, pmos, finger_w, length, fingers, tap_device, tap_joined, dummy)
        return key

    def get(self, kit_cells, key):
        if key not in self.made:
            device, pmos, finger_w, length, fingers, tap_device, tap_joined, dummy = self.specs[key]
            self.made[key] = Unit(kit_cells, f"dda_{key}", device, finger_w, length, fingers,
                                  tap_device, tap_joined, dummy)
        return self.made[key]


def plan_dda(kit, devices):
    """Unit cells and rows of the DDA, from the sizes in its netlist."""
    units = Units(kit)
    rows = {}

    def unit_of(name, fingers, key, **options):
        device = devices[name]
        finger_w, length, _ = finger(device)
        return units.request(f"{key}_{fingers}f", device["model"], finger_w, length, fingers, **options)

    # tails: two units of half the fingers each, ABCDDCBA, dummies at both ends
    tails = ["XT1", "XT2", "XT3", "XT4"]
    half = same_size(devices, tails)[2] // 2
    tail = unit_of("XT1", half, "tail")
    tail_dummy = unit_of("XT1", 1, "tail_dummy", dummy=True)
    order = tails + tails[::-1]
    rows["tails"] = [(tail_dummy, None)] + [(tail, name) for name in order] + [(tail_dummy, None)]

    # mirror ABBA with dummies, its cascodes beside
    half = same_size(devices, ["XM1", "XM2"])[2] // 2
    mirror = unit_of("XM1", half, "mirror")
    mirror_dummy = unit_of("XM1", 1, "mirror_dummy", dummy=True)
    rows["mirror"] = [(mirror_dummy, None), (mirror, "XM1"), (mirror, "XM2"), (mirror, "XM2"),
                      (mirror, "XM1"), (mirror_dummy, None)]
    cascode_p = unit_of("XP1", same_size(devices, ["XP1", "XP2"])[2], "cascode_p", tap_joined=False)
    rows["cascode_p"] = [(cascode_p, "XP1"), (cascode_p, "XP2")]

    # pairs: two halves each, ABCD and DCBA around the degeneration resistors
    half = same_size(devices, ["XI1", "XI2", "XS1", "XS2"])[2] // 2
    pair = unit_of("XI1", half, "pair")
    rows["pairs"] = [(pair, name) for name in ["XI1", "XI2", "XS1", "XS2"]]
    switch = unit_of("XQ1", same_size(devices, [f"XQ{k}" for k in range(1, 8)])[2], "switch")
    rows["switches"] = switch

    # folding sinks: two rows of uniform slots, AABB over BBAA
    sink_fingers = same_size(devices, ["XK1", "XK2"])[2]
    upper, lower = sink_pattern(sink_fingers)
    sink_units = {count: unit_of("XK1", count, "sink") for count in {count for _, count in upper + lower}}
    sink_dummy = unit_of("XK1", 1, "sink_dummy", dummy=True)
    for row, pattern in (("sinks_upper", upper), ("sinks_lower", lower)):
        rows[row] = ([(sink_dummy, None)] + [(sink_units[count], name) for name, count in pattern]
                     + [(sink_dummy, None)])

    # NMOS cascodes with their own ties
    cascode_n = unit_of("XC1", same_size(devices, ["XC1", "XC2"])[2], "cascode_n", tap_joined=False)
    rows["cascode_n"] = cascode_n

    # degeneration resistors in halves
    rows["rdeg"] = {}
    for name in ("XR1", "XR2"):
        width, length = um(devices[name]["params"]["w"]), round(um(devices[name]["params"]["l"]) / 2, 4)
        rows["rdeg"][name] = (kit.device("rppd", w=width, l=length), width, length)

    # lead capacitors: two halves across each resistor, placed 1 2 2 1
    halves = {}
    for resistor in ("XR1", "XR2"):
        ends = devices[resistor]["nodes"][:2]
        found = sorted(name for name, device in devices.items()
                       if device["model"] == "cap_cmim" and sorted(device["nodes"]) == sorted(ends))
        if len(found) != 2 or devices[found[0]]["nodes"] == devices[found[1]]["nodes"]:
            raise SystemExit(f"layout: {resistor} needs two cap_cmim halves across it, turned opposite ways, "
                             f"and has {found}")
        halves[resistor] = found
    others = [name for name, device in devices.items() if device["model"] == "cap_cmim"
              and name not in halves["XR1"] + halves["XR2"]]
    if others:
        raise SystemExit(f"layout: {', '.join(others)} lie across no degeneration resistor")
    order = [halves["XR1"][0], halves["XR2"][0], halves["XR2"][1], halves["XR1"][1]]
    rows["cz"] = []
    for name in order:
        width, length = um(devices[name]["params"]["w"]), um(devices[name]["params"]["l"])
        rows["cz"].append((name, kit.device("cmim", w=width, l=length), width, length))
    return units, rows


def sink_pattern(fingers):
    """Finger counts of the sinks' units, XK1 and XK2, in two rows of four equal slots.

    An odd count cannot be split into mirrored halves, so the two units of one device in
    a row differ by a finger or two, chosen so that each row holds as many fingers of XK1
    as of XK2 and both devices have the same moment about the slots' centre.
    """
    k, rest = divmod(fingers, 4)
    first = (k, k) if rest == 0 else (k, k + 1)
    second_k2, second_k1 = {0: ((k, k), (k, k)), 1: ((k + 1, k - 1), (k - 1, k + 1)),
                            2: ((k + 1, k), (k + 1, k)), 3: ((k, k + 2), (k + 2, k))}[rest]
    upper = [("XK1", first[0]), ("XK1", first[1]), ("XK2", first[0]), ("XK2", first[1])]
    lower = [("XK2", second_k2[0]), ("XK2", second_k2[1]), ("XK1", second_k1[0]), ("XK1", second_k1[1])]

    # check the counts and moments, slot centres at -3, -1, 1 and 3
    totals = {"XK1": [0, 0, 0], "XK2": [0, 0, 0]}
    for row, pattern in enumerate((upper, lower)):
        for slot, (name, count) in enumerate(pattern):
            totals[name][row] += count
            totals[name][2] += count * (2 * slot - 3)
    if min(count for _, count in upper + lower) < 1 or totals["XK1"] != totals["XK2"] \
            or sum(totals["XK1"][:2]) != fingers:
        raise SystemExit(f"layout: no common-centroid pattern of the sinks for {fingers} fingers")
    return upper, lower


def mos_nets(device):
    drain, gate, source, bulk = device["nodes"][:4]
    return {"a": source, "b": drain, "g": gate, "t": bulk}


class Floor:
    """The DDA's top cell while it is placed and routed."""

    def __init__(self, kit_cells, units, devices):
        self.cell = gdstk.Cell("fennel_dda")
        self.kit_cells = kit_cells
        self.units = units
        self.devices = devices
        self.placed = []

    def row(self, entries, x, y, flip, gap=UNIT_GAP, supply=None):
        """Place units left to right from x, with their Activ bottom at y (top when flipped)."""
        placed = []
        for key, name in entries:
            unit = self.units.get(self.kit_cells, key)
            x += -unit.left
            placed.append(self.place(key, name, x, y, flip, supply))
            x += unit.right + gap
        return placed, x - gap

    def slots(self, entries, x, y, flip, pitch, supply=None):
        """Place a dummy, then each unit with its Activ centred in a slot of equal pitch, then a dummy."""
        first, *middle, last = entries
        placed, x = self.row([first], x, y, flip, supply=supply)
        for slot, (key, name) in enumerate(middle):
            unit = self.units.get(self.kit_cells, key)
            centre = x + UNIT_GAP + (slot + 0.5) * pitch
            placed.append(self.place(key, name, centre - unit.width / 2, y, flip, supply))
        end, x = self.row([last], x + 2 * UNIT_GAP + len(middle) * pitch, y, flip, supply=supply)
        return placed + end, x

    def slot_pitch(self, entries):
        units = [self.units.get(self.kit_cells, key) for key, name in entries if name]
        return max(unit.right - unit.left for unit in units) + UNIT_GAP

    def place(self, key, name, x, y, flip, supply):
        unit = self.units.get(self.kit_cells, key)
        item = Placed(self.cell, unit, x, y, flip, device=name)
        if name is None:
            item.nets = {"a": supply}
        else:
            item.nets = mos_nets(self.devices[name])
            if self.units.specs[key][6] and item.nets["t"] != item.nets["a"]:
                raise SystemExit(f"layout: {name} has its tap joined to a source that is not its bulk")
        item.name = name
        item.joined = self.units.specs[key][6]
        self.placed.append(item)
        return item

    def width(self, entries, gap=UNIT_GAP):
        units = [self.units.get(self.kit_cells, key) for key, _ in entries]
        return sum(unit.right - unit.left for unit in units) + gap * (len(units) - 1)

    def route(self, items, a_side, b_side):
        """Drop every pin of the placed units into the channel on its side."""
        for item in items:
            for pin, net in item.nets.items():
                if pin == "t" and item.joined:
                    continue
                channel = b_side if pin == "b" else a_side
                if pin not in item.pins or channel is None:
                    continue
                channel.drop(self.cell, item.pins[pin], net)


def draw_cz(cell, kit_cells, caps, devices, channel, centre):
    """Lead capacitors in a row over their source tracks, each plate strapped to its track.

    The bottom plate (Metal5) reaches its track through a via stack in its own margin, and the
    top plate (TopMetal1) through a TopMetal1 strap, TopVia1 and a Metal5 island beside the plate.
    The islands face outwards, so the row is mirrored about its centre.
    """
    pitch = max(width for _, _, width, _ in caps) + 4.2
    y_low = min(channel.y[net] for name, *_ in caps for net in devices[name]["nodes"])
    for k, (name, device, width, length) in enumerate(caps):
        top_net, bottom_net = devices[name]["nodes"]
        x0 = centre + (k - (len(caps) - 1) / 2) * pitch - width / 2
        side = 1 if k >= len(caps) / 2 else -1
        reference = gdstk.Reference(kit_cells[device], (x0, y_low))
        reference.set_gds_property(DEVICE_PROPERTY, name)
        cell.add(reference)

        # bottom plate down to its track
        x_bottom = x0 - 0.3 if side > 0 else x0 + width + 0.3
        stack(cell, x_bottom, channel.y[bottom_net])
        channel.extend(bottom_net, x_bottom - 0.3)
        channel.extend(bottom_net, x_bottom + 0.3)

        # top plate across to the island and down to its track
        x_island = x0 + width + 1.7 if side > 0 else x0 - 1.7
        y_track = channel.y[top_net]
        y_via = y_track + 1.0
        half = TOPVIA_SIZE / 2
        rect(cell, METAL5, x_island - 0.4, y_track - 0.4, x_island + 0.4, y_via + half + 0.15)
        rect(cell, TOPVIA1, x_island - half, y_via - half, x_island + half, y_via + half)
        inner = x0 + width - 1.0 if side > 0 else x0 + 1.0
        outer = x_island + side * TOPMETAL_WIDTH / 2
        rect(cell, TOPMETAL1, inner, y_via - TOPMETAL_WIDTH / 2, outer, y_via + TOPMETAL_WIDTH / 2)
        stack(cell, x_island, y_track)
        channel.extend(top_net, x_island - 0.3)
        channel.extend(top_net, x_island + 0.3)
        log(f"placed {name} ({top_net} over {bottom_net}) at x {x0 + width / 2:.2f}")


def draw_dda(kit_cells, units, rows, devices):
    floor = Floor(kit_cells, units, devices)
    cell = floor.cell
    heights = {key: units.specs[key][2] for key in units.specs}

    # top channel and the PMOS rows below it, sources up
    c0 = Channel("c0", ["vdd", "bpt", "ma"], 0.0)
    y_tails = c0.bottom - 1.4
    tails, tails_right = floor.row(rows["tails"], 0.0, y_tails, True, supply="vdd")
    tail_height = heights[rows["tails"][1][0]]
    mirror, mirror_right = floor.row(rows["mirror"], tails_right + 2.0, y_tails, True, supply="vdd")
    mirror_height = heights[rows["mirror"][1][0]]
    cm = Channel("cm", ["m1", "m2", "bpc", "vdd"], y_tails - mirror_height - 1.4)
    y_cascode_p = cm.bottom - 1.4
    cascode_p, cascode_p_right = floor.row(rows["cascode_p"], tails_right + 2.0 + 4.0, y_cascode_p, True)
    floor.route(tails, c0, None)
    floor.route(mirror, c0, cm)
    vdd_region = [item.oxide for item in tails + mirror + cascode_p]
    well = (min(b[0] for b in vdd_region), min(b[1] for b in vdd_region),
            max(b[2] for b in vdd_region), max(b[3] for b in vdd_region))
    rect(cell, NWELL, *well)
    rect(cell, THICK_OXIDE, *well)

    # channel of the pair sources and gates
    # the mirror cascodes can reach below the tails, and the vdd well must stay above c1
    pmos_bottom = min([y_tails - tail_height] + [item.box[1] for item in cascode_p])
    c1 = Channel("c1", ["ma", "gp", "s1", "s2", "s3", "s4", "inp", "inn", "out", "iout"],
                 pmos_bottom - 1.4)
    for item in tails:
        if item.name:
            c1.drop(cell, item.pins["b"], item.nets["b"])
    floor.route(cascode_p, cm, c1)

    # pair row: switches, ABCD, resistors, DCBA, switches
    y_pairs = c1.bottom - 1.4
    pair_key = rows["pairs"][0][0]
    pair_height = heights[pair_key]
    switch_key = rows["switches"]
    switch_height = heights[switch_key]
    x = 0.0
    left_switches, x = floor.row([(switch_key, "XQ1"), (switch_key, "XQ2")], x, y_pairs - switch_height, False)
    pairs_left, x = floor.row(rows["pairs"], x + WELL_GAP, y_pairs, True, gap=WELL_GAP)
    resistors = {name: Resistor(kit_cells, f"dda_rdeg_{name.lower()}", *rows["rdeg"][name]) for name in ("XR1", "XR2")}
    heads = {}
    x += WELL_GAP
    for name, end in [("XR1", 0), ("XR2", 0), ("XR2", 1), ("XR1", 1)]:
        resistor = resistors[name]
        x += -resistor.left
        item = Placed(cell, resistor, x, y_pairs + 0.77 - resistor.height, device=name)
        c1.drop(cell, item.pins["b"], devices[name]["nodes"][end])
        heads.setdefault(name, []).append(item.pins["a"])
        x += resistor.right + 1.0
    # Each pair unit carries its tap on the right, so its gates sit left of its box's centre.
    # The right gap is widened by twice that offset, which puts the resistors on the pairs' centroid.
    pair_unit = units.get(kit_cells, pair_key)
    offset = (pair_unit.left + pair_unit.right) / 2 - pair_unit.width / 2
    pairs_right, x = floor.row(rows["pairs"][::-1], x - 1.0 + WELL_GAP + 2 * offset, y_pairs, True,
                               gap=WELL_GAP)
    right_switches, x = floor.row([(switch_key, "XQ3"), (switch_key, "XQ4")], x + WELL_GAP,
                                  y_pairs - switch_height, False)
    pairs_right_edge = x
    for nodes, name in [(devices["XR1"]["nodes"], "XR1"), (devices["XR2"]["nodes"], "XR2")]:
        if nodes[2] != "vss":
            raise SystemExit(f"layout: {name} has its body on {nodes[2]}, drawn on the substrate")

    # join the resistor halves at their far heads
    r2a, r2b = heads["XR2"]
    rect(cell, METAL1, r2a[0], r2a[1], r2b[2], r2a[3])
    r1a, r1b = heads["XR1"]
    y_mid = (r1a[1] + r1a[3]) / 2
    for head in (r1a, r1b):
        xc = (head[0] + head[2]) / 2
        via(cell, VIA1, xc, y_mid)
    rect(cell, METAL2, (r1a[0] + r1a[2]) / 2 - 0.3, y_mid - 0.25, (r1b[0] + r1b[2]) / 2 + 0.3, y_mid + 0.25)
    for item in pairs_left + pairs_right:
        rect(cell, NWELL, *item.oxide)
        rect(cell, THICK_OXIDE, *item.oxide)
    for item in left_switches + right_switches:
        rect(cell, THICK_OXIDE, *item.oxide)

    # lead capacitors over the source tracks, on the pairs' centroid
    centre = sum(item.origin[0] + item.unit.width / 2 for item in pairs_left + pairs_right) \
        / len(pairs_left + pairs_right)
    draw_cz(cell, kit_cells, rows["cz"], devices, c1, centre)

    # channel of the folding nodes
    y_pair_bottom = min(r1a[1], r2a[1], y_pairs - pair_height - 1.2) - 0.6
    c2 = Channel("c2", ["fa", "fb", "vss", "pd"], y_pair_bottom)
    for item in pairs_left + pairs_right:
        c1.drop(cell, item.pins["a"], item.nets["a"])
        c1.drop(cell, item.pins["g"], item.nets["g"])
        c2.drop(cell, item.pins["b"], item.nets["b"])
    floor.route(left_switches + right_switches, c2, c1)

    # folding sinks in two rows facing a shared source channel
    sink_key = rows["sinks_upper"][1][0]
    sink_height = heights[sink_key]
    y_upper = c2.bottom - 1.4 - sink_height
    pitch = max(floor.slot_pitch(rows["sinks_upper"]), floor.slot_pitch(rows["sinks_lower"]))
    upper, x = floor.slots(rows["sinks_upper"], 0.0, y_upper, False, pitch, supply="vss")
    switches_fold, x = floor.row([(switch_key, "XQ5"), (switch_key, "XQ6")], x + UNIT_GAP,
                                 y_upper + sink_height - switch_height, False)
    c3 = Channel("c3", ["vss", "bns", "pd"], y_upper - 1.4)
    floor.route(upper + switches_fold, c3, c2)
    y_lower = c3.bottom - 1.4
    lower, x = floor.slots(rows["sinks_lower"], 0.0, y_lower, True, pitch, supply="vss")
    for group in (upper + switches_fold, lower):
        region = [item.oxide for item in group]
        rect(cell, THICK_OXIDE, min(b[0] for b in region), min(b[1] for b in region),
             max(b[2] for b in region), max(b[3] for b in region))

    # NMOS cascodes and the mirror-gate switch
    c4 = Channel("c4", ["fa", "fb", "bnc", "vss", "pd"], y_lower - sink_height - 1.4)
    floor.route(lower, c3, c4)
    cascode_key = rows["cascode_n"]
    y_cascode_n = c4.bottom - 1.4
    cascode_height = heights[cascode_key]
    entries = [(switch_key, "XQ7"), (cascode_key, "XC1"), (cascode_key, "XC2")]
    bottom_row, x = floor.row(entries, x - floor.width(entries, 2.0), y_cascode_n, True, gap=2.0)
    c5 = Channel("c5", ["ma", "gn"], y_cascode_n - cascode_height - 1.4)
    floor.route(bottom_row, c4, c5)
    region = [item.oxide for item in bottom_row]
    rect(cell, THICK_OXIDE, min(b[0] for b in region), min(b[1] for b in region),
         max(b[2] for b in region), max(b[3] for b in region))

    # spines on the right
    channels = [c0, cm, c1, c2, c3, c4, c5]
    right = max(mirror_right, pairs_right_edge, x, max(item.box[2] for item in floor.placed)) + 2.0
    for k, (net, members) in enumerate([("vdd", [c0, cm]), ("ma", [c0, c1, c5]), ("fa", [c2, c4]),
                                        ("fb", [c2, c4]), ("vss", [c2, c3, c4]), ("pd", [c2, c3, c4])]):
        spine(cell, net, right + k * TRACK_PITCH, members)

    # run out and iout to the left edge, where Rf is placed in fennel_core
    left = min(item.box[0] for item in floor.placed)
    edge = {}
    for net in ("out", "iout"):
        c1.extend(net, left)
        edge[net] = (left, c1.y[net])
        port(cell, c1, net, left + 0.5)

    # ports
    for net, channel in [("vdd", c0), ("bpt", c0), ("bpc", cm), ("inp", c1), ("inn", c1), ("gp", c1),
                         ("fa", c2), ("fb", c2), ("vss", c3), ("bns", c3), ("pd", c3), ("bnc", c4),
                         ("gn", c5)]:
        port(cell, channel, net)
    for channel in channels:
        channel.draw(cell)
    return cell, edge


# fennel_core
def draw_core(dda, edge, rf, heads, core_devices):
    """fennel_dda with fennel_rf beside its left edge, iout head level with the iout track."""
    models = sorted(device["model"] for device in core_devices.values())
    if models != ["fennel_dda", "fennel_rf"]:
        raise SystemExit(f"layout: fennel_core holds {models}, drawn as one fennel_dda and one fennel_rf")
    ports = {text.text for text in dda.labels}
    for name, device in core_devices.items():
        if device["model"] == "fennel_dda" and set(device["nodes"]) != ports:
            raise SystemExit(f"layout: {name} joins nets {device['nodes']}, drawn on the DDA's own port names")
        if device["model"] == "fennel_rf" and device["nodes"] != ["out", "iout", "vss"]:
            raise SystemExit(f"layout: {name} joins {device['nodes']}, drawn on out, iout and vss")
    top = gdstk.Cell("fennel_core")
    top.add(gdstk.Reference(dda))

    # Mirror Rf so that its body, not its tie, faces the DDA, and leave room between them
    # for the Metal2 riser that carries out up to the far head.
    x_edge, y_iout = edge["iout"]
    _, y_out = edge["out"]
    riser = x_edge - 1.0
    origin_x = riser - TRACK_WIDTH / 2 - 0.6 + rf.bounding_box()[0][0]
    origin_y = y_iout - (heads["iout"][1] + heads["iout"][3]) / 2
    top.add(gdstk.Reference(rf, (origin_x, origin_y), rotation=math.pi, x_reflection=True))

    def pad_of(box):
        return origin_x - box[2], origin_y + box[1], origin_x - box[0], origin_y + box[3]

    # iout straight along its track onto the pad of the near head
    pad = pad_of(heads["iout"])
    rect(top, METAL2, pad[0], y_iout - TRACK_WIDTH / 2, x_edge, y_iout + TRACK_WIDTH / 2)

    # out up the riser and across onto the pad of the far head
    pad = pad_of(heads["out"])
    y_head = (pad[1] + pad[3]) / 2
    rect(top, METAL2, riser - TRACK_WIDTH / 2, y_out - TRACK_WIDTH / 2, x_edge, y_out + TRACK_WIDTH / 2)
    rect(top, METAL2, riser - TRACK_WIDTH / 2, y_out - TRACK_WIDTH / 2, riser + TRACK_WIDTH / 2,
         y_head + TRACK_WIDTH / 2)
    rect(top, METAL2, pad[0], y_head - TRACK_WIDTH / 2, riser + TRACK_WIDTH / 2, y_head + TRACK_WIDTH / 2)

    # ports, labelled again in the top cell
    for text in dda.labels:
        label(top, (text.layer, text.texttype), text.text, *text.origin)
    return top


def write(out, top):
    library = gdstk.Library(top.name)
    library.add(top, *top.dependencies(True))
    path = out / f"{top.name}.gds"
    library.write_gds(str(path))
    log(f"wrote {path}")


def kit_requests(kit, rf_devices):
    rf = rf_devices["XRf"]["params"]
    names = {
        "rf_body": kit.device("rppd", w=um(rf["w"]), l=um(rf["l"])),
        "rf_tie": kit.device("ptap1", w=1.0, l=1.0),
    }
    return names


def main():
    parser = argparse.ArgumentParser(description="Draw fennel_dda, fennel_rf and fennel_core")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"), help="folder for the GDS files")
    args = parser.parse_args()
    out = Path(args.out)

    rf_devices = read_subckt(CELLS / "fennel_rf.spice", "fennel_rf")
    dda_devices = read_subckt(CELLS / "fennel_dda.spice", "fennel_dda")
    core_devices = read_subckt(CELLS / "fennel_core.spice", "fennel_core")
    kit = Kit()
    names = kit_requests(kit, rf_devices)
    units, rows = plan_dda(kit, dda_devices)
    generated = kit.build(out / "kit_devices.gds")
    kit_cells = {key: generated[name] for key, name in names.items()}
    kit_cells.update(generated)

    # write fennel_rf, fennel_dda and their assembly
    rf, heads = draw_rf(kit_cells, rf_devices)
    write(out, rf)
    dda, edge = draw_dda(kit_cells, units, rows, dda_devices)
    write(out, dda)
    write(out, draw_core(dda, edge, rf, heads, core_devices))


if __name__ == "__main__":
    main()
