#!/usr/bin/env python3
# ==============================================================================
# cores.py: gdstk layout of the LNA cores and bias
# ==============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT  = Path(__file__).resolve().parents[1]
OUT   = ROOT / "build/gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
METAL1, VIA1, METAL2, VIA2, METAL3 = 8, 19, 10, 29, 30
VIA3, METAL4, VIA4, METAL5         = 49, 50, 66, 67
TOPVIA1, TOPMETAL1                 = 125, 126
GATPOLY, CONT, NWELL               = 5, 6, 31
PIN_TEXT                           = 25
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]

VIA    = 0.19           # Via1 to Via4
PITCH  = 0.48           # via pitch that clears the array spacing of 0.29
TRACK  = 0.6            # default track width
GAP    = 1.0            # track to track


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer))


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# PCells come from the kit's KLayout library through layout/pcells.py, which
# runs under the kit's Python, one device at a time.
class Kit:
    def __init__(self):
        self.specs = {}
        self.cells = {}

    def want(self, cell, **params):
        key = cell + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p").replace("&", "")
        self.specs[key] = (cell, params)
        return key

    def make(self):
        folder = OUT / "pcells"
        wanted = [key for key in self.specs if key not in self.cells]
        args = [f"{key}={self.specs[key][0]}:" + ",".join(f"{k}={v}" for k, v in self.specs[key][1].items())
                for key in wanted if not (folder / f"{key}.gds").exists()]
        if args:
            python = os.environ.get("PYTHON_EXE", "python3")
            subprocess.run([python, str(ROOT / "layout/pcells.py"), str(folder), *args], check=True)
        for key in wanted:
            library = gdstk.read_gds(str(folder / f"{key}.gds"))
            self.cells[key] = next(c for c in library.cells if c.name == key)

    def __getitem__(self, key):
        return self.cells[key]


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
def via(cell, x, y, bottom, top, nx=1, ny=1):
    """Via array from metal index bottom to top (1 = Metal1, 5 = Metal5)."""
    x, y = snap(x), snap(y)
    wx = (nx - 1) * PITCH + VIA
    wy = (ny - 1) * PITCH + VIA
    for level in range(bottom, top + 1):
        rect(cell, METALS[level - 1], x - wx / 2 - 0.1, y - wy / 2 - 0.1, x + wx / 2 + 0.1, y + wy / 2 + 0.1)
    for level in range(bottom, top):
        for i in range(nx):
            for j in range(ny):
                cx = x - wx / 2 + VIA / 2 + i * PITCH
                cy = y - wy / 2 + VIA / 2 + j * PITCH
                rect(cell, VIAS[level - 1], cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)


def top_via(cell, x, y, bottom=2):
    """TopMetal1 landing of 2 by 2 TopVia1 on a Metal5 pad, stacked down to metal bottom."""
    x, y = snap(x), snap(y)
    rect(cell, TOPMETAL1, x - 1.1, y - 1.1, x + 1.1, y + 1.1)
    rect(cell, METAL5, x - 0.9, y - 0.9, x + 0.9, y + 0.9)
    for dx in (-0.42, 0.42):
        for dy in (-0.42, 0.42):
            rect(cell, TOPVIA1, x + dx - 0.21, y + dy - 0.21, x + dx + 0.21, y + dy + 0.21)
    via(cell, x, y, bottom, 5, 3, 3)


def pin(cell, name, layer, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=layer, texttype=PIN_TEXT))


