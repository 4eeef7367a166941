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
            # The kit's PCell library writes and deletes fixed names in the
            # temporary folder, so two builds at once break each other.
            scratch = OUT / "tmp"
            scratch.mkdir(parents=True, exist_ok=True)
            environment = dict(os.environ, TMPDIR=str(scratch))
            subprocess.run([python, str(ROOT / "layout/pcells.py"), str(folder), *args], check=True, env=environment)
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
        self.stubs = []

    def stub(self, x, y, width=0.4, landing=2, layer=2):
        """A stub on Metal2 or Metal4 from a landing at (x, y) to the track, with its vias."""
        x = snap(x)
        rect(self.cell, METALS[layer - 1], x - width / 2, y, x + width / 2, self.y)
        nx = max(1, int((width - VIA - 0.2) / PITCH) + 1)
        via(self.cell, x, self.y, min(3, layer), max(3, layer), nx, 1)
        if landing != layer:
            via(self.cell, x, y, min(landing, layer), max(landing, layer), nx, 1)
        self.xs.append((x, width))
        self.stubs.append((x, abs(self.y - y), width, layer, landing, nx))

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
        self.tracks = tracks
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
    return floor.cell, area, floor


# ------------------------------------------------------------------------------
# LNA stages
# ------------------------------------------------------------------------------
# Each stage is one band between two rows of pins. Qa sits with its collector
# down and Qb with its collector up, their emitters facing the bypass between
# them, so every terminal reaches its pin on the nearest edge through a via
# tower. Coil pairs sit side by side: bx ba ea vss cb vst along the top edge,
# ca eb bi bb out vdd along the bottom. Decoupling fills the rest of the band.
LEVEL = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1}
LEVEL_NAME = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
CUT = {1: (VIA1, "Via1"), 2: (VIA2, "Via2"), 3: (VIA3, "Via3"), 4: (VIA4, "Via4"), 5: (TOPVIA1, "TopVia1")}

BAND   = 23.0       # cell height, pin row to pin row
RING   = 1.5        # Metal1 of the substrate frame
CLEAR  = 0.6        # wide metal to wide metal on Metal1 to Metal5
TCLEAR = 1.64       # TopMetal1 space
TV     = 0.42       # TopVia1 cut, space and TopMetal1 enclosure
SPACE_RF = 2.0      # ground plane back from other nets


