#!/usr/bin/env python3
# ==========================================================================
# array.py  draws the charge-sharing array from its schematic
# ==========================================================================

import argparse
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "array.spice"

# --------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# --------------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20), "dnwell": (64, 18), "diff":   (65, 20),
    "tap":    (65, 44), "poly":   (66, 20), "licon":  (66, 44),
    "npc":    (95, 20), "nsdm":   (93, 44), "psdm":   (94, 20),
    "li":     (67, 20), "mcon":   (67, 44), "met1":   (68, 20),
    "via1":   (68, 44), "met2":   (69, 20), "via2":   (69, 44),
    "met3":   (70, 20), "via3":   (70, 44), "met4":   (71, 20),
    "capm":   (89, 44),
}
LABELS = {"met2": (69, 5), "met3": (70, 5)}

DBU = 0.001
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# --------------------------------------------------------------------------
# Geometry rules in use (um)
# --------------------------------------------------------------------------

SD = 0.48             # source/drain length, keeps the gate stub clear of both strips
GATE_TO_LICON = 0.25
STUB = 0.26           # met1 stub width, encloses a via1 by 0.055
TRACK = 0.30          # met2 track width, encloses a via2 by 0.05
TOP_TRACK = 0.14      # top-plate track between its via pads, met2's least width
TRACK_PITCH = 0.45
M3_STUB = 0.34
SHIELD = 0.9          # VREF strip under a top-plate riser
M3_PITCH = 0.70
UNIT = 10.0           # MIM sub-unit side, set from the schematic
PLATE = 0.6           # met3 bottom plate beyond the MIM
COLUMN_GAP = 2.2      # between sub-units, keeps met3 1.34 um from a foreign MIM
ROW_GAP = 4.0         # between the unit row and the dummy row, holds the via stacks
ISLAND = 0.5
GUARD_CLEAR = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

