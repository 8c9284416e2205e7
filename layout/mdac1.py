#!/usr/bin/env python3
# ============================================================================
# mdac1.py   stage-1 MDAC layout
# ============================================================================

import hashlib
import math
import os
import subprocess
from pathlib import Path

import gdstk

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build" / "layout"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = KIT / "libs.tech/magic/sky130A.magicrc"
STD_GDS = KIT / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
PIN2  = (69, 16)
TEXT2 = (69, 5)
VIA2  = (69, 44)
MET3  = (70, 20)
PIN3  = (70, 16)
TEXT3 = (70, 5)
VIA3  = (70, 44)
MET4  = (71, 20)
TEXT4 = (71, 5)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
BOUND = (235, 4)

# cut, lower metal, upper metal, cut side
VIAS  = {0: (MCON, LI, MET1, 0.17),
         1: (VIA1, MET1, MET2, 0.15),
         2: (VIA2, MET2, MET3, 0.2),
         3: (VIA3, MET3, MET4, 0.2)}


# ----------------------------------------------------------------------------
# Shared helpers
# ----------------------------------------------------------------------------

def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def middle(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def import_cells(lib, source, names):
    """Cells from a GDS file, with what they place, each added once."""
    have = {cell.name: cell for cell in lib.cells}
    missing = [name for name in names if name not in have]
    if missing:
        found = {cell.name: cell for cell in gdstk.read_gds(str(source)).cells}
        for name in missing:
            for cell in [found[name]] + found[name].dependencies(True):
                if cell.name not in have:
                    lib.add(cell)
                    have[cell.name] = cell
    return {name: have[name] for name in names}


class Sheet:
    """Rectangles into one cell; sign -1 mirrors y."""

    def __init__(self, cell):
        self.cell = cell
        self.sign = 1

    def rect(self, layer, x0, y0, x1, y1):
        y0, y1 = self.sign * y0, self.sign * y1
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y, lower, upper, count=1):
        """A row of count cuts on a 0.4 um pitch, with a pad on each metal."""
        cut, low, high, size = VIAS[level]
        for k in range(count):
            u = x + (k - (count - 1) / 2) * 0.4
            self.rect(cut, u - size / 2, y - size / 2, u + size / 2, y + size / 2)
        half = (count - 1) * 0.2
        for layer, pad in ((low, lower), (high, upper)):
            if pad:
                w, h = pad
                self.rect(layer, x - half - w / 2, y - h / 2, x + half + w / 2, y + h / 2)

    def label(self, name, layer, x, y):
        self.cell.add(gdstk.Label(name, (snap(x), snap(self.sign * y)), layer=layer[0],
                                  texttype=layer[1]))

    def pin(self, name, layer, x0, y0, x1, y1):
        pin, text = (PIN2, TEXT2) if layer == MET2 else (PIN3, TEXT3)
        self.rect(layer, x0, y0, x1, y1)
        self.rect(pin, x0, y0, x1, y1)
        self.label(name, text, (x0 + x1) / 2, (y0 + y1) / 2)


def route(top_terms, bottom_terms, free, near):
    """Constrained left-edge channel: one track per net, filled from the top row down.

    Terms are (x, net); free ones widen a net's span without constraining its row.
    """
    points = {}
    for x, net in top_terms + bottom_terms + free:
        points.setdefault(net, []).append(x)
    span = {net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in points.items()}

    # A top and a bottom drop closer than near must land in that order, or
    # they would meet in the channel.
    above = {net: set() for net in span}
    for xt, nt in top_terms:
        for xb, nb in bottom_terms:
            if nt != nb and abs(xt - xb) < near:
                above[nb].add(nt)

    track = {}
    row = 0
    while len(track) < len(span):
        ready = sorted((n for n in span if n not in track and above[n] <= set(track)),
                       key=lambda n: span[n][0])
        if not ready:
            stuck = sorted(n for n in span if n not in track)
            raise RuntimeError(f"vertical constraint cycle among {stuck}")
        end = -1e9
        for net in ready:
            if span[net][0] > end + 0.4:
                track[net] = row
                end = span[net][1]
        row += 1
    return track, span, row


# ----------------------------------------------------------------------------
# Devices from the kit's Magic generators, cached by script
# ----------------------------------------------------------------------------

NFET     = "sky130_fd_pr__nfet_01v8"
PFET     = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM      = "sky130_fd_pr__cap_mim_m3_1"

# Gate contact on top only and the tap ring's bottom side on met1, so that
# the ring can sit on a rail and source and drain leave sideways.
BOOT_MOS  = "topc 1 botc 0 viagb 100"
ARRAY_MOS = "nf 1 topc 1 botc 0 viagb 100"

DEVICES = {
    "bootsw_n6":         (NFET,     f"w 6 l 0.15 {BOOT_MOS}"),
    "bootsw_n3":         (NFET,     f"w 3 l 0.15 {BOOT_MOS}"),
    "bootsw_n2":         (NFET,     f"w 2 l 0.15 {BOOT_MOS}"),
    "bootsw_n1":         (NFET,     f"w 1 l 0.15 {BOOT_MOS}"),
    "bootsw_n042":       (NFET,     f"w 0.42 l 0.15 {BOOT_MOS}"),
    "bootsw_n2l1":       (NFET,     f"w 2 l 1 {BOOT_MOS}"),
    "bootsw_p2":         (PFET,     f"w 2 l 0.15 {BOOT_MOS}"),
    "bootsw_p1":         (PFET,     f"w 1 l 0.15 {BOOT_MOS}"),
    "bootsw_p042":       (PFET,     f"w 0.42 l 0.15 {BOOT_MOS}"),
    "bootsw_cb":         (MIM,      "w 9.877 l 9.877"),
    "mdac1_array_n042":  (NFET_LVT, f"w 0.42 l 0.15 {ARRAY_MOS}"),
    "mdac1_array_n2":    (NFET_LVT, f"w 2 l 0.15 {ARRAY_MOS}"),
    "mdac1_array_n4":    (NFET_LVT, f"w 4 l 0.15 {ARRAY_MOS}"),
    "mdac1_array_n8":    (NFET_LVT, f"w 8 l 0.15 {ARRAY_MOS}"),
    "mdac1_array_p084":  (PFET_LVT, f"w 0.84 l 0.35 {ARRAY_MOS}"),
    "mdac1_array_p4":    (PFET_LVT, f"w 4 l 0.35 {ARRAY_MOS}"),
    "mdac1_array_p8":    (PFET_LVT, f"w 8 l 0.35 {ARRAY_MOS}"),
    "mdac1_array_p16":   (PFET_LVT, f"w 16 l 0.35 {ARRAY_MOS}"),
    "mdac1_array_c11":   (MIM,      "w 11.03 l 11.03"),
    "mdac1_array_c1857": (MIM,      "w 1.857 l 1.857"),
    "mdac1_array_c2689": (MIM,      "w 2.689 l 2.689"),
    "mdac1_array_c3865": (MIM,      "w 3.865 l 3.865"),
}


def devices():
    """All generated devices as one GDS, made by Magic once per script."""
    lines = []
    for name, (device, params) in DEVICES.items():
        lines += [f"load {name}",
                  "box values 0 0 0 0",
                  f"sky130::{device}_draw [dict merge [sky130::{device}_defaults] {{{params}}}]",
                  f"save {name}"]
    lines += ["load mdac1_devices", "box values 0 0 0 0"]
    lines += [f"getcell {name}" for name in DEVICES]
    lines += ["save mdac1_devices", "gds write mdac1_devices.gds", "quit -noprompt"]
    script = "\n".join(lines) + "\n"

    cache = BUILD / "devices" / hashlib.sha1(script.encode()).hexdigest()[:12]
    gds = cache / "mdac1_devices.gds"
    if not gds.exists():
        cache.mkdir(parents=True, exist_ok=True)
        (cache / "devices.tcl").write_text(script)
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "devices.tcl"],
                       cwd=cache, check=True, stdin=subprocess.DEVNULL,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        if not gds.exists():
            raise RuntimeError("Magic wrote no device GDS")
    return gds


# ============================================================================
# ota1: folded-cascode OTA
# ============================================================================

RAILS = ("vssa", "vdda")

# spacings in um
SD       = 0.28     # diffusion between gates: licon plus 0.055 each side
SD_END   = 0.285    # outer diffusion past the last gate
PAD0     = 0.30     # first gate-pad row from the diffusion edge
LEVEL    = 0.60     # gate-pad row pitch
DROP     = 0.50     # pitch of gate drops beside a strip
ROW_GAP  = 0.60     # between element extents in a row
TRACK    = 0.70     # channel track pitch
RAIL_W   = 1.00
RAIL_GAP = 0.70

LEFT_PORTS  = ["inp", "vcm", "bias", "pd", "phi1", "phi1b"]
RIGHT_PORTS = ["inn", "outp", "outn", "phi2", "phi2b"]
PROBES      = ["cmc", "vbref"]

# Output coupling into the inputs closes a loop around the OTA, and phase
# steps coupled into cmc shift the output CM. The inputs share the last row,
# next to the pair, on third metal over a grounded second-metal strip that
# screens the drops crossing under them; cmc has a row of its own. Each
# guarded row lies between grounded shield rows.
INPUTS        = ["inp", "inn"]
GUARDED       = ["cmc"]
SHIELD_MARGIN = 0.5     # shield past its guarded track at each end
TIE_CLEAR     = 0.5     # shield tie to the nearest drop
SCREEN_GAP    = 1.3     # screen strip end to a pin or a drop


def mos(name, kind, w, l, cols, gates, lvt=False):
    return {"type": "strip", "name": name, "kind": kind, "w": w, "l": l,
            "cols": cols, "gates": gates, "lvt": lvt}


def tap(kind, channel=False):
    return {"type": "tap", "kind": kind, "channel": channel}


# The input pair is common-centroid in finger pairs, AABBBBAA, with a dummy
# at each end whose gate and both sides sit on tail, so LVS drops it.
PAIR = mos("XM1_XM2", "n", 4.0, 0.35,
           ["tail", "tail", "fn", "tail", "fp", "tail", "fp", "tail", "fn", "tail", "tail"],
           ["tail", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "tail"], lvt=True)

TAIL_QUARTER = ["vssa", "tail"] * 3 + ["vssa"]

# XMR4 and XMR3 sit beside the sink and cascode they copy.
BOTTOM_LEFT = [
    tap("p", channel=True),
    mos("XMR6", "n", 4.0, 0.35, ["rf", "rt"], ["vcm"], lvt=True),
    mos("XMR4", "n", 3.0, 3.0, ["rs", "vssa"], ["vbref"]),
    mos("XM9", "n", 3.0, 3.0, ["vssa", "sp", "vssa", "sp", "vssa"], ["cmc"] * 4),
    mos("XM7", "n", 2.0, 0.5, ["sp", "outp", "sp", "outp", "sp"], ["vbnc"] * 4),
    mos("XMR3", "n", 2.0, 0.5, ["vbref", "rs"], ["vbnc"]),
    mos("XM0_A", "n", 0.8, 2.0, TAIL_QUARTER, ["bias"] * 6),
    tap("p"),
    mos("XM0_B", "n", 0.8, 2.0, TAIL_QUARTER, ["bias"] * 6),
    tap("p"),
]