class Net:
    """One Metal3 track, with stubs up or down to its taps."""

    def __init__(self, cell, name, y, width=TRACK):
        self.cell, self.name, self.y, self.width = cell, name, y, width
        self.xs = []

    def stub(self, x, y, width=0.4, landing=2, layer=2):
        """A stub on Metal2 or Metal4 from a landing at (x, y) to the track, with its vias."""
        x = snap(x)
        rect(self.cell, METALS[layer - 1], x - width / 2, y, x + width / 2, self.y)
        nx = max(1, int((width - VIA - 0.2) / PITCH) + 1)
        via(self.cell, x, self.y, min(3, layer), max(3, layer), nx, 1)
        if landing != layer:
            via(self.cell, x, y, min(landing, layer), max(landing, layer), nx, 1)
        self.xs.append((x, width))

    def edge(self, x):
        """The track runs to the cell edge at x, where its port is labelled."""
        self.xs.append((x, 0))
        pin(self.cell, self.name, METAL3, x, self.y)

    def draw(self):
        left  = min(x - w / 2 for x, w in self.xs) - 0.15
        right = max(x + w / 2 for x, w in self.xs) + 0.15
        rect(self.cell, METAL3, left, self.y - self.width / 2, right, self.y + self.width / 2)


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
# Devices sit in rows, each row left to right on one baseline. A terminal
# reaches the channel above its row ("T") on a Metal2 stub or the channel
# below ("B") on a Metal4 stub, so the stubs of two rows never meet in the
# channel between them. Each channel holds one Metal3 track for every net
# tapped there. A net with tracks in several channels is joined by a Metal4
# spine beside the rows, and each port is labelled where its track meets the
# left ("L") or right ("R") edge.
SPACE = 2.0             # device to device
WIDE  = {"rf": 0.5, "power": 2.0, "bias": 0.5}
STUB  = {"rf": 0.6, "power": 2.0, "bias": 0.4}
RPPD_SPACE = 0.18       # rppd PCell's default poly space between segments


