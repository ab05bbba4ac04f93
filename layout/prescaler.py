#!/usr/bin/env python3
# Prescaler layout: the CML divide-by-2/3 of circuits/prescaler.spice, drawn with klayout.db
#
# The transistors, rppd resistors and cap_cmim capacitors are the kit's own PCells; the kit
# inverters come from its standard-cell GDS. From the bottom up the block has five bands:
#   vss strap     Metal1 and Metal2 over a ptap row, which ties the substrate all along
#   row N2        the mirror, the replica feed and the tail sources, each tail under the stage it feeds
#   channel B     Metal3 tracks for the tail, hold and bias nets
#   row N1        the latches, the clock amplifier, the converter, the mod gate and the kit inverters
#   channel A     Metal3 tracks for the signal nets, one track a net
#   row P         the latch and clock loads over their own halves, and the PMOS in their wells
#   vdd strap     Metal1 and Metal2, with the wells' ties
#   band          the MIM capacitors and the long rppd of the input bias, above the vdd strap
# Each device's strips and gates drop straight onto their tracks: Metal2 from row N1, Metal4 from
# rows N2 and P, so that drops from either side of a channel never meet; the band drops on Metal5.
# Usage: prescaler.py OUT.gds [--png PICTURE.png]

import argparse
import os
import sys

import klayout.db as db

if "PDK_ROOT" not in os.environ:
    sys.exit("prescaler layout: PDK_ROOT is not set")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
PCELL_PATH = os.path.join(KIT, "libs.tech/klayout/python")
STDCELL_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
sys.path[:0] = [PCELL_PATH, os.path.join(PCELL_PATH, "pycell4klayout-api/source/python")]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUT_ABOVE = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
PORTS = ["inp", "inn", "p0", "mod", "out", "ibias", "vdd", "vss"]

# Heights of the straps, rows and channels (um)
VSS_TOP = 1.6
N2_BOTTOM = 2.2
TRACK_PITCH = 0.6
# Two cuts of 0.19 um at the 0.22 um spacing of Via1 to Via4, which halves a drop's 9 ohm cuts
VIA_PITCH = 0.41
DOUBLE_CUT_HEIGHT = 1.0
B_FIRST = 7.4
N1_TOP = 16.6
A_FIRST = 17.8
P_BOTTOM = 27.3
VDD_BOTTOM = 31.9
VDD_TOP = 33.5
BAND_BOTTOM = 35.0

# Channel tracks, bottom up; nets on one track must not overlap
# In channel A the two sides of each latch output and of the clock never lie side by side, because
# the differential swing counts their coupling twice. A net that is quiet in a division by 2 (q2,
# p0, p0b, vin) or another signal runs between them.
B_TRACKS = ["ibias", "vss", "ta c1 c3", "tc c2 c4", "vrs t1 t2 t3 t4", "pm h1 h2 h3 h4", "s1 s2"]
A_TRACKS = ["q2p", "q1p", "q2n", "q1n", "m1p m2p", "p0", "m1n m2n", "p0b", "ckp", "vin", "ckn",
            "gp en", "pm na", "gn mod", "nb"]


def snap(value):
    return round(value / 0.005) * 0.005


def track_table(first, names):
    return {net: first + TRACK_PITCH * index for index, line in enumerate(names) for net in line.split()}


TRACK_Y = {"A": track_table(A_FIRST, A_TRACKS), "B": track_table(B_FIRST, B_TRACKS)}
TRACK_LINE = {channel: {net: index for index, line in enumerate(names) for net in line.split()}
              for channel, names in (("A", A_TRACKS), ("B", B_TRACKS))}