# The CMFB and hold switches keep cmc away from the gate drops beside their
# strips.
BOTTOM_RIGHT = [
    tap("p"),
    mos("XM0_C", "n", 0.8, 2.0, TAIL_QUARTER, ["bias"] * 6),
    tap("p"),
    mos("XM0_D", "n", 0.8, 2.0, TAIL_QUARTER, ["bias"] * 6),
    mos("XM8", "n", 2.0, 0.5, ["sn", "outn", "sn", "outn", "sn"], ["vbnc"] * 4),
    mos("XM10", "n", 3.0, 3.0, ["vssa", "sn", "vssa", "sn", "vssa"], ["cmc"] * 4),
    tap("p"),
    mos("XNJ_XNR_O", "n", 0.84, 0.15, ["outp", "rpa", "vcm", "rna", "outn"],
        ["phi1", "phi2", "phi2", "phi1"], lvt=True),
    mos("XNJ_XNR_C", "n", 0.84, 0.15, ["vbref", "rpb", "cmc", "rnb", "vbref"],
        ["phi2", "phi1", "phi1", "phi2"], lvt=True),
    tap("p", channel=True),
]

# XMB2 and XMR1 share the centre of the top row. XMB6, the power-down pulls
# and the NMOS hold switches sit in the top row too, which keeps ota1 no
# longer than the room between the macro's fixed rows.
TOP_CENTRE = mos("XMB2_XMR1", "p", 5.0, 0.5, ["vbp", "vdda", "rf"], ["vbp", "vbp"])

TOP_LEFT = [
    tap("p", channel=True),
    mos("XMB6", "n", 0.42, 2.0, ["vbnc", "vssa"], ["vbnc"]),
    mos("XMH2_XMP1", "n", 0.42, 0.15, ["ramp", "vssa", "bias"], ["pd", "pd"]),
    mos("XMP2_XMP3", "n", 0.42, 0.15, ["vbref", "vssa", "vbnc"], ["pd", "pd"]),
    tap("p"),
    mos("XMB0_XMB1", "n", 0.8, 2.0,
        ["vssa", "bias", "vssa", "vbp", "vssa", "vbp", "vssa"], ["bias"] * 6),
    tap("p"),
    mos("XMB1_XMB3_XMR5", "n", 0.8, 2.0,
        ["vbp", "vssa", "vbpc", "vssa", "rt", "vssa", "rt"], ["bias"] * 6),
    tap("p", channel=True),
    {"type": "space", "w": 1.5},
    tap("n"),
    mos("XMB4", "p", 1.0, 1.0, ["vbpc", "vdda"], ["vbpc"]),
    mos("XMP4_XMP5", "p", 0.42, 0.15, ["vbp", "vdda", "vbpc"], ["pdb", "pdb"]),
    mos("XMH1", "p", 0.42, 2.5, ["ramp", "vdda"], ["vbp"]),
    mos("XMB5", "p", 1.5, 0.5, ["vbnc", "vdda"], ["vbp"]),
    tap("n"),
    mos("XMR2", "p", 4.0, 0.35, ["rf", "vbref"], ["vbpc"]),
    mos("XM5", "p", 4.0, 0.35, ["fp", "outp", "fp", "outp", "fp"], ["vbpc"] * 4),
    mos("XM3", "p", 5.0, 0.5, ["vdda", "fp", "vdda", "fp", "vdda"], ["vbp"] * 4),
]

TOP_RIGHT = [
    mos("XM4", "p", 5.0, 0.5, ["vdda", "fn", "vdda", "fn", "vdda"], ["vbp"] * 4),
    mos("XM6", "p", 4.0, 0.35, ["fn", "outn", "fn", "outn", "fn"], ["vbpc"] * 4),
    tap("n"),
    mos("XPJ_XPR_O", "p", 0.42, 0.35, ["outp", "rpa", "vcm", "rna", "outn"],
        ["phi1b", "phi2b", "phi2b", "phi1b"], lvt=True),
    mos("XPJ_XPR_C", "p", 0.42, 0.35, ["vbref", "rpb", "cmc", "rnb", "vbref"],
        ["phi2b", "phi1b", "phi1b", "phi2b"], lvt=True),
    mos("XPH1_XPH2", "p", 4.0, 0.35, ["vcm", "outp", "vcm", "outn", "vcm"], ["run"] * 4, lvt=True),
    mos("XPH3", "p", 0.42, 0.35, ["vbref", "cmc"], ["run"], lvt=True),
    tap("n"),
    {"type": "space", "w": 1.5},
    {"type": "logic", "cells": [
        ("sky130_fd_sc_hd__inv_1",   {"A": "pd", "Y": "pdb"}),
        ("sky130_fd_sc_hd__nand2_1", {"A": "pdb", "B": "ramp", "Y": "hold"}),
        ("sky130_fd_sc_hd__inv_1",   {"A": "hold", "Y": "run"}),
    ]},
    tap("p"),
    mos("XNH1_XNH2", "n", 4.0, 0.15, ["outp", "vcm", "outn"], ["hold", "hold"], lvt=True),
    mos("XNH3", "n", 0.84, 0.15, ["vbref", "cmc"], ["hold"], lvt=True),
    tap("p", channel=True),
]

# name, top plate, bottom plate, side in um, mirrored
CAPS_LEFT  = [("XCH", "ramp", "vssa", 13.99, False),
              ("XCRP", "rpa", "rpb", 13.265, False),
              ("XCSP", "outp", "cmc", 5.325, False)]
CAPS_RIGHT = [("XCSN", "outn", "cmc", 5.325, True),
              ("XCRN", "rna", "rnb", 13.265, True)]

# std cell pins: chosen pin spot (x, y) inside each cell
STD_PINS = {
    "sky130_fd_sc_hd__inv_1":   {"A": (0.445, 1.19), "Y": (0.905, 1.53)},
    "sky130_fd_sc_hd__nand2_1": {"A": (1.145, 1.19), "B": (0.225, 1.19), "Y": (0.685, 0.85)},
}
STD_TAP  = "sky130_fd_sc_hd__tapvpwrvgnd_1"
STD_DROP = 0.35     # local y of the via from a pin jumper to its drop


