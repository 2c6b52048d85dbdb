import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import GDS, METALS, MOS_CELLS, ROOT, SHEET, VIA_OHM, VIAS, Drawing, parse  # noqa: E402
import pya  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "circuits/comparator.spice")

# Worst-case sheet and via resistances of the top metals, the typical figures of the
# kit's ITF scaled by the same 1.17 as Metal2's worst case over its typical one (ohm)
TOP_SHEET = {"TopMetal1": 0.021, "TopMetal2": 0.013}
TOP_VIA_OHM = {"TopVia1": 2.6, "TopVia2": 1.3}

GRID = 0.005
GDS.update({"Activ": 1, "GatPoly": 5, "Cont": 6, "NWell": 31, "ThickGateOx": 44})

# ROUTING
PIN_PITCH = 0.8          # Metal3 risers of different nets
STACK_PITCH = 4.0        # TopMetal1 pads of one net's stacks keep their space
TRACK_SPACE = 0.4
POWER_TRACK = {"vddd": 1.0}
SIGNAL_TRACK = 0.4
STUB = 2.6               # gate bar's reach left of a device, where its vias may sit
DEVICE_GAP = 3.4
GROUP_GAP = 5.0
S_BAR = (-0.85, -0.35)
TAP_Y = (-2.7, -1.7)
ROW_GAP = 3.6            # TopMetal2 space between the rows' ground strips
STRAP = 20.0

# SENSE ARRAY
PIECE_GAP = 1.0
FINGER = 4.0             # Kelvin finger and its via pad
SLOT = 6.4               # gap in a piece's feed where its finger rises
TAP_TARGET = 3.5         # ohm, every sense tap from head contact to hub
TAP_SHEET = 1 / (2 / SHEET["Metal3"])   # taps on Metal3 and Metal4
REF_PAD = 5.0            # reference head's landing under the vcc hub
BUS = 10.0               # TopMetal2 sense buses
BUS_SPACE = 5.0          # rep bus to the upper row's vcc plate: both over 5 um wide and side by side for over 50 um (TM2.bR)


def snap(value):
    return round(value / GRID + 1e-6) * GRID


class Canvas(Drawing):
    """Drawing on the kit's 5 nm grid: a box keeps its size and moves its corner onto the grid."""

    def rect(self, name, x1, y1, x2, y2):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        x, y = snap(x1), snap(y1)
        super().rect(name, x, y, x + snap(x2 - x1), y + snap(y2 - y1))

    def label(self, name, text, x1, y1, x2, y2):
        super().label(name, text, snap(x1), snap(y1), snap(x2), snap(y2))

    def pcell(self, name, params, x, y):
        return super().pcell(name, params, snap(x), snap(y))


def boxes(layout, cell, layer):
    found = {(round(s.dbbox().left, 3), round(s.dbbox().bottom, 3), round(s.dbbox().right, 3), round(s.dbbox().top, 3))
             for s in cell.each_shape(layout.layer(layer, 0)) if not s.is_text()}
    return sorted(found)


