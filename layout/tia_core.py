#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tia_core.py    layout of the receiver core
# ---------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

DEVICES = {
    "npn_cb":     ("npn13G2", {"Nx": 2}),
    "npn_gain":   ("npn13G2", {"Nx": 1}),
    "nmos_sink":  ("nmosHV",  {"w": "30u", "l": "0.5u", "ng": 6}),
    "nmos_tail":  ("nmosHV",  {"w": "50u", "l": "0.5u", "ng": 8}),
    "rsil_load":  ("rsil",    {"w": "1.5u", "l": "30.85u", "b": 0}),
    "rsil_tail":  ("rsil",    {"w": "4u",   "l": "34u",    "b": 0}),
    "rsil_re":    ("rsil",    {"w": "1u",   "l": "10.25u", "b": 0}),
    "rsil_pd":    ("rsil",    {"w": "2u",   "l": "13.15u", "b": 0}),
    "rppd_load":  ("rppd",    {"w": "10u",  "l": "2.04u",  "b": 0}),
    "rppd_sink":  ("rppd",    {"w": "2u",   "l": "2u",     "b": 0}),
    "rppd_tail":  ("rppd",    {"w": "3u",   "l": "1.8u",   "b": 0}),
    "cmim_ce":    ("cmim",    {"w": "19u",  "l": "9.47u"}),
    "cmim_pd":    ("cmim",    {"w": "9.95u", "l": "9.95u"}),
    "ptap":       ("ptap1",   {}),
}