class Row:
    """A row of elements drawn in a frame whose +y points at the channel."""

    def __init__(self, left, centre, right):
        self.left, self.centre, self.right = left, centre, right
        self.rects = []
        self.terms = []
        self.refs = []
        self.elements = list(left) + ([centre] if centre else []) + list(right)
        self.width_max = max([e["w"] for e in self.elements if e["type"] == "strip"] + [1.0])
        if any(e["type"] == "logic" for e in self.elements):
            self.width_max = max(self.width_max, 3.3)
        levels = [len(set(e["gates"])) for e in self.elements if e["type"] == "strip"]
        self.edge = PAD0 + LEVEL * max(levels) + 0.3
        self.vssa_rail = (-(self.width_max + RAIL_GAP + RAIL_W), -(self.width_max + RAIL_GAP))
        self.vdda_rail = (self.vssa_rail[0] - RAIL_GAP - RAIL_W, self.vssa_rail[0] - RAIL_GAP)
        self.uses_vdda = False
        self.wells = []

    def rect(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, snap(min(x0, x1)), snap(min(y0, y1)),
                           snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # placement

    def place(self):
        """Place the centre element at x = 0 and the sides outward from it."""
        spans = []
        if self.centre:
            width = self.extent(self.centre)
            x = -width / 2
            spans.append((self.centre, x))
            left_x, right_x = x - ROW_GAP, x + width + ROW_GAP
        else:
            left_x, right_x = -ROW_GAP / 2, ROW_GAP / 2
        for element in reversed(self.left):
            width = self.extent(element)
            left_x -= width
            spans.append((element, left_x))
            left_x -= ROW_GAP
        for element in self.right:
            spans.append((element, right_x))
            right_x += self.extent(element) + ROW_GAP
        self.x_min, self.x_max = left_x, right_x
        for element, x in spans:
            self.draw(element, x)
        self.draw_wells()

    def extent(self, element):
        kind = element["type"]
        if kind == "strip":
            return self.strip(element, 0.0, dry=True)
        if kind == "tap":
            return 0.41 + 0.25
        if kind == "space":
            return element["w"]
        return self.logic(element, 0.0, dry=True)

    def draw(self, element, x):
        kind = element["type"]
        if kind == "strip":
            self.strip(element, x)
        elif kind == "tap":
            self.tap(element, x)
        elif kind == "logic":
            self.logic(element, x)

    # columns

    def column(self, x, y_bottom, y_top, net):
        """Contacts up a diffusion column and its first-metal run to a rail or the channel."""
        height = y_top - y_bottom
        count = max(1, int((height - 0.12 - 0.17) / 0.34) + 1)
        span = count * 0.17 + (count - 1) * 0.17
        y0 = (y_bottom + y_top) / 2 - span / 2
        for k in range(count):
            self.rect(LICON, x - 0.085, y0 + 0.34 * k, x + 0.085, y0 + 0.34 * k + 0.17)
        li_low, li_high = y0 - 0.08, y0 + span + 0.08
        self.rect(LI, x - 0.085, li_low, x + 0.085, li_high)
        mcons = max(1, int((li_high - li_low - 0.17) / 0.36) + 1)
        m_span = mcons * 0.17 + (mcons - 1) * 0.19
        m0 = (li_low + li_high) / 2 - m_span / 2
        for k in range(mcons):
            self.rect(MCON, x - 0.085, m0 + 0.36 * k, x + 0.085, m0 + 0.36 * k + 0.17)
        self.run(x, m0 - 0.06, m0 + m_span + 0.06, net)

    def run(self, x, y_low, y_high, net):
        """First metal from a contact run to the channel edge, or down to a rail."""
        if net in RAILS:
            rail = self.vssa_rail if net == "vssa" else self.vdda_rail
            self.uses_vdda |= net == "vdda"
            y_via = (rail[0] + rail[1]) / 2
            self.rect(MET1, x - 0.13, y_via - 0.16, x + 0.13, y_high)
            self.square(VIA1, x, y_via, 0.15)
        else:
            self.rect(MET1, x - 0.13, y_low, x + 0.13, self.edge)
            self.terms.append((x, net))

    # transistor strip

    def strip(self, spec, x, dry=False):
        length, width = spec["l"], spec["w"]
        gates, cols = spec["gates"], spec["cols"]
        assert len(cols) == len(gates) + 1, spec["name"]
        nets = list(dict.fromkeys(gates))
        level = {net: k for k, net in enumerate(nets)}
        down = [net for net in cols if net not in RAILS]
        drops = [net for net in nets if net not in down]
        left = drops[0::2]
        right = drops[1::2]
        margin_left = max(0.25, 0.35 + DROP * (len(left) - 1) + 0.145) if left else 0.25
        margin_right = max(0.25, 0.35 + DROP * (len(right) - 1) + 0.145) if right else 0.25
        core = SD_END * 2 + len(gates) * length + (len(gates) - 1) * SD
        if dry:
            return snap(margin_left + core + margin_right)

        diff_left = x + margin_left
        diff_right = diff_left + core
        gate_x = [diff_left + SD_END + k * (length + SD) for k in range(len(gates))]
        col_x = [diff_left + 0.145] + [g + length + 0.14 for g in gate_x]
        col_x[-1] = diff_right - 0.145

        # diffusion and implants
        self.rect(DIFF, diff_left, -width, diff_right, 0)
        self.rect(NSDM if spec["kind"] == "n" else PSDM,
                  diff_left - 0.125, -width - 0.125, diff_right + 0.125, 0.125)
        if spec["lvt"]:
            self.rect(LVTN, diff_left - 0.25, -width - 0.25, diff_right + 0.25, 0.25)
        if spec["kind"] == "p":
            self.wells.append((diff_left, diff_right, width))

        # source and drain columns
        for cx, net in zip(col_x, cols):
            self.column(cx, -width, 0, net)

        # gates, pads in rows by net
        pad_y = {net: PAD0 + LEVEL * level[net] for net in nets}
        for gx, net in zip(gate_x, gates):
            self.rect(POLY, gx, -width - 0.13, gx + length, pad_y[net] + 0.33)
        licon_x = {net: [] for net in nets}
        k = 0
        while k < len(gates):
            j = k
            while j + 1 < len(gates) and gates[j + 1] == gates[k]:
                j += 1
            x0, x1 = gate_x[k], gate_x[j] + length
            if x1 - x0 < 0.27:
                mid = (x0 + x1) / 2
                x0, x1 = mid - 0.135, mid + 0.135
            y = pad_y[gates[k]]
            self.rect(POLY, x0, y, x1, y + 0.33)
            cx = (x0 + x1) / 2
            self.rect(LICON, cx - 0.085, y + 0.08, cx + 0.085, y + 0.25)
            licon_x[gates[k]].append(cx)
            k = j + 1
        all_licons = [v for xs in licon_x.values() for v in xs]
        self.rect(NPC, min(all_licons) - 0.185, PAD0 - 0.02,
                  max(all_licons) + 0.185, PAD0 + LEVEL * (len(nets) - 1) + 0.35)

        # gate straps on local interconnect, each to a column or a drop
        for net in nets:
            y = pad_y[net]
            pads = licon_x[net]
            if net in down:
                end = min((cx for cx, c in zip(col_x, cols) if c == net),
                          key=lambda cx: abs(cx - sum(pads) / len(pads)))
                reach = 0.085
            else:
                if net in left:
                    end = diff_left - 0.35 - DROP * left.index(net)
                else:
                    end = diff_right + 0.35 + DROP * right.index(net)
                reach = 0.145
                self.rect(MET1, end - 0.13, y + 0.02, end + 0.13, self.edge)
                self.terms.append((end, net))
            self.rect(MCON, end - 0.085, y + 0.08, end + 0.085, y + 0.25)
            lo = min(min(pads) - 0.165, end - reach)
            hi = max(max(pads) + 0.165, end + reach)
            self.rect(LI, lo, y + 0.05, hi, y + 0.28)

    # taps

    def tap(self, spec, x):
        x0 = x + 0.125
        self.rect(TAP, x0, -1.0, x0 + 0.41, 0)
        self.rect(NSDM if spec["kind"] == "n" else PSDM, x0 - 0.125, -1.125, x0 + 0.535, 0.125)
        net = "vdda" if spec["kind"] == "n" else "vssa"
        cx = x0 + 0.205
        self.column(cx, -1.0, 0, net)
        if spec["kind"] == "n":
            self.wells.append((x0, x0 + 0.41, 1.0))
        if spec["channel"]:
            self.rect(MET1, cx - 0.13, -0.5, cx + 0.13, self.edge)
            self.terms.append((cx, net))

    # standard cells

    def logic(self, group, x, dry=False):
        """A tapped row of kit cells, their ground rail toward the channel."""
        names = [STD_TAP] + [name for name, _ in group["cells"]] + [STD_TAP]
        widths = {STD_TAP: 0.46, "sky130_fd_sc_hd__inv_1": 1.38, "sky130_fd_sc_hd__nand2_1": 1.38}
        total = sum(widths[n] for n in names)
        if dry:
            return snap(total + 0.4)
        x0 = x + 0.2
        base = -0.3
        cursor = x0
        for name in names:
            self.refs.append((name, cursor, base))
            cursor += widths[name]

        # pins up to the channel over the ground rail on second metal
        cursor = x0 + widths[STD_TAP]
        for name, pins in group["cells"]:
            for pin, net in pins.items():
                px, py = STD_PINS[name][pin]
                px, py = cursor + px, base - py
                self.square(MCON, px, py, 0.17)
                self.rect(MET1, px - 0.15, py - 0.17, px + 0.15, py + 0.17)
                self.square(VIA1, px, py, 0.15)
                self.rect(MET2, px - 0.15, py - 0.16, px + 0.15, STD_DROP + 0.16)
                self.square(VIA1, px, STD_DROP, 0.15)
                self.rect(MET1, px - 0.13, STD_DROP - 0.16, px + 0.13, self.edge)
                self.terms.append((px, net))
            cursor += widths[name]

        # rails: ground by second metal through the cells, power straight down
        ground_x = x0 + 0.23
        self.square(VIA1, ground_x, base, 0.15)
        self.rect(MET2, ground_x - 0.15, self.vssa_rail[0] + 0.1, ground_x + 0.15, base + 0.16)
        power_x = x0 + total - 0.23
        self.run(power_x, 0, base - 2.72 + 0.1, "vdda")

    def draw_wells(self):
        """One n-well over each run of PMOS strips and n-taps."""
        if not self.wells:
            return
        self.wells.sort()
        groups = [[self.wells[0]]]
        for well in self.wells[1:]:
            if well[0] - groups[-1][-1][1] < 3.0:
                groups[-1].append(well)
            else:
                groups.append([well])
        for group in groups:
            x0 = group[0][0] - 0.4
            x1 = max(w[1] for w in group) + 0.4
            depth = max(w[2] for w in group) + 0.4
            self.rect(NWELL, x0, -depth, x1, 0.3)


def mim_plan(side):
    """Footprint width of one capacitor with its feed strips."""
    return 0.6 + 0.14 + side + 0.14 + 1.25 + 0.6


def mim(sheet, x, y_centre, side, mirror, feed_y, land_y):
    """Capacitor with its bottom-plate feed on one side and top-plate landing on the other.

    Each feed strip reaches only as far as its own channel track.
    """
    x = snap(x)
    width = mim_plan(side)

    def rect(layer, u0, y0, u1, y1):
        a, b = (x + width - u0, x + width - u1) if mirror else (x + u0, x + u1)
        sheet.rect(layer, a, y0, b, y1)

    plate = 0.74
    land = plate + side + 0.14 + 1.25
    y0 = snap(y_centre - side / 2)
    y1 = y0 + side
    rect(CAPM, plate, y0, plate + side, y1)
    rect(MET3, 0, y0 - 0.14, plate + side + 0.14, y1 + 0.14)
    rect(MET3, 0, min(y0 - 0.14, feed_y - 0.3), 0.6, max(y1 + 0.14, feed_y + 0.3))
    rect(MET3, land, min(y0, land_y - 0.3), land + 0.6, max(y1, land_y + 0.3))
    rect(MET4, plate, y0, land + 0.6, y1)
    rect(VIA2, 0.2, feed_y - 0.1, 0.4, feed_y + 0.1)
    rect(VIA2, land + 0.2, land_y - 0.1, land + 0.4, land_y + 0.1)

    # top-plate vias
    count = int((side - 0.28 - 0.2) / 0.4) + 1
    inset = snap((side - (count * 0.2 + (count - 1) * 0.2)) / 2)
    for i in range(count):
        for j in range(count):
            u = plate + inset + 0.4 * i
            v = y0 + inset + 0.4 * j
            rect(VIA3, u, v, u + 0.2, v + 0.2)
    for j in range(int((side - 0.6) / 0.4)):
        v = y0 + 0.3 + 0.4 * j
        rect(VIA3, land + 0.2, v, land + 0.4, v + 0.2)


def guard(track, span, count):
    """Rows of route() with each guarded net alone between shield rows.

    Rows only split and move apart, and the inputs, which drop only from the
    bottom row, move last, so every vertical constraint still holds.
    Returns the new tracks, the row count and the span of each shield row.
    """
    rows = []
    for row in range(count):
        nets = [net for net in track if track[net] == row and net not in INPUTS]
        others = [net for net in nets if net not in GUARDED]
        if others:
            rows.append(("nets", others))
        for net in (net for net in nets if net in GUARDED):
            if rows and rows[-1][0] == "shield":
                rows[-1][1].append(net)
            else:
                rows.append(("shield", [net]))
            rows.append(("nets", [net]))
            rows.append(("shield", [net]))
    if rows[-1][0] == "shield":
        rows[-1][1].extend(INPUTS)
    else:
        rows.append(("shield", list(INPUTS)))
    rows.append(("nets", list(INPUTS)))
    track = {net: row for row, (kind, nets) in enumerate(rows) if kind == "nets" for net in nets}
    shields = {row: (min(span[net][0] for net in nets) - SHIELD_MARGIN,
                     max(span[net][1] for net in nets) + SHIELD_MARGIN)
               for row, (kind, nets) in enumerate(rows) if kind == "shield"}
    return track, len(rows), shields


def tie_points(lo, hi, terms, ground):
    """Tie spots near both ends of a shield, clear of every drop and on the ground track."""
    # on a 0.5 um grid, so that ties of different shields meet or keep apart
    lo, hi = max(lo, ground[0]) + 0.2, min(hi, ground[1]) - 0.2
    spots = [snap(0.5 * k) for k in range(math.ceil(lo / 0.5), math.floor(hi / 0.5) + 1)]
    clear = [x for x in spots if all(abs(x - t) >= TIE_CLEAR for t in terms)]
    if not clear:
        raise RuntimeError(f"no tie spot for the shield over {lo:.2f} to {hi:.2f}")
    return sorted({clear[0], clear[-1]})


def draw_ota1(lib):
    """ota1 whole; returns the cell, its pins as {net: rect} and the kit cells it placed."""
    sheet = Sheet(lib.new_cell("ota1"))
    bottom = Row(BOTTOM_LEFT, PAIR, BOTTOM_RIGHT)
    top = Row(TOP_LEFT, TOP_CENTRE, TOP_RIGHT)
    bottom.place()
    top.place()

    # capacitors, mirrored about the centre line
    caps = []
    x = -ROW_GAP
    for _, plus, minus, side, mirror in reversed(CAPS_LEFT):
        x -= mim_plan(side)
        caps.append((plus, minus, side, mirror, x))
        x -= 1.5
    x = ROW_GAP
    for _, plus, minus, side, mirror in CAPS_RIGHT:
        caps.append((plus, minus, side, mirror, x))
        x += mim_plan(side) + 1.5
    cap_terms = []
    for plus, minus, side, mirror, x in caps:
        feed = x + 0.3 if not mirror else x + mim_plan(side) - 0.3
        land = x + mim_plan(side) - 0.3 if not mirror else x + 0.3
        cap_terms += [(snap(feed), minus), (snap(land), plus)]

    x_min = snap(min(bottom.x_min, top.x_min, min(c[4] for c in caps)) - 1.5)
    x_max = snap(max(bottom.x_max, top.x_max, max(c[4] + mim_plan(c[2]) for c in caps)) + 1.5)
    edges = [(x_min, net) for net in LEFT_PORTS] + [(x_max, net) for net in RIGHT_PORTS]
    track, span, count = route(top.terms, bottom.terms, cap_terms + edges, 0.45)
    span = {net: (max(lo, x_min), min(hi, x_max)) for net, (lo, hi) in span.items()}
    track, count, shields = guard(track, span, count)

    # Empty rows before the last two keep the input row 1.34 um from the
    # capacitors, which are centred on the channel.
    reach = max(side for _, _, side, _, _ in caps) / 2 + 0.14 + 1.34 + 0.2
    extra = max(0, math.ceil((2 * (reach + 0.55) - 1.1) / TRACK) + 1 - count)
    last = count - 1
    track = {net: row + extra if row >= last - 1 else row for net, row in track.items()}
    shields = {row + extra if row >= last - 1 else row: extent for row, extent in shields.items()}
    count += extra

    # vertical stack: top row, channel, bottom row
    ch_top = 0.0
    track_y = {net: snap(ch_top - 0.55 - TRACK * t) for net, t in track.items()}
    ch_bottom = snap(ch_top - 0.55 - TRACK * (count - 1) - 0.55)
    rails = {}
    for row, origin, sense in ((top, ch_top + top.edge, -1), (bottom, ch_bottom - bottom.edge, 1)):
        name = "top" if sense < 0 else "bottom"
        for layer, x0, y0, x1, y1 in row.rects:
            sheet.rect(layer, x0, origin + sense * y0, x1, origin + sense * y1)
        for net, rail in (("vssa", row.vssa_rail), ("vdda", row.vdda_rail)):
            if net == "vdda" and not row.uses_vdda:
                continue
            a, b = sorted((origin + sense * rail[0], origin + sense * rail[1]))
            sheet.rect(MET2, x_min, a, x_max, b)
            rails[(name, net)] = (snap(a), snap(b))

        # kit cells: the row frame already mirrors them, so a flipped row sets them upright
        kit = import_cells(lib, STD_GDS, sorted({n for n, _, _ in row.refs}))
        for cell_name, x, base in row.refs:
            sheet.cell.add(gdstk.Reference(kit[cell_name], (snap(x), snap(origin + sense * base)),
                                           x_reflection=sense > 0))

    # drops and tracks
    for x, net in top.terms:
        y = track_y[net]
        sheet.rect(MET1, x - 0.13, y - 0.16, x + 0.13, ch_top)
        sheet.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for x, net in bottom.terms:
        y = track_y[net]
        sheet.rect(MET1, x - 0.13, ch_bottom, x + 0.13, y + 0.16)
        sheet.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        for xt, nt in top.terms:
            if nt == net and 0 < abs(xt - x) < 0.45:
                sheet.rect(MET1, min(x, xt) - 0.13, y - 0.16, max(x, xt) + 0.13, y + 0.16)
    for net, (lo, hi) in span.items():
        y = track_y[net]
        if net in INPUTS:
            sheet.rect(MET3, max(lo, x_min + 0.3), y - 0.2, min(hi, x_max - 0.3), y + 0.2)
        else:
            sheet.rect(MET2, lo, y - 0.15, hi, y + 0.15)

    # inputs: via2 at each drop and pin, screen strip between them
    screens = []
    for net in INPUTS:
        y = track_y[net]
        ends = [x for x, n in bottom.terms if n == net]
        ends.append(x_min + 0.5 if net in LEFT_PORTS else x_max - 0.5)
        for x in ends:
            sheet.via(2, x, y, (0.4, 0.4), (0.4, 0.4))
        screens.append((y, min(ends) + SCREEN_GAP, max(ends) - SCREEN_GAP))

    # shield rows and screen strips, each tied to the ground track by
    # first-metal jumpers
    drops = [x for x, _ in top.terms + bottom.terms]
    ground = track_y["vssa"]
    grounded = [(snap(ch_top - 0.55 - TRACK * row), max(lo, x_min), min(hi, x_max))
                for row, (lo, hi) in shields.items()]
    grounded += screens
    for y, lo, hi in grounded:
        sheet.rect(MET2, lo, y - 0.15, hi, y + 0.15)
        for x in tie_points(lo, hi, drops, span["vssa"]):
            sheet.rect(MET1, x - 0.13, min(y, ground) - 0.16, x + 0.13, max(y, ground) + 0.16)
            for v in (y, ground):
                sheet.rect(VIA1, x - 0.075, v - 0.075, x + 0.075, v + 0.075)

    # capacitors over the channel
    y_mid = (ch_top + ch_bottom) / 2
    for plus, minus, side, mirror, x in caps:
        mim(sheet, x, y_mid, side, mirror, track_y[minus], track_y[plus])

    # pins and probes
    pins = {}
    for net in LEFT_PORTS + RIGHT_PORTS:
        y = track_y[net]
        x0 = x_min if net in LEFT_PORTS else x_max - 1.0
        pins[net] = (x0, y - 0.25, x0 + 1.0, y + 0.25)
    for net, row in (("vdda", "top"), ("vssa", "bottom")):
        a, b = rails[(row, net)]
        pins[net] = (x_min, a, x_min + 1.0, b)
    for net, box in pins.items():
        sheet.pin(net, MET2, *box)
    probes = {}
    for net in PROBES:
        lo, hi = span[net]
        probes[net] = ((lo + hi) / 2, track_y[net])
        sheet.label(net, TEXT2, *probes[net])
    return sheet.cell, pins, probes


# ============================================================================
# bootsw: bootstrapped switch, and the stage-1 logic row
# ============================================================================

WIRE       = 0.32     # met1 track and met2 drop width
BOOT_PITCH = 0.8      # track pitch
PIN        = 0.5      # pin side


class BootSheet(Sheet):
    """A cell drawn whole, its pins stretched to its outline when done."""

    def __init__(self, name):
        super().__init__(gdstk.Cell(name))
        self.pins = {}

    def via1(self, x, y):
        self.via(1, x, y, (0.32, 0.32), (0.32, 0.32))

    def mcon(self, x, y):
        self.via(0, x, y, None, (0.29, 0.23))

    def via2(self, x, y):
        self.via(2, x, y, (0.4, 0.4), (0.4, 0.4))

    def via3(self, x, y):
        self.via(3, x, y, (0.4, 0.4), (0.4, 0.4))

    def via1_column(self, x, y0, y1):
        count = int((y1 - y0 - 0.32) / 0.32) + 1
        start = (y0 + y1) / 2 - (count - 1) * 0.16
        for i in range(count):
            y = start + i * 0.32
            self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def drop(self, x, y0, y1):
        self.rect(MET2, x - WIRE / 2, y0 - WIRE / 2, x + WIRE / 2, y1 + WIRE / 2)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def edge_pin(self, name, x0, y0, x1, y1, edge):
        self.pins[name] = [edge, [x0, y0, x1, y1]]

    def finish(self, lib):
        # Pins are stretched to the outline of everything else, so nothing
        # lies beyond them on their edge.
        (left, bottom), (right, top) = self.cell.bounding_box()
        ports = {}
        for name, (edge, (x0, y0, x1, y1)) in self.pins.items():
            if edge == "left":
                x0 = left
            elif edge == "right":
                x1 = right
            elif edge == "bottom":
                y0 = bottom
            else:
                y1 = top
            ports[name] = (snap(x0), snap(y0), snap(x1), snap(y1))
            self.pin(name, MET2, *ports[name])
        lib.add(self.cell)
        return self.cell, ports


def reach(cell):
    return max(b[1][0] for b in boxes(cell, LI)) + 0.45


class Mos:
    """A generated transistor placed with its ring's bottom side on a rail."""

    def __init__(self, sheet, cell, x, rail_top, stub=WIRE):
        met1 = sorted(boxes(cell, MET1), key=lambda b: b[0][1])
        bulk, gate, strips = met1[0], met1[-1], sorted(met1[1:-1], key=lambda b: b[0][0])
        ring_top = max(b[1][1] for b in boxes(cell, LI))
        y = rail_top - bulk[1][1]
        sheet.place(cell, x, y)

        self.x, self.y = x, y
        self.reach = reach(cell)
        self.top = y + ring_top
        self.strip = (y + strips[0][0][1], y + strips[0][1][1])
        centre = sum(self.strip) / 2
        half = min(stub, self.strip[1] - self.strip[0]) / 2
        self.band = (centre - half, centre + half)

        # source stub left, drain stub right, gate via above the ring
        self.s = (x - self.reach, centre)
        self.d = (x + self.reach, centre)
        self.g = (x, self.top + 0.45)
        sheet.rect(MET1, self.s[0] - 0.16, self.band[0], x + strips[0][1][0], self.band[1])
        sheet.rect(MET1, x + strips[1][0][0], self.band[0], self.d[0] + 0.16, self.band[1])
        sheet.rect(MET1, x + gate[0][0], y + gate[0][1], x + gate[1][0], self.g[1])
        sheet.via1(*self.g)


def to_rail(sheet, point, rail_top):
    sheet.rect(MET1, point[0] - 0.16, rail_top - 0.1, point[0] + 0.16, point[1] + 0.16)


def assign(nets, base):
    """Lowest free track for each net in turn; nets apart in x share one."""
    taken, tracks = [], {}
    for net, (points, span) in nets.items():
        xs = [p[0] for p in points] + list(span)
        x0, x1 = min(xs), max(xs)
        level = 0
        while any(used == level and x0 < b + 1.0 and a < x1 + 1.0 for used, a, b in taken):
            level += 1
        taken.append((level, x0, x1))
        tracks[net] = snap(base + level * BOOT_PITCH)
    return tracks


def strap(sheet, tracks, net, points, x_span=()):
    """Met2 drops from via points up to the net's met1 track."""
    y = tracks[net]
    xs = [p[0] for p in points] + list(x_span)
    sheet.rect(MET1, min(xs) - 0.16, y - WIRE / 2, max(xs) + 0.16, y + WIRE / 2)
    for x, y0 in points:
        sheet.via1(x, y0)
        sheet.drop(x, y0, y)
        sheet.via1(x, y)


# Access points (x, y) on each cell's li1 pins, and for pins close to a rail
# the via offset (x, y) to keep the met1 pad off the rail.
ACCESS = {
    "and2b_1": {"A_N": (0.295, 1.19), "B": (1.83, 1.80), "X": (2.565, 1.2)},
    "and2b_2": {"A_N": (0.3, 1.19), "B": (1.855, 1.80), "X": (2.59, 1.2)},
    "or2_1":   {"A": (1.14, 1.05), "B": (0.32, 1.05), "X": (2.02, 1.3)},
    "or2b_1":  {"A": (1.14, 2.21, 1.14, 1.95), "B_N": (0.34, 1.2), "X": (2.59, 1.2)},
    "a21o_1":  {"A1": (1.92, 1.17), "A2": (2.515, 1.16), "B1": (1.2475, 1.17), "X": (0.225, 1.2)},
    "and2_1":  {"A": (0.44, 1.2), "B": (1.165, 1.2), "X": (2.09, 1.2)},
    "and3_1":  {"A": (0.36, 0.83), "B": (0.95, 2.21, 0.95, 1.95), "C": (1.39, 1.0, 1.65, 1.0),
                "X": (2.13, 1.2)},
    "inv_1":   {"A": (0.485, 1.2), "Y": (0.935, 2.0)},
}
WIDTH = {"tapvpwrvgnd_1": 0.46, "and2b_1": 2.76, "or2_1": 2.3, "and2_1": 2.3, "and3_1": 2.3,
         "inv_1": 1.38, "or2b_1": 2.76, "a21o_1": 2.76, "and2b_2": 3.22}


def access(sheet, kind, x, y, pin, spot=None):
    spot = spot or ACCESS[kind][pin]
    sheet.mcon(x + spot[0], y + spot[1])
    if len(spot) == 2:
        return (x + spot[0], y + spot[1])
    sheet.rect(MET1, x + spot[0], y + spot[1], x + spot[2], y + spot[3])
    sheet.rect(MET1, x + spot[0] - 0.145, y + spot[1], x + spot[0] + 0.145, y + spot[3])
    sheet.rect(MET1, x + spot[2] - 0.16, y + spot[1] - 0.115, x + spot[2] + 0.16, y + spot[3])
    return (x + spot[2], y + spot[3])


def std_cells(lib, names):
    return import_cells(lib, STD_GDS, [f"sky130_fd_sc_hd__{n}" for n in names])


def draw_bootsw(lib, generated):
    cells = import_cells(lib, generated, [n for n in DEVICES if n.startswith("bootsw_")])
    std = std_cells(lib, ["tapvpwrvgnd_1", "and2b_1", "or2b_1", "inv_1", "a21o_1"])
    sheet = BootSheet("bootsw")
    rail = (0.0, 0.5)

    # ------------------------------------------------------------------------
    # NMOS row on the ground rail
    # ------------------------------------------------------------------------

    ms = Mos(sheet, cells["bootsw_n6"], reach(cells["bootsw_n6"]) + 0.56, rail[1], stub=100)
    x = ms.d[0] + 2.6
    mbin = Mos(sheet, cells["bootsw_n2"], x, rail[1])
    # gatec, ctlc and bot are joined on first metal between neighbours; the
    # damping gates (l = 1) take a wider pitch
    kinds = {"mboff": "n3", "mg0": "n1", "mg1": "n2", "mctlc": "n1", "mctl": "n042", "mcb": "n1",
             "mdg": "n2l1", "mdo": "n2l1", "mdb": "n2l1"}
    row = {}
    for name, kind in kinds.items():
        x += 4.2 if kind == "n2l1" else 3.3
        row[name] = Mos(sheet, cells[f"bootsw_{kind}"], x, rail[1])
    mboff, mg0, mg1, mctlc, mctl, mcb, mdg, mdo, mdb = row.values()

    # Wide in and out straps on the main switch, two via columns each
    for x in (ms.s[0], ms.d[0]):
        sheet.via1_column(x - 0.16, *ms.band)
        sheet.via1_column(x + 0.16, *ms.band)
    sheet.rect(MET1, ms.s[0] - 0.4, ms.band[0], ms.s[0], ms.band[1])
    sheet.rect(MET1, ms.d[0], ms.band[0], ms.d[0] + 0.4, ms.band[1])

    # ------------------------------------------------------------------------
    # Phase gating cells
    # ------------------------------------------------------------------------

    logic_x = mdb.d[0] + 1.2
    logic_y = rail[1] - 0.25
    tap, and2b, or2b, inv, a21o = (std[f"sky130_fd_sc_hd__{n}"]
                                   for n in ("tapvpwrvgnd_1", "and2b_1", "or2b_1", "inv_1", "a21o_1"))
    sheet.place(tap, logic_x, logic_y)
    sheet.place(and2b, logic_x + 0.46, logic_y)
    sheet.place(or2b, logic_x + 3.22, logic_y)
    sheet.place(inv, logic_x + 5.98, logic_y)
    sheet.place(a21o, logic_x + 7.36, logic_y)
    logic_end = logic_x + 10.12
    on_a_n = access(sheet, "and2b_1", logic_x + 0.46, logic_y, "A_N")
    on_b   = access(sheet, "and2b_1", logic_x + 0.46, logic_y, "B")
    on_x   = access(sheet, "and2b_1", logic_x + 0.46, logic_y, "X")
    off_bn = access(sheet, "or2b_1", logic_x + 3.22, logic_y, "B_N")
    off_a  = access(sheet, "or2b_1", logic_x + 3.22, logic_y, "A")
    off_x  = access(sheet, "or2b_1", logic_x + 3.22, logic_y, "X")
    # A at the left end of its pin, clear of the drop from Y
    onb_a  = access(sheet, "inv_1", logic_x + 5.98, logic_y, "A", (0.405, 1.2))
    onb_y  = access(sheet, "inv_1", logic_x + 5.98, logic_y, "Y")
    boff_b1 = access(sheet, "a21o_1", logic_x + 7.36, logic_y, "B1")
    boff_a1 = access(sheet, "a21o_1", logic_x + 7.36, logic_y, "A1")
    boff_a2 = access(sheet, "a21o_1", logic_x + 7.36, logic_y, "A2")
    boff_x  = access(sheet, "a21o_1", logic_x + 7.36, logic_y, "X")
    vpwr   = (logic_x + 0.23, logic_y + 2.72)
    for point in (on_a_n, on_b, on_x, off_bn, off_a, off_x, onb_a, onb_y,
                  boff_b1, boff_a1, boff_a2, boff_x):
        sheet.via1(*point)
    sheet.via1(*vpwr)

    # ------------------------------------------------------------------------
    # Top-side PMOS in their own well on a rail at top
    # ------------------------------------------------------------------------

    x = logic_end + 0.19 + 1.6 + 1.055
    mgh = Mos(sheet, cells["bootsw_p1"], x, rail[1])
    mkeep = Mos(sheet, cells["bootsw_p042"], x + 3.5, rail[1])
    mt = Mos(sheet, cells["bootsw_p1"], x + 7.0, rail[1])
    mc = Mos(sheet, cells["bootsw_p2"], x + 10.5, rail[1])
    well_bottom = min(b[0][1] for b in boxes(cells["bootsw_p2"], NWELL)) + mc.y
    well_top = max(m.top for m in (mgh, mkeep, mt, mc)) + 0.2
    sheet.rect(NWELL, mgh.x - 1.055, well_bottom, mc.x + 1.055, well_top)
    top_rail = (mgh.s[0] - 0.3, mc.d[0] + 0.3)
    sheet.rect(MET1, top_rail[0], rail[0], top_rail[1], rail[1])
    sheet.rect(MET1, ms.s[0] - 0.3, rail[0], top_rail[0] - 0.6, rail[1])

    # ------------------------------------------------------------------------
    # Local wiring
    # ------------------------------------------------------------------------

    for point in (mboff.s, mg0.s, mdg.s, mdg.d, mdo.s, mdo.d, mdb.s, mdb.d):
        to_rail(sheet, point, rail[1])
    for point in (mkeep.d, mt.d, mc.d):
        to_rail(sheet, point, rail[1])
    for a, b in ((mg0, mg1), (mctlc, mctl), (mctl, mcb)):
        sheet.rect(MET1, a.d[0] - 0.16, min(a.band[0], b.band[0]), b.s[0] + 0.16,
                   max(a.band[1], b.band[1]))
    top_tap = (mc.d[0] + 0.9, 0.25)
    sheet.rect(MET1, top_rail[0], rail[0], top_tap[0] + 0.16, rail[1])
    sheet.via1(*top_tap)

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------

    # The capacitor lies mirrored over the gating cells and the PMOS, its
    # bottom plate margin over the drop-free gap between them.
    cb = cells["bootsw_cb"]
    plate = boxes(cb, MET3)[0]
    capm = boxes(cb, CAPM)[0]
    top_plate = max(boxes(cb, MET4), key=lambda b: b[1][0] - b[0][0])
    left = ms.s[0] - 0.56
    bot_x = logic_end + 0.6
    cb_x = bot_x + (capm[1][0] + plate[1][0]) / 2
    island_x = max(cb_x - plate[0][0] + 1.3, mc.d[0] + 1.2)
    top_x = island_x + 0.35

    # 'in' goes first so that it stays below the pins on the left edge, and
    # vdda lies between the boosted gate and the nodes that must not be
    # kicked past the rails
    nets = {
        "in":    ([mbin.s], [ms.s[0] - 0.16]),
        "bot":   ([mbin.d, mboff.d, mcb.s], [bot_x]),
        "top":   ([top_tap], [top_x]),
        "gate":  ([ms.g, mbin.g, mg1.d, mcb.g, mkeep.g, mt.s, mc.g], []),
        "vdda":  ([mg1.g, mctlc.g, vpwr, mc.s, mgh.s], [left]),
        "ctl":   ([mctlc.s, mkeep.s, mt.g], []),
        "ctlc":  ([mctl.s, mcb.d], []),
        "gatec": ([mg1.s, mdg.g, mgh.d], []),
        "on":    ([mctl.g, on_x, onb_a], []),
        "onb":   ([onb_y, boff_a2], []),
        "off":   ([mg0.g, mdo.g, on_a_n, off_x, boff_b1, mgh.g], []),
        "boff":  ([mboff.g, mdb.g, boff_x], []),
        "pd":    ([off_a], [left]),
        "phi1":  ([on_b, off_bn, boff_a1], [left]),
    }
    base = max(ms.g[1], mt.g[1], vpwr[1]) + 0.8
    tracks = assign(nets, base)
    for net, (points, span) in nets.items():
        strap(sheet, tracks, net, points, span)
    sheet.via1(ms.s[0] - 0.16, tracks["in"])
    sheet.rect(MET2, left, ms.band[0], ms.s[0] + 0.3, tracks["in"] + 0.16)

    # ------------------------------------------------------------------------
    # Bootstrap capacitor
    # ------------------------------------------------------------------------

    cb_y = max(rail[0] - plate[0][1], max(tracks["bot"], tracks["top"]) + 0.8 - top_plate[1][1])
    sheet.cell.add(gdstk.Reference(cb, (snap(cb_x), snap(cb_y)), rotation=math.pi,
                                   x_reflection=True))

    # bottom plate via2 in the plate margin
    assert cb_y + plate[0][1] + 0.5 < tracks["bot"] < cb_y + plate[1][1] - 0.5
    bot_at = (bot_x, tracks["bot"])
    sheet.via1(*bot_at)
    sheet.via2(*bot_at)

    # Top plate island: met4 from the plate, via3 to met3, via2 to met2. It
    # sits 1.3 um off the bottom plate, which wants 1.2 um to other met3.
    top_at = (top_x, tracks["top"])
    sheet.rect(MET3, island_x, top_at[1] - 0.6, island_x + 1.2, top_at[1] + 0.6)
    sheet.rect(MET4, cb_x - top_plate[0][0] - 0.5, top_at[1] - 0.6, island_x + 1.2, top_at[1] + 0.6)
    sheet.via3(island_x + 0.85, top_at[1])
    sheet.via2(*top_at)
    sheet.via1(*top_at)

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    sheet.rect(MET2, left, ms.band[0], ms.s[0] + 0.3, ms.band[1])
    sheet.edge_pin("in", left, ms.band[0], ms.s[0] + 0.3, ms.band[1], "left")
    sheet.rect(MET2, ms.d[0] - 0.3, rail[0], ms.d[0] + 0.4, ms.band[1])
    sheet.edge_pin("out", ms.d[0] - 0.3, rail[0], ms.d[0] + 0.4, ms.band[0], "bottom")
    ground = (logic_x + 0.23, rail[0])
    sheet.via1_column(ground[0], 0.1, 0.4)
    sheet.edge_pin("vssa", ground[0] - 0.3, rail[0], ground[0] + 0.3, rail[1], "bottom")
    for net in ("vdda", "pd", "phi1"):
        y = tracks[net]
        sheet.via1(left + 0.2, y)
        sheet.edge_pin(net, left, y - PIN / 2, left + 0.6, y + PIN / 2, "left")

    return sheet.finish(lib)


# instance, cell, input nets, output net, as in mdac1.sp
LOGIC_GATES = [
    ("XSAMP",  "and2b_2", {"A_N": "cal", "B": "phs"},                 "samp"),
    ("XCSAMP", "and2_1",  {"A": "cal", "B": "phs"},                   "csamp"),
    ("XGDP",   "and2_1",  {"A": "dp", "B": "pha"},                    "gdp"),
    ("XGDZ",   "and2_1",  {"A": "dz", "B": "pha"},                    "gdz"),
    ("XGDN",   "and2_1",  {"A": "dn", "B": "pha"},                    "gdn"),
    ("XGD0",   "and3_1",  {"A": "pha", "B": "cal", "C": "dith0"},     "gd0"),
    ("XGD1",   "and3_1",  {"A": "pha", "B": "cal", "C": "dith1"},     "gd1"),
    ("XGD2",   "and3_1",  {"A": "pha", "B": "cal", "C": "dith2"},     "gd2"),
]
LOGIC_SHARED = ["cal", "phs", "pha"]
UNPAIRED     = {"samp"}       # the switches make their own complement


def draw_logic(lib):
    std = std_cells(lib, ["tapvpwrvgnd_1", "and2b_2", "and2_1", "and3_1", "inv_1"])
    sheet = BootSheet("mdac1_logic")
    tracks = {net: 3.45 + i * BOOT_PITCH for i, net in enumerate(LOGIC_SHARED)}
    top = tracks[LOGIC_SHARED[-1]] + 1.0
    bottom = -1.0

    def tap(x):
        sheet.place(std["sky130_fd_sc_hd__tapvpwrvgnd_1"], x, 0)
        return x + WIDTH["tapvpwrvgnd_1"]

    drops = {net: [] for net in LOGIC_SHARED}
    x = tap(0.0)
    ground = x - 0.23
    for _, kind, inputs, output in LOGIC_GATES:
        sheet.place(std[f"sky130_fd_sc_hd__{kind}"], x, 0)
        for pin, net in inputs.items():
            point = access(sheet, kind, x, 0, pin)
            sheet.via1(*point)
            if net in LOGIC_SHARED:
                drops[net].append(point)
            else:
                sheet.drop(point[0], point[1], top)
                sheet.edge_pin(net, point[0] - PIN / 2, top - PIN, point[0] + PIN / 2, top, "top")
        out = access(sheet, kind, x, 0, "X")
        sheet.via1(*out)
        sheet.drop(out[0], bottom, out[1])
        sheet.edge_pin(output, out[0] - PIN / 2, bottom, out[0] + PIN / 2, bottom + PIN, "bottom")
        x += WIDTH[kind]

        if output not in UNPAIRED:
            sheet.place(std["sky130_fd_sc_hd__inv_1"], x, 0)
            a = access(sheet, "inv_1", x, 0, "A")
            sheet.rect(MET1, out[0], out[1] - 0.16, a[0], a[1] + 0.16)
            y = access(sheet, "inv_1", x, 0, "Y")
            sheet.via1(*y)
            sheet.drop(y[0], bottom, y[1])
            sheet.edge_pin(output + "b", y[0] - PIN / 2, bottom, y[0] + PIN / 2, bottom + PIN,
                           "bottom")
            x += WIDTH["inv_1"]
        x = tap(x)
    supply = x - 0.23

    # shared inputs: first drop rises to the pin
    for net, points in drops.items():
        strap(sheet, tracks, net, points)
        first = points[0]
        sheet.drop(first[0], tracks[net], top)
        sheet.edge_pin(net, first[0] - PIN / 2, top - PIN, first[0] + PIN / 2, top, "top")

    # supplies
    sheet.via1_column(ground, -0.1, 0.1)
    sheet.rect(MET2, ground - 0.16, bottom, ground + 0.16, 0.16)
    sheet.edge_pin("vssa", ground - PIN / 2, bottom, ground + PIN / 2, bottom + PIN, "bottom")
    sheet.via1_column(supply, 2.62, 2.82)
    sheet.rect(MET2, supply - 0.16, 2.56, supply + 0.16, top)
    sheet.edge_pin("vdda", supply - PIN / 2, top - PIN, supply + PIN / 2, top, "top")

    return sheet.finish(lib)


# ============================================================================
# mdac1_array: capacitor array and switches
# ============================================================================

ARRAY    = "mdac1_array"
PITCH_X  = 14.5                   # unit columns
PITCH_Y  = 15.5                   # unit rows
TRUNK    = 7.75                   # summing-node trunk, middle of the row gap
TRUNK_W  = 1.2
TAB_Y    = 4.0                    # via on a plate's met3 tab
CHANNEL  = 0.8                    # channel pitch
TRACK_W  = 0.4
BAND     = 1.2                    # pin line pitch
STUB_W   = 0.2
WIDE_W   = 0.6                    # reference, vcm and supply lines in the pin band
RING_GAP = 1.4                    # between device rings
MAIN_Y   = 23.0                   # first main-channel track
JOG      = 0.7                    # summing-node jog under the switch row
DITHER_X = 76.0
DITHER_Y = 12.0

# One row, P above its trunk and N below; C1, C2, P and N share one centroid.
UNITS = [("c2", "p"), ("c2", "n"), ("c1a", "n"), ("c1a", "p"),
         ("c1b", "p"), ("c1b", "n"), ("c2", "n"), ("c2", "p")]
DITHER = ["c1857", "c2689", "c3865"]

MAIN  = ["vssa", "c2", "c1a", "c1b", "d0", "d1", "d2", "vcm",
         "ref+", "ref-", "outn", "vdda", "fb", "outp"]
GATES = ["phse", "phseb", "csamp", "csampb", "gdp", "gdpb", "gdz", "gdzb", "gdn", "gdnb",
         "pha", "phab", "gd0", "gd0b", "gd1", "gd1b", "gd2", "gd2b", "phs", "phsb"]
SIDED = ["c1a", "c1b", "c2", "fb", "outp", "outn"]
WIDE  = ["vssa", "vdda", "vcm", "refp", "refn"]
BOTH  = WIDE + GATES
P_ONLY = {"outp", "outn", "phs", "phsb"}

# Switch row, same in both halves: cell, left contact, gate, right contact, tap side.
# "top" is the summing node; its riser passes between the first two.
SWITCHES = [
    ("n4",   "vcm",  "phse",   "top",  -1),
    "riser",
    ("p8",   "top",  "phseb",  "vcm",  +1),
    ("n2",   "c1a",  "csamp",  "ref+", +1),
    ("p4",   "c1a",  "csampb", "ref+", +1),
    ("n4",   "c1a",  "gdp",    "ref+", +1),
    ("p8",   "c1a",  "gdpb",   "ref+", +1),
    ("n4",   "c1a",  "gdz",    "vcm",  +1),
    ("p8",   "c1a",  "gdzb",   "vcm",  +1),
    ("n4",   "c1a",  "gdn",    "ref-", +1),
    ("p8",   "c1a",  "gdnb",   "ref-", +1),
    ("n2",   "c1b",  "csamp",  "vcm",  +1),
    ("p4",   "c1b",  "csampb", "vcm",  +1),
    ("n4",   "c1b",  "gdp",    "ref+", +1),
    ("p8",   "c1b",  "gdpb",   "ref+", +1),
    ("n4",   "c1b",  "gdz",    "vcm",  +1),
    ("p8",   "c1b",  "gdzb",   "vcm",  +1),
    ("n4",   "c1b",  "gdn",    "ref-", +1),
    ("p8",   "c1b",  "gdnb",   "ref-", +1),
] + [device for k in range(3) for device in [
    ("n042", f"d{k}", f"gd{k}",  "ref+", +1),
    ("p084", f"d{k}", f"gd{k}b", "ref+", +1),
    ("n042", f"d{k}", f"gd{k}b", "vcm",  +1),
    ("p084", f"d{k}", f"gd{k}",  "vcm",  +1),
]] + [
    ("n2",   "c2",   "csamp",  "vcm",  +1),
    ("p4",   "c2",   "csampb", "vcm",  +1),
    ("n8",   "c2",   "pha",    "fb",   +1),
    ("p16",  "c2",   "phab",   "fb",   +1),
    ("n2",   "outp", "phs",    "outn", +1),
    ("p4",   "outp", "phsb",   "outn", +1),
]


def net_names(side):
    """Net of each role in one half; the N half takes the references crossed."""
    table = {role: role + side for role in ["c1a", "c1b", "c2", "fb", "d0", "d1", "d2"]}
    table["top"] = "sum" + side
    table["ref+"], table["ref-"] = ("refp", "refn") if side == "p" else ("refn", "refp")
    return table


def column_x(i):
    return (i - 3.5) * PITCH_X


def array_devices(lib, generated):
    """The array's devices by short name; each MIM also gets a dummy variant."""
    prefix = ARRAY + "_"
    source = {c.name: c for c in gdstk.read_gds(str(generated)).cells}
    cells = {}
    for name in (n for n in DEVICES if n.startswith(prefix)):
        key = name[len(prefix):]
        cell = source[name]
        cell.filter([BOUND])
        if DEVICES[name][0] == MIM:
            # The generator lifts the bottom plate to met4 beside the top plate. Dummies
            # keep that via and short it to the top plate; active units lose it.
            cells[key + "_dummy"] = cell.copy(name + "_dummy")
            edge = boxes(cell, CAPM)[0][1][0]
            for polygon in list(cell.polygons):
                if ((polygon.layer, polygon.datatype) in (VIA3, MET4)
                        and polygon.bounding_box()[0][0] > edge):
                    cell.remove(polygon)
        cells[key] = cell
    for cell in cells.values():
        lib.add(cell)
    return cells


def contacts(cell):
    """Source/drain columns, gate pad and tap strip of a generated MOSFET."""
    strips = boxes(cell, MET1)
    tap = min(strips, key=lambda b: b[0][1])
    gate = max(strips, key=lambda b: b[1][1])
    left, right = sorted((b for b in strips if b not in (tap, gate)), key=lambda b: b[0][0])
    return {"left":  ((left[0][0] + left[1][0]) / 2, left[0][1]),
            "right": ((right[0][0] + right[1][0]) / 2, right[0][1]),
            "gate":  (0.0, (gate[0][1] + gate[1][1]) / 2),
            "tap":   (tap[1][0] - 0.13, (tap[0][1] + tap[1][1]) / 2)}


class ArraySheet(Sheet):
    """Rectangles given in the P half; half("n") mirrors them into the N half."""

    def half(self, side):
        self.sign = 1 if side == "p" else -1

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (x, self.sign * y), x_reflection=self.sign < 0))

    def wire(self, layer, x0, y0, x1, y1, width):
        if x0 == x1:
            self.rect(layer, x0 - width / 2, y0, x1 + width / 2, y1)
        else:
            self.rect(layer, x0, y0 - width / 2, x1, y1 + width / 2)

    def via1(self, x, y, wide=False):
        self.via(1, x, y, (0.32, 0.26) if wide else (0.26, 0.32), (0.26, 0.32))

    def via2(self, x, y, width=0.3):
        self.via(2, x, y, (0.28, 0.37), (0.4, 0.4), max(1, int((width - 0.2) / 0.4 + 1e-6) + 1))

    def stack(self, x, y):
        # met3 pad at 0.6 um for the met3 minimum area
        self.via(3, x, y, (0.6, 0.6), (0.4, 0.4))
        self.via2(x, y)