def vias(index, x1, y1, x2, y2):
    """How many vias Drawing.via_array puts in a box."""
    _, size, space, lower, upper = VIAS[index]
    margin = max(lower, upper)
    count = 1
    for a, b in ((x1, x2), (y1, y2)):
        count *= max(1, int((b - a - 2 * margin + space) // (size + space)))
    return count


def via_ohm(index, *box):
    name = VIAS[index][0]
    return VIA_OHM.get(name, TOP_VIA_OHM.get(name, 0.0)) / vias(index, *box)


# ROUTER
# Every pin gets a Metal3 riser at an x of its own among the pins whose risers
# overlap it in y. Signal risers end on a Metal4 track in the channel between the
# lower and upper rows. Power pins instead stack up to the TopMetal2 plate over
# their own row.
class Router:
    def __init__(self, d):
        self.d = d
        self.pins = []
        self.owner = None

    def add(self, net, layer, y1, y2, ranges, side):
        power = (side == "below" and net == "gnd") or (side == "above" and net == "vcc")
        # the reference sink's 200 uA keeps off the input pair's refn
        route = "refn_sink" if net == "refn" and self.owner in ("xnrc", "refn_sink") else net
        self.pins.append(dict(net=net, route=route, layer=layer, y1=y1, y2=y2, ranges=ranges, side=side,
                              owner=self.owner, kind="stack" if power else "riser"))

    def place(self, channel):
        taken = []
        pins = sorted(self.pins, key=lambda p: sum(b - a for a, b in p["ranges"]))
        for pin in pins:
            middle = (pin["y1"] + pin["y2"]) / 2
            if pin["kind"] == "stack":
                low, high = min(pin["y1"], middle - 0.5) - 0.1, max(pin["y2"], middle + 0.5) + 0.1
            else:
                low, high = min(pin["y1"], channel[0]), max(pin["y2"], channel[1])
            candidates = np.concatenate([np.arange(a, b + 1e-6, 0.1) if b > a else np.array([a])
                                         for a, b in pin["ranges"]])
            shared = [x for x, route, *_ in taken if route == pin["route"] and any(a <= x <= b for a, b in pin["ranges"])]
            candidates = np.concatenate([candidates, np.array(shared, dtype=float)])
            prefer = np.mean([(a + b) / 2 for a, b in pin["ranges"]])
            candidates = candidates[np.argsort(np.abs(candidates - prefer), kind="stable")]
            for x, route, kind, lo, hi in taken:
                if not (lo < high and low < hi):
                    continue
                gap = np.abs(candidates - x)
                if route != pin["route"]:
                    candidates = candidates[gap >= PIN_PITCH - 1e-6]
                elif kind == "stack" and pin["kind"] == "stack":
                    candidates = candidates[(gap >= STACK_PITCH - 1e-6) | (gap < 1e-6)]
                else:
                    candidates = candidates[(gap >= PIN_PITCH - 1e-6) | (gap < 1e-6)]
                if not candidates.size:
                    break
            if not candidates.size:
                near = [(x, net) for x, net, _, lo, hi in taken if lo < high and low < hi
                        and any(a - 1.0 < x < b + 1.0 for a, b in pin["ranges"])]
                raise SystemExit(f"no free riser for a pin of {pin['net']} ({pin['owner']}) at y {pin['y1']:.2f} "
                                 f"in {pin['ranges']}, beside {near}")
            pin["x"] = round(float(candidates[0]), 2)
            taken.append((pin["x"], pin["route"], pin["kind"], low, high))
            pin["span"] = (low, high)

    def tracks(self):
        """Left-edge packing of the signal nets into Metal4 tracks: list of (width, {net: (x1, x2)})."""
        spans = {}
        for pin in self.pins:
            if pin["kind"] == "riser":
                x1, x2 = spans.get(pin["route"], (pin["x"], pin["x"]))
                spans[pin["route"]] = (min(x1, pin["x"]), max(x2, pin["x"]))
        rows = []
        for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
            x1, x2 = x1 - 0.5, max(x2 + 0.5, x1 + 3.0)
            width = POWER_TRACK.get(net, SIGNAL_TRACK)
            for row in rows:
                if row["width"] == width and row["end"] + 1.0 < x1:
                    row["nets"][net] = (x1, x2)
                    row["end"] = x2
                    break
            else:
                rows.append(dict(width=width, end=x2, nets={net: (x1, x2)}))
        return [(row["width"], row["nets"]) for row in rows]

    def height(self):
        return sum(width + TRACK_SPACE for width, _ in self.tracks()) + 2 * TRACK_SPACE

    def draw(self, y0):
        d = self.d
        where = {}
        y = y0 + TRACK_SPACE
        for width, nets in self.tracks():
            for net, (x1, x2) in nets.items():
                d.rect("Metal4", x1, y, x2, y + width)
                where[net] = (y, y + width, x1, x2)
            y += width + TRACK_SPACE
        drawn = []
        for pin in self.pins:
            x, y1, y2 = pin["x"], pin["y1"], pin["y2"]
            middle = (y1 + y2) / 2
            reach = (min(y1, middle - 1.0), max(y2, middle + 1.0))
            if any(abs(x - px) < 1e-6 and route == pin["route"] and py1 < reach[1] and reach[0] < py2
                   for px, route, py1, py2 in drawn):
                continue
            drawn.append((x, pin["route"], *reach))
            if pin["layer"] == "Metal1":
                pad = (x - 0.15, min(y1, middle - 0.25), x + 0.15, max(y2, middle + 0.25))
                d.via_array(0, x - 0.15, y1, x + 0.15, y2)
                d.rect("Metal2", *pad)
                d.via_array(1, *pad)
            elif pin["layer"] == "Metal2":
                d.via_array(1, x - 0.15, y1, x + 0.15, y2)
            if pin["kind"] == "stack":
                for index, box in enumerate(stack_boxes(x, y1, y2)):
                    d.rect(METALS[index + 2], *box)
                    d.via_array(index + 2, *box)
                continue
            t1, t2, _, _ = where[pin["route"]]
            if pin["side"] == "below":
                d.rect("Metal3", x - 0.15, y1, x + 0.15, t2)
            else:
                d.rect("Metal3", x - 0.15, t1, x + 0.15, y2)
            d.via_array(2, x - 0.15, t1, x + 0.15, t2)
        return where


def stack_boxes(x, y1, y2):
    """Metal3 to TopMetal1 pads of a power stack over a pin's bar."""
    y1, y2 = min(y1, (y1 + y2) / 2 - 0.5), max(y2, (y1 + y2) / 2 + 0.5)
    pad = (x - 0.5, y1, x + 0.5, y2)
    top = (x - 0.95, min(y1, (y1 + y2) / 2 - 0.95), x + 0.95, max(y2, (y1 + y2) / 2 + 0.95))
    return [(x - 0.15, y1, x + 0.15, y2), pad, pad, top]


def stack_ohm(layer, y1, y2):
    """Worst-case resistance of a power stack from its pin's bar to TopMetal2."""
    ohm = via_ohm(1, -0.15, y1, 0.15, y2) + (via_ohm(0, -0.15, y1, 0.15, y2) if layer == "Metal1" else 0.0)
    boxes = stack_boxes(0.0, y1, y2)
    return ohm + via_ohm(2, *boxes[0]) + via_ohm(3, *boxes[1]) + via_ohm(4, *boxes[2]) + via_ohm(5, *boxes[3])


# DEVICES
def mos(d, router, device, params, x, y, side, nets):
    """MOS PCell with its sources strapped below on Metal1, its drains above on Metal2 and its
    gates on a poly bar above the channel; returns the right edge and the top."""
    cell = d.pcell(MOS_CELLS[device["model"].lower()], params, x, y)
    drain, gate, source = nets[:3]
    strips = [b for b in boxes(d.layout, cell, GDS["Metal1"]) if b[1] == 0.0]
    polys = boxes(d.layout, cell, GDS["GatPoly"])
    finger = strips[0][3]
    right = strips[-1][2] + 0.07

    # sources down to their bar, which joins the tap strip where the source is the body
    for x1, _, x2, _ in strips[0::2]:
        d.rect("Metal1", x + x1, y + S_BAR[1], x + x2, y)
    base = (y + (TAP_Y[0] if source == nets[3] else S_BAR[0]), y + S_BAR[1])
    d.rect("Metal1", x - STUB + 0.2, base[0], x + right + 0.2, base[1])

    # drains up on Metal2
    top = y + finger + 0.95
    for x1, _, x2, _ in strips[1::2]:
        centre = x + (x1 + x2) / 2
        half = 0.13 if finger > 0.4 else 0.16
        d.rect("Metal1", centre - half, y, centre + half, y + finger)
        d.via_array(0, centre - 0.13, y, centre + 0.13, y + finger)
        d.rect("Metal2", centre - 0.13, y, centre + 0.13, top)
    d.rect("Metal2", x - STUB + 0.2, top, x + right + 0.2, top + 0.5)

    # gate bar
    for x1, _, x2, _ in polys:
        d.rect("GatPoly", x + x1, y + finger, x + x2, y + finger + 0.63)
    bar = (y + finger + 0.33, y + finger + 0.63)
    end = x + polys[-1][2]
    d.rect("GatPoly", x - STUB + 0.2, bar[0], end, bar[1])
    cx = x - STUB + 0.3
    while cx + 0.16 <= end - 0.07:
        d.rect("Cont", cx, bar[0] + 0.07, cx + 0.16, bar[0] + 0.23)
        cx += 0.36
    d.rect("Metal1", x - STUB, bar[0] - 0.03, end, bar[1] + 0.03)

    # pins, one for each stretch of a long bar
    gates = [(x - STUB + 0.3, x - 0.7)] + [(x + (a + b) / 2,) * 2 for a, _, b, _ in strips[2::2]]
    router.add(gate, "Metal1", bar[0] - 0.03, bar[1] + 0.03, gates, side)
    for net, layer, y1, y2, length in ((source, "Metal1", base[0], base[1], 8.0 if source in ("gnd", "vcc") else 60.0),
                                       (drain, "Metal2", top, top + 0.5, 60.0)):
        start = x - STUB + 0.35
        count = max(1, int(round((x + right - start) / length)))
        span = (x + right + 0.05 - start) / count
        for k in range(count):
            router.add(net, layer, y1, y2, [(start + k * span, start + (k + 1) * span)], side)
    return x + right, y + finger + 1.45


def tap_strip(d, router, kind, net, x1, x2, y, side):
    """ptap1 or ntap1 every 6 um on a Metal1 strip below a group."""
    y1, y2 = y + TAP_Y[0], y + TAP_Y[1]
    d.rect("Metal1", x1, y1, x2, y2)
    x = x1 + 0.3
    while x + 1.0 <= x2:
        if kind == "p":
            d.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, y1 + 0.11)
        else:
            d.pcell("ntap1", {"w": "1u", "l": "1u"}, x, y1)
        x += 6.0
    count = max(1, int((x2 - x1) // 40))
    span = (x2 - x1) / count
    for k in range(count):
        router.add(net, "Metal1", y1, y2, [(x1 + k * span + 0.3, x1 + (k + 1) * span - 0.3)], side)


def group(d, router, devices, kind, bulk, items, x, y, side):
    """Devices of one oxide and well side by side, with their well, marker and taps; returns the right edge and top."""
    start, top = x, y
    for name, params, nets in items:
        if nets[3] != bulk:
            raise SystemExit(f"{name} has its body on {nets[3]}, not on its group's {bulk}")
        x += STUB
        router.owner = name
        x, height = mos(d, router, devices.get(name, DUMMY), params, x, y, side, nets)
        top = max(top, height)
        x += DEVICE_GAP - STUB
    end = x - DEVICE_GAP + STUB
    tap_strip(d, router, "p" if kind[0] == "n" else "n", bulk, start + 0.3, end, y, side)
    if kind[0] == "p":
        d.rect("NWell", start - 0.8, y + TAP_Y[0] - 0.8, end + 1.1, top)
    if kind.endswith("hv"):
        d.rect("ThickGateOx", start - 1.0, y + TAP_Y[0] - 1.0, end + 1.3, top + ROW_GAP)
    return end + GROUP_GAP, top


DUMMY = {"model": "sg13_hv_nmos"}


def split(device, parts):
    ng = int(device["params"].get("ng", "1"))
    return {"w": f"{device['w'] / parts:.6g}u", "l": device["text"]["l"], "ng": str(ng // parts)}


def whole(device):
    return {key: device["params"][key] for key in ("w", "l", "ng") if key in device["params"]}


# SENSE ARRAY
# Ten sense pieces, five either side of the reference, shorted dummies at both
# ends. The replica current enters and leaves through TopMetal2 buses, which
# feed every piece's head over its whole width. The comparator sees the heads'
# contacts instead, through a Kelvin finger from the middle of every head and a
# tap of the same resistance from each finger to a hub over the reference. The
# hubs average the heads, so the buses' drop does not reach the decision. The
# reference's own 200 uA still crosses the vcc taps and the hub, which sets how
# low their resistance must be.
class Sense:
    def __init__(self, devices):
        self.pieces = [devices[f"xrsense_{k}"] for k in range(1, 11)]
        self.ref = devices["xrref"]
        self.w, self.l = self.pieces[0]["w"], self.pieces[0]["l"]
        self.order = ["dummy"] + list(range(1, 6)) + ["ref"] + list(range(6, 11)) + ["dummy"]

    def plan(self, x0):
        self.x0 = x0
        self.left = {}
        x = x0
        for index, item in enumerate(self.order):
            self.left[index] = x
            x += (self.w if isinstance(item, int) else self.ref["w"]) + PIECE_GAP
        self.right = x - PIECE_GAP
        self.centre = self.left[6] + self.ref["w"] / 2
        self.centres = {item: self.left[i] + self.w / 2 for i, item in enumerate(self.order) if isinstance(item, int)}
        self.hub = (self.centre - self.ref["w"] / 2, self.centre + self.ref["w"] / 2)

        # tap rows, the farthest pair next to the heads, widths sized to one resistance
        widths = {k: 1.0 for k in range(1, 11)}
        for _ in range(8):
            offset, rows = 1.0, []
            for pair in range(4, -1, -1):
                left, right = 5 - pair, 6 + pair
                height = max(FINGER, widths[left], widths[right])
                centre = round(offset + height / 2, 2)
                rows.append((pair, centre, height))
                for k, edge in ((left, self.hub[0]), (right, self.hub[1])):
                    budget = TAP_TARGET - self.finger_ohm(centre)
                    widths[k] = np.ceil(TAP_SHEET * abs(self.centres[k] - edge) / budget * 50) / 50
                offset += height + 0.8
        self.rows, self.widths, self.depth = rows, widths, np.ceil(offset * 100) / 100

    def finger_ohm(self, centre):
        box = (-FINGER / 2, -FINGER / 2, FINGER / 2, FINGER / 2)
        return (SHEET["Metal1"] * (0.3 + centre) / FINGER + via_ohm(0, *box) + via_ohm(1, *box) + via_ohm(2, *box))

    def draw(self, d, router, y0):
        w, l = self.w, self.l
        rep_bus = (y0, y0 + BUS)
        y_body = rep_bus[1] + 1.0 + self.depth + 1.0 + 0.43
        vcc_bus = (y_body + l + 0.43 + 1.0 + self.depth + 1.0, y_body + l + 0.43 + 1.0 + self.depth + 1.0 + BUS)

        # resistors and their heads
        for index, item in enumerate(self.order):
            x = self.left[index]
            device = self.pieces[item - 1] if isinstance(item, int) else self.ref
            width = device["w"]
            d.rppd(device, x, y_body)
            for head in ((y_body - 0.28, y_body + l + 0.28) if item != "ref" else ()):
                d.rect("Metal2", x + 0.02, head - 0.15, x + width - 0.02, head + 0.15)
                d.via_array(0, x + 0.02, head - 0.15, x + width - 0.02, head + 0.15)
            if item == "dummy":
                # shorted, and held on the vcc bus
                d.rect("Metal2", x + 0.02, y_body - 0.43, x + width - 0.02, vcc_bus[1])
                self.feed(d, x + 0.02, x + width - 0.02, vcc_bus)

        # the kit's figure for one sense piece, ten in parallel
        cell = d.pcells[("rppd", tuple(sorted(dict(self.pieces[0]["text"], b="0").items())))]
        text = next(s.text_string for s in cell.each_shape(d.layout.layer(63, 0)) if s.is_text())
        self.piece_ohm = float(text.split("r=")[1]) / 10

        # buses
        d.rect("TopMetal2", self.x0 - 12.0, vcc_bus[0], self.right, vcc_bus[1])
        d.rect("TopMetal2", self.x0, rep_bus[0], self.right, rep_bus[1])
        d.label("TopMetal2", "vcc", self.centre - 5.0, vcc_bus[0], self.centre + 5.0, vcc_bus[1])
        d.label("TopMetal2", "rep", self.centre - 5.0, rep_bus[0], self.centre + 5.0, rep_bus[1])

        # feeds and Kelvin taps, on Metal3 and Metal4 together
        for k, cx in self.centres.items():
            x = cx - w / 2
            for head, bus, sign in ((y_body + l + 0.13, vcc_bus, 1), (y_body - 0.13, rep_bus, -1)):
                for x1, x2 in ((x + 0.02, cx - SLOT / 2), (cx + SLOT / 2, x + w - 0.02)):
                    d.rect("Metal2", x1, head, x2, bus[1] if sign > 0 else bus[0])
                    self.feed(d, x1, x2, bus)
                _, centre, _ = next(row for row in self.rows if row[0] == (k - 6 if k > 5 else 5 - k))
                row_y = head + sign * (1.3 + centre)
                d.rect("Metal1", cx - FINGER / 2, min(head, row_y - FINGER / 2), cx + FINGER / 2, max(head, row_y + FINGER / 2))
                box = (cx - FINGER / 2, row_y - FINGER / 2, cx + FINGER / 2, row_y + FINGER / 2)
                for index, name in enumerate(("Metal2", "Metal3", "Metal4")):
                    d.via_array(index, *box)
                    d.rect(name, *box)
                width = self.widths[k]
                edge = self.hub[0] if k <= 5 else self.hub[1]
                for name in ("Metal3", "Metal4"):
                    d.rect(name, min(cx, edge), row_y - width / 2, max(cx, edge), row_y + width / 2)

        # vcc hub on the reference's head
        x1, x2 = self.hub
        top = y_body + l + 0.13
        hub = (top, top + 1.3 + self.depth)
        d.rect("Metal1", x1 + 0.02, top, x2 - 0.02, top + REF_PAD)
        d.rect("Metal2", x1 + 0.02, top, x2 - 0.02, top + REF_PAD)
        d.via_array(0, x1 + 0.02, top, x2 - 0.02, top + REF_PAD)
        d.via_array(1, x1 + 0.02, top, x2 - 0.02, top + REF_PAD)
        for name in ("Metal3", "Metal4"):
            d.rect(name, x1, hub[0], x2, hub[1])
        d.via_array(2, x1, hub[0], x2, hub[1])

        # rep hub, its riser taken from the far end
        bottom = y_body - 0.13
        hub = (bottom - 1.3 - self.depth, bottom - 1.3)
        for name in ("Metal3", "Metal4"):
            d.rect(name, x1, hub[0], x2, hub[1])
        d.via_array(2, x1, hub[0], x2, hub[1])
        router.add("rep", "Metal3", hub[0] - 0.5, hub[0], [(self.centre - 0.5,) * 2], "above")
        d.rect("Metal3", self.centre - 0.65, hub[0] - 0.5, self.centre - 0.35, hub[0])

        # reference foot, with a Kelvin riser for the input pair beside the sink's
        foot = rep_bus[0] - 1.5
        d.rect("Metal1", x1 + 0.02, bottom - 1.0, x2 - 0.02, bottom)
        for route, (r1, r2) in (("refn", (x1 + 0.02, x1 + 0.8)), ("refn_sink", (x2 - 2.2, x2 - 0.02))):
            d.via_array(0, r1, bottom - 1.0, r2, bottom)
            d.rect("Metal2", r1, foot, r2, bottom)
            d.via_array(1, r1, foot, r2, foot + 1.0)
            d.rect("Metal3", r1, foot, r2, foot + 1.0)
            router.owner = route
            router.add("refn", "Metal3", foot - 0.5, foot, [((r1 + r2) / 2,) * 2], "above")
        router.owner = None
        d.name("Metal2", "refn", x1 + 0.4, foot + 2.0)
        return vcc_bus[1]

    def riser_ohm(self):
        box = (0.02, 0.0, self.ref["w"] - 0.02, REF_PAD)
        return via_ohm(0, *box) + via_ohm(1, *box) + SHEET["Metal1"] * REF_PAD / 2 / self.ref["w"]

    def feed(self, d, x1, x2, bus):
        """Stack from a piece's Metal2 feed up to a TopMetal2 bus over the bus's height."""
        y1, y2 = bus[0] + 0.5, bus[1] - 0.5
        x1, x2 = x1 + 0.5, x2 - 0.5
        for name in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
            d.rect(name, x1, y1, x2, y2)
        for index in range(1, 6):
            d.via_array(index, x1, y1, x2, y2)


# FLOORPLAN
def rows(devices):
    def item(name):
        return (name, whole(devices[name]), devices[name]["nets"])

    def parts(name, count):
        return [(name, split(devices[name], count), devices[name]["nets"])] * count

    # input pair common-centroid in one line, A B B A B A A B, dummies at both ends
    a, b = parts("xnin1", 4)[0], parts("xnin2", 4)[0]
    finger = devices["xnin1"]["w"] / int(devices["xnin1"]["params"]["ng"])
    dummy = ("dummy", {"w": f"{finger:.6g}u", "l": devices["xnin1"]["text"]["l"], "ng": "1"}, ["gnd"] * 4)
    pair = [dummy] + [a if letter == "A" else b for letter in "ABBABAAB"] + [dummy]

    holds = [item(name) for name in devices if name.startswith("xhold_") and devices[name]["model"] == "sg13_hv_nmos"]
    small = [item(name) for name in ("xncb", "xnca", "xnst", "xnlb", "xnlocal", "xnbc", "xnwd", "xnbp", "xndn")]
    below = [
        [("nhv", "gnd", parts("xnrs", 4)[:2])],
        [("nhv", "gnd", parts("xnrs", 4)[2:])],
        [("nhv", "gnd", [item("xnrc"), item("xntail")] + pair + [item("xnfd"), item("xnfm")] + small + holds),
         ("nlv", "gnd", [item("xni1"), item("xni2")])],
    ]
    high_pmos = ["xpcb", "xpcm", "xplb", "xplm", "xpc1", "xpc2", "xpcc", "xpwb", "xhold_pcb", "xhold_plocal", "xhold_pcas"]
    above = [
        [("phv", "vcc", [item(name) for name in high_pmos]),
         ("plv", "vcc", [item(name) for name in ("xpm1", "xpl1", "xpl2", "xpm2", "xpbc")]),
         ("plv", "clamp_well", [item(name) for name in ("xclup", "xcldn", "xpwf")]),
         ("plv", "vddd", [item(name) for name in ("xpbp", "xpup", "xpi1", "xpi2")])],
    ]
    drawn = {entry[0] for row in below + above for _, _, items in row for entry in items}
    missing = [name for name, device in devices.items() if device["model"].startswith("sg13_") and name not in drawn]
    if missing:
        raise SystemExit(f"not placed: {' '.join(missing)}")
    return below, above


def build(channel):
    devices = parse(SCHEMATIC)
    d = Canvas("comparator")
    router = Router(d)
    below, above = rows(devices)

    # LOWER ROWS
    y = 0.5 - TAP_Y[0]
    right, strips = 0.0, []
    for row in below:
        x, top = 0.0, y
        for kind, bulk, items in row:
            x, height = group(d, router, devices, kind, bulk, items, x, y, "below")
            top = max(top, height)
        right = max(right, x)
        strips.append((y + TAP_Y[0] - 0.6, top + 1.0))
        y = top + ROW_GAP - TAP_Y[0]
    lower_top = top

    # ground plate, a TopMetal2 strip a row joined by straps, with no part wider than the slit rule allows
    for y1, y2 in strips:
        d.rect("TopMetal2", -1.0, y1, right, y2)
    for x in np.linspace(-1.0, right - STRAP, int(right // 60) + 1):
        d.rect("TopMetal2", x, strips[0][0], x + STRAP, strips[-1][1])
    d.label("TopMetal2", "gnd", right / 2 - 5.0, strips[0][0], right / 2 + 5.0, strips[0][1])
    plate = dict(x1=-1.0, x2=right, height=sum(y2 - y1 for y1, y2 in strips))

    # UPPER ROW
    channel_y = (lower_top + 1.0, lower_top + 1.0 + channel)
    y = channel_y[1] + 1.0 - TAP_Y[0]
    x, top = 0.0, y
    for row in above:
        for kind, bulk, items in row:
            x, height = group(d, router, devices, kind, bulk, items, x, y, "above")
            top = max(top, height)
    plate_top = top + 1.0
    d.rect("TopMetal2", -1.0, y + TAP_Y[0] - 0.6, x, plate_top)

    # SENSE ARRAY
    sense = Sense(devices)
    sense.plan(21.0)
    bus_top = sense.draw(d, router, plate_top + BUS_SPACE)
    d.rect("TopMetal2", sense.x0 - 12.0, y + TAP_Y[0] - 0.6, sense.x0 - 2.0, bus_top)

    router.place(channel_y)
    return d, router, sense, channel_y, plate


def main(path):
    d, router, sense, channel, plate = build(20.0)
    need = router.height()
    if need > channel[1] - channel[0]:
        d, router, sense, channel, plate = build(need)
    where = router.draw(channel[0])
    for net in ("vddd", "nref", "cmp", "hold", "hold_n"):
        y1, y2, x1, _ = where[net]
        d.label("Metal4", net, x1, y1, x1 + 2.0, y2)
    d.write(path)

    box = d.top.dbbox()
    print(f"comparator: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    print(sense_report(sense))
    print(ground_report(router, plate))



# REPORTS
def sense_report(sense, current=22e-3, reference=200e-6):
    """Decision error from the drawn sense network, solved by nodal analysis."""
    w, pieces = sense.w, sense.centres
    nodes, edges = {}, []

    def node(*key):
        return nodes.setdefault(key, len(nodes))

    def wire(a, b, ohm):
        edges.append((node(*a), node(*b), ohm))

    head_box = (0.02, -0.15, w - 0.02, 0.15)
    half = (w - SLOT) / 2 - 0.02
    hub_width = sense.hub[1] - sense.hub[0]
    rows = sorted(sense.rows, key=lambda row: row[1])
    for side in ("vcc", "rep"):
        feed_length = 1.3 + sense.depth + 1.0 + BUS / 2
        stacks = sum(via_ohm(index, 0.0, 0.0, half - 1.0, BUS - 1.0) for index in range(1, 6))
        feed = via_ohm(0, *head_box) + (SHEET["Metal2"] * feed_length / half + stacks) / 2
        spots = sorted([(x, k) for k, x in pieces.items()] + [(sense.centre, "in")])
        for (x1, a), (x2, b) in zip(spots, spots[1:]):
            wire(("bus", side, a), ("bus", side, b), TOP_SHEET["TopMetal2"] * (x2 - x1) / BUS)
        for k, x in pieces.items():
            wire(("bus", side, k), ("head", side, k), feed)
            pair = k - 6 if k > 5 else 5 - k
            _, centre, _ = next(row for row in rows if row[0] == pair)
            edge = sense.hub[0] if k <= 5 else sense.hub[1]
            tap = sense.finger_ohm(centre) + TAP_SHEET * abs(x - edge) / sense.widths[k]
            wire(("head", side, k), ("hub", side, pair), tap)
        for (a, ca, _), (b, cb, _) in zip(rows, rows[1:]):
            wire(("hub", side, a), ("hub", side, b), TAP_SHEET * (cb - ca) / hub_width)
    wire(("hub", "vcc", rows[0][0]), ("ref",), TAP_SHEET * (1.3 + rows[0][1] - REF_PAD / 2) / hub_width)
    wire(("hub", "rep", rows[-1][0]), ("gate",), TAP_SHEET * (sense.depth - rows[-1][1]) / hub_width)
    for k in pieces:
        wire(("head", "vcc", k), ("head", "rep", k), 10 * sense.piece_ohm)

    size = len(nodes)
    g = np.zeros((size, size))
    for a, b, ohm in edges:
        g[a, a] += 1 / ohm
        g[b, b] += 1 / ohm
        g[a, b] -= 1 / ohm
        g[b, a] -= 1 / ohm
    feed = np.zeros(size)
    feed[nodes[("bus", "rep", "in")]] -= current
    feed[nodes[("ref",)]] -= reference
    fixed = nodes[("bus", "vcc", "in")]
    live = [n for n in range(size) if n != fixed]
    volts = np.zeros(size)
    volts[live] = np.linalg.solve(g[np.ix_(live, live)], feed[live])
    sensed = volts[nodes[("ref",)]] - reference * sense.riser_ohm() - volts[nodes[("gate",)]]
    error = 100 * (1 - sensed / (current * sense.piece_ohm))
    heads = [volts[nodes[("head", "vcc", k)]] for k in pieces]
    return (f"sense error: {error:+.4f}% of the target, from Kelvin taps of {TAP_TARGET:.1f} ohm on every head "
            f"(the vcc heads differ by {(max(heads) - min(heads)) * 1e3:.2f} mV, which the hubs average out); "
            f"{current * 1e3:.0f} mA into the centre of the vcc bus and out of the rep bus's, {reference * 1e6:.0f} uA "
            f"through the reference, resistances from the drawn widths at the maximum sheet and via figures")


def ground_report(router, plate, sink=200e-6, block=0.8e-3):
    """Worst static drop from the gnd label to the reference sink's sources."""
    stacks = [pin for pin in router.pins if pin["owner"] == "xnrs" and pin["kind"] == "stack"]
    pin = stacks[0]
    each = sink / len(stacks)
    stack = stack_ohm(pin["layer"], pin["y1"], pin["y2"])
    centre = (plate["x1"] + plate["x2"]) / 2
    far = max(abs(p["x"] - centre) for p in stacks)
    spread = TOP_SHEET["TopMetal2"] * far / plate["height"] * block / 4
    drop = each * stack + spread
    return (f"worst ground drop at the reference sink's sources: {drop * 1e6:.1f} uV, "
            f"{len(stacks)} stacks of {stack:.1f} ohm sharing its {sink * 1e6:.0f} uA "
            f"and the block's whole {block * 1e3:.1f} mA (0.76 mA at ff_cold) spread evenly along the TopMetal2 plate from its centre label, "
            f"its row strips taken in parallel through the straps "
            f"(maximum sheet and via figures)")


if __name__ == "__main__":
    main(sys.argv[1])