def read_subcircuits(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": words[2:], "instances": []}
            subcircuits[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0].isalpha():
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current["instances"].append({
                "name": words[0], "nodes": nodes[:-1], "model": nodes[-1],
                "params": {k: float(v) for k, v in params.items()},
            })
    return subcircuits


def flatten(subcircuits, name, nets, prefix):
    """Devices of subcircuit name with ports bound to nets, as flat records."""
    body = subcircuits[name]
    binding = dict(zip(body["ports"], nets))

    def net(node):
        return binding.get(node, f"{prefix}{node}")

    devices = {}
    for inst in body["instances"]:
        path = f"{prefix}{inst['name']}"
        if inst["model"] in subcircuits:
            devices.update(flatten(subcircuits, inst["model"],
                                   [net(n) for n in inst["nodes"]], path + "."))
        elif inst["model"].startswith("sky130_fd_pr__"):
            devices[path] = {"name": path, "model": inst["model"],
                             "nets": [net(n) for n in inst["nodes"]],
                             "w": inst["params"]["w"], "l": inst["params"]["l"]}
        else:
            raise SystemExit(f"array.py: {path} is an ideal {inst['model']} "
                             "element, which the layout cannot draw")
    return devices


# --------------------------------------------------------------------------
# Shape collection
# --------------------------------------------------------------------------

class Shapes:
    def __init__(self):
        self.regions = {name: kdb.Region() for name in LAYERS}
        self.texts = []

    def rect(self, layer, x1, y1, x2, y2):
        box = kdb.Box(int(round(snap(min(x1, x2)) / DBU)), int(round(snap(min(y1, y2)) / DBU)),
                      int(round(snap(max(x1, x2)) / DBU)), int(round(snap(max(y1, y2)) / DBU)))
        self.regions[layer].insert(box)

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def text(self, layer, x, y, name):
        self.texts.append((layer, x, y, name))

    def write(self, layout, cell):
        for name, region in self.regions.items():
            index = layout.layer(*LAYERS[name])
            cell.shapes(index).insert(region.merged())
        for layer, x, y, name in self.texts:
            index = layout.layer(*LABELS[layer])
            cell.shapes(index).insert(kdb.Text(name, kdb.Trans(int(round(x / DBU)),
                                                                int(round(y / DBU)))))


# --------------------------------------------------------------------------
# Via stacks
# --------------------------------------------------------------------------

def via1(shapes, x, y):
    shapes.square("via1", x, y, 0.15)
    shapes.rect("met1", x - STUB / 2, y - 0.16, x + STUB / 2, y + 0.16)
    shapes.rect("met2", x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2)


def via2(shapes, x, y):
    shapes.square("via2", x, y, 0.2)
    shapes.square("met2", x, y, 0.4)
    shapes.square("met3", x, y, ISLAND)


def stack(shapes, x, y, top="met4", bottom="met1"):
    """Vias from bottom to top at one point, with landing pads."""
    order = ["met1", "met2", "met3", "met4"]
    low, high = order.index(bottom), order.index(top)
    if low <= 0 < high:
        via1(shapes, x, y)
    if low <= 1 < high:
        via2(shapes, x, y)
    if low <= 2 < high:
        shapes.square("via3", x, y, 0.2)
        shapes.square("met3", x, y, ISLAND)
        shapes.square("met4", x, y, 0.6)


# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------

def contact_column(shapes, x1, x2, y1, y2, pitch, layer, side=0.17):
    """Cuts of one layer centred in a column, as many as fit."""
    count = max(1, int((y2 - y1 - side) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + side
    start = (y1 + y2 - span) / 2
    xc = (x1 + x2) / 2
    for k in range(count):
        y = start + k * pitch
        shapes.rect(layer, xc - side / 2, y, xc + side / 2, y + side)
    return start, start + span


def mosfet(shapes, x0, y0, w, l, nets, mirror=False, low_contact=False):
    """One finger with its gate contact below the channel, source on the left
    unless mirrored. Returns the stubs (x, top of stub, net) of its
    terminals, all running down."""
    drain, gate, source = nets[0], nets[1], nets[2]
    if mirror:
        drain, source = source, drain
    shapes.rect("diff", x0 - SD, y0, x0 + l + SD, y0 + w)
    shapes.rect("poly", x0, y0 - 0.15, x0 + l, y0 + w + 0.13)

    # gate contact
    xc = x0 + l / 2
    half = max(l, 0.27) / 2
    shapes.rect("poly", xc - half, y0 - 0.50, xc + half, y0 - 0.15)
    shapes.rect("licon", xc - 0.085, y0 - 0.42, xc + 0.085, y0 - 0.25)
    shapes.rect("npc", xc - 0.185, y0 - 0.52, xc + 0.185, y0 - 0.15)
    shapes.rect("li", xc - 0.085, y0 - 0.505, xc + 0.085, y0 - 0.165)
    shapes.rect("mcon", xc - 0.085, y0 - 0.42, xc + 0.085, y0 - 0.25)
    stubs = [(xc, y0 - 0.19, gate)]

    # The join switch's gate contact runs on li over the whole channel, where
    # it shields the source li from the drain diffusion and back. Without it
    # a 1.5 um switch put 0.07 fF between the top plates.
    if low_contact:
        shapes.rect("li", xc - 0.085, y0 - 0.505, xc + 0.085, y0 + w)

    # Source and drain contacts. A narrow finger, and the join switch at any
    # width, takes its li down below the channel to the mcon, so that no met1
    # runs over it, which keeps the join switch's source and drain apart.
    for xl, net in ((x0 - GATE_TO_LICON - 0.17, source), (x0 + l + GATE_TO_LICON, drain)):
        low, high = contact_column(shapes, xl, xl + 0.17, y0 + 0.06, y0 + w - 0.06, 0.34, "licon")
        if low_contact or w < 0.5:
            shapes.rect("li", xl, y0 - 0.53, xl + 0.17, high + 0.08)
            shapes.rect("mcon", xl, y0 - 0.45, xl + 0.17, y0 - 0.28)
            stubs.append((xl + 0.085, y0 - 0.22, net))
        else:
            shapes.rect("li", xl, low - 0.08, xl + 0.17, high + 0.08)
            low, high = contact_column(shapes, xl, xl + 0.17, low - 0.08, high + 0.08, 0.36, "mcon")
            stubs.append((xl + 0.085, high + 0.06, net))
    return stubs


def tap(shapes, x0, y0, height, net):
    """A tap column of width 0.5 from y0 up, contacted and stubbed down."""
    shapes.rect("tap", x0, y0, x0 + 0.5, y0 + height)
    xl = x0 + 0.165
    low, high = contact_column(shapes, xl, xl + 0.17, y0 + 0.06, y0 + height - 0.06, 0.34, "licon")
    shapes.rect("li", xl, low - 0.08, xl + 0.17, high + 0.08)
    low, high = contact_column(shapes, xl, xl + 0.17, low - 0.08, high + 0.08, 0.36, "mcon")
    return (xl + 0.085, high + 0.06, net)


def mim(shapes, x0, y0, side, top_net, bottom_net, up, top_offset, bottom_offset):
    """A MIM sub-unit with its plate stubs, which leave on met1 upward or
    downward from the via stacks beside it. Returns the stubs."""
    sign = 1 if up else -1
    edge = y0 + side if up else y0
    shapes.rect("capm", x0, y0, x0 + side, y0 + side)
    shapes.rect("met3", x0 - PLATE, y0 - PLATE, x0 + side + PLATE, y0 + side + PLATE)
    shapes.rect("met4", x0, y0, x0 + side, y0 + side)
    pitch = 1.0 if side > 6 else 0.8
    count = int((side - 0.6) / pitch) + 1
    start = x0 + (side - (count - 1) * pitch) / 2
    for i in range(count):
        for j in range(count):
            shapes.square("via3", start + i * pitch, y0 + (start - x0) + j * pitch, 0.2)

    # top plate: met4 tab to a stack 1.75 um off the MIM
    xt = x0 + top_offset
    yt = edge + sign * 1.75
    shapes.rect("met4", xt - 0.3, edge, xt + 0.3, yt + sign * 0.3)
    stack(shapes, xt, yt)

    # bottom plate: met3 tab to a stack
    xb = x0 + bottom_offset
    yb = edge + sign * 1.95
    shapes.rect("met3", xb - ISLAND / 2, edge, xb + ISLAND / 2, yb + sign * ISLAND / 2)
    stack(shapes, xb, yb, top="met3")
    return [(xt, yt, top_net), (xb, yb, bottom_net)]


# --------------------------------------------------------------------------
# Device groups of a switch row
# --------------------------------------------------------------------------

def device_row(shapes, x, y0, devices, bulk, model, spacing=0.4):
    """Fingers side by side from x. Every one must be of model and have its
    bulk on the well's net, since the well, not the device, sets both."""
    stubs = []
    for device in devices:
        if device["model"] != model or device["nets"][3] != bulk:
            raise SystemExit(f"array.py: {device['name']} is drawn as a {model} on {bulk}, "
                             f"but the schematic has a {device['model']} on {device['nets'][3]}")
    for device in devices:
        x += SD
        stubs += mosfet(shapes, x, y0, device["w"], device["l"], device["nets"],
                        device.get("mirror", False), device.get("join", False))
        x += device["l"] + SD + spacing
    return x - spacing, stubs


def substrate_group(shapes, x, y0, devices, bulk):
    """nfets on the substrate with a p-tap on the left."""
    height = max(d["w"] for d in devices)
    stubs = [tap(shapes, x, y0, min(height, 2.0), bulk)]
    mid = x + 0.5 + 0.25
    shapes.rect("psdm", x - 0.125, y0 - 0.125, mid, y0 + min(height, 2.0) + 0.125)
    end, more = device_row(shapes, mid + 0.25, y0, devices, bulk, NFET)
    stubs += more

    # a second tap keeps every n-diffusion within 15 um of one
    if end - x > 12.0:
        shapes.rect("nsdm", mid, y0 - 0.125, end + 0.25, y0 + height + 0.125)
        stubs.append(tap(shapes, end + 0.5, y0, min(height, 2.0), bulk))
        shapes.rect("psdm", end + 0.25, y0 - 0.125, end + 1.125, y0 + min(height, 2.0) + 0.125)
        return end + 1.125, stubs
    shapes.rect("nsdm", mid, y0 - 0.125, end + 0.125, y0 + height + 0.125)
    return end + 0.125, stubs


def nwell_group(shapes, x, y0, devices, bulk):
    """pfets in their own n-well with an n-tap on the left."""
    height = max(d["w"] for d in devices)
    x += 0.2
    stubs = [tap(shapes, x, y0, min(height, 2.0), bulk)]
    mid = x + 0.5 + 0.25
    shapes.rect("nsdm", x - 0.125, y0 - 0.125, mid, y0 + min(height, 2.0) + 0.125)
    end, more = device_row(shapes, mid + 0.25, y0, devices, bulk, PFET)
    stubs += more

    # a second tap keeps every p-diffusion within 15 um of one
    if end - x > 12.0:
        shapes.rect("psdm", mid, y0 - 0.125, end + 0.25, y0 + height + 0.125)
        stubs.append(tap(shapes, end + 0.5, y0, min(height, 2.0), bulk))
        shapes.rect("nsdm", end + 0.25, y0 - 0.125, end + 1.125, y0 + min(height, 2.0) + 0.125)
        end += 1.0
    else:
        shapes.rect("psdm", mid, y0 - 0.125, end + 0.125, y0 + height + 0.125)
    shapes.rect("nwell", x - 0.2, y0 - 0.7, end + 0.2, y0 + height + 0.2)
    return end + 0.2, stubs


def deep_well_group(shapes, x, y0, pfets, wells, ring_net):
    """pfets on ring_net's n-well beside a deep n-well whose ring is that
    same n-well, holding one isolated p-well for each (devices, bulk) in
    wells, split by n-well strips."""
    stubs = []
    height = max(d["w"] for d in pfets)
    x_start = x

    # ring n-tap and the pfets outside the deep n-well
    x += 0.2
    stubs.append(tap(shapes, x, y0, min(height, 2.0), ring_net))
    mid = x + 0.75
    shapes.rect("nsdm", x - 0.125, y0 - 0.125, mid, y0 + min(height, 2.0) + 0.125)
    end, more = device_row(shapes, mid + 0.25, y0, pfets, ring_net, PFET)
    stubs += more
    shapes.rect("psdm", mid, y0 - 0.125, end + 0.125, y0 + height + 0.125)

    # deep n-well and its ring
    well_height = max(d["w"] for devices, _ in wells for d in devices)
    dn_x0 = end + 0.6
    dn_y0 = y0 - 1.63
    dn_y1 = y0 + well_height + 1.63
    cursor = dn_x0 + 1.03
    holes = []
    for devices, bulk in wells:
        hole_x0 = cursor
        cursor += 0.6
        stubs.append(tap(shapes, cursor, y0, min(well_height, 2.0), bulk))
        mid = cursor + 0.75
        shapes.rect("psdm", cursor - 0.125, y0 - 0.125, mid, y0 + min(well_height, 2.0) + 0.125)
        cursor, more = device_row(shapes, mid + 0.25, y0, devices, bulk, NFET)
        stubs += more
        shapes.rect("nsdm", mid, y0 - 0.125, cursor + 0.125, y0 + well_height + 0.125)
        cursor += 0.6
        holes.append((hole_x0, cursor))
        cursor += 1.0
    cursor -= 1.0
    dn_x1 = cursor + 1.03
    shapes.rect("dnwell", dn_x0, dn_y0, dn_x1, dn_y1)
    ring = kdb.Region(kdb.Box(*[int(round(v / DBU)) for v in
                                (dn_x0 - 0.4, dn_y0 - 0.4, dn_x1 + 0.4, dn_y1 + 0.4)]))
    for hole_x0, hole_x1 in holes:
        ring -= kdb.Region(kdb.Box(*[int(round(v / DBU)) for v in
                                     (hole_x0, dn_y0 + 1.03, hole_x1, dn_y1 - 1.03)]))
    shapes.regions["nwell"].insert(ring)
    shapes.rect("nwell", x_start, y0 - 0.7, dn_x0, y0 + height + 0.2)
    return dn_x1 + 0.4, stubs


def mim_group(shapes, x, y0, device):
    side = device["w"]
    if abs(device["l"] - side) > 1e-9:
        raise SystemExit("array.py: the bootstrap MIM must be square")
    x0 = x + PLATE
    stubs = mim(shapes, x0, y0 + 2.4, side, device["nets"][0], device["nets"][1],
                up=False, top_offset=side - 1.0, bottom_offset=1.0)
    return x0 + side + PLATE, stubs


# --------------------------------------------------------------------------
# Hand-drawn structure
# --------------------------------------------------------------------------

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Every subcircuit whose devices the script places by name. The schematic's
# instances of each must be exactly these, with these models.
HAND_DRAWN = {
    "ar_unit":    {"xc1": MIM, "xc2": MIM, "xc3": MIM, "xc4": MIM},
    "ar_boost":   {"xmj": NFET, "xcb": MIM, "xtn": NFET, "xtp": PFET, "xbb": NFET,
                   "xbt": PFET, "xmg": PFET, "xxo": PFET, "xxn": NFET, "xxp": PFET,
                   "xgc": NFET, "xgd": NFET, "xgk": NFET},
    "ar_inv":     {"xp": PFET, "xn": NFET},
    "ar_dly":     {"xp": PFET, "xn": NFET},
    "ar_rise":    {"xr": PFET, "xp": PFET, "xn": NFET},
    "ar_nand2":   {"xpa": PFET, "xpb": PFET, "xna": NFET, "xnb": NFET},
    "ar_nand3":   {"xpa": PFET, "xpb": PFET, "xpc": PFET, "xna": NFET, "xnb": NFET, "xnc": NFET},
    "ar_nor2":    {"xpa": PFET, "xpb": PFET, "xna": NFET, "xnb": NFET},
    "ar_boot":    {"xd1": "ar_dly", "xd2": "ar_dly", "xen": "ar_nand2", "xeni": "ar_inv",
                   "xbw": "ar_nor2", "xxg": "ar_nand3", "xgw": "ar_inv", "xbs": "ar_boost"},
    "ar_replica": {"xri": "ar_rise", "xrd1": "ar_dly", "xrd2": "ar_dly", "xps": PFET,
                   "xbs": "ar_boost"},
    "ar_pair":    {"xca": "ar_unit", "xcb": "ar_unit", "xta": NFET, "xtb": NFET,
                   "xoan": NFET, "xoap": PFET, "xobn": NFET, "xobp": PFET,
                   "xjoin": "ar_boot", "xrep": "ar_replica", "xga": NFET, "xgb": NFET,
                   "xra": NFET, "xrb": NFET, "xva": NFET, "xvb": NFET},
    "array":      {"xpa": "ar_pair", "xna": "ar_pair", "xpb": "ar_pair", "xnb": "ar_pair",
                   "xd1": PFET, "xd2": PFET, "xgp1": PFET, "xgp2": PFET, "xgn1": NFET,
                   "xgn2": NFET, "xvrp": NFET, "xvrn": NFET},
}


def check_hand_drawn(subcircuits):
    for name, drawn in HAND_DRAWN.items():
        if name not in subcircuits:
            raise SystemExit(f"array.py: subcircuit {name} is missing from the schematic")
        found = {i["name"]: i["model"] for i in subcircuits[name]["instances"]}
        if found != drawn:
            extra = sorted(f"{k} ({v})" for k, v in found.items() if drawn.get(k) != v)
            absent = sorted(f"{k} ({v})" for k, v in drawn.items() if found.get(k) != v)
            raise SystemExit(f"array.py: the layout draws {name} by hand, but the schematic "
                             f"differs: not drawn {extra}, drawn but not in the schematic "
                             f"{absent}")


# --------------------------------------------------------------------------
# Bootstrap core, one cell for the join bootstrap and its replica
# --------------------------------------------------------------------------

BOOT = {"substrate": ["xtn", "xxn", "xbb", "xgd", "xgk"], "top_well": ["xbt", "xmg", "xxo"],
        "vdd_well": ["xtp", "xxp"], "bottom_well": ["xmj"], "mid_well": ["xgc"],
        "capacitor": "xcb"}

# The core's own nodes stay in a band under the row, inside the cell, each
# track no longer than the block, since every fF on the gate node costs gate
# drive and must be matched by the replica.
LOCAL = ("gate", "boot_bottom", "boot_top", "x", "mid", "knee")
LOCAL_BAND = 2.7 + (len(LOCAL) - 1) * TRACK_PITCH
JOG_LEVELS = (0.95, 1.85)
TOP_PORTS = ("s", "d")


def pick(devices, name):
    if name not in devices:
        raise SystemExit(f"array.py: device {name} is missing from {SCHEMATIC.name}")
    return devices[name]


def route_local(shapes, stubs, y_base):
    spans = {}
    for x, y_top, net in stubs:
        y = y_base + LOCAL.index(net) * TRACK_PITCH
        shapes.rect("met1", x - STUB / 2, y - 0.16, x + STUB / 2, y_top)
        via1(shapes, x, y)
        spans.setdefault((net, y), []).append(x)
    for (net, y), xs in spans.items():
        shapes.rect("met2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)


class Core:
    """The bootstrap core drawn once from ar_boost, with the row at y = 0.
    Its port stubs are in the cell's own frame and named by its ports."""

    def __init__(self, subcircuits):
        body = subcircuits["ar_boost"]
        self.ports = body["ports"]
        devices = flatten(subcircuits, "ar_boost", self.ports, "")
        self.devices = sorted(devices)
        self.frame_nets = {n: d["nets"] for n, d in devices.items()}
        inner = {n for d in devices.values() for n in d["nets"]} - set(self.ports)
        if inner != set(LOCAL):
            raise SystemExit(f"array.py: ar_boost's own nodes are {sorted(inner)}, "
                             f"the layout routes {sorted(LOCAL)}")
        for port in TOP_PORTS + ("vdd", "vss"):
            if port not in self.ports:
                raise SystemExit(f"array.py: ar_boost has no port {port}")

        def group(names):
            chosen = [dict(pick(devices, n)) for n in names]
            for device in chosen:
                device["join"] = device["name"] == "xmj"
            return chosen

        def bulk(name):
            return pick(devices, name)["nets"][3]

        shapes = Shapes()
        steps = [
            lambda x: deep_well_group(shapes, x, 0.0, group(BOOT["vdd_well"]),
                                      [(group(BOOT["bottom_well"]), bulk("xmj")),
                                       (group(BOOT["mid_well"]), bulk("xgc"))], bulk("xtp")),
            lambda x: substrate_group(shapes, x, 0.0, group(BOOT["substrate"]), bulk("xtn")),
            lambda x: nwell_group(shapes, x, 0.0, group(BOOT["top_well"]), bulk("xbt")),
            lambda x: mim_group(shapes, x, 0.0, pick(devices, BOOT["capacitor"])),
        ]
        stubs, x = [], 0.0
        for index, step in enumerate(steps):
            x, more = step(x + (3.0 if index else 0.0))
            stubs += more
        self.width = x
        route_local(shapes, [s for s in stubs if s[2] in LOCAL], -LOCAL_BAND)
        self.shapes = shapes
        self.stubs = [s for s in stubs if s[2] not in LOCAL]
        self.jogs = self.plan_jogs()

    def plan_jogs(self):
        """Where each top-plate stub descends, planned once in the cell's
        frame with s and d as two plates, so that the replica, whose s and d
        are one net, gets exactly the join bootstrap's wiring."""
        shielded = sorted(s for s in self.stubs if s[2] in TOP_PORTS)
        descents, jogs, plan = [], [], {}
        for k, (x, _, net) in enumerate(shielded):
            level = k % 2
            xd = aside(x, net, shielded[k + 1:], descents, jogs, level,
                       [(sx, sn) for sx, _, sn in shielded[:k]])
            descents.append((xd, net))
            jogs.append((min(x, xd) - 0.5, max(x, xd) + 0.5, level, xd))
            plan[x] = (xd, level)
        ends = sorted(xd for xd, _ in plan.values())
        if any(b - a < 0.9 for a, b in zip(ends, ends[1:])):
            raise SystemExit("array.py: two descents of the bootstrap core are closer than 0.9 um")
        for a, na in descents:
            for b, nb in descents:
                if na != nb and abs(a - b) < 2.5:
                    raise SystemExit("array.py: the bootstrap core's s and d descend within 2.5 um")
        return plan

    def place(self, x0, y0, mirror, nets):
        """Port stubs of one instance at x0, with the forced descents of its
        top-plate stubs keyed by (x, net)."""
        def at(x):
            return snap(x0 + self.width - x) if mirror else snap(x0 + x)
        binding = dict(zip(self.ports, nets))
        stubs = [(at(x), y0 + y, binding[net]) for x, y, net in self.stubs]
        forced = {}
        for x, (xd, level) in self.jogs.items():
            net = next(n for sx, _, n in self.stubs if sx == x and n in TOP_PORTS)
            forced[(at(x), binding[net])] = (at(xd), level)
        if mirror:
            trans = kdb.Trans(kdb.Vector(int(round(at(0.0) / DBU)), int(round(y0 / DBU)))) * \
                kdb.Trans.M90
        else:
            trans = kdb.Trans(kdb.Vector(int(round(at(0.0) / DBU)), int(round(y0 / DBU))))
        return stubs, forced, trans


# --------------------------------------------------------------------------
# Switch row of one side
# --------------------------------------------------------------------------

PAIR_A_SIDE = ["xta", "xoan", "xga", "xra", "xva"]
PAIR_B_SIDE = ["xvb", "xrb", "xgb", "xobn", "xtb"]
PAIR_PFETS = ["xoap", "xobp"]

# Gates of the join bootstrap and of the replica, drawn outside their core
JOIN_GATES = {"pfets": ["xgw.xp", "xxg.xpc", "xxg.xpb", "xxg.xpa", "xbw.xpb", "xbw.xpa", "xeni.xp",
                        "xen.xpb", "xen.xpa", "xd2.xp", "xd1.xp"],
              "nfets": ["xgw.xn", "xxg.xnc", "xxg.xnb", "xxg.xna", "xbw.xnb", "xbw.xna", "xeni.xn",
                        "xen.xnb", "xen.xna", "xd2.xn", "xd1.xn"]}
REPLICA_GATES = {"pfets": ["xps", "xrd2.xp", "xrd1.xp", "xri.xp", "xri.xr"],
                 "nfets": ["xrd2.xn", "xrd1.xn", "xri.xn"]}


def gate_block(shapes, x, y0, devices, prefix, names, reverse):
    """One n-well of pfets and one substrate group of nfets, the nfets
    nearer the core."""
    pfets = [dict(pick(devices, f"{prefix}.{n}")) for n in names["pfets"]]
    nfets = [dict(pick(devices, f"{prefix}.{n}")) for n in names["nfets"]]
    vdd, vss = pfets[0]["nets"][3], nfets[0]["nets"][3]
    steps = [lambda x: nwell_group(shapes, x, y0, pfets, vdd),
             lambda x: substrate_group(shapes, x, y0, nfets, vss)]
    if reverse:
        steps.reverse()
        pfets.reverse()
        nfets.reverse()
    stubs = []
    for index, step in enumerate(steps):
        x, more = step(x + (1.0 if index else 0.0))
        stubs += more
    return x, stubs, [d["name"] for d in pfets + nfets]


def pair_block(shapes, x, y0, devices, prefix, core, cores, avoid):
    """Join bootstrap, Ca switches, output pfets, Cb switches and replica, the
    Cb half mirroring the Ca half. cores collects (transformation, forced
    descents) of the core instances placed, and avoid lists the matrix's
    top-plate descents (x, net)."""
    def group(names, mirrored=()):
        chosen = []
        for name in names:
            device = dict(pick(devices, f"{prefix}.{name}"))
            device["mirror"] = name in mirrored
            chosen.append(device)
        return chosen

    def boost(x, block, mirror):
        inner = f"{prefix}.{block}.xbs"
        nets = [devices[f"{inner}.{name}"]["nets"] for name in core.devices]
        binding = {}
        for name, bound in zip(core.devices, nets):
            for port, net in zip(core.frame_nets[name], bound):
                if port in core.ports and binding.setdefault(port, net) != net:
                    raise SystemExit(f"array.py: {inner} binds {port} to two nets")
        # A core slides right until its descents are 2.5 um clear of the
        # matrix's descents of the pair's other plate, and 1.5 um of those
        # of the other pair.
        tops = {unit_nets(devices, prefix, which)[0] for which in "ab"}
        for step in range(1000):
            stubs, forced, trans = core.place(x, y0, mirror, [binding[p] for p in core.ports])
            if not any(n != net and abs(ax - xd) < (2.5 if n in tops else 1.5)
                       for (_, net), (xd, _) in forced.items() for ax, n in avoid):
                break
            x += 0.05
        else:
            raise SystemExit(f"array.py: no place for {inner} clear of the matrix's descents")
        cores.append((trans, forced))
        drawn.extend(f"{inner}.{name}" for name in core.devices)
        return x + core.width, stubs

    vss = pick(devices, f"{prefix}.xta")["nets"][3]
    vdd = pick(devices, f"{prefix}.xoap")["nets"][3]
    drawn, stubs = [], []
    x, more, names = gate_block(shapes, x, y0, devices, f"{prefix}.xjoin", JOIN_GATES, False)
    stubs += more
    drawn += names
    x, more = boost(x + 3.0, "xjoin", False)
    stubs += more
    x, more = substrate_group(shapes, x + 1.5, y0, group(PAIR_A_SIDE), vss)
    stubs += more
    # the output pfets face each other with their shared source
    x, more = nwell_group(shapes, x + 1.0, y0, group(PAIR_PFETS, PAIR_PFETS[:1]), vdd)
    stubs += more
    x, more = substrate_group(shapes, x + 1.0, y0, group(PAIR_B_SIDE, PAIR_B_SIDE), vss)
    stubs += more
    x, more = boost(x + 1.5, "xrep", True)
    stubs += more
    x, more, names = gate_block(shapes, x + 3.0, y0, devices, f"{prefix}.xrep", REPLICA_GATES,
                                True)
    stubs += more
    drawn += names
    drawn += [f"{prefix}.{n}" for n in PAIR_A_SIDE + PAIR_B_SIDE + PAIR_PFETS]
    return x, stubs, drawn


# --------------------------------------------------------------------------
# Capacitor matrix
# --------------------------------------------------------------------------

# Sub-unit order along one row, mirror-symmetric so that each unit's four
# sub-units have their centroid at the row centre. Pairs A and B alternate,
# so a Ca never sits beside the Cb of its own pair.
PATTERN = ["Aa", "Ba", "Ab", "Bb", "Ab", "Bb", "Aa", "Ba",
           "Ba", "Aa", "Bb", "Ab", "Bb", "Ab", "Ba", "Aa"]
COLUMN_PITCH = UNIT + COLUMN_GAP


def set_unit(devices):
    """Take the sub-unit side from the schematic; every sub-unit of every
    unit must be the same square."""
    global UNIT, COLUMN_PITCH, TOP_OFFSET, BOTTOM_OFFSET, DUMMY_OFFSET
    sides = {(d["w"], d["l"]) for name, d in devices.items()
             if ".xca.xc" in name or ".xcb.xc" in name}
    if len(sides) != 1:
        raise SystemExit(f"array.py: the unit sub-units differ in size: {sorted(sides)}")
    w, l = sides.pop()
    if abs(w - l) > 1e-9 or w < 6.0:
        raise SystemExit(f"array.py: a sub-unit must be a square of at least 6 um, not {w} x {l}")
    UNIT = w
    COLUMN_PITCH = UNIT + COLUMN_GAP
    TOP_OFFSET, BOTTOM_OFFSET, DUMMY_OFFSET = 0.3 * UNIT, 0.7 * UNIT, 0.5 * UNIT

# Track trim of each pair in um, positive on Ca. It sets Cpa - Cpb to the
# target of kavringtune/extraction.py against wiring that differs because Cb
# alone carries the replica bootstrap. The lengths come from the extraction
# and must be set again when the switches or the routing change (make
# array-retrim prints them).
TRIM_UM = {"A": 15.050, "B": -2.560}
TRIM_FF_PER_UM = 0.177

# Track trim of pair A's two top plates together, in um, negative for pair
# B's. The bit's lift is C / (C + Cp), so the pairs' gains differ by the
# difference of their top-plate wiring over about 1 pF, and pair B's longer
# run to its switch block would otherwise put 2 % (10 LSB at 511/512)
# between the pairs.
PAIR_TRIM_UM = 98.955
TOP_OFFSET, BOTTOM_OFFSET, DUMMY_OFFSET = 3.0, 7.0, 5.0


def unit_nets(devices, pair_prefix, which):
    unit = f"{pair_prefix}.xc{'a' if which == 'a' else 'b'}"
    subunits = [pick(devices, f"{unit}.xc{k}") for k in range(1, 5)]
    for subunit in subunits:
        if abs(subunit["w"] - UNIT) > 1e-9 or abs(subunit["l"] - UNIT) > 1e-9:
            raise SystemExit(f"array.py: {unit} sub-units must be {UNIT} x {UNIT} um")
    return subunits[0]["nets"][0], subunits[0]["nets"][1]


def dummy(shapes, x0, y0):
    """A dummy sub-unit with both plates on the guard above it."""
    shapes.rect("capm", x0, y0, x0 + UNIT, y0 + UNIT)
    shapes.rect("met3", x0 - PLATE, y0 - PLATE, x0 + UNIT + PLATE, y0 + UNIT + PLATE)
    inner = int(UNIT - 1.0)
    for i in range(inner):
        for j in range(inner):
            shapes.square("via3", x0 + 1.0 + i * 1.0, y0 + 1.0 + j * 1.0, 0.2)
    for k in range(int(UNIT)):
        position = 0.5 + k * 1.0
        for x, y in ((x0 + position, y0 - 0.35), (x0 + position, y0 + UNIT + 0.35),
                     (x0 - 0.35, y0 + position), (x0 + UNIT + 0.35, y0 + position)):
            shapes.square("via3", x, y, 0.2)


def matrix_half(shapes, devices, pairs, y0):
    """One row of sub-units from y0 up, the dummy ring around it, and the
    VREF guard on met4. Returns the stubs that rise above the dummy row and
    the x span of the matrix."""
    units = {}
    for key, prefix in pairs.items():
        units[key + "a"] = unit_nets(devices, prefix, "a")
        units[key + "b"] = unit_nets(devices, prefix, "b")

    plates = kdb.Region()
    stubs = []
    unit_top = y0 + UNIT
    dummy_y0 = unit_top + ROW_GAP
    dummy_top = dummy_y0 + UNIT
    rise = dummy_top + 1.9

    for column, key in enumerate(PATTERN):
        x0 = column * COLUMN_PITCH
        top, bottom = units[key]
        low = mim(shapes, x0, y0, UNIT, top, bottom, up=True,
                  top_offset=TOP_OFFSET, bottom_offset=BOTTOM_OFFSET)
        for x, y, net in low:
            shapes.rect("met1", x - STUB / 2, y, x + STUB / 2, rise)
            stack(shapes, x, rise, top="met3")
            stubs.append((x, rise, net))
        plates.insert(kdb.Box(*[int(round(v / DBU)) for v in (x0, y0, x0 + UNIT, y0 + UNIT)]))
        xt = x0 + TOP_OFFSET
        plates.insert(kdb.Box(*[int(round(v / DBU)) for v in
                                (xt - 0.3, unit_top, xt + 0.3, unit_top + 2.05)]))

    # dummy ring of this half
    for column in range(-1, len(PATTERN) + 1):
        x0 = column * COLUMN_PITCH
        dummy(shapes, x0, dummy_y0)
        if column in (-1, len(PATTERN)):
            dummy(shapes, x0, y0)

    # the outer dummies of the top row carry VREF up
    vref = pick(devices, f"{pairs['A']}.xta")["nets"][2]
    for column in (0, len(PATTERN) - 1):
        xv = column * COLUMN_PITCH + DUMMY_OFFSET
        shapes.rect("met3", xv - M3_STUB / 2, dummy_top, xv + M3_STUB / 2, rise)
        stubs.append((xv, rise, vref))

    # guard: all met4 of the matrix that is not a top plate or its tab
    x_left = -COLUMN_PITCH - PLATE
    x_right = len(PATTERN) * COLUMN_PITCH + UNIT + PLATE
    area = kdb.Region(kdb.Box(*[int(round(v / DBU)) for v in
                                (x_left, 0.0, x_right, dummy_top + PLATE)]))
    guard = area - plates.sized(round(GUARD_CLEAR / DBU))
    guard = guard.sized(-150).sized(150)
    shapes.regions["met4"].insert(guard)
    return stubs, rise, (x_left, x_right)


# --------------------------------------------------------------------------
# Channel router: one met2 track per net, met1 stubs from above, met3 from below
# --------------------------------------------------------------------------

def box(x1, y1, x2, y2):
    return kdb.Box(*[int(round(snap(v) / DBU)) for v in (x1, y1, x2, y2)])


def aside(x, net, stubs, descents, jogs, level, placed=()):
    """Where a top-plate stub descends, given the level of its jog: in place,
    unless another top plate is within 2.5 um (1.5 um where there is no
    room). stubs are those not placed yet. A jog never crosses a foreign top
    plate's stub, a jog on its level or another stub's via stack; where no
    move is clear, the stub stays and its neighbour moves."""
    def foreign(xd, distance):
        near = [n for sx, _, n in stubs if sx != x and abs(sx - xd) < distance]
        near += [n for dx, n in descents if abs(dx - xd) < distance]
        near += [n for px, n in placed if abs(px - xd) < distance]
        return any(n != net for n in near)

    # a strip beside a foreign one (the join switch) always jogs off at once
    strips = [sx for sx, _, n in stubs if n != net and sx != x]
    strips += [px for px, n in placed if n != net]
    beside = any(abs(sx - x) < 1.0 for sx in strips)
    if not beside and not foreign(x, 2.5):
        return x

    # move away from the nearest foreign top plate first
    others = [(abs(sx - x), sx) for sx in strips]
    others += [(abs(dx - x), dx) for dx, n in descents if n != net]
    side = 1 if min(others)[1] < x else -1
    for distance in (2.5, 1.5):
        for step in range(16):
            for xd in (x + side * (distance + 0.5 * step), x - side * (distance + 0.5 * step)):
                low, high = min(x, xd) - 0.5, max(x, xd) + 0.5
                if foreign(xd, distance):
                    continue
                if any(abs(sx - xd) < 0.9 for sx, _, _ in stubs if sx != x):
                    continue
                if any(abs(dx - xd) < 0.9 for dx, _ in descents):
                    continue
                if any(low < sx < high for sx, _, n in stubs if n != net):
                    continue
                if any(low <= b and a <= high for a, b, on, _ in jogs if on == level):
                    continue
                return xd
    return x


def route_channel(shapes, stubs_above, stubs_below, y_bottom, order, extents, spans,
                  y_top_jog, forced):
    """order lists the tracks from the bottom up, net names with repeats for
    guards and None for a free slot. extents gives a track's forced x span,
    spans the full-width nets of the shielded band, forced the descent and
    jog level of top-plate stubs keyed by (x, net). Returns the track
    heights and the drawn tracks."""
    tracks = {}
    for index, net in enumerate(order):
        if net is not None:
            tracks.setdefault(net, []).append(y_bottom + index * TRACK_PITCH)
    for stub in stubs_above + stubs_below:
        if stub[2] not in tracks:
            raise SystemExit(f"array.py: net {stub[2]} has no track")

    vref = next(net for net in spans if len(tracks[net]) > 1)
    band = [y for net in spans for y in tracks[net]]
    band_low, band_top = min(band), max(band)
    plane_low = band_low - 0.35
    plane_high = band_top + 0.5
    x_low = min(v[0] for v in spans.values())
    x_high = max(v[1] for v in spans.values())
    holes = kdb.Region()

    risers = kdb.Region()

    def riser(x1, y1, x2, y2):
        # the fill keeps out as if every riser were as wide as its pads, so
        # its edges stay straight and leave no ledge beside a pad
        shapes.rect("met4", x1, y1, x2, y2)
        xc = (x1 + x2) / 2
        risers.insert(box(min(x1, xc - 0.3), y1, max(x2, xc + 0.3), y2))

    def drop(x, y):
        riser(x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        shapes.square("via3", x, y, 0.2)
        shapes.square("met3", x, y, ISLAND)
        shapes.square("via2", x, y, 0.2)
        holes.insert(box(x - 0.65, y - 0.65, x + 0.65, y + 0.65))

    used, drawn = {}, {}
    shielded = [stub for stub in stubs_above if stub[2] in spans and stub[2] != vref]
    shielded.sort(key=lambda s: ((s[0], s[2]) not in forced, s[0]))
    # the matrix stubs rise on met4 through the band as well
    descents = [(x, net) for x, _, net in stubs_below if net in spans and net != vref]
    jogs = []
    for k, (x, y_top, net) in enumerate(shielded):
        # Top-plate stubs from the switches cross the channel on met4 above
        # the VREF plane, staggered so their pads clear. A stub that would
        # descend within 2.5 um of another top plate's (the join switch's
        # source and drain) is first moved aside on met3. Both happen just
        # under the row, so the risers run between VREF fill all the way.
        y = tracks[net][-1]
        if (x, net) in forced:
            xd, level = forced[(x, net)]
            if any(n != net and abs(dx - xd) < 1.5 for dx, n in descents):
                raise SystemExit(f"array.py: a bootstrap core's descent of {net} at x = {xd} "
                                 "lies within 1.5 um of another top plate's")
        else:
            level = k % 2
            xd = aside(x, net, shielded[k + 1:], descents, jogs, level,
                       [(sx, sn) for sx, _, sn in shielded[:k]])
        ys = y_top_jog - 0.9 * level
        shapes.rect("met1", x - STUB / 2, ys - 0.16, x + STUB / 2, y_top)
        if xd == x:
            stack(shapes, x, ys)
        else:
            stack(shapes, x, ys, top="met3")
            shapes.rect("met3", min(x, xd) - 0.17, ys - 0.17, max(x, xd) + 0.17, ys + 0.17)
            stack(shapes, xd, ys, bottom="met3")
        # drops of one net closer than their pads need are bridged
        for other, other_net in descents:
            if other_net == net and abs(other - xd) < 0.9:
                riser(min(other, xd) - 0.3, y - 0.3, max(other, xd) + 0.3, y + 0.3)
        descents.append((xd, net))
        jogs.append((min(x, xd) - 0.5, max(x, xd) + 0.5, level, xd))
        riser(xd - 0.3, ys - 0.3, xd + 0.3, ys + 0.3)
        riser(xd - 0.15, y - 0.3, xd + 0.15, ys)
        drop(xd, y)
        used.setdefault((net, y), []).append(xd)
    for x, y_top, net in stubs_above:
        if (x, y_top, net) in shielded:
            continue
        y = tracks[net][-1]
        shapes.rect("met1", x - STUB / 2, y - 0.16, x + STUB / 2, y_top)
        via1(shapes, x, y)
        used.setdefault((net, y), []).append(x)
    for x, y_low, net in stubs_below:
        rows = tracks[net]
        if net == vref:
            shapes.rect("met3", x - M3_STUB / 2, y_low - 0.25, x + M3_STUB / 2, plane_low + 0.3)
        elif net in spans:
            # A top plate rises on met4 from the matrix over a VREF strip on
            # met3. Risers on met3 crossed the other pair's bottom-plate
            # tracks, which put 3.7 fF between the tops of one pair and the
            # bottoms of the other on each side, and the converting pair's
            # tops then moved the held output by up to 1.3 LSB.
            shapes.square("via3", x, y_low, 0.2)
            riser(x - 0.3, y_low - 0.3, x + 0.3, y_low + 0.3)
            riser(x - 0.15, y_low, x + 0.15, band_top + 0.3)
            shapes.rect("met3", x - SHIELD / 2, y_low + ISLAND / 2 + 0.3, x + SHIELD / 2,
                        plane_low + 0.3)
            drop(x, rows[0])
            used.setdefault((net, rows[0]), []).append(x)
        else:
            shapes.square("via2", x, rows[0], 0.2)
            used.setdefault((net, rows[0]), []).append(x)
            shapes.rect("met3", x - M3_STUB / 2, y_low - 0.25, x + M3_STUB / 2, rows[0] + 0.25)

    for net, rows in tracks.items():
        for y in rows:
            xs = used.get((net, y), [])
            low, high = extents.get(net, (None, None))
            points = xs + [v for v in (low, high) if v is not None]
            if not points:
                continue
            x1, x2 = min(points) - 0.3, max(points) + 0.3
            if net in spans:
                x1, x2 = min(x1, spans[net][0]), max(x2, spans[net][1])
            if net in spans and net != vref:
                # Every fF on a top plate shrinks the full scale by about
                # 0.1 %. At the least width the tracks carry 9.4 fF less
                # than at 0.3 um, with pads where the vias land.
                shapes.rect("met2", x1, y - TOP_TRACK / 2, x2, y + TOP_TRACK / 2)
                for xp in xs:
                    shapes.rect("met2", xp - 0.2, y - TRACK / 2, xp + 0.2, y + TRACK / 2)
            else:
                shapes.rect("met2", x1, y - TRACK / 2, x2, y + TRACK / 2)
            drawn[(net, y)] = (x1, x2)

    # VREF plane over the band, tied to the guard tracks
    plane = kdb.Region(box(x_low, plane_low, x_high, plane_high)) - holes
    plane = plane.sized(-150).sized(150)
    shapes.regions["met3"].insert(plane)
    for y in tracks[vref]:
        if not band_low <= y <= band_top:
            continue
        x = x_low + 1.0
        while x < x_high - 1.0:
            if not holes.interacting(kdb.Region(box(x - 0.5, y - 0.5, x + 0.5, y + 0.5))):
                shapes.square("via2", x, y, 0.2)
            x += 2.0

    # VREF met4 between the risers, so that they see only the guard beside
    # them, since Magic's met4 sidewall term reaches across the whole band
    fill = kdb.Region(box(x_low, plane_low - 1.0, x_high, y_top_jog + 0.45))
    fill -= risers.sized(round(0.45 / DBU))
    fill = fill.sized(-150).sized(150)
    landing = (fill.sized(-250) & plane.sized(-250))
    cuts = kdb.Region()
    x = x_low + 0.5
    while x < x_high - 0.5:
        y = band_low
        while y < band_top + 0.1:
            cuts.insert(box(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
            y += 0.9
        x += 1.0
    cuts = cuts.inside(landing)

    # pieces of fill that no cut reaches would float, so they are left out
    shapes.regions["met4"].insert(fill.interacting(cuts))
    shapes.regions["via3"].insert(cuts)
    return tracks, drawn, plane_high


# --------------------------------------------------------------------------
# Half of the array: one side's row, dummies, channel and switches
# --------------------------------------------------------------------------

def build_half(devices, pairs, extra_devices, core, connectors, trim, pair_trim):
    """One side: matrix, channel and switch row, with extra_devices (the
    decoupling PMOS and the input reset switch) at the row's end. Returns
    the shapes, the tracks, the drawn tracks, the core instances and the
    names of the devices drawn."""
    shapes = Shapes()
    stubs_below, rise, (x_left, x_right) = matrix_half(shapes, devices, pairs, COLUMN_GAP / 2)
    drawn_devices = [f"{prefix}.{unit}.xc{k}" for prefix in pairs.values()
                     for unit in ("xca", "xcb") for k in range(1, 5)]

    # switch row above the channel
    vref = pick(devices, f"{pairs['A']}.xta")["nets"][2]
    # channel from the matrix up: other nets, bottom plates, then the top
    # plates between VREF guards next to the switches, so the switch stubs
    # on the top plates stay short
    order = []
    for key in ("A", "B"):
        for which in "ab":
            order.append(unit_nets(devices, pairs[key], which)[1])
    top_nets = []
    for key in ("A", "B"):
        for which in "ab":
            top_nets.append(unit_nets(devices, pairs[key], which)[0])
    order.append(vref)
    for net in top_nets:
        order += [None, net, None, vref]

    avoid = [(x, net) for x, _, net in stubs_below if net in top_nets]

    def row(target, y0, cores):
        stubs, names = [], []
        x = x_left
        for key in ("A", "B"):
            x, more, drawn = pair_block(target, x, y0, devices, pairs[key], core, cores, avoid)
            stubs += more
            names += drawn
            x += 5.0
        for device in extra_devices:
            if device["model"] == PFET:
                x, more = nwell_group(target, x, y0, [device], device["nets"][3])
            else:
                x, more = substrate_group(target, x + 1.0, y0, [device], device["nets"][3])
            stubs += more
            names.append(device["name"])
        return x, stubs, names

    # a first pass sizes the channel; tracks grow with the nets met
    _, row_stubs, _ = row(Shapes(), 0.0, [])
    switch_nets = {net for _, _, net in row_stubs}
    extra = [n for n in sorted(switch_nets) if n not in order]

    # The OTA input runs between the two supply tracks. Beside the output
    # track it took 22 fF from it, which carried 1.3 % of each output into
    # the next.
    supply = pick(devices, f"{pairs['A']}.xoap")["nets"][3]
    ground = pick(devices, f"{pairs['A']}.xta")["nets"][3]
    ota_input = pick(devices, f"{pairs['A']}.xva")["nets"][2]
    extra = [n for n in extra if n not in (supply, ota_input, ground)]
    extra += [supply, ota_input, ground]
    order = extra + [None] + order[:4] + [None, None] + order[4:]
    y_bottom = rise + 1.0
    y_stack = y_bottom + (len(order) - 1) * TRACK_PITCH + 2.1
    row_y0 = y_stack + 0.9 + LOCAL_BAND

    cores = []
    row_right, row_stubs, names = row(shapes, row_y0, cores)
    drawn_devices += names
    forced = {}
    for _, more in cores:
        forced.update(more)

    # channel
    extents = {net: (xc, None) for net, xc in connectors.items()}
    span = (x_left, max(x_right, row_right))
    spans = {vref: span}

    # both top plates of a pair run over the same span, which ends at the
    # pair's outermost stub
    for key in ("A", "B"):
        nets = [unit_nets(devices, pairs[key], which)[0] for which in "ab"]
        xs = [x for x, _, net in row_stubs + stubs_below if net in nets]
        for net in nets:
            spans[net] = (min(xs) - 1.0, max(xs) + 1.0)
    tracks, drawn, _ = route_channel(shapes, row_stubs, stubs_below, y_bottom, order, extents,
                                     spans, row_y0 - JOG_LEVELS[0], forced)

    # trim: the lighter top plate's track runs on past its span, between the
    # VREF guards, and both tracks of the lighter pair run on by the pair trim
    for key, length in trim.items():
        top_a = unit_nets(devices, pairs[key], "a")[0]
        top_b = unit_nets(devices, pairs[key], "b")[0]
        both = max(pair_trim if key == "A" else -pair_trim, 0.0)
        end = spans[top_a][1]
        for net, extra in ((top_a, max(length, 0.0) + both), (top_b, max(-length, 0.0) + both)):
            if extra < 0.005:
                continue
            y = tracks[net][0]
            shapes.rect("met2", end - 0.3, y - TOP_TRACK / 2, end + extra, y + TOP_TRACK / 2)
    for net, xc in connectors.items():
        for y in tracks.get(net, []):
            shapes.square("via2", xc, y, 0.2)
    return shapes, tracks, drawn, [trans for trans, _ in cores], drawn_devices


# --------------------------------------------------------------------------
# Gap reset gate beside the connectors
# --------------------------------------------------------------------------

# Side N mirrors side P, so these are drawn once in the half cell
TWINS = {"xpa": "xna", "xpb": "xnb", "xd1": "xd2", "xvrp": "xvrn"}
HALF_EXTRAS = ["xd1", "xvrp"]
NOR = {"pfets": ["xgp1", "xgp2"], "nfets": ["xgn1", "xgn2"]}


def nor_block(shapes, x_right, devices, connectors):
    """The NOR that drives both input reset switches, on the centre line
    left of the connectors, its nets on met2 tracks under it."""
    pfets = [dict(pick(devices, n)) for n in NOR["pfets"]]
    nfets = [dict(pick(devices, n)) for n in NOR["nfets"]]
    y0 = 1.0

    def draw(target, x):
        x, stubs = nwell_group(target, x, y0, pfets, pfets[0]["nets"][3])
        x, more = substrate_group(target, x + 1.0, y0, nfets, nfets[0]["nets"][3])
        return x, stubs + more

    width, _ = draw(Shapes(), 0.0)
    _, stubs = draw(shapes, x_right - width)
    nets = sorted({net for _, _, net in stubs})
    for x, y_top, net in stubs:
        y = y0 - 1.0 - nets.index(net) * TRACK_PITCH
        shapes.rect("met1", x - STUB / 2, y - 0.16, x + STUB / 2, y_top)
        via1(shapes, x, y)
    for net in nets:
        y = y0 - 1.0 - nets.index(net) * TRACK_PITCH
        xs = [x for x, _, n in stubs if n == net]
        if net in connectors:
            xs.append(connectors[net])
            shapes.square("via2", connectors[net], y, 0.2)
        elif len(xs) < 2:
            raise SystemExit(f"array.py: net {net} of the gap gate goes nowhere")
        shapes.rect("met2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
    return [d["name"] for d in pfets + nfets]


# --------------------------------------------------------------------------
# Top cell
# --------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "array.gds"))
    parser.add_argument("--png", help="also write a picture of the layout")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--trim", help="trim lengths in um in place of TRIM_UM and PAIR_TRIM_UM, "
                        "as A,B,pair")
    parser.add_argument("--retrim", metavar="NETLIST",
                        help="print the trims that balance an extraction of this layout")
    args = parser.parse_args()

    trim = dict(TRIM_UM)
    pair_trim = PAIR_TRIM_UM
    if args.trim:
        values = [float(v) for v in args.trim.split(",")]
        if len(values) != 3:
            raise SystemExit(f"array.py: --trim takes A,B,pair, not {args.trim!r}")
        trim, pair_trim = dict(zip("AB", values[:2])), values[2]
    if args.retrim:
        sys.path.insert(0, str(ROOT))
        from kavringtune.extraction import ExtractionError, pair_loads, report
        try:
            figures = report(args.retrim)
            loads = pair_loads(figures)
        except ExtractionError as error:
            raise SystemExit(f"array.py: {error}")
        for key, pair in (("A", "pa"), ("B", "pb")):
            trim[key] -= figures[pair]["trim_error"] / TRIM_FF_PER_UM
        pair_trim -= loads["p"] / TRIM_FF_PER_UM
        print("TRIM_UM = {" + ", ".join(f'"{k}": {snap(v):.3f}' for k, v in trim.items()) + "}")
        print(f"PAIR_TRIM_UM = {snap(pair_trim):.3f}")
        return

    subcircuits = read_subcircuits(args.schematic)
    check_hand_drawn(subcircuits)
    top = subcircuits["array"]
    ports = top["ports"]
    devices = flatten(subcircuits, "array", ports, "")
    set_unit(devices)
    core = Core(subcircuits)

    # side P is drawn, side N is its mirror image, so N's nets are named by
    # the P net in the same place
    instances = {i["name"]: i for i in top["instances"]}
    n_name = {}
    for p, n in TWINS.items():
        if (instances[p]["model"], instances[p]["params"]) != \
                (instances[n]["model"], instances[n]["params"]):
            raise SystemExit(f"array.py: {n} is drawn as the mirror image of {p}, "
                             "but the schematic sizes them differently")
        for a, b in zip(instances[p]["nodes"], instances[n]["nodes"]):
            if n_name.setdefault(a, b) != b:
                raise SystemExit(f"array.py: net {a} of side P mirrors both {n_name[a]} and {b}")
    side_p = {net for p in TWINS for net in instances[p]["nodes"]}
    shared = sorted(net for net in side_p if n_name[net] == net)
    wired = {net for device in devices.values() for net in device["nets"]}

    # connectors beside the matrix join the tracks that both sides share
    x_matrix = -COLUMN_PITCH - PLATE
    connectors = {net: x_matrix - 2.5 - k * M3_PITCH for k, net in enumerate(shared)}

    extra_devices = [pick(devices, name) for name in HALF_EXTRAS]
    shapes, tracks, drawn, core_places, drawn_devices = build_half(
        devices, {"A": "xpa", "B": "xpb"}, extra_devices, core, connectors, trim, pair_trim)

    layout = kdb.Layout()
    layout.dbu = DBU
    cell_top = layout.create_cell("array")
    cell_half = layout.create_cell("array_side")
    cell_core = layout.create_cell("ar_boost")
    core.shapes.write(layout, cell_core)
    shapes.write(layout, cell_half)
    for trans in core_places:
        cell_half.insert(kdb.CellInstArray(cell_core.cell_index(), trans))
    cell_top.insert(kdb.CellInstArray(cell_half.cell_index(), kdb.Trans()))
    cell_top.insert(kdb.CellInstArray(cell_half.cell_index(), kdb.Trans(kdb.Trans.M0)))

    # gap reset gate, one for both sides
    joins = Shapes()
    drawn_devices += [f"{TWINS.get(name.split('.')[0], name.split('.')[0])}"
                      + name[len(name.split('.')[0]):] for name in drawn_devices]
    drawn_devices += nor_block(joins, min(connectors.values()) - 2.0, devices, connectors)
    if sorted(drawn_devices) != sorted(devices):
        left_out = sorted(set(devices) - set(drawn_devices))
        twice = sorted({n for n in drawn_devices if drawn_devices.count(n) > 1})
        raise SystemExit(f"array.py: devices not drawn {left_out}, drawn twice {twice}")

    # connectors, and a label on every port. A port that no device uses
    # keeps a labelled piece of its connector.
    for net, xc in connectors.items():
        rows = tracks.get(net)
        if rows:
            y = max(rows) + 0.25
        elif net in ports and net not in wired:
            y = 1.0
        else:
            raise SystemExit(f"array.py: shared net {net} has no track")
        joins.rect("met3", xc - M3_STUB / 2, -y, xc + M3_STUB / 2, y)
        if net in ports:
            joins.text("met3", xc, 0.0, net)
    for net in sorted(side_p - set(connectors)):
        rows = tracks.get(net)
        if not rows:
            raise SystemExit(f"array.py: port {net} has no track")
        x1, _ = drawn[(net, rows[-1])]
        joins.text("met2", x1 + 0.15, rows[-1], net)
        joins.text("met2", x1 + 0.15, -rows[-1], n_name[net])
    labelled = set(connectors) | side_p | {n_name[n] for n in side_p}
    missing = [p for p in ports if p not in labelled]
    if missing:
        raise SystemExit(f"array.py: ports without a net in the layout: {missing}")
    joins.write(layout, cell_top)

    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    if args.png:
        picture(args.gds, args.png)


# --------------------------------------------------------------------------
# Picture
# --------------------------------------------------------------------------

def picture(gds, png, width=600):
    import os
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
        "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), width, int(width * box.height() / box.width()))

    # name the generator in a text chunk after the header
    data = Path(png).read_bytes()
    text = b"Comment\0Generated by layout/array.py (make layout-picture)"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + \
        struct.pack(">I", zlib.crc32(b"tEXt" + text))
    Path(png).write_bytes(data[:33] + chunk + data[33:])


if __name__ == "__main__":
    main()