class Channel:
    """Horizontal met3 tracks, one per net, met2 stubs landing by via2."""

    def __init__(self, sheet, names, y0):
        self.sheet = sheet
        self.y = {name: y0 + i * CHANNEL for i, name in enumerate(names)}
        self.span = {}

    def join(self, name, x, y_from, width=STUB_W):
        y = self.y[name]
        self.sheet.wire(MET2, x, y_from, x, y, width)
        self.sheet.via2(x, y, width)
        low, high = self.span.get(name, (x, x))
        self.span[name] = (min(low, x), max(high, x))

    def draw(self):
        for name, (low, high) in self.span.items():
            self.sheet.wire(MET3, low - 0.25, self.y[name], high + 0.25, self.y[name], TRACK_W)


class ArrayPlan:

    def __init__(self, lib, devices):
        self.devices = devices
        self.cell = lib.new_cell(ARRAY)
        self.sheet = ArraySheet(self.cell)
        self.risers = {"p": [], "n": []}

        unit = devices["c11"]
        capm = boxes(unit, CAPM)[0]
        m3 = boxes(unit, MET3)[0]
        self.shift = -(capm[0][0] + capm[1][0]) / 2         # capm centred on its column
        self.plate_top = max(b[1][1] for b in boxes(unit, MET4))
        self.plate_left = self.shift + m3[0][0]
        self.plate_right = self.shift + m3[1][0]
        self.tab_x = self.shift + (capm[1][0] + 0.2 + m3[1][0]) / 2
        self.m4_right = self.shift + max(b[1][0] for b in boxes(unit, MET4))

    def build(self):
        self.draw_ring()
        self.draw_units()
        self.draw_dither()
        self.place_switches()
        self.channels = {side: self.draw_half(side) for side in "pn"}
        pins = self.draw_band()

        # P and N tracks of a role run the same length, so C2 and its feedback path match
        for p_channel, n_channel in zip(self.channels["p"], self.channels["n"]):
            for role in set(p_channel.span) & set(n_channel.span):
                (a, b), (c, d) = p_channel.span[role], n_channel.span[role]
                p_channel.span[role] = n_channel.span[role] = (min(a, c), max(b, d))
        for side, (main, gates) in self.channels.items():
            self.sheet.half(side)
            main.draw()
            gates.draw()
        return self.cell, self.label(pins)

    def draw_ring(self):
        sheet = self.sheet
        ring = [(i, row) for row in (-1, 1) for i in range(-1, 9)] + [(-1, 0), (8, 0)]
        for i, row in ring:
            x, y = column_x(i), row * PITCH_Y
            self.cell.add(gdstk.Reference(self.devices["c11_dummy"], (x + self.shift, y)))
            sheet.rect(MET4, x + self.m4_right - 0.2, y - 1, x + self.m4_right + 1.5, y + 1)
        for row in (-1, 1):
            for i in range(-1, 8):
                sheet.rect(MET3, column_x(i) + self.plate_right - 0.01, row * PITCH_Y - 1,
                           column_x(i + 1) + self.plate_left + 0.01, row * PITCH_Y + 1)

        # end dummies through the corners, west one to P and east one to N
        for side, i in (("p", -1), ("n", 8)):
            sheet.half(side)
            x = column_x(i) + self.tab_x
            sheet.via2(x, TAB_Y)
            sheet.via2(x, PITCH_Y - TAB_Y)
            sheet.wire(MET2, x, TAB_Y, x, PITCH_Y - TAB_Y, STUB_W)
            self.risers[side].append(("vssa", x, PITCH_Y - TAB_Y))

    def draw_units(self):
        sheet = self.sheet
        for i, (role, side) in enumerate(UNITS):
            sheet.half(side)
            x = column_x(i)
            sheet.place(self.devices["c11"], x + self.shift, 0)
            sheet.rect(MET4, x - 1, self.plate_top - 0.2, x + 1, TRUNK)
            sheet.via2(x + self.tab_x, TAB_Y)
            self.risers[side].append((role, x + self.tab_x, TAB_Y))

    def draw_dither(self):
        sheet = self.sheet
        x = DITHER_X
        for k, key in enumerate(DITHER):
            cap = self.devices[key]
            capm, m3, m4 = boxes(cap, CAPM)[0], boxes(cap, MET3)[0], boxes(cap, MET4)[0]
            origin = x - m3[0][0]
            centre = origin + (m4[0][0] + m4[1][0]) / 2
            tab = origin + (capm[1][0] + 0.2 + m3[1][0]) / 2
            for side in "pn":
                sheet.half(side)
                sheet.place(cap, origin, DITHER_Y)
                sheet.rect(MET4, centre - 0.5, DITHER_Y + m4[0][1] + 0.2, centre + 0.5, TRUNK)
                sheet.via2(tab, DITHER_Y)
                self.risers[side].append((f"d{k}", tab, DITHER_Y))
            self.dither_end = origin + m3[1][0]
            x = self.dither_end + 3.0

    def place_switches(self):
        """Walk the row west to east, stepping over the risers from the plates."""
        blocked = [x for side in "pn" for _, x, _ in self.risers[side]]
        self.west = column_x(-1) + self.plate_left - 6.0
        x = self.west
        self.row = []
        for entry in SWITCHES:
            if entry == "riser":
                self.riser_x = x + 0.4
                x += 1.2
                continue
            (x0, _), (x1, _) = self.devices[entry[0]].bounding_box()
            while any(x - x0 - 1.6 < b < x - x0 + 1.6 for b in blocked):
                x += 0.2
            self.row.append((entry, x - x0))
            x += x1 - x0 + RING_GAP
        self.row_end = x

        heights = [self.devices[entry[0]].bounding_box() for entry, _ in self.row]
        self.row_y = MAIN_Y + len(MAIN) * CHANNEL + 1.2
        self.gate_y = self.row_y + max(y1 - y0 for (_, y0), (_, y1) in heights) + 1.5
        self.height = self.gate_y + len(GATES) * CHANNEL + 1.0

    def draw_half(self, side):
        sheet = self.sheet
        sheet.half(side)
        main = Channel(sheet, MAIN, MAIN_Y)
        gates = Channel(sheet, GATES, self.gate_y)
        for role, x, y in self.risers[side]:
            main.join(role, x, y)

        jog = self.row_y - JOG
        for (key, left, gate, right, tap_side), centre in self.row:
            if side == "n" and gate in P_ONLY:
                continue
            device = self.devices[key]
            ports = contacts(device)
            y = self.row_y - device.bounding_box()[0][1]
            sheet.place(device, centre, y)
            for contact, net in (("left", left), ("right", right)):
                cx, cy = ports[contact]
                x, y_via = centre + cx, y + cy + 0.16
                sheet.via1(x, y_via)
                if net == "top":
                    sheet.wire(MET2, x, y_via, x, jog, STUB_W)
                    sheet.wire(MET2, x, jog, self.riser_x, jog, 0.3)
                else:
                    main.join(net, x, y_via)
            tx, ty = ports["tap"]
            sheet.via1(centre + tap_side * tx, y + ty, wide=True)
            main.join("vssa" if key.startswith("n") else "vdda", centre + tap_side * tx, y + ty)
            gx, gy = ports["gate"]
            sheet.via1(centre + gx, y + gy, wide=True)
            gates.join(gate, centre + gx, y + gy)

        # summing node: trunk, stack at its west end, riser to the switches, pin
        sheet.rect(MET4, self.riser_x - 0.5, TRUNK - TRUNK_W / 2,
                   self.dither_end - 0.5, TRUNK + TRUNK_W / 2)
        sheet.stack(self.riser_x, TRUNK)
        sheet.wire(MET2, self.riser_x, TRUNK, self.riser_x, jog, STUB_W)
        sheet.wire(MET2, self.west - 1.0, TRUNK, self.riser_x, TRUNK, 0.6)
        return main, gates

    def draw_band(self):
        """Vertical met2 lines east of everything, one per net, ending in the pins."""
        sheet = self.sheet
        x0 = max(self.row_end, self.dither_end) + 3.0
        line = {name: x0 + i * BAND for i, name in enumerate(SIDED + BOTH)}
        pins = {}

        # half nets: P pins on the north edge, N pins on the south edge
        for side in "pn":
            sheet.half(side)
            main, _ = self.channels[side]
            names = net_names(side)
            for role in SIDED:
                if side == "n" and role in P_ONLY:
                    continue
                x = line[role]
                main.join(role, x, main.y[role])
                sheet.wire(MET2, x, main.y[role], x, self.height, STUB_W)
                pins[names.get(role, role)] = (x, sheet.sign * self.height)

        # shared nets: one line through both halves, pin on the north edge
        for name in BOTH:
            x = line[name]
            width = WIDE_W if name in WIDE else STUB_W
            low = self.height
            for side in "pn":
                if side == "n" and name in P_ONLY:
                    continue
                sheet.half(side)
                main, gates = self.channels[side]
                role = {net: role for role, net in net_names(side).items()}.get(name, name)
                channel = gates if name in GATES else main
                channel.join(role, x, channel.y[role], width)
                low = min(low, sheet.sign * channel.y[role])
            sheet.half("p")
            sheet.wire(MET2, x, low, x, self.height, width)
            pins[name] = (x, self.height)
        return pins

    def label(self, pins):
        result = {}
        for name, (x, y) in pins.items():
            y0, y1 = (y - 1.0, y) if y > 0 else (y, y + 1.0)
            result[name] = (x - 0.25, y0, x + 0.25, y1)
        for name, sign in (("sump", 1), ("sumn", -1)):
            y = sign * TRUNK
            result[name] = (self.west - 1.0, y - 0.3, self.west - 0.4, y + 0.3)
            self.cell.add(gdstk.Label(name, (0.0, y), layer=TEXT4[0], texttype=TEXT4[1]))
        self.sheet.half("p")
        for name, box in result.items():
            self.sheet.pin(name, MET2, *box)
        return result