def write_devices(path):
    # runs under KLayout's Python, which holds the kit's PCell library
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(pdk), str(pdk / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401

    out = pya.Layout()
    out.dbu = 0.001
    for name, (pcell, params) in DEVICES.items():
        scratch = pya.Layout()
        scratch.dbu = 0.001
        device = scratch.create_cell(pcell, "SG13_dev", params)
        out.create_cell(name).copy_tree(device)
    out.write(str(path))


# ---------------------------------------------------------------------------
# Layers and drawing primitives
# ---------------------------------------------------------------------------

LAYER = {"activ": 1, "poly": 5, "cont": 6, "m1": 8, "v1": 19, "m2": 10, "v2": 29,
         "m3": 30, "v3": 49, "m4": 50, "v4": 66, "m5": 67, "tv1": 125, "tm1": 126, "mim": 36, "tgo": 44}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# cut, size, space, enclosure below, enclosure above
CUTS = [("v1", 0.19, 0.22, 0.05, 0.05), ("v2", 0.19, 0.22, 0.05, 0.05),
        ("v3", 0.19, 0.22, 0.05, 0.05), ("v4", 0.19, 0.22, 0.05, 0.05),
        ("tv1", 0.42, 0.42, 0.10, 0.42)]
MIN_WIDTH = {"tm1": 1.64}
MIN_AREA = 0.15


class Drawing:
    def __init__(self, gdstk, cell):
        self.gdstk = gdstk
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(self.gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                           layer=LAYER[layer], datatype=0))

    def wire(self, layer, x0, y0, x1, y1, width):
        # straight segment, ends extended by half the width so that bends join
        half = width / 2
        if abs(y1 - y0) < 1e-6:
            self.rect(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif abs(x1 - x0) < 1e-6:
            self.rect(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise ValueError("wires are horizontal or vertical")

    def via(self, x, y, bottom, top, count=1, vertical=False):
        first, last = METALS.index(bottom), METALS.index(top)
        pads = {}
        for level in range(first, last):
            name, size, space, below, above = CUTS[level]
            pitch = size + space
            for i in range(count):
                offset = (i - (count - 1) / 2) * pitch
                cx, cy = (x, y + offset) if vertical else (x + offset, y)
                self.rect(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            span = (count - 1) * pitch + size
            along, across = span / 2, size / 2
            for metal, enclosure in ((METALS[level], below), (METALS[level + 1], above)):
                half_along = max(along + enclosure, MIN_WIDTH.get(metal, 0) / 2)
                half_across = max(across + enclosure, MIN_WIDTH.get(metal, 0) / 2)
                old = pads.get(metal, (0, 0))
                pads[metal] = (max(old[0], half_along), max(old[1], half_across))
        for metal, (half_along, half_across) in pads.items():
            if 4 * half_along * half_across < MIN_AREA:
                half_along, half_across = max(half_along, 0.195), max(half_across, 0.195)
            hx, hy = (half_across, half_along) if vertical else (half_along, half_across)
            self.rect(metal, x - hx, y - hy, x + hx, y + hy)

    def label(self, text, layer, x, y):
        self.cell.add(self.gdstk.Label(text, (x, y), layer=LAYER[layer], texttype=25))


class Device:
    """A placed device cell and its terminal boxes in top-cell coordinates."""

    def __init__(self, drawing, cell, x, y):
        drawing.cell.add(drawing.gdstk.Reference(cell, (x, y)))
        self.x, self.y = x, y
        self.pins = {}
        for layer, name in ((8, "m1"), (10, "m2")):
            boxes = [p.bounding_box() for p in cell.get_polygons(layer=layer, datatype=2)]
            boxes.sort(key=lambda b: (b[0][1], b[0][0]))
            self.pins[name] = [(b[0][0] + x, b[0][1] + y, b[1][0] + x, b[1][1] + y) for b in boxes]

    def pin(self, layer, index):
        return self.pins[layer][index]

    def center(self, layer, index):
        x0, y0, x1, y1 = self.pin(layer, index)
        return (x0 + x1) / 2, (y0 + y1) / 2


def run_devices(path):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    path.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run([python, __file__, "--devices", str(path)], check=True)


# ---------------------------------------------------------------------------
# Floorplan, in um, mirror axis at x = 0
# ---------------------------------------------------------------------------

GAIN_PITCH = 6.7
GAIN_ORDER = "PNNPNPPN"
Y_GEP, Y_GEN = 0.5, -0.5
Y_AN, Y_AP = 4.2, 6.0
Y_CP, Y_CN = -3.3, -5.9

CB_X = [-22.5, -14.5, 14.5, 22.5]
CB_ORDER = "NPPN"
Y_CB = -10.0
Y_IN, Y_EN = -10.6, -14.6
Y_SINK = -20.5
Y_TAIL = -31.6

# load strips left to right, sides D P N N P D, each named by the net at the
# end that does not join the other strip of its side (and by that node)
RC_PITCH = 2.8
RC_STRIPS = ("dummy", "VCC", "CN", "VCC", "CP", "dummy")
RL_PITCH = 11.0
RL_STRIPS = (("dummy", ""), ("VCC", "APM"), ("AN", "ANM"), ("VCC", "ANM"), ("AP", "APM"),
             ("dummy", ""))
Y_RL = 7.0
Y_VCC = 12.3
Y_CE = 13.6
Y_APM, Y_ANM = 10.3, 11.1
Y_RE = 17.0
CE_GAP = 2.5

X_EDGE = 36.0
X_EN_PIN = 28.0
X_IN_STUB = 22.5
X_VSS = 28.4
X_RH = 33.5
X_RISER_IN, X_RISER_OUT = 31.3, 34.2
X_RDUM = 9.7
Y_CDUM = -49.5
X_VPD, Y_VPD = -36.82, -13.0

BUS = 0.3
INPUT_BUS = 0.2
LOAD_BUS = 0.6
STRAP = 0.6


# ---------------------------------------------------------------------------
# Building blocks
# ---------------------------------------------------------------------------

class Buses:
    """Horizontal buses drawn from their leftmost to their rightmost tap."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.taps = {}
        self.width = {}

    def add(self, net, layer, y, *xs, width=BUS):
        self.taps.setdefault((net, layer, y), []).extend(xs)
        self.width[(net, layer, y)] = width

    def draw(self):
        for (net, layer, y), xs in self.taps.items():
            self.drawing.wire(layer, min(xs), y, max(xs), y, self.width[(net, layer, y)])


def mos(d, cell, x0, y0, fingers, height, drain_y=None):
    """nMOS with its source bar below and its drains either on a Metal2 strap at
    drain_y or, with drain_y None, raised over the gate bar to a Metal1 bar."""
    Device(d, cell, x0, y0)
    pitch = 0.88
    stripe = [x0 + 0.15 + pitch * i for i in range(fingers + 1)]
    top = y0 + height
    last_gate = x0 + 0.84 + pitch * (fingers - 1)

    for x in stripe[0::2]:
        d.rect("m1", x - 0.08, y0 - 0.5, x + 0.08, y0)
    d.rect("m1", stripe[0] - 0.08, y0 - 0.5, stripe[-1] + 0.08, y0 - 0.3)

    if drain_y is not None:
        d.rect("poly", x0 + 0.34, top + 0.1, last_gate, top + 0.5)
        for j in range(fingers):
            gate = x0 + 0.59 + pitch * j
            d.rect("cont", gate - 0.08, top + 0.25, gate + 0.08, top + 0.41)
        d.rect("m1", x0 + 0.4, top + 0.2, last_gate - 0.06, top + 0.46)
        for x in stripe[1::2]:
            d.via(x, drain_y, "m1", "m2", count=3, vertical=True)
        d.wire("m2", stripe[1], drain_y, stripe[-2], drain_y, STRAP)
        return top + 0.33, y0 - 0.4, drain_y

    # the gate bar is contacted beyond the left edge, so that the drains can
    # rise over it and nothing on the drain net crosses the channel
    d.rect("poly", x0 - 0.6, top + 0.1, last_gate, top + 0.5)
    d.rect("cont", x0 - 0.43, top + 0.22, x0 - 0.27, top + 0.38)
    d.via(x0 - 0.35, top + 0.3, "m1", "m2")
    d.wire("m2", x0 - 0.35, top + 0.3, x0 - 0.35, y0 + 2.0, 0.3)
    d.via(x0 - 0.35, y0 + 2.0, "m2", "m3")
    for x in stripe[1::2]:
        d.rect("m1", x - 0.08, top, x + 0.08, top + 1.05)
    d.rect("m1", stripe[1] - 0.08, top + 0.75, stripe[-2] + 0.08, top + 1.05)
    return y0 + 2.0, y0 - 0.4, top + 0.9


def degeneration(d, cell, x, source_y):
    """rppd hung under a source bar; returns the centre of its lower head."""
    heads = sorted((p.bounding_box() for p in cell.get_polygons(layer=8, datatype=2)),
                   key=lambda b: b[0][1])
    width = heads[1][1][0] + heads[1][0][0]
    head_top = source_y - 0.35
    res = Device(d, cell, x - width / 2, head_top - heads[1][1][1])
    d.rect("m1", x - 0.5, head_top - 0.2, x + 0.5, source_y)
    return res.center("m1", 0)


def strip(d, cell, x, y_head, head=1):
    """Resistor strip centred on x whose head number `head` is centred on y_head."""
    heads = sorted((p.bounding_box() for p in cell.get_polygons(layer=8, datatype=2)),
                   key=lambda b: b[0][1])
    box = heads[head]
    return Device(d, cell, x - (box[0][0] + box[1][0]) / 2, y_head - (box[0][1] + box[1][1]) / 2)


def shorted(d, res):
    """Both heads of a dummy strip joined on Metal2, so that LVS drops it."""
    (x, y0), (_, y1) = res.center("m1", 0), res.center("m1", 1)
    d.via(x, y0, "m1", "m2")
    d.via(x, y1, "m1", "m2")
    d.wire("m2", x, y0, x, y1, 0.3)


def layer_box(cell, layer):
    boxes = [p.bounding_box() for p in cell.get_polygons(layer=LAYER[layer], datatype=0)]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def mim(d, cell, x0, y0, side, y_top, y_bottom):
    """MIM half reached from Metal3 in the margin of its bottom plate, and from
    Metal4 through a Metal5 island beside it, on the given side, for its top plate."""
    Device(d, cell, x0, y0)
    plate, top, dielectric = layer_box(cell, "m5"), layer_box(cell, "tm1"), layer_box(cell, "mim")
    if side < 0:
        island, edge, band = x0 + plate[0] - 0.91, x0 + top[0] + 0.5, x0 + dielectric[0] - 0.3
    else:
        island, edge, band = x0 + plate[2] + 0.91, x0 + top[2] - 0.5, x0 + dielectric[2] + 0.3
    d.via(island, y_top, "m4", "tm1")
    d.rect("tm1", island, y_top - 0.82, edge, y_top + 0.82)
    d.via(band, y_bottom, "m3", "m5", count=4, vertical=True)
    return island, band


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

def build(gdstk, cells, name):
    top = gdstk.Cell(name)
    d = Drawing(gdstk, top)
    bus = Buses(d)
    c = cells

    # gain row, ABBA BAAB
    for k, side in enumerate(GAIN_ORDER):
        x = (k - 3.5) * GAIN_PITCH
        q = Device(d, c["npn_gain"], x, 0.0)
        base, collector = q.pin("m1", 0), q.pin("m1", 1)
        collector_y, base_y = (Y_AP, Y_CP) if side == "P" else (Y_AN, Y_CN)
        d.rect("m1", x - 0.35, collector[1], x + 0.35, collector_y + 0.145)
        d.via(x, collector_y, "m1", "m2", count=2)
        d.rect("m1", x - 0.15, base_y - 0.145, x + 0.15, base[3])
        d.via(x, base_y, "m1", "m3")
        emitter_y = Y_GEP if side == "P" else Y_GEN
        d.via(x, emitter_y, "m2", "m3", count=2)
        bus.add("A" + side, "m2", collector_y, x, width=LOAD_BUS)
        bus.add("C" + side, "m3", base_y, x)
        bus.add("GE" + side, "m3", emitter_y, x)

    # common-base row, ABBA, emitters straight down to the drains of their sinks
    drain_bar = Y_SINK + 5.9
    for x, side in zip(CB_X, CB_ORDER):
        q = Device(d, c["npn_cb"], x - 0.925, Y_CB)
        collector_y = Y_CP if side == "P" else Y_CN
        d.rect("m1", x - 0.35, q.pin("m1", 1)[1], x + 0.35, collector_y + 0.145)
        d.via(x, collector_y, "m1", "m3", count=2)
        bus.add("C" + side, "m3", collector_y, x)
        d.rect("m2", x - STRAP / 2, drain_bar, x + STRAP / 2, Y_CB)
        d.via(x, drain_bar, "m1", "m2", count=2)
        emitter_y = Y_IN if side == "P" else Y_EN
        d.via(x, emitter_y, "m2", "m5")
        bus.add("IN" if side == "P" else "EN", "m5", emitter_y, x, width=INPUT_BUS)
    base = q.pin("m1", 0)
    d.rect("m1", -X_VSS - 1.5, base[1], base[2], base[3])
    d.label("VBCB", "m1", -X_VSS - 1.3, (base[1] + base[3]) / 2)

    # emitter sinks and tails with their rppd, ABBA
    for x, side in zip(CB_X, CB_ORDER):
        gate_y, source_y, _ = mos(d, c["nmos_sink"], x - 2.79, Y_SINK, 6, 5.0)
        head = degeneration(d, c["rppd_sink"], x, source_y)
        bus.add("VSS", "m1", head[1], x)
        net_y = source_y if side == "P" else source_y - 1.2
        d.via(x, source_y, "m1", "m3")
        d.wire("m3", x, source_y, x, net_y, BUS)
        bus.add("SR" + side, "m3", net_y, x)
        bus.add("VBN", "m3", gate_y, x - 2.26)
    for x, side in zip(CB_X, CB_ORDER):
        tail_drain = Y_TAIL + 2.75
        gate_y, source_y, _ = mos(d, c["nmos_tail"], x - 3.67, Y_TAIL, 8, 6.25, tail_drain)
        head = degeneration(d, c["rppd_tail"], x, source_y)
        rail_y = head[1]
        net_y = source_y if side == "P" else source_y - 1.2
        d.via(x, source_y, "m1", "m3")
        d.wire("m3", x, source_y, x, net_y, BUS)
        bus.add("TR" + side, "m3", net_y, x)
        bus.add("VBN", "m1", gate_y, x - 3.2, x + 3.2, width=0.26)
        drain_net_y = tail_drain if side == "P" else tail_drain - 1.2
        d.wire("m2", x, tail_drain, x, drain_net_y, STRAP)
        d.via(x, drain_net_y, "m2", "m3", count=2)
        bus.add("T" + side, "m3", drain_net_y, x)
    tp_y, tn_y = Y_TAIL + 2.75, Y_TAIL + 1.55

    # the thick-oxide regions of neighbouring tails are closer than their
    # spacing rule, so each side's pair shares one region
    oxide = layer_box(c["nmos_tail"], "tgo")
    for outer, inner in ((CB_X[0], CB_X[1]), (CB_X[2], CB_X[3])):
        left, right = min(outer, inner) - 3.67, max(outer, inner) - 3.67
        d.rect("tgo", left + oxide[0], Y_TAIL + oxide[1], right + oxide[2], Y_TAIL + oxide[3])

    # gate lines and the bias pin
    left = -X_VSS - 2.1
    (sink_key,) = [k for k in bus.taps if k[:2] == ("VBN", "m3")]
    (tail_key,) = [k for k in bus.taps if k[:2] == ("VBN", "m1")]
    bus.taps[sink_key].append(left)
    bus.taps[tail_key].append(left)
    d.via(left, tail_key[2], "m1", "m2")
    d.via(left, sink_key[2], "m2", "m3")
    d.wire("m2", left, sink_key[2], left, tail_key[2], 0.3)
    d.label("VBN", "m3", left, sink_key[2])

    # collector loads, rsil strips in ABBA between two dummies
    rc = {}
    for k, role in enumerate(RC_STRIPS):
        x = (k - 2.5) * RC_PITCH
        res = strip(d, c["rsil_load"], x, Y_CN - 1.0)
        rc[role] = rc.get(role, []) + [(x, res)]
        high = res.center("m1", 1)[1]
        if role == "dummy":
            shorted(d, res)
        if role in ("dummy", "VCC"):
            d.via(x, high, "m1", "m2")
    d.wire("m2", -2.5 * RC_PITCH, high, 2.5 * RC_PITCH, high, BUS)
    d.via(0.0, high, "m2", "tm1")
    rc_top = high
    # the CP riser keeps 1 um from the CN base stub of the gain device beside it
    for net, shift, bus_y in (("CP", 0.5, Y_CP), ("CN", 0.0, Y_CN)):
        x = rc[net][0][0] + shift
        d.rect("m1", x - 0.15, high, x + 0.15, bus_y + 0.145)
        d.via(x, bus_y, "m1", "m3")
        bus.add(net, "m3", bus_y, x)
    (p_vcc, n_vcc), (p_out,), (n_out,) = rc["VCC"], rc["CP"], rc["CN"]
    low = p_vcc[1].center("m1", 0)[1]
    d.via(p_vcc[0], low, "m1", "m2")
    d.via(p_out[0], low, "m1", "m2")
    d.wire("m2", p_vcc[0], low, p_out[0], low, 0.3)
    d.wire("m1", n_out[0], low, n_vcc[0], low, 0.26)

    # gain-pair loads, rppd strips in ABBA between two dummies
    for k, (role, middle) in enumerate(RL_STRIPS):
        x = (k - 2.5) * RL_PITCH
        res = strip(d, c["rppd_load"], x, Y_RL - 0.28, head=0)
        low, high = res.center("m1", 0)[1], res.center("m1", 1)[1]
        mid_y = Y_APM if middle == "APM" else Y_ANM
        if role == "dummy":
            shorted(d, res)
            d.wire("m2", x, high, x, Y_VCC, 0.3)
            d.via(x, Y_VCC, "m2", "m3")
        elif role == "VCC":
            d.via(x + 3.0, high, "m1", "m2")
            d.wire("m2", x + 3.0, high, x + 3.0, Y_VCC, 0.3)
            d.via(x + 3.0, Y_VCC, "m2", "m3")
            d.via(x, low, "m1", "m2")
            d.wire("m2", x, low, x, mid_y, 0.3)
            d.via(x, mid_y, "m2", "m3")
            bus.add(middle, "m3", mid_y, x)
        else:
            out_y = Y_AP if role == "AP" else Y_AN
            tap = round(x / GAIN_PITCH) * GAIN_PITCH
            d.rect("m1", tap - 0.35, out_y - 0.145, tap + 0.35, low)
            d.via(tap, out_y, "m1", "m2", count=2)
            bus.add(role, "m2", out_y, tap, width=LOAD_BUS)
            d.rect("m1", x - 0.15, high, x + 0.15, mid_y + 0.145)
            d.via(x, mid_y, "m1", "m3")
            bus.add(middle, "m3", mid_y, x)
    d.wire("m3", -X_VSS - 1.1, Y_VCC, X_VSS + 1.1, Y_VCC, 1.0)
    d.via(0.0, Y_VCC, "m3", "tm1")
    d.label("VCC", "m3", -X_VSS, Y_VCC)

    # VCC strap down the axis to the heads of the collector loads
    d.wire("tm1", 0.0, Y_VCC, 0.0, rc_top, 1.64)

    # dummy photodiode on the axis; its top plate returns to the VPD pin, which
    # rises at the left edge next to IN so that the board runs both together
    half = layer_box(c["cmim_pd"], "mim")[2] / 2
    Device(d, c["cmim_pd"], -half, Y_CDUM)
    cap_mid = Y_CDUM + half
    d.wire("tm1", 0.0, cap_mid, X_VPD, cap_mid, 1.64)
    d.wire("tm1", X_VPD, cap_mid, X_VPD, Y_VPD, 1.64)
    d.label("VPD", "tm1", X_VPD, Y_VPD)
    rdum = strip(d, c["rsil_pd"], X_RDUM, Y_EN)
    d.via(X_RDUM, Y_EN, "m1", "m5")
    bus.add("EN", "m5", Y_EN, X_RDUM, width=INPUT_BUS)
    low = rdum.center("m1", 0)
    d.via(X_RDUM, low[1], "m1", "m4")
    band = half + 0.3
    d.wire("m4", X_RDUM, low[1], X_RDUM, cap_mid, 0.3)
    d.wire("m4", X_RDUM, cap_mid, band, cap_mid, 0.3)
    d.via(band, cap_mid, "m4", "m5", count=4, vertical=True)

    # tail resistors from the emitter buses at both edges
    for sign, emitter, tail_y, tail in ((-1, "GEP", tp_y, "TP"), (1, "GEN", tn_y, "TN")):
        x = sign * X_RH
        res = strip(d, c["rsil_tail"], x, -1.2)
        bus_y = Y_GEP if emitter == "GEP" else Y_GEN
        d.rect("m1", x - 0.15, -1.2, x + 0.15, bus_y + 0.145)
        d.via(x, bus_y, "m1", "m3")
        bus.add(emitter, "m3", bus_y, x)
        low = res.center("m1", 0)[1]
        d.via(x, low, "m1", "m3")
        d.wire("m3", x, low, x, tail_y, BUS)
        bus.add(tail, "m3", tail_y, x)

    # RE || CE halves at both edges, plates swapped between the sides
    for sign, near, far in ((-1, "GEP", "GEN"), (1, "GEN", "GEP")):
        inner, outer = sign * X_RISER_IN, sign * X_RISER_OUT
        bus.add(near, "m3", Y_GEP if near == "GEP" else Y_GEN, inner)
        bus.add(far, "m3", Y_GEP if far == "GEP" else Y_GEN, outer)
        d.via(inner, Y_GEP if near == "GEP" else Y_GEN, "m3", "m4")
        width = layer_box(c["cmim_ce"], "mim")[2]
        cap_x = -CE_GAP - width if sign < 0 else CE_GAP
        island, band = mim(d, c["cmim_ce"], cap_x, Y_CE, sign, Y_CE + 5.0, Y_CE + 2.0)
        d.wire("m4", inner, Y_GEP if near == "GEP" else Y_GEN, inner, Y_CE + 5.0, 0.4)
        d.wire("m4", inner, Y_CE + 5.0, island, Y_CE + 5.0, 0.4)
        re = strip(d, c["rsil_re"], sign * (X_RISER_IN + X_RISER_OUT) / 2, Y_RE, head=0)
        high = re.center("m1", 1)
        d.wire("m3", outer, Y_GEP if far == "GEP" else Y_GEN, outer, high[1], BUS)
        d.wire("m3", outer, Y_CE + 2.0, band, Y_CE + 2.0, BUS)
        d.via(re.x + 0.5, Y_RE, "m1", "m4")
        d.wire("m4", re.x + 0.5, Y_RE, inner, Y_RE, 0.4)
        d.via(high[0], high[1], "m1", "m3")
        d.wire("m3", high[0], high[1], outer, high[1], BUS)

    # substrate ties and ground
    rail_top = rail_y + 0.15
    for sign in (-1, 1):
        d.rect("m1", sign * (RC_PITCH * 2.5 + 2.0), rail_top - 1.6, sign * (X_VSS + 0.3), rail_top)
    for x in (-26.0, -18.5, -11.5, 11.5, 18.5, 26.0):
        Device(d, c["ptap"], x - 0.39, rail_top - 1.4)
    (vss,) = [k for k in bus.taps if k[0] == "VSS"]
    for sign in (-1, 1):
        x = sign * X_VSS
        d.wire("m4", x, rail_top - 0.8, x, 2.0, STRAP)
        d.via(x, rail_top - 0.8, "m1", "m4")
        for y in (2.0, Y_CB, Y_SINK + 4.0, Y_TAIL + 4.5):
            Device(d, c["ptap"], x - 0.39, y - 0.39)
            d.via(x, y, "m1", "m4")
        bus.taps[vss].append(x)
        d.via(x, vss[2], "m1", "m4")
    d.label("VSS", "m1", -X_VSS, rail_top - 0.8)

    # pins at the edges
    bus.add("IN", "m5", Y_IN, -X_EDGE, X_IN_STUB, width=INPUT_BUS)
    bus.add("EN", "m5", Y_EN, X_EN_PIN, width=INPUT_BUS)
    bus.draw()
    for (net, layer, y), xs in bus.taps.items():
        if net in ("IN", "EN", "AP", "AN", "CP", "CN", "GEP", "GEN", "SRP", "SRN"):
            x = min(xs) if net != "EN" else max(xs)
            d.label(net, layer, x, y)
    return top


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the receiver core into a GDS file.")
    parser.add_argument("--out", type=Path, help="GDS of the core")
    parser.add_argument("--devices", type=Path, help="write the kit's device cells only")
    args = parser.parse_args()
    if args.devices:
        write_devices(args.devices)
        return
    import gdstk

    devices = args.out.parent.parent / "layout" / "tia_core_devices.gds"
    run_devices(devices)
    library = gdstk.read_gds(str(devices))
    cells = {cell.name: cell for cell in library.cells}
    core = build(gdstk, cells, "tia_core")
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(core, *core.dependencies(True))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(args.out))


if __name__ == "__main__":
    main()