class Row:
    def __init__(self, name, kit, kinds):
        self.cell = gdstk.Cell(name)
        self.kit, self.kinds = kit, kinds
        self.x = 0.0
        self.top, self.bottom = 0.0, 0.0
        self.strap = 0.0        # end of the last npn13G2's emitter strap
        self.taps = []          # (net, side, x, y, width, landing metal)
        self.leads = []         # (net, x, y0, y1): Metal2 from the left edge to x

    def place(self, key, x, y, rotation=0):
        self.cell.add(gdstk.Reference(self.kit[key], (snap(x), snap(y)), rotation=rotation))

    def box(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, x0, y0, x1, y1)

    def span(self, low, high):
        self.bottom = min(self.bottom, low)
        self.top = max(self.top, high)

    def tap(self, net, side, x, y, width=None, landing=2):
        width = width or STUB[self.kinds.get(net, "bias")]
        self.taps.append((net, side, snap(x), snap(y), width, landing))

    # npn13G2 PCell: origin on the first emitter, collector strip above, base
    # strip below, emitters tied on Metal2 between them and led out to the right.
    # With lead = True, base and emitter also run straight to the left edge on
    # wide Metal2, with no via, where the input coils attach.
    def npn(self, key, nx, c, b, e, e_side, lead=False):
        x0 = snap(self.x + 3.35)
        self.place(key, x0, 0)
        if lead:
            self.box(METAL2, x0 - 1.3, -1.35, x0 - 0.9, -1.05)
            self.box(METAL2, x0 - 1.3, -0.785, x0 - 0.9, 0.77)
            self.leads += [(b, x0 - 1.3, -3.0, -1.05), (e, x0 - 1.3, -0.785, 2.4)]
        right = 1.85 * nx - 0.925
        for y, net, side, (ylo, yhi) in ((1.24, c, "T", (1.045, 1.435)), (-1.2, b, "B", (-1.35, -1.05))):
            self.box(METAL1, x0 - 0.9, ylo, x0 + right - 0.05, yhi)
            self.box(METAL2, x0 - 0.9, ylo, x0 + right - 0.05, yhi)
            count = int((right + 0.85 - VIA - 0.1) / PITCH) + 1
            for i in range(count):
                cx = x0 - 0.9 + 0.05 + VIA / 2 + i * PITCH
                self.box(VIA1, cx - VIA / 2, y - VIA / 2, cx + VIA / 2, y + VIA / 2)
            self.tap(net, side, x0 + (right - 0.925) / 2, y, 0.6)
        ex = snap(x0 + right + 1.2)
        self.strap = ex
        self.box(METAL2, x0 + right - 0.1, -0.785, ex + 0.5, 0.77)
        if e_side:
            self.tap(e, e_side, ex, 0, 0.8)
        self.span(-3.33, 3.78)
        self.x = x0 + max(5.55, right + 1.75) + SPACE

    # rppd PCell standing upright, segments of length l side by side. With an
    # even number of bends one contact is below and one above; with an odd
    # number both are below, or both above when the PCell is turned over. With
    # lead = "T" (or "B") an unbent resistor's lower (or upper) contact is led
    # round its body on Metal1, so both ends reach the same channel.
    def res(self, key, w, l, low, high, b=0, lead=""):
        pitch = w + RPPD_SPACE
        wide = b * pitch + w
        x0 = snap(self.x + (1.0 if lead else 0.2))
        count = max(1, int((w - 0.06 - VIA - 0.2) / PITCH) + 1)
        width = 0.4 if b or lead else (None if w < 1 else min(w, 2.0))
        ends = [(x0 + w / 2, -0.28, low), (x0 + b * pitch + w / 2, l + 0.28 if b % 2 == 0 else -0.28, high)]
        if b % 2 and lead == "T":
            self.place(key, x0 + wide, l, rotation=math.pi)
            ends = [(x0 + wide - x + x0, l - y, net) for x, y, net in ends]
        else:
            self.place(key, x0, 0)
        if lead == "T" and b == 0:
            self.box(METAL1, x0 - 0.8, -0.43, x0 + w - 0.02, -0.13)
            self.box(METAL1, x0 - 0.8, -0.43, x0 - 0.4, l + 1.2)
            ends[0] = (x0 - 0.6, l + 1.0, low)
        if lead == "B" and b == 0:
            self.box(METAL1, x0 - 0.8, l + 0.13, x0 + w - 0.02, l + 0.43)
            self.box(METAL1, x0 - 0.8, -1.2, x0 - 0.4, l + 0.43)
            ends[1] = (x0 - 0.6, -1.0, high)
        for x, y, net in ends:
            via(self.cell, x, y, 1, 2, count if abs(y + 0.28) < 0.01 or abs(y - l - 0.28) < 0.01 else 1, 1)
            self.tap(net, "T" if y > 0 else "B", x, y, width)
        self.span(-1.4 if lead == "B" else -0.65, l + 1.4)
        self.x = x0 + wide + 0.2 + SPACE

    # cap_cmim PCell: bottom plate on Metal5, top plate on TopMetal1. Each plate
    # leaves by a tab to a via stack above ("T") or below ("B") the cap.
    def cap(self, key, w, top, top_side, bottom, bottom_side):
        x0 = snap(self.x + 0.6)
        self.place(key, x0, 0)
        xt, xb = snap(x0 + w / 4), snap(x0 + 3 * w / 4)
        if w < 6:
            xt, xb = snap(x0 + w / 2 - 1.45), snap(x0 + w / 2 + 1.45)
        yt = w + 2.2 if top_side == "T" else -2.2
        self.box(TOPMETAL1, xt - 1.1, min(yt, w / 2), xt + 1.1, max(yt, w / 2))
        top_via(self.cell, xt, yt, 5)
        self.tap(top, top_side, xt, yt, landing=5)
        yb = w + 1.6 if bottom_side == "T" else -1.6
        self.box(METAL5, xb - 1.0, min(yb, w / 2), xb + 1.0, max(yb, w / 2))
        self.tap(bottom, bottom_side, xb, yb, landing=5)
        self.span(-3.4, w + 3.4)
        self.x = x0 + w + 0.6 + SPACE + (2.0 if w < 6 else 0)

    # Bypass cap_cmim beside the npn13G2 just placed, centred on the row. Its top
    # plate reaches that device's emitter strap straight across on TopMetal1,
    # so the emitter is grounded at RF without a detour through a channel.
    def bypass(self, key, w, bottom, bottom_side):
        x0 = snap(max(self.x, self.strap + 2.2) + 1.2)
        y0 = snap(-w / 2)
        self.place(key, x0, y0)
        xt = snap(x0 - 2.2)
        self.box(TOPMETAL1, xt, -1.1, x0 + 2.0, 1.1)
        top_via(self.cell, xt, 0)
        self.box(METAL2, self.strap - 0.5, -0.75, xt, 0.75)
        xb = snap(x0 + w / 2)
        yb = w / 2 + 1.6 if bottom_side == "T" else -w / 2 - 1.6
        self.box(METAL5, xb - 1.0, min(yb, 0), xb + 1.0, max(yb, 0))
        self.tap(bottom, bottom_side, xb, yb, landing=5)
        self.span(y0 - 3.4, y0 + w + 3.4)
        self.x = x0 + w + 0.6 + SPACE

    # sg13_hv_pmos PCell with source and bulk on vdd: sources join a Metal1 bar
    # above, tied to an ntap1 strip in the same well; drains join a bar below;
    # the gate fingers join a poly bar below the channel, contacted at its right.
    def pmos(self, key, ng, fw, drain, gate, source="vdd"):
        x0 = snap(self.x + 0.8)
        self.place(key, x0, 0)
        strips = [x0 + 0.07 + 1.38 * k for k in range(ng + 1)]
        right = strips[-1] + 0.16
        drains = strips[1::2]
        for k, x in enumerate(strips):
            if k % 2 == 0:
                self.box(METAL1, x, fw, x + 0.16, fw + 0.9)
            else:
                self.box(METAL1, x, -1.2, x + 0.16, 0)
        self.box(METAL1, x0 + 0.07, fw + 0.6, right, fw + 0.9)
        self.box(METAL1, drains[0], -1.2, drains[-1] + 0.16, -0.9)
        xd = snap((drains[0] + drains[-1] + 0.16) / 2)
        via(self.cell, xd, -1.05, 1, 2)
        self.tap(drain, "B", xd, -1.05)

        self.box(GATPOLY, x0 + 0.34, -0.5, right + 0.9, -0.18)
        xg = snap(right + 0.6)
        self.box(CONT, xg - 0.08, -0.42, xg + 0.08, -0.26)
        self.box(METAL1, xg - 0.2, -0.6, xg + 0.2, -0.08)
        via(self.cell, xg, -0.34, 1, 2)
        self.tap(gate, "B", xg, -0.34)

        well = self.kit.want("ntap1", w=f"{right - x0 + 0.6:.2f}u", l="0.78u", Calculate="w&l")
        self.kit.make()
        self.place(well, x0, fw + 1.4)
        self.box(METAL1, x0 + 0.07, fw + 0.6, x0 + 0.5, fw + 1.6)
        self.box(NWELL, x0 - 0.62, -0.62, right + 1.3, fw + 2.42)
        via(self.cell, (x0 + right) / 2, fw + 1.8, 1, 2)
        self.tap(source, "T", (x0 + right) / 2, fw + 1.8)
        self.span(-1.3, fw + 2.5)
        self.x = right + 1.3 + SPACE