def draw_array(lib, generated):
    return ArrayPlan(lib, array_devices(lib, generated)).build()


# ============================================================================
# mdac1: the pieces placed and joined
# ============================================================================

# The array sits at the origin, its P half north. ota1 lies west of it,
# turned a quarter so its centre line runs along x; the bootsw rows lie north
# and south beyond a channel each, the logic row north beside them, and lines
# east of the array carry what both halves share. Ports leave by the east
# edge, and the logic inputs by the north edge.

SUM_X     = -80.0       # summing-node risers, between ota1 and the array
SUM_GAP   = 2.5
BOOT_X    = -115.8
BOOT_STEP = 70.8
LOGIC_X   = 97.0
EDGE_X    = 145.0
SHARED    = {"vssa": 137.2, "vdda": 138.7, "pd": 140.0, "samp": 140.6,
             "phs": 141.8, "phsb": 142.4, "vcm": 143.0}
POWER     = ("vssa", "vdda")

# fixed rows: frame y, width; the routed rows lie beyond them
ROWS      = {"sum":    (72.6, 0.4),
             "shield": (73.6, 0.4),
             "outn":   (75.0, 0.4),
             "outp":   (76.2, 0.4),
             "vssa":   (78.0, 1.2),
             "vdda":   (79.6, 1.2)}