class Sheet:
    def __init__(self):
        import pya  # noqa: F401  (the kit's PCell code imports it)
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("prescaler")
        self.variants = {}
        self.pins = {"A": {}, "B": {}}
        self.std = db.Layout()
        self.std.read(STDCELL_GDS)

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, x, y))

    def pcell(self, name, params, trans):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.variants[key]
        trans = db.DTrans(trans.rot, trans.is_mirror(), snap(trans.disp.x), snap(trans.disp.y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def stdcell(self, name, x, y):
        if name not in self.variants:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.std.cell(name))
            self.variants[name] = cell
        self.top.insert(db.DCellInstArray(self.variants[name].cell_index(), db.DTrans(x, y)))

    # Cuts and wires

    def cut(self, layer, x, y):
        half = 0.21 if layer == "topvia1" else 0.095
        self.rect(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high, inward=0, double=0):
        """Cuts from metal low to metal high at (x, y); inner pads run 0.72 um along y, toward inward.

        With double at +1 or -1 every level gets a second cut 0.41 um along y that way."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        spots = [y, y + VIA_PITCH * double] if double else [y]
        for metal in levels[:-1]:
            for spot in spots:
                self.cut(CUT_ABOVE[metal], x, spot)
        for metal in (levels[0], levels[-1]):
            half = 0.105 if metal == "m1" else 0.1
            self.rect(metal, x - half, min(spots) - 0.145, x + half, max(spots) + 0.145)
        for metal in levels[1:-1]:
            start = y - 0.36 if inward == 0 else y - 0.145 * inward
            self.rect(metal, x - 0.1, start, x + 0.1, start + 0.72 * (inward or 1))
            if double:
                self.rect(metal, x - 0.1, min(spots) - 0.145, x + 0.1, max(spots) + 0.145)

    def vwire(self, layer, x, y1, y2, width=0.2):
        low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
        self.rect(layer, x - width / 2, low, x + width / 2, high)

    def hwire(self, layer, y, x1, x2, width=0.3):
        self.rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def second_cut(self, x, y, layer, left, right):
        """Add a cut beside a drop's landing along its track, where no other wire on the drop's metal is near."""
        cut = "via2" if layer == "m2" else "via3"
        index = self.layout.layer(*LAYERS[layer])
        for side in sorted((1, -1), key=lambda side: abs(x + side * VIA_PITCH - (left + right) / 2)):
            spot = x + side * VIA_PITCH
            if not left + 0.1 <= spot <= right - 0.1:
                continue
            low, high = min(x, spot) - 0.1, max(x, spot) + 0.1
            near = db.DBox(low - 0.21, y - 0.355, high + 0.21, y + 0.355)
            others = [shape for shape in self.top.begin_shapes_rec_overlapping(index, near)
                      if not shape.shape().dbox.transformed(shape.dtrans()).contains(db.DPoint(x, y))]
            if others:
                continue
            self.cut(cut, spot, y)
            self.rect(layer, low, y - 0.145, high, y + 0.145)
            return

    def pin(self, channel, net, x, layer):
        """Land a stub of layer on the track of net, and return the track's y."""
        if net not in TRACK_Y[channel]:
            raise SystemExit(f"prescaler layout: {net} has no track in channel {channel}")
        self.pins[channel].setdefault(net, []).append((x, layer))
        return TRACK_Y[channel][net]

    def tracks(self):
        for channel, nets in self.pins.items():
            spans = {}
            for net, landings in nets.items():
                y = TRACK_Y[channel][net]
                xs = [x for x, _ in landings]
                left, right = min(xs) - 0.3, max(xs) + 0.3
                spans.setdefault(TRACK_LINE[channel][net], []).append((left, right, net))
                self.hwire("m3", y, left, right)
                for x, layer in landings:
                    self.stack(x, y, "m3", layer) if layer != "m2" else self.cut("via2", x, y)
                    if layer in ("m2", "m4"):
                        self.second_cut(x, y, layer, left, right)
            for line in spans.values():
                line.sort()
                for (_, right, net), (left, _, other) in zip(line, line[1:]):
                    if left - right < 0.4:
                        raise SystemExit(f"prescaler layout: {net} and {other} overlap on channel {channel}")


class Row:
    def __init__(self, edge, gate_up, toward, away, layer, supply_edge=None):
        self.edge, self.gate_up, self.toward, self.away = edge, gate_up, toward, away
        self.layer, self.supply_edge = layer, supply_edge


N1 = Row(N1_TOP, True, "A", "B", "m2")
N2 = Row(N2_BOTTOM, True, "B", "vss", "m4", VSS_TOP)
P = Row(P_BOTTOM, False, "A", "vdd", "m4", VDD_BOTTOM)


def mosfet(sheet, row, x, model, w, l, ng, drain, gate, source):
    """Draw one kit MOSFET with joined gates and a stub per strip; return its right edge."""
    height = round(w / ng, 3)
    pitch = l + 0.38
    bottom = row.edge - height if row is N1 else row.edge
    top = bottom + height
    params = {"model": model, "w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
    cellname = "nmos" if model.endswith("nmos") else "pmos"
    trans = db.DTrans(x, bottom) if row.gate_up else db.DTrans(db.DTrans.M0, x, top)
    sheet.pcell(cellname, params, trans)

    strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
    fingers = [x + 0.15 + pitch / 2 + k * pitch for k in range(ng)]
    sign = 1 if row.gate_up else -1
    gate_edge, away_edge = (top, bottom) if row.gate_up else (bottom, top)

    # Send each strip to its channel or strap
    free = []
    for k, strip in enumerate(strips):
        net = source if k % 2 == 0 else drain
        if net == row.away:
            sheet.rect("m1", strip - 0.08, away_edge, strip + 0.08, row.supply_edge)
            free.append(strip)
            continue
        if net in TRACK_Y[row.toward]:
            channel, y = row.toward, gate_edge - sign * 0.145
        elif row.away in TRACK_Y and net in TRACK_Y[row.away]:
            channel, y = row.away, away_edge + sign * 0.145
            free.append(strip)
        else:
            raise SystemExit(f"prescaler layout: {net} has no route from its row")
        target = sheet.pin(channel, net, strip, row.layer)
        inward = -1 if y > (bottom + top) / 2 else 1
        double = inward if height >= DOUBLE_CUT_HEIGHT else 0
        if row.layer == "m2":
            sheet.stack(strip, y, "m1", "m2", double=double)
        else:
            sheet.stack(strip, y, "m1", "m4", inward, double)
        sheet.vwire(row.layer, strip, y, target)

    # Join the gates beside the channel side
    centre = (strips[0] + strips[-1]) / 2
    slot = min(free, key=lambda strip: abs(strip - centre)) if free else strips[-1] + 0.51
    # Row N1 gates take a second row of contacts, which halves the 15 ohm of each finger's contact
    rows = 2 if row.layer == "m2" else 1
    near, far = gate_edge + sign * 0.18, gate_edge + sign * (0.54 + 0.34 * (rows - 1))
    sheet.rect("poly", fingers[0] - 0.15, near, fingers[-1] + 0.15, far)
    for finger in fingers:
        for level in range(rows):
            low = 0.28 + 0.34 * level
            sheet.rect("cont", finger - 0.08, gate_edge + sign * low, finger + 0.08, gate_edge + sign * (low + 0.16))
    left, right = min(fingers[0] - 0.08, slot - 0.145), max(fingers[-1] + 0.08, slot + 0.145)
    sheet.rect("m1", left, gate_edge + sign * 0.23, right, gate_edge + sign * (0.49 + 0.34 * (rows - 1)))
    y = gate_edge + sign * 0.36
    target = sheet.pin(row.toward, gate, slot, row.layer)
    # Double the row N1 gate cuts toward the channel, along their own drop. The gates of rows N2 and
    # P are bias and slow nets, and a second cut there would crowd the channel's first track.
    double = sign if row.layer == "m2" else 0
    sheet.stack(slot, y, "m1", row.layer, -sign if row.layer != "m2" else 0, double)
    sheet.vwire(row.layer, slot, y, target)
    return max(strips[-1] + 0.15, right)


def load(sheet, x, w, l, net):
    """A vertical rppd from vdd down to net on channel A; return its right edge."""
    sheet.pcell("rppd", {"w": f"{w:g}u", "l": f"{l:g}u"}, db.DTrans(x, P_BOTTOM))
    middle = x + w / 2
    sheet.rect("m1", x + 0.02, P_BOTTOM + l + 0.13, x + w - 0.02, VDD_BOTTOM)
    y = P_BOTTOM - 0.28
    sheet.stack(middle, y, "m1", "m4", 1)
    sheet.vwire("m4", middle, y, sheet.pin("A", net, middle, "m4"))
    return x + w


def group(sheet, row, x, devices, gap=0.4):
    for model, w, l, ng, drain, gate, source in devices:
        x = mosfet(sheet, row, x, model, w, l, ng, drain, gate, source) + gap
    return x


def nmos(w, l, ng, drain, gate, source):
    return ("sg13_lv_nmos", w, l, ng, drain, gate, source)


def pmos(w, l, ng, drain, gate, source):
    return ("sg13_lv_pmos", w, l, ng, drain, gate, source)


def master(tail, hold, clock, nside, pside):
    """Master latch devices in order, n side, clock pair, p side."""
    return nside + [nmos(8, 0.13, 2, tail, "ckp", clock), nmos(8, 0.13, 2, hold, "ckn", clock)] + pside


def slave(q, m, tail, hold, clock):
    """Slave latch devices in order, n side, clock pair, p side, mirrored about the clock pair."""
    return [
        nmos(8, 0.13, 2, f"{q}n", f"{m}p", tail),
        nmos(6, 0.13, 2, f"{q}n", f"{q}p", hold),
        nmos(8, 0.13, 2, tail, "ckn", clock),
        nmos(8, 0.13, 2, hold, "ckp", clock),
        nmos(6, 0.13, 2, f"{q}p", f"{q}n", hold),
        nmos(8, 0.13, 2, f"{q}p", f"{m}n", tail),
    ]


def draw(path, png=None):
    sheet = Sheet()
    say = lambda text: print(f"prescaler layout: {text}", flush=True)

    say("placing tails and mirror (row N2)")
    x = group(sheet, N2, 0.0, [
        nmos(4, 0.26, 1, "ibias", "ibias", "vss"),        # mirror diode at the left, beside the replica
        nmos(4, 0.26, 1, "pm", "ibias", "vss"),           # replica feed, next to the diode it copies
    ], gap=0.6)
    x = group(sheet, N2, x, [nmos(160, 0.26, 40, "ta", "ibias", "vss")], gap=0.6)   # under the clock amplifier
    conv_tail = x
    x = group(sheet, N2, x, [nmos(72, 0.26, 18, "tc", "ibias", "vss")], gap=0.6)    # under the converter
    for net, units in (("c1", 16), ("c2", 12), ("c3", 16), ("c4", 12)):             # each under its latch
        x = group(sheet, N2, x, [nmos(4 * units, 0.26, units, net, "ibias", "vss")], gap=0.6)
    right_edge = x

    say("placing latches, clock amplifier and converter (row N1)")
    group(sheet, N1, 4.0, [nmos(2, 0.13, 1, "vin", "vin", "vrs")])                  # replica input device, near the vin decoupling
    feed = 7.0                                                                       # pm crosses row N1 here
    group(sheet, N1, 13.0, [
        nmos(12, 0.13, 4, "ckn", "gp", "ta"),                                        # pair centred over its tail
        nmos(12, 0.13, 4, "ckp", "gn", "ta"),
    ])
    cells = 19.2                                                                     # kit inverters over the tail's right half
    x = group(sheet, N1, conv_tail, [
        nmos(6, 0.13, 2, "na", "m1p", "tc"),                                         # converter beside master 1, short m1p and m1n
        nmos(6, 0.13, 2, "nb", "m1n", "tc"),
    ])
    latch = {}
    latch["m1"] = (x, group(sheet, N1, x, master("t1", "h1", "c1", [
        nmos(10, 0.13, 2, "s1", "q2n", "t1"),
        nmos(10, 0.13, 2, "m1n", "q1n", "s1"),
        nmos(6, 0.13, 2, "m1n", "m1p", "h1"),
    ], [
        nmos(6, 0.13, 2, "m1p", "m1n", "h1"),
        nmos(8, 0.13, 2, "m1p", "q1p", "t1"),
        nmos(8, 0.13, 2, "m1p", "q2p", "t1"),
    ])) + 0.4)
    x = latch["m1"][1]
    latch["s1"] = (x, group(sheet, N1, x, slave("q1", "m1", "t2", "h2", "c2")) + 0.4)
    x = latch["s1"][1]
    gate_x = x                                                                       # mod gate between the two latches it serves
    x = group(sheet, N1, x, [
        nmos(4, 0.13, 2, "mod", "p0", "en"),
        nmos(0.5, 0.13, 1, "en", "p0b", "vss"),
    ]) + 0.4
    latch["m2"] = (x, group(sheet, N1, x, master("t3", "h3", "c3", [
        nmos(10, 0.13, 2, "s2", "en", "t3"),
        nmos(10, 0.13, 2, "m2n", "q1p", "s2"),
        nmos(6, 0.13, 2, "m2n", "m2p", "h3"),
    ], [
        nmos(6, 0.13, 2, "m2p", "m2n", "h3"),
        nmos(8, 0.13, 2, "m2p", "q1n", "t3"),
    ])) + 0.4)
    x = latch["m2"][1]
    latch["s2"] = (x, group(sheet, N1, x, slave("q2", "m2", "t4", "h4", "c4")))
    right_edge = max(right_edge, latch["s2"][1])

    say("placing kit inverters")
    sheet.stdcell("sg13g2_inv_1", cells, N1_TOP - 3.78)
    sheet.stdcell("sg13g2_inv_8", cells + 1.44, N1_TOP - 3.78)
    base = N1_TOP - 3.78
    for x_pin, y_pin, net in ((cells + 0.47, base + 1.685, "p0"), (cells + 0.97, base + 2.6, "p0b"),
                              (cells + 1.44 + 1.2, base + 1.72, "nb")):
        sheet.stack(x_pin, y_pin, "m1", "m2")
        sheet.vwire("m2", x_pin, y_pin, sheet.pin("A", net, x_pin, "m2"))
    out_x, out_y = cells + 1.44 + 3.4, base + 1.685
    sheet.stack(out_x, out_y, "m1", "m2")
    sheet.rect("m2", out_x - 0.3, out_y - 0.3, out_x + 0.3, out_y + 0.3)
    vss_x = cells + 1.44 + 2.2
    sheet.stack(vss_x, base, "m1", "m2")
    sheet.vwire("m2", vss_x, base, sheet.pin("B", "vss", vss_x, "m2"))
    vdd_x = cells + 1.44 + 4.3
    sheet.stack(vdd_x, base + 3.78, "m1", "m2")
    sheet.vwire("m2", vdd_x, base + 3.78, VDD_BOTTOM + 0.5)

    say("placing loads and PMOS (row P)")
    wells = []
    wells.append((2.0, group(sheet, P, 2.0, [
        pmos(8, 0.26, 2, "pm", "pm", "vdd"),                                         # replica mirror over its NMOS
        pmos(8, 0.26, 2, "vin", "pm", "vdd"),
    ]) - 0.4, 4))
    load(sheet, 13.6, 1, 1.6, "ckn")                                                 # clock loads over their pair
    load(sheet, 16.4, 1, 1.6, "ckp")
    wells.append((conv_tail, group(sheet, P, conv_tail, [
        pmos(6, 0.13, 2, "na", "na", "vdd"),                                         # mirror load over the converter pair
        pmos(6, 0.13, 2, "nb", "na", "vdd"),
    ]) - 0.4, 3))
    wells.append((gate_x, group(sheet, P, gate_x, [pmos(8, 0.13, 2, "mod", "p0b", "en")]) - 0.4, 4))  # over its NMOS half
    for name, (left, right) in latch.items():                                       # each load over its own half
        quarter = (right - left) / 4
        nside, pside = ("m1n", "m1p") if name == "m1" else ("q1n", "q1p") if name == "s1" else \
            ("m2n", "m2p") if name == "m2" else ("q2n", "q2p")
        length = 1.9 if name in ("m1", "m2") else 2.6                                # masters at a third more current
        load(sheet, left + quarter - 0.25, 0.5, length, nside)
        load(sheet, right - quarter - 0.25, 0.5, length, pside)

    say("placing caps and input resistors (band)")
    band(sheet)

    say("drawing straps, taps and wells")
    left_edge = -3.5
    right_edge += 0.5
    # Stack the straps up to Metal4, and vss to Metal5, to halve the drop along the row from the
    # ports at the left end. The band's drops cross the vdd strap on Metal5.
    for low, high, top in ((0.0, VSS_TOP, "m5"), (VDD_BOTTOM, VDD_TOP, "m4")):
        levels = METALS[:METALS.index(top) + 1]
        for metal in levels:
            sheet.rect(metal, left_edge, low, right_edge, high)
        x = left_edge + 1.6
        while x < right_edge - 0.4:
            for y in (low + 0.35, low + 0.8, low + 1.25):
                for metal in levels[:-1]:
                    sheet.cut(CUT_ABOVE[metal], x, y)
            x += 0.8
    sheet.pcell("ptap1", {"w": f"{right_edge - left_edge - 1.0:.2f}u", "l": "0.8u"},
                db.DTrans(left_edge + 0.5, 0.4))
    for left, right, height in wells:
        sheet.rect("nwell", left - 0.31, P_BOTTOM - 0.31, right + 0.31, VDD_TOP + 0.1)
        sheet.rect("psd", left - 0.18, P_BOTTOM - 0.3, right + 0.18, P_BOTTOM + height + 0.3)
        sheet.pcell("ntap1", {"w": "1u", "l": "1u"}, db.DTrans((left + right) / 2 - 0.5, VDD_BOTTOM + 0.3))
    for y in (0.45, 1.15):
        sheet.stack(-2.5, y, "m1", "m5")

    say("routing channels")
    sheet.vwire("m2", feed, TRACK_Y["A"]["pm"], TRACK_Y["B"]["pm"])
    sheet.pin("A", "pm", feed, "m2")
    sheet.pin("B", "pm", feed, "m2")
    sheet.tracks()

    say("labelling ports")
    spots = {
        "inp": ("tm1", 17.3, BAND_BOTTOM + 5.1), "inn": ("tm1", 28.5, BAND_BOTTOM + 5.1),
        "out": ("m2", out_x, out_y), "vdd": ("m1", left_edge + 1.0, (VDD_BOTTOM + VDD_TOP) / 2),
        "vss": ("m1", left_edge + 1.0, VSS_TOP / 2),
    }
    for net, channel in (("p0", "A"), ("mod", "A"), ("ibias", "B")):
        spots[net] = ("m3", min(x for x, _ in sheet.pins[channel][net]), TRACK_Y[channel][net])
    for net in PORTS:
        sheet.label(*spots[net][:1], net, *spots[net][1:])

    path_dir = os.path.dirname(os.path.abspath(path))
    os.makedirs(path_dir, exist_ok=True)
    sheet.layout.write(path)
    say(f"wrote {path}")
    if png:
        picture(path, png)
        say(f"drew {png}")
    return sheet


def band(sheet):
    """MIM caps and long rppd above the vdd strap, dropped to the channels on Metal5."""
    # Tie the vin decoupling cap and the replica resistor to vss along the left edge
    sheet.rect("m5", -3.0, 0.2, -2.0, BAND_BOTTOM + 11.8)
    sheet.rect("m5", -3.0, BAND_BOTTOM + 10.6, 1.2, BAND_BOTTOM + 11.8)
    sheet.vwire("m5", -2.5, BAND_BOTTOM, sheet.pin("B", "vss", -2.5, "m5"), 0.6)

    # Set the replica resistor upright beside the spine
    resistor = BAND_BOTTOM + 0.2
    sheet.pcell("rppd", {"w": "0.5u", "l": "11u"}, db.DTrans(-1.45, resistor))
    sheet.stack(-1.2, resistor - 0.28, "m1", "m5")
    sheet.vwire("m5", -1.2, resistor - 0.28, sheet.pin("B", "vrs", -1.2, "m5"), 0.5)
    sheet.stack(-1.2, resistor + 11.28, "m1", "m5")
    sheet.rect("m5", -3.0, resistor + 11.0, -0.95, resistor + 11.6)

    # Place the caps, vin decoupling first because its plate is vss
    caps = ((0.8, 10, "vin"), (12.8, 9, "gp"), (24.0, 9, "gn"))
    for x, size, net in caps:
        sheet.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, db.DTrans(x, BAND_BOTTOM + 0.6))
    sheet.rect("tm1", 5.0, VDD_TOP - 0.6, 6.8, BAND_BOTTOM + 1.0)
    sheet.cut("topvia1", 5.9, VDD_TOP + 0.1)
    sheet.rect("m5", 5.5, VDD_TOP - 0.3, 6.3, VDD_TOP + 0.5)
    sheet.vwire("m5", 5.9, VDD_TOP + 0.1, sheet.pin("A", "vin", 5.9, "m5"), 0.5)
    sheet.vwire("m5", 21.6, BAND_BOTTOM + 0.3, sheet.pin("A", "gp", 21.6, "m5"), 0.6)
    sheet.vwire("m5", 24.2, BAND_BOTTOM + 0.3, sheet.pin("A", "gn", 24.2, "m5"), 0.6)

    # Lay the 40 um input resistors flat, staggered so their drops pass each other
    for x, y, net in ((34.78, BAND_BOTTOM + 9.8, "gp"), (36.0, BAND_BOTTOM + 8.0, "gn")):
        sheet.pcell("rppd", {"w": "0.5u", "l": "40u"}, db.DTrans(db.DTrans.R270, x, y))
        head = y - 0.25
        sheet.stack(x - 0.28, head, "m1", "m5")
        sheet.vwire("m5", x - 0.28, head, sheet.pin("A", net, x - 0.28, "m5"), 0.5)
        sheet.stack(x + 40.28, head, "m1", "m5")
    sheet.hwire("m5", BAND_BOTTOM + 9.55, 75.06, 76.28, 0.5)
    sheet.vwire("m5", 76.28, BAND_BOTTOM + 9.55, sheet.pin("A", "vin", 76.28, "m5"), 0.5)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 700)


def main():
    parser = argparse.ArgumentParser(description="Draw the CML prescaler.")
    parser.add_argument("gds")
    parser.add_argument("--png")
    args = parser.parse_args()
    draw(args.gds, args.png)


if __name__ == "__main__":
    main()