class Floor:
    def __init__(self, name, kit, kinds):
        self.name, self.kit, self.kinds = name, kit, kinds
        self.cell = gdstk.Cell(name)

    def width_of(self, net):
        return WIDE[self.kinds.get(net, "bias")]

    def build(self, rows, channels, pins):
        self.kit.make()
        drawn = []
        for index, devices in enumerate(rows):
            row = Row(f"{self.name}_row{index}", self.kit, self.kinds)
            for kind, key, *args in devices:
                getattr(row, kind)(key, *args)
            drawn.append(row)

        # With no channel order given, each channel takes its nets in the order
        # the rows tap them.
        if channels is None:
            channels = [[] for _ in range(len(rows) + 1)]
            for index, row in enumerate(drawn):
                for net, side, *rest in row.taps:
                    channel = channels[index + 1 if side == "T" else index]
                    if net not in channel:
                        channel.append(net)

        # Channels and rows stacked from the bottom
        levels, base = {}, []
        y = 0.0
        for index in range(len(rows) + 1):
            y += 1.0
            for net in channels[index]:
                levels[net, index] = y + self.width_of(net) / 2
                y += self.width_of(net) + GAP
            y += 1.0
            if index < len(rows):
                base.append(snap(y - drawn[index].bottom))
                y = base[-1] + drawn[index].top
        height = y

        # Spines for nets tapped in several channels
        width = max(row.x for row in drawn)
        used = {}
        for (net, index) in levels:
            used.setdefault(net, []).append(index)
        middle = {}
        for row in drawn:
            for net, side, x, *rest in row.taps:
                middle.setdefault(net, []).append(x)
        spines, count = {}, {"L": 0, "R": 0}
        for net, indices in used.items():
            if len(indices) > 1 and net != "vss":
                centre = sum(middle[net]) / len(middle[net])
                side = pins.get(net, "L" if centre < width / 2 else "R")
                count[side] += 1
                spines[net] = -1.0 - 1.2 * count[side] if side == "L" else width + 1.0 + 1.2 * count[side]
        left = snap(-1.0 - 1.2 * count["L"] - 3.0)
        right = snap(width + 1.0 + 1.2 * count["R"] + 3.0)

        # Rows, stubs, tracks, spines and ports
        for row, y0 in zip(drawn, base):
            self.cell.add(gdstk.Reference(row.cell, (0, y0)))
        tracks = {key: Net(self.cell, key[0], level, self.width_of(key[0])) for key, level in levels.items()}
        for index, (row, y0) in enumerate(zip(drawn, base)):
            for net, side, x, y, w, landing in row.taps:
                key = (net, index + 1 if side == "T" else index)
                if key not in tracks:
                    sys.exit(f"cores: {self.name}: net {net} has no track in channel {key[1]}")
                tracks[key].stub(x, y0 + y, w, landing, 2 if side == "T" else 4)
        for net, x in spines.items():
            ys = [levels[net, index] for index in used[net]]
            rect(self.cell, METAL4, x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
            for index in used[net]:
                via(self.cell, x, levels[net, index], 3, 4)
                tracks[net, index].xs.append((x, 0.6))
        for row, y0 in zip(drawn, base):
            for net, x, low, high in row.leads:
                rect(self.cell, METAL2, left + 0.5, y0 + low, x, y0 + high)
                pin(self.cell, net, METAL2, left + 1.0, y0 + (low + high) / 2)
        for net, side in pins.items():
            index = min(used[net])
            tracks[net, index].edge(left + 1.0 if side == "L" else right - 1.0)
        for (net, index), track in tracks.items():
            if not track.xs:
                continue
            if net == "vss":
                track.xs += [(left + 0.75, 1.2), (right - 0.75, 1.2)]
            track.draw()
        self.frame(left, 0.0 - 3.0, right, height + 3.0, [levels[key] for key in levels if key[0] == "vss"],
                   self.width_of("vss"))
        return (right - left) * (height + 6.0)

    def frame(self, x0, y0, x1, y1, vss_tracks, vss_width):
        """ptap1 strips and a Metal1 ring round the cell, tied to the vss tracks."""
        across = self.kit.want("ptap1", w=f"{x1 - x0:.2f}u", l="0.78u", Calculate="w&l")
        upward = self.kit.want("ptap1", w="0.78u", l=f"{y1 - y0 - 4.0:.2f}u", Calculate="w&l")
        self.kit.make()
        for key, x, y in ((across, x0, y0 + 0.36), (across, x0, y1 - 1.14),
                          (upward, x0 + 0.36, y0 + 2.0), (upward, x1 - 1.14, y0 + 2.0)):
            self.cell.add(gdstk.Reference(self.kit[key], (snap(x), snap(y))))
        for a, b, c, d in ((x0, y0, x1, y0 + 1.5), (x0, y1 - 1.5, x1, y1),
                           (x0, y0, x0 + 1.5, y1), (x1 - 1.5, y0, x1, y1)):
            rect(self.cell, METAL1, a, b, c, d)
        pin(self.cell, "vss", METAL1, x0 + 0.75, (y0 + y1) / 2)
        rows = max(1, int((vss_width - VIA - 0.2) / PITCH) + 1)
        for track in vss_tracks:
            for x in (x0 + 0.75, x1 - 0.75):
                via(self.cell, x, track, 1, 3, 1, rows)


def draw(name, kit, kinds, rows, channels, pins):
    floor = Floor(name, kit, kinds)
    area = floor.build(rows, channels, pins)
    return floor.cell, area


# ------------------------------------------------------------------------------
# LNA stages
# ------------------------------------------------------------------------------
# The transistors sit at the ends of the low row, next to the edges where
# their coils attach, so the RF tracks stay short. Qb's bypass sits beside its
# emitter. The decoupling capacitors fill the high row, on nodes that are
# grounded at RF.
LNA = {"in": "rf", "bx": "rf", "ba": "rf", "ea": "rf", "ca": "rf", "eb": "rf", "bi": "rf",
       "bb": "rf", "cb": "rf", "out": "rf", "vdd": "power", "vst": "power", "vss": "power"}


def lna1_core(kit):
    want = kit.want
    low = [
        ("npn", want("npn13G2", Nx=4), 4, "ca", "ba", "ea", "", True),
        ("res", want("rppd", w="0.5u", l="3.6u", b=0), 0.5, 3.6, "ba", "nla"),
        ("cap", want("cmim", w="5.48u", l="5.48u"), 5.48, "ca", "T", "bi", "B"),
        ("res", want("rppd", w="1u", l="5.26u", b=0), 1, 5.26, "ca", "eb", 0, "T"),
        ("res", want("rppd", w="0.5u", l="3.6u", b=0), 0.5, 3.6, "vbl", "nla"),
        ("res", want("rppd", w="20u", l="1.3u", b=0), 20, 1.3, "vdd", "vst"),
        ("res", want("rppd", w="0.5u", l="3.6u", b=0), 0.5, 3.6, "vbu", "nlb"),
        ("res", want("rppd", w="2u", l="3.58u", b=0), 2, 3.58, "vst", "cb", 0, "T"),
        ("cap", want("cmim", w="6.32u", l="6.32u"), 6.32, "cb", "T", "out", "T"),
        ("res", want("rppd", w="0.5u", l="3.6u", b=0), 0.5, 3.6, "bb", "nlb"),
        ("npn", want("npn13G2", Nx=2), 2, "cb", "bb", "eb", "T"),
        ("bypass", want("cmim", w="16.28u", l="16.28u"), 16.28, "vss", "B"),
    ]
    high = [
        ("cap", want("cmim", w="13.27u", l="13.27u"), 13.27, "in", "B", "bx", "B"),
        ("cap", want("cmim", w="11.5u", l="11.5u"), 11.5, "nla", "B", "vss", "B"),
        ("cap", want("cmim", w="30u", l="30u"), 30, "vst", "B", "vss", "B"),
        ("cap", want("cmim", w="11.5u", l="11.5u"), 11.5, "nlb", "B", "vss", "B"),
        ("cap", want("cmim", w="36.46u", l="36.46u"), 36.46, "vbu", "B", "vss", "B"),
    ]
    channels = [["vss", "vdd", "bi", "vbu", "bb", "vbl", "ba"],
                ["ca", "nla", "cb", "eb", "out", "nlb", "in", "vbu", "bx", "vst", "vss"],
                []]
    pins = {"in": "L", "bx": "L", "ca": "L", "bi": "L", "vbl": "L",
            "vdd": "R", "vst": "R", "vbu": "R", "bb": "R", "eb": "R", "cb": "R", "out": "R"}
    return draw("lna1_core", kit, LNA, [low, high], channels, pins)


def lna2_core(kit):
    want = kit.want
    low = [
        ("npn", want("npn13G2", Nx=4), 4, "ca", "ba", "ea", "", True),
        ("res", want("rppd", w="0.5u", l="3.6u", b=0), 0.5, 3.6, "ba", "nla"),
        ("cap", want("cmim", w="4.47u", l="4.47u"), 4.47, "ca", "T", "bi", "B"),
        ("res", want("rppd", w="2u", l="3.58u", b=0), 2, 3.58, "ca", "eb", 0, "T"),
        ("res", want("rppd", w="0.5u", l="3.6u", b=0), 0.5, 3.6, "vbl", "nla"),
        ("res", want("rppd", w="20u", l="1.3u", b=0), 20, 1.3, "vdd", "vst"),
        ("res", want("rppd", w="0.5u", l="3.6u", b=0), 0.5, 3.6, "vbu", "nlb"),
        ("res", want("rppd", w="5.4u", l="0.81u", b=0), 5.4, 0.81, "vss", "out"),
        ("cap", want("cmim", w="7.07u", l="7.07u"), 7.07, "cb", "T", "out", "T"),
        ("res", want("rppd", w="1u", l="1.27u", b=0), 1, 1.27, "bb", "bi", 0, "B"),
        ("res", want("rppd", w="0.5u", l="3.6u", b=0), 0.5, 3.6, "bb", "nlb"),
        ("npn", want("npn13G2", Nx=2), 2, "cb", "bb", "eb", "T"),
        ("bypass", want("cmim", w="16.33u", l="16.33u"), 16.33, "vss", "B"),
    ]
    high = [
        ("cap", want("cmim", w="11.5u", l="11.5u"), 11.5, "nla", "B", "vss", "B"),
        ("cap", want("cmim", w="30u", l="30u"), 30, "vst", "B", "vss", "B"),
        ("cap", want("cmim", w="11.5u", l="11.5u"), 11.5, "nlb", "B", "vss", "B"),
        ("cap", want("cmim", w="36.46u", l="36.46u"), 36.46, "vbu", "B", "vss", "B"),
    ]
    channels = [["vss", "vdd", "bi", "vbu", "bb", "vbl", "ba"],
                ["ca", "nla", "cb", "eb", "out", "nlb", "vbu", "vst", "vss"],
                []]
    pins = {"ca": "L", "bi": "R", "vbl": "L",
            "vdd": "R", "vst": "R", "vbu": "R", "bb": "R", "eb": "R", "cb": "R", "out": "R"}
    return draw("lna2_core", kit, LNA, [low, high], channels, pins)


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------
# The core's nine units form one common-centroid row, the lone diode in the
# middle and a dummy at each end. The PMOS mirror pair is interdigitated finger
# by finger, with its copies beside it. Long resistors and loop capacitors
# share the top row.
BIAS = {"vdd": "power", "vss": "power"}


def bias(kit):
    want = kit.want

    def q(c, b, e, side="B"):
        return ("npn", want("npn13G2", Nx=1), 1, c, b, e, side)

    def r(w, l, low, high, b=0, lead=""):
        return ("res", want("rppd", w=f"{w}u", l=f"{l}u", b=b), w, l, low, high, b, lead)

    def cap(size, top, bottom):
        return ("cap", want("cmim", w=f"{size}u", l=f"{size}u"), size, top, "B", bottom, "B")

    def p(w, drain, gate, ng=1):
        return ("pmos", want("pmosHV", w=f"{w}u", l="1u", ng=ng), ng, w / ng, drain, gate)

    dummy = q("vss", "vss", "vss")
    core = [dummy] + [q("gate", "base", "core_e")] * 4 + [q("base", "base", "vss")] \
        + [q("gate", "base", "core_e")] * 4 + [dummy]
    start = [r(2, 4.8, "core_e", "vss"),
             q("ctat_top", "ctat_top", "ctat_mid"), q("ctat_mid", "ctat_mid", "vss"),
             q("ctat_g", "ctat_top", "ctat_e")]
    references = [
        r(0.5, 7.6, "ref1_c", "ref1_q"), q("ref1_q", "ref1_b", "ref1_e"), r(1, 6.75, "ref1_e", "vss"),
        q("help1_c", "ref1_c", "vbl1"),
        r(0.5, 7.6, "ref2_c", "ref2_q"), q("ref2_q", "ref2_b", "ref2_e"), r(1, 6.92, "ref2_e", "vss"),
        q("help2_c", "ref2_c", "vbl2"),
        r(0.5, 15.2, "buf_c", "buf_q"), q("buf_q", "vbuf", "buf_e"), q("helpf_c", "buf_c", "vbuf"),
        q("vdd", "rep_b", "rep_e"), r(0.5, 4.56, "rep_e", "sense"),
        q("sense", "sink_b", "sink_e"), q("sink_b", "sink_b", "sinkr_e"), r(0.5, 12.92, "sink_e", "vss"),
        q("load", "sense", "tail1"), r(0.5, 18.96, "tail1", "tail"),
        r(0.5, 18.96, "tail2", "tail"), q("drive", "half", "tail2"),
        r(0.5, 20, "miller", "vbu"),
    ]
    mirrors = [p(8.8, "base", "gate"), p(8.8, "gate", "gate")] * 3 + [
        p(10, "ref1_c", "gate"), p(10, "ref2_c", "gate"), p(5, "buf_c", "gate"), p(6.4, "iref_mix", "gate"),
        p(2.55, "sink_b", "gate"), p(3.2, "ctat_top", "gate"),
        p(5, "ctat_g", "ctat_g"), p(6, "ref1_c", "ctat_g"), p(6, "ref2_c", "ctat_g"),
        p(2.5, "buf_c", "ctat_g"), p(1.25, "sink_b", "ctat_g"),
        p(8, "load", "load"), p(8, "drive", "load"), p(80, "vbu", "drive", 8),
        p(6.4, "start", "gate"), p(1, "start_e", "start")]
    passives = [
        r(0.5, 79.4, "start", "vss", 5), r(0.5, 38.2, "start_e", "base"), r(0.5, 47, "ctat_e", "vss", 1),
        r(0.5, 38.2, "help1_c", "vdd"), r(0.5, 84.1, "vbl1", "vss", 1), r(0.5, 66.4, "vbl1", "ref1_b", 9),
        cap(10, "vbl1", "ref1_b"), cap(27, "ref1_c", "vss"),
        r(0.5, 38.2, "help2_c", "vdd"), r(0.5, 84.1, "vbl2", "vss", 1), r(0.5, 66.4, "vbl2", "ref2_b", 9),
        cap(10, "vbl2", "ref2_b"), cap(27, "ref2_c", "vss"),
        r(0.5, 38.2, "helpf_c", "vdd"), r(0.5, 86.0, "vbuf", "vss", 1), r(1, 41.8, "buf_e", "vss"),
        cap(24, "buf_c", "vss"),
        r(0.5, 79.4, "vdd", "half", 5), r(0.5, 79.4, "half", "vss", 5), r(0.5, 81.0, "vbu", "rep_b", 19),
        cap(10, "vbu", "rep_b"), r(0.5, 66.7, "vbu", "vss", 5), r(0.5, 38.2, "tail", "vss"),
        r(0.5, 42.4, "sinkr_e", "vss"), cap(42, "drive", "miller"),
    ]
    rows = [core + start, references, mirrors, passives]

    pins = {"vbl1": "L", "vbl2": "L", "vbu": "L", "vbuf": "R", "iref_mix": "R", "vdd": "R"}
    return draw("bias", kit, BIAS, rows, None, pins)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    OUT.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    for make in (lna1_core, lna2_core, bias):
        cell, area = make(kit)
        library = gdstk.Library("bagnar", unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(str(OUT / f"{cell.name}.gds"))
        print(f"{cell.name}: {area:.0f} um2")


if __name__ == "__main__":
    main()
