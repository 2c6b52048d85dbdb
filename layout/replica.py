import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (CAP_SPACE, HALF_CURRENT, LOW_BAND, RAIL, RESISTOR_SPACE, ROOT, VIA_OHM,  # noqa: E402
                     Drawing, Row, ground_drop, pairs_of, parse)
import pya  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "circuits/replica.spice")
FINGER_PITCH = 0.83     # source/drain strips of the kit's MOS PCells
STRIP = (0.07, 0.23)    # first strip's Metal1, from the PCell's origin
GATE = (0.34, 0.79)     # first gate's poly for l = 0.45 um
PIECE_PITCH = 3.0       # 2 um rppd feed pieces
UNIT_OHM = 170 + 26e-3 / HALF_CURRENT   # emitter rppd plus 1/gm, what a foot's drop works against


def thick_oxide(d, x1, y1, x2, y2):
    d.top.shapes(d.layout.layer(44, 0)).insert(pya.DBox(x1, y1, x2, y2))


def poly(d, x1, y1, x2, y2):
    d.top.shapes(d.layout.layer(5, 0)).insert(pya.DBox(x1, y1, x2, y2))


def gate_contact(d, x, y):
    """Poly pad with one contact and a Metal1 pad centred at (x, y)."""
    poly(d, x - 0.23, y - 0.23, x + 0.23, y + 0.23)
    d.top.shapes(d.layout.layer(6, 0)).insert(pya.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    d.rect("Metal1", x - 0.18, y - 0.18, x + 0.18, y + 0.18)


def via1_pad(d, x, y):
    d.rect("Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.via_array(0, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.rect("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# The kit's MOS PCells draw no gate contact. The poly is carried past the device to a pad
# of our own, and the ThickGateOx is grown to cover it.
def switch(d, device, x, y, below=False):
    """Single-finger HV switch with its gate contact above (or below): x of its two strips and the gate pad."""
    d.mos(device, x, y)
    w = device["w"]
    left = x + sum(STRIP) / 2
    right = left + FINGER_PITCH
    gate = x + sum(GATE) / 2
    if below:
        poly(d, x + GATE[0], y - 0.8, x + GATE[1], y)
        pad = (gate, y - 0.55)
        thick_oxide(d, x - 0.27, y - 1.0, x + 1.4, y + w + 0.52)
    else:
        poly(d, x + GATE[0], y + w, x + GATE[1], y + w + 0.8)
        pad = (gate, y + w + 0.55)
        thick_oxide(d, x - 0.27, y - 0.52, x + 1.4, y + w + 1.0)
    gate_contact(d, *pad)
    return left, right, pad


def wide_switch(d, device, x, y):
    """Multi-finger HV switch: even strips to a bus below, odd to a bus above, gates joined below, ties under."""
    d.mos(device, x, y)
    fingers = int(device["params"].get("ng", "1"))
    w = device["w"] / fingers
    strips = [x + STRIP[0] + k * FINGER_PITCH for k in range(fingers + 1)]
    for k, left in enumerate(strips):
        if k % 2 == 0:
            d.rect("Metal1", left, y - 1.3, left + 0.16, y)
        else:
            d.rect("Metal1", left, y + w, left + 0.16, y + w + 1.1)
    last_gate = x + GATE[1] + (fingers - 1) * FINGER_PITCH
    poly(d, x - 0.78, y - 0.45, last_gate, y - 0.18)
    gate_contact(d, x - 0.55, y - 0.35)
    thick_oxide(d, x - 1.1, y - 0.7, last_gate + 0.61, y + w + 0.52)

    # substrate ties every 3 um under the whole width, so that no part of the N+ Activ lies more than
    # 20 um from one (LU.b); the fingers' tops are within that of the replica row's ties above
    for tie in np.arange(x + 1.5, strips[-1] + 0.16, 3.0):
        d.ptap(tie, y - 2.2)

    even = [s for k, s in enumerate(strips) if k % 2 == 0]
    odd = [s for k, s in enumerate(strips) if k % 2 == 1]
    d.rect("Metal1", even[0], y - 1.3, even[-1] + 0.16, y - 0.9)
    d.rect("Metal1", odd[0], y + w + 0.7, odd[-1] + 0.16, y + w + 1.1)
    return (even[0], y - 1.1), (odd[-1] + 0.16, y + w + 0.9), (x - 0.55, y - 0.35)


def tie_dummy(d, row, x, spacing, pitch, outer):
    """Dummy pair tied off: collectors, bases and the common-base emitter to the strap through a Metal3
    plate, the common-base collector to the outer half's emitter on TopMetal1."""
    d.rect("Metal3", x - pitch / 2 + 0.5, row.landing + 1.0, x + pitch / 2 - 0.5, row.c_y - 1.0)
    d.rect("Metal3", x - 1.0, row.y0, x + 1.0, row.landing + 1.0)
    d.via_array(1, x - spacing / 2 - 0.9, row.ce_y + 1.5, x + spacing / 2 + 0.9, row.ce_y + 2.4)
    for side in (-1, 1):
        half = x + side * spacing / 2
        near, far = half + side * 1.2, half + side * 2.3
        d.via_array(1, min(near, far), row.base_y - 0.5, max(near, far), row.base_y + 0.5)
    d.via_array(1, x + 1.2, row.vcas_y - 0.5, x + 2.3, row.vcas_y + 0.5)
    half = x + outer * spacing / 2
    d.rect("TopMetal1", half - 0.95, row.landing, half + 0.95, row.c_y + 0.95)
    d.rect("TopMetal1", min(half, x) - 0.95, row.c_y - 0.95, max(half, x) + 0.95, row.c_y + 0.95)


def main(path):
    devices = parse(SCHEMATIC)
    d = Drawing("replica")
    pairs = pairs_of(devices, "")

    peak = max(v["w"] for k, v in devices.items() if k.startswith("xcpk"))
    resistor = max(v["w"] for k, v in devices.items() if k.startswith("xre"))
    spacing = max(d.npn.dbbox().width(), peak + CAP_SPACE, resistor + RESISTOR_SPACE)
    spacing = np.ceil(spacing * 100 - 1e-6) / 100
    pitch = 2 * spacing

    # FLOORPLAN
    # One row of the core's pair columns, a dummy column at each end.
    sw_y = 3.0
    feed = devices["xsw_feed"]
    feed_pieces = [devices[f"xfeed_{k}"] for k in range(1, 11)]
    piece_y = sw_y + feed["w"] / int(feed["params"]["ng"]) + 0.9 + 0.28
    band = piece_y + feed_pieces[0]["l"] + 1.5
    row = Row(d, devices, band)
    first = 1.0
    columns = [first + (i + 0.5) * pitch for i in range(len(pairs) + 2)]
    end = first + len(columns) * pitch
    x1, x2 = 0.0, end + 1.0
    riser = first + (1 + len(pairs) // 2) * pitch
    top_y = row.top + 1.8
    rhigh_x = x2 + 1.5
    hold_x = rhigh_x + 2.5

    # PAIRS
    feet, names = [], []
    for (mid, halves), x in zip(pairs, columns[1:-1]):
        row.pair(x, spacing, devices, "", mid, halves)
        for side, half in zip((-1, 1), halves):
            w = devices[f"xre_{half}"]["w"]
            feet.append((x + side * spacing / 2 - w / 2, x + side * spacing / 2 + w / 2, row.strap_top))
            names.append(f"xre_{half}")

    # DUMMY COLUMNS
    for x, halves, outer in ((columns[0], [1, 2], -1), (columns[-1], [3, 4], 1)):
        row.pair(x, spacing, devices, "d", "gnd", halves)
        tie_dummy(d, row, x, spacing, pitch, outer)

    # RAILS
    rail_left, rail_right = columns[1] - pitch / 2 + 1.0, columns[-2] + pitch / 2 - 1.0
    d.rect("Metal3", rail_left, row.base_y - RAIL / 2, rail_right, row.base_y + RAIL / 2)
    d.name("Metal3", "base", rail_left + 0.5, row.base_y)
    d.rect("Metal3", rail_left, row.vcas_y - RAIL / 2, rail_right, row.vcas_y + RAIL / 2)
    d.label("Metal3", "vcas", rail_left, row.vcas_y - RAIL / 2, rail_left + 2.0, row.vcas_y + RAIL / 2)
    d.rect("TopMetal2", columns[1] - 1.0, row.c_y - 1.0, columns[-2] + 1.0, row.c_y + 1.0)
    d.label("TopMetal2", "rep", riser - 1.0, row.c_y - 1.0, riser + 1.0, row.c_y + 1.0)

    # GROUND STRAP
    centres = [x + side * spacing / 2 for x in columns for side in (-1, 1)]
    gaps = [(a + peak / 2, b - peak / 2) for a, b in zip(centres, centres[1:])]
    gaps += [(x1 + 0.5, centres[0] - peak / 2 - 0.6), (centres[-1] + peak / 2 + 0.6, x2 - 0.5)]
    row.strap(x1, x2, columns, gaps)
    # The vias under the caps carry each half's current straight down to Metal4, which the gaps alone leave
    # at twice the drop.
    for x in centres:
        for index in range(3):
            d.via_array(index, x - peak / 2, row.y0 + LOW_BAND + 0.4, x + peak / 2, row.strap_top - 0.4)

    # GROUND PLATE OVER THE RESISTORS
    # Metal1 to Metal4 run on over the rppd bodies up to the heads, with full via arrays, because the three via
    # levels under each foot carry most of the drop and the strap itself is already full of vias.
    plate_left, plate_right = centres[0] - resistor / 2 + 0.02, centres[-1] + resistor / 2 - 0.02
    length = max(v["l"] for k, v in devices.items() if k.startswith("xre"))
    plate_top = row.re_y + length - 0.15
    for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
        d.rect(name, plate_left, row.strap_top - 0.2, plate_right, plate_top)
    for index in range(3):
        d.via_array(index, plate_left, row.strap_top - 0.2, plate_right, plate_top)
    boxes = [(x1, row.y0, x2, row.strap_top), (plate_left, row.strap_top, plate_right, plate_top)]

    # Above the heads the plate goes on between the emitter lines up to the transistors, joined to the part
    # below through the gaps between the heads.
    upper = (row.re_y + length + 0.68, row.base_y - 0.75)
    for left, right in zip(centres, centres[1:]):
        plate = (left + 0.85, upper[0], right - 0.85, upper[1])
        neck = (left + resistor / 2 + 0.25, plate_top - 0.5, right - resistor / 2 - 0.25, upper[0] + 0.5)
        for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
            d.rect(name, *plate)
            d.rect(name, *neck)
        for index in range(3):
            d.via_array(index, *plate)
            d.via_array(index, neck[0], plate_top + 0.2, neck[2], upper[0] - 0.2)
        boxes += [plate, neck]

    # Metal3 and Metal4 also pass over the heads. The grid leaves them out, because there it would take the
    # heads' own Metal1 and Metal2 for ground.
    for name in ("Metal3", "Metal4"):
        d.rect(name, plate_left, plate_top - 0.5, plate_right, row.landing - 0.85)

    # one more via row between the low band's arrays and those under the caps
    for index in range(3):
        d.via_array(index, x1, row.y0 + LOW_BAND - 0.35, x2, row.y0 + LOW_BAND + 0.35)
    pins = [(x - 1.5, row.y0 + 0.5, x + 1.5, row.y0 + LOW_BAND - 0.5) for x in columns]

    # a gnd pin between every two columns as well
    for x in columns[:-1]:
        pin = (x + pitch / 2 - 1.5, row.y0 + 0.5, x + pitch / 2 + 1.5, row.y0 + LOW_BAND - 0.5)
        d.label("Metal4", "gnd", *pin)
        pins.append(pin)

    # FEED SWITCH AND STRING
    pieces_left = riser - 4.0 - (len(feed_pieces) - 1) * PIECE_PITCH
    feed_x = pieces_left - 2.5 - 54.0
    (vbias_x, vbias_y), (out_x, out_y), (gate_x, gate_y) = wide_switch(d, feed, feed_x, sw_y)
    via1_pad(d, vbias_x + 10.0, vbias_y)
    d.rect("Metal2", vbias_x + 8.0, vbias_y - 0.2, vbias_x + 12.0, vbias_y + 0.2)
    d.label("Metal2", "vbias", vbias_x + 8.0, vbias_y - 0.2, vbias_x + 10.0, vbias_y + 0.2)
    via1_pad(d, gate_x, gate_y)
    d.rect("Metal2", gate_x - 3.0, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
    d.label("Metal2", "hold_n", gate_x - 3.0, gate_y - 0.2, gate_x - 1.0, gate_y + 0.2)

    contact = piece_y - 0.28
    d.rect("Metal1", out_x - 0.16, out_y - 0.2, pieces_left + 1.98, out_y + 0.2)
    for k, piece in enumerate(feed_pieces):
        x = pieces_left + k * PIECE_PITCH
        d.rppd(piece, x, piece_y)
        w, l = piece["w"], piece["l"]
        top = (piece_y + l + 0.13, piece_y + l + 0.43)
        bottom = (piece_y - 0.43, piece_y - 0.13)
        if k < len(feed_pieces) - 1:
            y = top if k % 2 == 0 else bottom
            d.rect("Metal1", x + 0.02, y[0], x + PIECE_PITCH + w - 0.02, y[1])
    d.name("Metal1", "feed_0", pieces_left + 1.0, contact)

    # BASE SWITCH AND RISER
    last = pieces_left + (len(feed_pieces) - 1) * PIECE_PITCH
    d.rect("Metal1", last + 0.02, contact - 0.15, riser + 0.5, contact + 0.15)
    d.stack(riser, contact, 0, 6, width=1.0)
    d.rect("TopMetal2", riser - 1.0, contact, riser + 1.0, row.base_y)
    d.stack(riser, row.base_y, 2, 6, width=1.0)
    base_switch = devices["xsw_base"]
    base_x = riser + 2.5
    base_y = contact - base_switch["w"] / 2
    drain, source, (gx, gy) = switch(d, base_switch, base_x, base_y, below=True)
    d.rect("Metal1", riser, contact - 0.15, drain + 0.08, contact + 0.15)
    d.rect("Metal1", source - 0.08, base_y + base_switch["w"], source + 0.08, row.y0 + 1.0)
    via1_pad(d, gx, gy)
    hold_low = gy
    d.rect("Metal2", gx - 0.2, hold_low - 0.2, hold_x + 0.25, hold_low + 0.2)

    # MID SWITCHES AND SINK
    sink_y = top_y - 0.8
    for (mid, halves), x in zip(pairs, columns[1:-1]):
        number = mid.split("_")[1]
        lead = x + 4.7
        d.rect("Metal2", x + spacing / 2 + 0.5, row.ce_y + 1.5, lead + 0.25, row.ce_y + 2.4)
        d.rect("Metal2", lead - 0.25, row.ce_y + 1.5, lead + 0.25, sink_y)
        drain, source, (gx, gy) = switch(d, devices[f"xsw_mid_{number}"], lead - sum(STRIP) / 2, top_y)
        for strip in (drain, source):
            d.rect("Metal1", strip - 0.08, sink_y, strip + 0.08, top_y)
        via1_pad(d, drain, sink_y)
        via1_pad(d, source, sink_y)
        d.via_array(1, source - 0.2, sink_y - 0.2, source + 0.2, sink_y + 0.2)
        via1_pad(d, gx, gy)
        d.rect("Metal2", gx - 0.2, gy, gx + 0.2, top_y + 2.6)
        d.ptap(lead + 3.0, top_y + 0.5)
    d.rect("Metal3", columns[1], sink_y - 0.2, rhigh_x + 0.5, sink_y + 0.2)
    d.name("Metal3", "mid_sink", columns[1] + 4.0, sink_y)
    d.rect("Metal2", columns[1], top_y + 2.2, hold_x + 0.25, top_y + 2.6)

    sink = devices["xrmid"]
    rhigh_y = sink_y - 0.27 - sink["l"]
    d.pcell("rhigh", dict(sink["text"], b="0"), rhigh_x, rhigh_y)
    via1_pad(d, rhigh_x + 0.25, sink_y)
    d.via_array(1, rhigh_x + 0.05, sink_y - 0.2, rhigh_x + 0.45, sink_y + 0.2)
    foot = rhigh_y - 0.27
    d.rect("Metal1", x2 - 2.0, foot - 0.15, rhigh_x + 0.48, foot + 0.15)
    d.rect("Metal1", x2 - 2.0, foot - 0.15, x2 - 1.0, row.y0 + 1.0)

    # HOLD
    d.rect("Metal2", hold_x - 0.25, hold_low - 0.2, hold_x + 0.25, top_y + 2.6)
    d.label("Metal2", "hold", hold_x - 0.25, row.y0, hold_x + 0.25, row.y0 + 2.0)

    d.write(path)
    box = d.top.dbbox()
    print(f"replica: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
    drop, worst = ground_drop(d, boxes, feet, pins)
    effect = drop / (HALF_CURRENT * UNIT_OHM) * 100
    print(f"worst ground drop: {drop * 1e3:.3f} mV under {names[worst]}, {effect:.3f}% of that half's current "
          f"against its 170 ohm and 1/gm; from a 1 um resistor grid of the drawn strap on Metal1 to Metal4 "
          f"(maximum sheet resistances of the process specification, {VIA_OHM['Via1']:.0f} ohm a via), "
          f"{HALF_CURRENT * 1e3:.2f} mA into every half's foot, the dummies' none, Metal4 under every one of "
          f"the {len(pins)} gnd pins at 0 V")


if __name__ == "__main__":
    main(sys.argv[1])