ROUTED_Y  = 81.0
ROW_PITCH = 0.8
NEAR      = 0.6

# bootsw left-edge feeds: riser offset west of the cell, pin
FEEDS     = [(0.5, "in"), (1.0, "vdda"), (1.5, "pd"), (2.0, "phi1")]
FEED_NET  = {"vdda": "vdda", "pd": "pd", "phi1": "samp"}

LOGIC_OUT   = ["vssa", "samp", "csamp", "csampb", "gdp", "gdpb", "gdz", "gdzb",
               "gdn", "gdnb", "gd0", "gd0b", "gd1", "gd1b", "gd2", "gd2b"]
LOGIC_PORTS = ["cal", "dp", "dz", "dn", "dith0", "dith1", "dith2"]
NORTH_PORTS = ["fbp", "vcm", "refp", "refn", "phse", "phseb", "pha", "phab", "phs", "phsb",
               "inp", "pd"]
SOUTH_PORTS = ["fbn", "inn", "bias"]
NORTH_FIXED = ["outn", "outp", "vssa", "vdda"]


class Mdac(ArraySheet):

    def __init__(self, lib):
        super().__init__(lib.new_cell("mdac1"))
        self.lib = lib

    def vline(self, x, y0, y1, width=0.3):
        self.rect(MET2, x - width / 2, y0, x + width / 2, y1)

    def build(self):
        lib = self.lib
        generated = devices()
        array, self.array_pins = draw_array(lib, generated)
        ota, ota_pins, probes = draw_ota1(lib)
        self.boot, self.boot_pins = draw_bootsw(lib, generated)
        self.logic, self.logic_pins = draw_logic(lib)

        self.cell.add(gdstk.Reference(array, (0, 0)))
        (ota_x0, ota_y0), (ota_x1, _) = ota.bounding_box()
        self.ota_x = snap(SUM_X - SUM_GAP + ota_y0)
        # ota1's inp and inn pins at the same distance from the array axis
        self.ota_y = snap(-(ota_x0 + ota_x1) / 2)
        self.cell.add(gdstk.Reference(ota, (self.ota_x, self.ota_y), rotation=math.pi / 2))
        self.ota_end = {1: snap(self.ota_y + ota_x1), -1: snap(ota_x0 + self.ota_y)}
        assert abs(self.ota_end[1] + self.ota_end[-1]) < 0.01
        self.ota_pin = {net: snap(self.ota_x - (y0 + y1) / 2)
                        for net, (_, y0, _, y1) in ota_pins.items()}
        self.array_edge = array.bounding_box()[1][1]

        rows = {sign: self.half(sign) for sign in (1, -1)}

        # shared lines east of the array, joining the rows of both halves
        self.sign = 1
        for net, x in SHARED.items():
            width = 1.0 if net in POWER else 0.3
            north, south = rows[1][net][0], rows[-1][net][0]
            self.vline(x, -south, self.vdda_top if net == "vdda" else north, width)
            self.via2(x, north, width)
            self.via2(x, -south, width)

        # ota1's inner nets, labelled so a bench can find them after extraction
        for net, (u, v) in probes.items():
            x, y = self.ota_x - v, self.ota_y + u
            self.rect(MET2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            self.label(net, TEXT2, x, y)
        return self.cell

    # ------------------------------------------------------------------------
    # One half: channel, bootsw row and, north, the logic row
    # ------------------------------------------------------------------------

    def half(self, sign):
        self.sign = sign
        side = "p" if sign > 0 else "n"
        below, above, fixed = [], [], {}
        ota_end = self.ota_end[sign] * sign

        # summing node, the same in both halves up to ota1's pin
        sum_net = "sum" + side
        sum_pin = self.ota_pin["inn" if sign > 0 else "inp"]
        y = ROWS["sum"][0]
        self.rect(MET2, SUM_X - 0.15, TRUNK - 0.15, self.array_pins[sum_net][0] + 0.3, TRUNK + 0.15)
        self.rect(MET3, sum_pin - 0.2, y - 0.2, SUM_X + 0.2, y + 0.2)
        for x, y_from in ((SUM_X, TRUNK), (sum_pin, ota_end - 0.5)):
            self.vline(x, y_from, y)
            self.via2(x, y)
        self.label(sum_net, TEXT3, (SUM_X + sum_pin) / 2, y)

        # array pins on this edge
        for net, box in self.array_pins.items():
            if not net.startswith("sum") and sign * box[1] > 0:
                width = WIDE_W if net in WIDE else 0.3
                below.append((middle(box)[0], net, self.array_edge - 0.5, width))

        # ota1 end facing this channel, rails included
        if sign > 0:
            ends = {"outn": "outn", "outp": "outp", "phi2": "pha", "phi2b": "phab"}
        else:
            ends = {"phi1b": "phsb", "pd": "pd", "phi1": "phs", "vcm": "vcm", "bias": "bias"}
        for pin, net in ends.items():
            below.append((self.ota_pin[pin], net, ota_end - 0.5, 0.3))
        for net in POWER:
            below.append((self.ota_pin[net], net, ota_end - 0.5, 1.0))
            fixed[net] = ROWS[net]
        if sign > 0:
            fixed["outn"], fixed["outp"] = ROWS["outn"], ROWS["outp"]

            # The output pair sees ground at the same spacing on both sides: a
            # shield row under outn matches the ground row over outp. It runs
            # on over the sump row, which would couple to the outputs.
            y, width = ROWS["shield"]
            self.rect(MET3, sum_pin - 1.0, y - width / 2, SHARED["vssa"] + 0.7, y + width / 2)
            self.via2(middle(self.array_pins["vssa"])[0], y, WIDE_W)
            self.via2(SHARED["vssa"], y, 1.0)

        # drops from the bootsw row and the logic row: x, net, rise above the row
        boots = [BOOT_X + k * BOOT_STEP for k in range(3)]
        outs = ["c1a" + side, "c1b" + side, "c2" + side]
        bp = self.boot_pins
        for k, x in enumerate(boots):
            above.append((x + middle(bp["out"])[0], outs[k], 0.4))
            above.append((x + middle(bp["vssa"])[0], "vssa", 0.25))
            for offset, pin in FEEDS:
                above.append((x - offset, FEED_NET.get(pin, "in" + side), middle(bp[pin])[1]))
        lp = self.logic_pins
        if sign > 0:
            for net in LOGIC_OUT:
                above.append((LOGIC_X + middle(lp[net])[0], net, 0.3))
            above += [(LOGIC_X - 1.5, "phs", 8.2), (LOGIC_X - 2.3, "pha", 9.0)]
        ports = NORTH_PORTS if sign > 0 else SOUTH_PORTS

        # routed rows, row 0 next to the cells
        routed_below = [(x, n) for x, n, _, _ in below if n not in fixed]
        routed_below += [(SHARED[n], n) for n in SHARED if n not in fixed]
        routed_above = [(x, n) for x, n, _ in above if n not in fixed]
        track, span, count = route(routed_above, routed_below,
                                   [(EDGE_X - 0.2, net) for net in ports], NEAR)
        row = {net: (snap(ROUTED_Y + ROW_PITCH * (count - 1 - t)), 0.4) for net, t in track.items()}
        row.update(fixed)
        boot_y = snap(ROUTED_Y + ROW_PITCH * (count - 1) + 1.7)
        for net, (lo, hi) in span.items():
            y = row[net][0]
            self.rect(MET3, lo, y - 0.2, hi, y + 0.2)
        for net, (y, width) in fixed.items():
            xs = [x for x, n, _, _ in below if n == net] + [x for x, n, _ in above if n == net]
            xs += [SHARED[net]] if net in SHARED else []
            margin = 0.7 if net in POWER else 0.2
            hi = EDGE_X if sign > 0 and net in NORTH_FIXED else max(xs) + margin
            self.rect(MET3, min(xs) - margin, y - width / 2, hi, y + width / 2)

        # risers and drops
        for x, net, y_from, width in below:
            self.vline(x, y_from, row[net][0], width)
            self.via2(x, row[net][0], width)
        for x, net, rise in above:
            self.vline(x, row[net][0], boot_y + rise)
            self.via2(x, row[net][0])

        # bootsw row
        for x in boots:
            self.cell.add(gdstk.Reference(self.boot, (x, sign * boot_y), x_reflection=sign < 0))
            for offset, pin in FEEDS:
                box = bp[pin]
                half = 0.5 if pin == "in" else 0.25
                y = boot_y + middle(box)[1]
                self.rect(MET2, x - offset - 0.15, y - half, x + box[0] + 0.3, y + half)

        # logic row, inputs up to the north edge, phs and pha over it to their drops
        if sign > 0:
            top = boot_y + 16.2
            self.cell.add(gdstk.Reference(self.logic, (LOGIC_X, snap(boot_y + 1.16))))
            pin_top = boot_y + 1.16 + lp["cal"][3]
            for net in LOGIC_PORTS:
                x = LOGIC_X + middle(lp[net])[0]
                self.rect(MET2, x - 0.25, pin_top - 0.3, x + 0.25, top)
                self.pin(net, MET2, x - 0.25, top - 1.0, x + 0.25, top)
            jogs = [("phs", LOGIC_X - 1.5, 8.2), ("pha", LOGIC_X - 2.3, 9.0),
                    ("vdda", SHARED["vdda"], 8.2)]
            for net, x_to, rise in jogs:
                x = LOGIC_X + middle(lp[net])[0]
                y = boot_y + rise
                self.vline(x, pin_top - 0.3, y)
                self.via2(x, y)
                self.via2(x_to, y)
                self.rect(MET3, x, y - 0.2, x_to, y + 0.2)
            self.vdda_top = boot_y + 8.2

        # ports on the east edge
        for net in ports + (NORTH_FIXED if sign > 0 else []):
            y, width = row[net]
            self.pin(net, MET3, EDGE_X - 1.0, y - width / 2, EDGE_X, y + width / 2)
        return row


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("mdac1", unit=1e-6, precision=1e-9)
    cell = Mdac(lib).build()
    out = BUILD / "mdac1.gds"
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}  ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}), {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