def array(cell, layer, box, size, pitch, inset):
    """Cuts filling box less inset, centred; returns their number."""
    x0, y0, x1, y1 = box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset
    if x1 - x0 < size or y1 - y0 < size:
        return 0
    nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
    cx = snap((x0 + x1 - (nx - 1) * pitch) / 2)
    cy = snap((y0 + y1 - (ny - 1) * pitch) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = cx + i * pitch, cy + j * pitch
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return nx * ny


def centre(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


STAGE_MA = 3.8      # stage current at ff_hot


class Path:
    def __init__(self, name, bound, lead=0.0, pin=""):
        self.name, self.bound, self.lead, self.pin = name, bound, lead, pin
        self.segments = []
        self.current = 0.0

    def stage(self):
        """The path carries the stage's DC current."""
        self.current = STAGE_MA
        return self

    def strap(self, layer, length, width):
        self.segments.append(("strap", layer, length, width))
        return self

    def tower(self, counts):
        self.segments += [("cuts", name, count) for name, count in counts]
        return self


class Core:
    def __init__(self, name, kit):
        self.cell = gdstk.Cell(name)
        self.kit = kit
        self.ground = gdstk.Cell(name + "_ground")
        self.keepout = []
        self.paths = []
        self.pins = []

    # Shapes
    def box(self, level, b, cell=None):
        rect(cell or self.cell, LEVEL[level], *b)

    def stack(self, b, bottom, top, top_box=None, cell=None):
        """Metal bottom..top over box b (TopMetal1 over top_box), full via arrays; returns cut counts."""
        cell = cell or self.cell
        top_box = top_box or b
        counts = []
        for level in range(bottom, top + 1):
            self.box(level, top_box if level == 6 else b, cell)
        for level in range(bottom, top):
            layer, name = CUT[level]
            if level < 5:
                count = array(cell, layer, b, VIA, PITCH, 0.1)
            else:
                inner = (max(b[0] + 0.1, top_box[0] + TV), max(b[1] + 0.1, top_box[1] + TV),
                         min(b[2] - 0.1, top_box[2] - TV), min(b[3] - 0.1, top_box[3] - TV))
                count = array(cell, layer, inner, TV, 2 * TV, 0)
            if count < 1:
                sys.exit(f"cores: {self.cell.name}: no {name} cut fits in {b}")
            counts.append((name, count))
        return counts

    def place(self, key, x, y, sx=1, sy=1, keep=True):
        """Kit cell with its origin at (x, y), mirrored in x (sx = -1) and y (sy = -1)."""
        rotation = math.pi if sx < 0 else 0
        reflect = (sx < 0) != (sy < 0)
        self.cell.add(gdstk.Reference(self.kit[key], (snap(x), snap(y)), rotation=rotation, x_reflection=reflect))
        (a, b), (c, d) = self.kit[key].bounding_box()
        if keep:
            self.keepout.append(self.map(x, y, sx, sy, (a, b, c, d)))

    @staticmethod
    def map(x, y, sx, sy, b):
        xs = (x + sx * b[0], x + sx * b[2])
        ys = (y + sy * b[1], y + sy * b[3])
        return (min(xs), min(ys), max(xs), max(ys))

    def plate(self, key, layer):
        """Bounding box of one layer of a kit cell."""
        boxes = [p.bounding_box() for p in self.kit[key].get_polygons(depth=None) if p.layer == layer and p.datatype == 0]
        return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
                max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))

    def label(self, name, level, x, y):
        pin(self.cell, name, LEVEL[level], x, y)
        self.pins.append((name, x, y))

    def path(self, name, bound, lead=0.0, pin=""):
        self.paths.append(Path(name, bound, lead, pin))
        return self.paths[-1]

    # Devices
    def npn(self, key, nx, x0, y0, sx, sy, reach, exit_m5=None, exit_tm1=None, shield=True):
        """npn13G2 with its collector tower on the +y side, base tower on the -y side and
        the emitter plane over the device, led out along +x to reach (local units)."""
        self.place(key, x0, y0, sx, sy)
        left, right = -0.925, 1.85 * nx - 0.925
        tower_left, tower_right = -4.0, right + 1.0
        g = lambda b: self.map(x0, y0, sx, sy, b)

        # With shield, Metal2 stays off the collector pad, whose coupling to
        # the emitter feeds back across the device
        emitter = (left - 0.3, -2.2, right + 0.3, 5.4)
        emitter_top = (left - 0.3, -1.66, right + 0.3, 4.85)
        ecounts = self.stack(g((left - 0.3, -2.2, right + 0.3, 0.8 if shield else 5.4)), 2, 3) \
            + self.stack(g(emitter), 3, 5)
        inner = g((emitter_top[0] + TV, emitter_top[1] + TV, emitter_top[2] - TV, emitter_top[3] - TV))
        tv = array(self.cell, TOPVIA1, inner, TV, 2 * TV, 0)
        self.box(6, g(emitter_top))
        if exit_m5:
            self.box(5, g((right + 0.3, exit_m5[0], reach, exit_m5[1])))
            tv += array(self.cell, TOPVIA1, g((right + 0.3 + 0.1 + TV, max(exit_m5[0], exit_tm1[0]) + TV,
                                               reach - TV, min(exit_m5[1], exit_tm1[1]) - TV)), TV, 2 * TV, 0)
        self.box(6, g((right + 0.3, exit_tm1[0], reach, exit_tm1[1])))
        ecounts.append(("TopVia1", tv))

        collector = (tower_left, 6.0, tower_right, 11.0)
        self.box(1, g((tower_left, 1.02, tower_right, 6.0)))
        self.keepout.append(g((tower_left, 1.02, tower_right, 6.0)))
        ccounts = self.stack(g(collector), 1, 6, g((tower_left, 6.5, tower_right, 11.0)))
        base = (tower_left, -7.8, tower_right, -2.8)
        self.box(1, g((tower_left, -2.8, tower_right, -1.02)))
        bcounts = self.stack(g(base), 1, 6, g((tower_left, -7.8, tower_right, -3.3)))

        width = tower_right - tower_left
        return {
            "e": (ecounts, right - left + 0.6, 5.4 + 2.2),
            "c": (ccounts, width, 6.0 - 1.46),
            "b": (bcounts, width, 2.8 - 1.26),
            "collector": g(collector), "base": g(base), "emitter": g(emitter),
            "collector_top": g((tower_left, 6.5, tower_right, 11.0)), "base_top": g((tower_left, -7.8, tower_right, -3.3)),
            "strip": right - left,
        }

    def res(self, key, x, y, w, l, turn=False):
        """rppd at (x, y); upright its ends are below and above, turned they are left and right.
        Returns the two contact boxes (low or left end first)."""
        if turn:
            # Rotated a quarter turn: body along x from x to x + l
            self.cell.add(gdstk.Reference(self.kit[key], (snap(x + l + 0.0), snap(y)), rotation=math.pi / 2))
            (a, b), (c, d) = self.kit[key].bounding_box()
            self.keepout.append((x + l - d, y + a, x + l - b, y + c))
            ends = [(x + l + 0.13, y + 0.02, x + l + 0.43, y + w - 0.02), (x - 0.43, y + 0.02, x - 0.13, y + w - 0.02)]
            return ends[1], ends[0]
        self.place(key, x, y)
        return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)

    def cap(self, key, x, y):
        """cap_cmim with its MIM's lower left at (x, y); returns the top and bottom plate boxes."""
        self.place(key, x, y, keep=False)
        top = self.plate(key, TOPMETAL1)
        bottom = self.plate(key, METAL5)
        return (x + top[0], y + top[1], x + top[2], y + top[3]), (x + bottom[0], y + bottom[1], x + bottom[2], y + bottom[3])

    def top_tap(self, x, y, bottom=3):
        """TopMetal1 down to a thin metal through four TopVia1 (a decoupling plate's tap)."""
        top_via(self.cell, x, y, bottom)

    def wire(self, level, points, width=0.5):
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            rect(self.cell, LEVEL[level], min(xa, xb) - width / 2, min(ya, yb) - width / 2,
                 max(xa, xb) + width / 2, max(ya, yb) + width / 2)

    def jump(self, x, y, bottom, top, cell=None):
        via(cell or self.cell, x, y, bottom, top)

    # Ground
    def tie(self, b):
        """Metal5 down to the ground plane through full via arrays."""
        return self.stack(b, 1, 5, cell=self.ground)

    def frame(self, width):
        x0, y0, x1, y1 = 0.0, 0.0, width, BAND
        across = self.kit.want("ptap1", w=f"{x1 - x0:.2f}u", l="0.78u", Calculate="w&l")
        upward = self.kit.want("ptap1", w="0.78u", l=f"{y1 - y0 - 4.0:.2f}u", Calculate="w&l")
        self.kit.make()
        for key, x, y in ((across, x0, y0 + 0.36), (across, x0, y1 - 1.14),
                          (upward, x0 + 0.36, y0 + 2.0), (upward, x1 - 1.14, y0 + 2.0)):
            self.ground.add(gdstk.Reference(self.kit[key], (snap(x), snap(y))))
        for a, b, c, d in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                           (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
            rect(self.ground, METAL1, a, b, c, d)
        pin(self.cell, "vss", METAL1, x0 + 0.75, (y0 + y1) / 2)

    def plane(self, width):
        """Metal1 and Metal2 over the whole cell, clear of every other net and device."""
        inside = gdstk.rectangle((0, 0), (width, BAND))
        for layer in (METAL1, METAL2):
            others = [p for p in self.cell.get_polygons(depth=None) if p.layer == layer]
            holes = gdstk.offset(others, SPACE_RF, join="miter") if others else []
            holes += [gdstk.rectangle((b[0] - 0.3, b[1] - 0.3), (b[2] + 0.3, b[3] + 0.3)) for b in self.keepout]
            sheet = gdstk.boolean(inside, holes, "not", layer=layer)
            sheet = gdstk.offset(gdstk.offset(sheet, -0.15), 0.15, layer=layer)
            for polygon in sheet:
                self.ground.add(polygon)
        for polygon in self.ground.polygons:
            self.cell.add(polygon)
        for reference in self.ground.references:
            self.cell.add(reference)


def stage(kit, name, first):
    """One current-reuse stage; first adds the input capacitor, the second stage has the
    base-coil damping and output shunt resistors."""
    want = kit.want
    core = Core(name, kit)
    qa, qb = want("npn13G2", Nx=4), want("npn13G2", Nx=2)
    choke = want("rppd", w="0.5u", l="3.6u", b=0)
    supply = want("rppd", w="20u", l="1.3u", b=0)
    if first:
        coupling, output, bypass = 5.48, 6.32, (23.05, 11.5)
        rca, rcb = (1, 5.26), (2, 3.58)
        cin = want("cmim", w="13.27u", l="13.27u")
    else:
        coupling, output, bypass = 4.47, 7.07, (23.2, 11.5)
        rca, rcb = (2, 3.58), None
    cc = want("cmim", w=f"{coupling}u", l=f"{coupling}u")
    cout = want("cmim", w=f"{output}u", l=f"{output}u")
    cbyp = want("cmim", w=f"{bypass[0]}u", l=f"{bypass[1]}u")
    csup = want("cmim", w="51.14u", l="17.6u")
    cdec = want("cmim", w="11.5u", l="11.5u")
    cvb = want("cmim", w="86.3u", l="15.4u")
    rca_key = want("rppd", w=f"{rca[0]}u", l=f"{rca[1]}u", b=0)
    rcb_key = want("rppd", w=f"{rcb[0]}u", l=f"{rcb[1]}u", b=0) if rcb else None
    rbb_key = None if first else want("rppd", w="1u", l="1.27u", b=0)
    rout_key = None if first else want("rppd", w="5.4u", l="0.81u", b=0)
    kit.make()
    H = BAND
    FEED_Y, FEED_W = 9.0, 0.5   # Metal3 feed from Qb's base choke to the right decoupling

    # ------------------------------------------------------------------
    # Left: vbl feed and its decoupling
    # ------------------------------------------------------------------
    cla_top, cla_bottom = core.cap(cdec, 3.0, 6.0)
    core.tie((cla_bottom[0], 17.8, cla_bottom[2], H - 0.2))
    tap = (cla_top[2] - 1.2, 2.6)
    core.box(6, (tap[0] - 1.1, tap[1], tap[0] + 1.1, cla_top[1] + 1.0))
    core.top_tap(*tap)
    low, high = (centre(end) for end in core.res(choke, 16.4, 6.0, 0.5, 3.6))
    core.jump(*low, 1, 3)
    core.jump(*high, 1, 3)
    core.wire(3, [tap, (17.6, tap[1])])
    core.wire(3, [low, (low[0], tap[1])])
    core.wire(3, [high, (high[0], 12.5), (1.0, 12.5)])
    core.label("vbl", 3, 1.0, 12.5)
    x = 19.0
    if first:
        cin_top, cin_bottom = core.cap(cin, x + 0.6, H - 2.7 - 13.27)
        core.box(6, (cin_top[0], cin_top[3] - 1.0, cin_top[0] + 4.0, H))
        core.box(5, (cin_bottom[2] - 4.0, cin_bottom[3] - 1.0, cin_bottom[2], H))
        core.label("in", 6, cin_top[0] + 2.0, H - 0.5)
        core.label("bx", 5, cin_bottom[2] - 2.0, H - 0.5)
        core.path("in, cin top plate to pin", 0.5, H - cin_top[3], "in").strap("TopMetal1", H - cin_top[3], 4.0)
        core.path("bx, cin bottom plate to pin", 0.5, H - cin_bottom[3], "bx").strap("Metal5", H - cin_bottom[3], 4.0)
        x = cin_top[2] + TCLEAR + 4.0
    else:
        x = 27.5

    # ------------------------------------------------------------------
    # Qa, collector down, emitter led right then up to ea
    # ------------------------------------------------------------------
    xa, ya = snap(x), 13.1
    column = (xa + 7.475 + TCLEAR, xa + 7.475 + TCLEAR + 4.0)
    a = core.npn(qa, 4, xa, ya, 1, -1, column[1] - xa, exit_m5=(-2.2, 3.8), exit_tm1=(-1.66, 3.55))
    core.box(6, (column[0], 9.55, column[1], H))
    core.label("ea", 6, (column[0] + column[1]) / 2, H - 0.5)
    lead_e = (column[0] + column[1]) / 2 - (xa + 6.475) + H - ya
    counts, width, length = a["e"]
    core.path("ea, Qa emitter to pin", 0.3, lead_e, "ea").stage().strap("Metal2", 2.2, width).tower(counts) \
        .strap("TopMetal1", column[0] - (xa + 6.475), 5.2).strap("TopMetal1", H - ya, column[1] - column[0])
    counts, width, length = a["b"]
    core.box(6, (a["base_top"][0], a["base_top"][3], a["base_top"][2], H))
    core.label("ba", 6, xa + 1.75, H - 0.5)
    core.path("ba, Qa base to pin", 0.3, H - (ya + 1.14), "ba").strap("Metal1", length + 2.5, width).tower(counts) \
        .strap("TopMetal1", H - a["base_top"][1] - 2.5, width)
    counts, width, length = a["c"]
    core.box(6, (a["collector_top"][0], 0.0, a["collector_top"][2], a["collector_top"][1]))
    core.label("ca", 6, xa + 1.75, 0.5)
    core.path("ca, Qa collector to pin", 0.5, ya - 1.24, "ca").stage().strap("Metal1", length + 2.5, width).tower(counts) \
        .strap("TopMetal1", a["collector"][1] + 2.5, width)

    # Qa base feed, left of the base tower under the input capacitor
    feed = core.res(choke, xa - 4.0 - 0.43 - 3.6 - 0.13, 18.2, 0.5, 3.6, turn=True)
    core.box(1, (feed[1][0], feed[1][1], xa - 3.9, feed[1][3]))
    nla = centre(feed[0])
    core.jump(*nla, 1, 3)
    core.wire(3, [nla, (17.6, nla[1]), (17.6, 2.6)])

    # ------------------------------------------------------------------
    # Interstage capacitor right of Qa's collector tower, bi led right on Metal5
    # ------------------------------------------------------------------
    cc_x = xa + 7.475 + CLEAR + 0.6 + 0.02
    cc_top, cc_bottom = core.cap(cc, cc_x, 2.6)
    core.box(6, (a["collector_top"][2] - 0.5, cc_top[1], cc_top[0] + 0.5, a["collector_top"][3]))
    bi_end = xa + 26.0
    core.box(5, (cc_bottom[2] - 0.5, 0.3, bi_end, 4.8))
    core.box(5, (bi_end - 3.0, 0.0, bi_end, 4.8))
    core.label("bi", 5, bi_end - 1.5, 0.5)
    core.path("ca, Qa collector to cc", 0.5, 0.0).strap("Metal1", length + 2.5, width).tower(counts) \
        .strap("TopMetal1", cc_top[0] - a["collector_top"][2] + 1.0, 4.0)
    core.path("bi, cc bottom plate to pin", 0.5, bi_end - 1.5 - cc_bottom[2] + 2.5, "bi") \
        .strap("Metal5", bi_end - 1.5 - cc_bottom[2], 4.5)

    # Damping resistor from ca to eb, under cc
    damp = core.res(rca_key, a["collector"][2] + 0.43, 3.2, rca[0], rca[1], turn=True)
    core.box(1, (a["collector"][2] - 0.2, damp[0][1], damp[0][2], damp[0][3]))
    damp_eb = centre(damp[1])
    core.jump(*damp_eb, 1, 3)

    # ------------------------------------------------------------------
    # Bypass with the common ground point above it
    # ------------------------------------------------------------------
    xb = snap(cc_bottom[2] + CLEAR + 0.6 + 0.02)
    byp_top, byp_bottom = core.cap(cbyp, xb, 6.2)
    ground = (xb + 0.2, 18.0, byp_top[2] - 0.2, H)
    counts = core.tie(ground)
    counts += core.stack(ground, 5, 6, (ground[0], byp_top[3] + TCLEAR, ground[2], H), cell=core.ground)
    core.label("vss", 6, xb + 3.4, H - 0.5)
    core.path("vss, G pin to plane", 0.5, 0.0, "vss").stage().tower(counts[:0:-1])
    core.box(6, (xb + 0.4, 0.0, xb + 5.0, byp_top[1] + 1.0))
    core.label("eb", 6, xb + 2.7, 0.5)

    # ------------------------------------------------------------------
    # Qb, collector up, emitter led left onto the bypass plate
    # ------------------------------------------------------------------
    xq = snap(byp_top[2] + TCLEAR + 3.775 + 0.05)
    yq = 9.9
    reach = xq - byp_top[2] + 1.0
    b = core.npn(qb, 2, xq, yq, -1, 1, reach, exit_tm1=(-1.66, 4.85), shield=False)
    counts, width, length = b["e"]
    core.path("eb, Qb emitter to bypass", 0.5, 0.0).stage().strap("Metal2", 2.2, width).tower(counts) \
        .strap("TopMetal1", 4.0, 6.5)
    core.path("eb, Qb emitter to pin", 0.5, byp_top[1], "eb").stage().strap("Metal2", 2.2, width) \
        .tower(counts).strap("TopMetal1", xq - 2.775 - (xb + 2.7), byp_top[3] - byp_top[1]) \
        .strap("TopMetal1", byp_top[1], 4.6)
    counts, width, length = b["c"]
    core.box(6, (b["collector_top"][0], b["collector_top"][3], b["collector_top"][2], H))
    core.label("cb", 6, xq + 0.1, H - 0.5)
    core.path("cb, Qb collector to pin", 0.5, H - (yq + 1.24), "cb").stage().strap("Metal1", length + 2.5, width) \
        .tower(counts).strap("TopMetal1", H - b["collector_top"][1] - 2.5, width)
    ccounts, cwidth, clength = counts, width, length
    counts, width, length = b["b"]
    core.box(6, (b["base_top"][0], 0.0, b["base_top"][2], b["base_top"][1]))
    core.label("bb", 6, xq + 0.1, 0.5)
    core.path("bb, Qb base to pin", 0.5, yq - 1.14, "bb").strap("Metal1", length + 2.5, width) \
        .tower(counts).strap("TopMetal1", b["base"][3] - 2.5, width)

    # Damping path ca to eb: Metal3 under the bypass, up into Qb's emitter plane
    up = xq - 3.775 - CLEAR - 0.3
    core.wire(3, [damp_eb, (up, damp_eb[1])], 1.0)
    core.jump(up, damp_eb[1], 3, 4)
    core.wire(4, [(up, damp_eb[1]), (up, 10.5)], 1.0)
    core.jump(up, 10.5, 3, 4)
    core.wire(3, [(up, 10.5), (xq - 2.0, 10.5)], 1.0)

    # Qb base feed, right of the base tower
    feed = core.res(choke, b["base"][2] + 0.43 + 0.2, 3.0, 0.5, 3.6, turn=True)
    core.box(1, (b["base"][2] - 0.2, feed[0][1], feed[0][2], feed[0][3]))
    nlb = centre(feed[1])
    core.jump(*nlb, 1, 3)

    # ------------------------------------------------------------------
    # Output capacitor on Qb's collector, out led down on Metal5
    # ------------------------------------------------------------------
    xo = snap(b["collector"][2] + CLEAR + 0.6 + 0.02)
    out_top, out_bottom = core.cap(cout, xo, H - 3.7 - output)
    core.box(6, (b["collector_top"][2] - 0.5, b["collector_top"][1], out_top[0] + 0.5, out_top[3]))
    core.box(5, (out_bottom[0], 0.0, out_bottom[2], out_bottom[1] + 0.5))
    core.label("out", 5, (out_bottom[0] + out_bottom[2]) / 2, 0.5)
    core.path("cb, Qb collector to cout", 0.5, 0.0).strap("Metal1", clength + 2.5, cwidth).tower(ccounts) \
        .strap("TopMetal1", out_top[0] - b["collector_top"][2] + 1.0, 3.0)
    core.path("out, cout bottom plate to pin", 0.5, out_bottom[1], "out") \
        .strap("Metal5", out_bottom[1], out_bottom[2] - out_bottom[0])
    right = out_bottom[2]

    if not first:
        # Output shunt beside the out strap, its ground end into the frame
        # The pad's top stays CLEAR below the Metal3 feed that crosses
        # above it at FEED_Y (rule M3.e asks 0.24 um beside a line over 0.39 um)
        shunt = core.res(rout_key, right + 1.2, 2.6, 5.4, 0.81)
        pad = (shunt[1][0] - 1.0, shunt[1][1], shunt[1][2] + 1.0, FEED_Y - FEED_W / 2 - CLEAR)
        counts = core.stack(pad, 1, 5)
        core.box(5, (right - 1.0, pad[1], pad[2], pad[3]))
        core.path("out, cout to rout", 0.5, 0.0) \
            .strap("Metal5", out_bottom[1] - pad[3], out_bottom[2] - out_bottom[0]) \
            .strap("Metal5", pad[0] - right + 3.0, pad[3] - pad[1]).tower(counts).strap("Metal1", 2.5, 7.36)
        rect(core.ground, METAL1, shunt[0][0], 1.0, shunt[0][2], shunt[0][3])
        right = pad[2] + 1.0

        # Base coil damping from bi to bb
        damp = core.res(rbb_key, xq - 8.0, 2.3, 1, 1.27, turn=True)
        core.box(1, (damp[1][0], damp[1][1], b["base"][0] + 0.2, damp[1][3]))
        end = centre(damp[0])
        core.stack((end[0] - 0.6, end[1] - 0.6, end[0] + 0.6, end[1] + 0.6), 1, 5)
        core.box(5, (bi_end - 0.5, 0.3, end[0] + 0.6, 4.8))
        core.box(5, (end[0] - 0.6, 0.3, end[0] + 0.6, end[1] + 0.6))

    # ------------------------------------------------------------------
    # Stage supply: decoupling, feed resistor, vst beside cb
    # ------------------------------------------------------------------
    xs = snap(right + CLEAR + 0.6 + 0.3)
    sup_top, sup_bottom = core.cap(csup, xs, 2.8)
    core.box(6, (sup_top[0], sup_top[3] - 1.0, sup_top[0] + 4.0, H))
    core.label("vst", 6, sup_top[0] + 2.0, H - 0.5)
    core.tie((sup_top[0] + 6.0, sup_bottom[3] - 0.3, sup_bottom[2], H - 0.2))
    xr = snap(sup_bottom[2] + CLEAR + 0.3)
    feed_low, feed_high = core.res(supply, xr, 14.5, 20, 1.3)
    vst_box = (xr, 9.9, xr + 20.0, feed_low[3])
    vdd_box = (xr, feed_high[1], xr + 20.0, H - RING - CLEAR)
    vst_counts = core.stack(vst_box, 1, 6, (xr, 9.9, xr + 20.0, feed_low[1] - 1.0))
    vdd_counts = core.stack(vdd_box, 1, 5)
    core.box(6, (sup_top[2] - 1.0, 9.9, xr + 20.0, feed_low[1] - 1.0))
    core.box(6, (xr, feed_high[3] + 1.0, xr + 20.0, H))
    tv = array(core.cell, TOPVIA1, (xr + TV, feed_high[3] + 1.0 + TV, xr + 20.0 - TV, H - RING - CLEAR - 0.1), TV, 2 * TV, 0)
    vdd_counts.append(("TopVia1", tv))
    core.label("vdd", 6, xr + 10.0, H - 0.5)
    core.path("vst, rsup to pin", 0.5, 0.0).stage().strap("Metal1", 2.0, 20.0).tower(vst_counts) \
        .strap("TopMetal1", xr - sup_top[2] + 1.0, feed_low[1] - 1.0 - 9.9) \
        .strap("TopMetal1", sup_top[2] - sup_top[0], sup_top[3] - sup_top[1]).strap("TopMetal1", H - sup_top[3], 4.0)
    core.path("vdd, pin to rsup", 0.5, 0.0, "vdd").stage().strap("Metal1", 2.0, 20.0).tower(vdd_counts)
    core.path("vst, csup to pin", 0.5, H - sup_top[3], "vst").strap("TopMetal1", H - sup_top[3], 4.0)

    if rcb_key:
        # Collector damping under cout, from cb across to the vst tower on Metal3
        damp = core.res(rcb_key, b["collector"][2] + 0.43 + 0.2, 17.0, rcb[0], rcb[1], turn=True)
        core.box(1, (b["collector"][2] - 0.2, damp[0][1], damp[0][2], damp[0][3]))
        end = centre(damp[1])
        core.jump(*end, 1, 3)
        core.wire(3, [end, (end[0] + 1.0, end[1])])
        core.jump(end[0] + 1.0, end[1], 3, 4)
        core.wire(4, [(end[0] + 1.0, end[1]), (end[0] + 1.0, 12.0)])
        core.jump(end[0] + 1.0, 12.0, 3, 4)
        core.wire(3, [(end[0] + 1.0, 12.0), (xr + 1.0, 12.0)])

    # ------------------------------------------------------------------
    # Right: vbu feed of Qb and its decoupling
    # ------------------------------------------------------------------
    xd = snap(xr + 20.0 + CLEAR + 1.0)
    clb_top, clb_bottom = core.cap(cdec, xd, 8.2)
    core.tie((clb_bottom[0], clb_bottom[3] - 0.3, clb_bottom[2], H - 0.2))
    core.box(6, (clb_top[0] + 0.5, 4.0, clb_top[0] + 2.7, clb_top[1] + 1.0))
    core.top_tap(clb_top[0] + 1.6, 5.0)
    core.wire(3, [nlb, (nlb[0], FEED_Y), (clb_top[0] + 1.6, FEED_Y), (clb_top[0] + 1.6, 5.0)], FEED_W)
    rb1 = core.res(choke, clb_bottom[2] + CLEAR + 0.5, 3.5, 0.5, 3.6)
    core.jump(rb1[0][0] + 0.23, rb1[0][1] + 0.15, 1, 3)
    core.wire(3, [(clb_top[0] + 1.6, 5.0), (clb_top[0] + 1.6, 3.0), (rb1[0][0] + 0.23, 3.0),
                  (rb1[0][0] + 0.23, rb1[0][1] + 0.15)])
    vbu = (rb1[1][0] + 0.23, rb1[1][1] + 0.15)
    core.jump(*vbu, 1, 3)
    xv = snap(rb1[1][2] + CLEAR + 1.5)
    cvb_top, cvb_bottom = core.cap(cvb, xv, 5.0)
    core.tie((cvb_bottom[0], cvb_bottom[3] - 0.3, cvb_bottom[2], H - 0.2))
    core.box(6, (cvb_top[0] + 0.5, 1.9, cvb_top[0] + 2.7, cvb_top[1] + 1.0))
    core.top_tap(cvb_top[0] + 1.6, 2.8)
    width = snap(cvb_bottom[2] + CLEAR + RING)
    core.wire(3, [vbu, (vbu[0], 10.0), (cvb_top[0] + 1.0, 10.0)])
    core.wire(3, [(cvb_top[0] + 1.6, 2.8), (width - 1.0, 2.8)])
    core.wire(4, [(cvb_top[0] + 1.0, 10.0), (cvb_top[0] + 1.0, 2.8)])
    core.jump(cvb_top[0] + 1.0, 10.0, 3, 4)
    core.label("vbu", 3, width - 1.0, 2.8)

    core.frame(width)
    core.plane(width)
    return core, width * H


def lna1_core(kit):
    core, area = stage(kit, "lna1_core", True)
    return core.cell, area, core


def lna2_core(kit):
    core, area = stage(kit, "lna2_core", False)
    return core.cell, area, core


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
# Path report
# ------------------------------------------------------------------------------
# Resistance of every current and RF path from its drawn straps and cuts, at
# the kit's typical and high-resistance figures, with its lead to the pin.
# build/gds/paths.json carries the same figures to tools/wiring.py.
def report(cores):
    import json
    import wiring

    rows, pins, good = [], {}, True
    for core in cores:
        for item in getattr(core, "paths", []):
            typical = wiring.path(item.segments)
            high = wiring.path(item.segments, "high")
            limit = wiring.current_limit(item.segments)
            ok = typical <= item.bound and item.lead <= 15.0 and limit >= item.current
            good &= ok
            rows.append((core.cell.name, item.name, typical, high, item.bound, item.lead,
                         wiring.lead_ph(item.lead), limit, item.current, "" if ok else "BREAKS"))
            if item.pin:
                pins.setdefault(core.cell.name, {})[item.pin] = {
                    "ohm": round(typical, 4), "ohm_high": round(high, 4),
                    "lead_um": round(item.lead, 2), "lead_ph": round(wiring.lead_ph(item.lead), 2)}
    print(f"{'cell':<10} {'path':<34} {'ohm':>6} {'ss_hot':>6} {'bound':>5} {'lead um':>7} {'pH':>5} "
          f"{'mA max':>6} {'mA':>4}")
    for cell, name, typical, high, bound, lead, ph, limit, current, flag in rows:
        print(f"{cell:<10} {name:<34} {typical:6.3f} {high:6.3f} {bound:5.2f} {lead:7.1f} {ph:5.1f} "
              f"{limit:6.1f} {current:4.1f} {flag}")
    (OUT / "paths.json").write_text(json.dumps(pins, indent=1) + "\n")
    for core in cores:
        good &= matched(core, wiring) if hasattr(core, "tracks") else True
    return good


# Matched taps of the bias: each stub with its vias and the track to the
# common end (the core's emitter resistor, the rightmost tap on core_e, or the
# middle of the track). A spread of IR drop over 1 % of the core's delta-VBE
# (0.54 mV) would move the stage current by 1 %, and counts as out of balance.
MATCHED = [("core emitters", "core_e", 0, 12e-6, "end"), ("core bases", "base", 0, 2e-6, "middle"),
           ("core collectors", "gate", 1, 12e-6, "middle"), ("mirror drains, base", "base", 2, 12e-6, "middle"),
           ("mirror drains, gate", "gate", 2, 12e-6, "middle")]


def matched(floor, wiring):
    good = True
    print(f"\n{'cell':<10} {'matched taps':<22} {'taps':>4} {'least':>6} {'largest':>7} {'mV':>6}")
    for name, net, channel, current, end in MATCHED:
        track = floor.tracks.get((net, channel))
        if track is None or not track.stubs:
            print(f"{floor.cell.name:<10} {name:<22} no track")
            good = False
            continue
        xs = [x for x, *rest in track.stubs]
        anchor = max(xs) if end == "end" else (min(xs) + max(xs)) / 2
        values = []
        for x, length, width, layer, landing, count in track.stubs:
            if end == "end" and x == anchor:
                continue
            segments = [("strap", LEVEL_NAME[layer], length, width), ("cuts", CUT[min(3, layer)][1], count),
                        ("strap", "Metal3", abs(x - anchor), track.width)]
            if landing != layer:
                segments += [("cuts", CUT[level][1], count) for level in range(min(landing, layer), max(landing, layer))]
            values.append(wiring.path(segments))
        offset = (max(values) - min(values)) * current * 1e3
        ok = offset <= 0.54
        good &= ok
        print(f"{floor.cell.name:<10} {name:<22} {len(values):4d} {min(values):6.2f} {max(values):7.2f} "
              f"{offset:6.3f} {'' if ok else 'OUT OF BALANCE'}")
    return good


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    OUT.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    cores = []
    for make in (lna1_core, lna2_core, bias):
        cell, area, *core = make(kit)
        cores += core
        library = gdstk.Library("bagnar", unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(str(OUT / f"{cell.name}.gds"))
        print(f"{cell.name}: {area:.0f} um2")
    if not report(cores):
        sys.exit("cores: a path breaks its bound")


if __name__ == "__main__":
    main()
