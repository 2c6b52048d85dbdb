import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (ROOT, SHEET, Channel, Drawing, MosRow, base, contact, geometry, parse,  # noqa: E402
                     um)

SCHEMATIC = os.path.join(ROOT, "circuits/dac.spice")

# SINK ARRAY
ROWS, COLUMNS = 5, 39      # one centre cell for the single LSB unit, every other leg in point-symmetric pairs
UNIT_PITCH = 8.3           # sink, its own thin switch and the TGO_e space between them
SWITCH_X = -2.3            # thin switch origin from the sink's origin
TRACK_PITCH = 0.6
TRACK_Y = 2.3              # first track above the sink's diffusion
STRAP_LOW, STRAP_HIGH = -3.9, -1.21   # ground strap under every row
ROW_PITCH = 15.8
UNIT_CURRENT = 2e-6        # 100 uA over the 50 units of xnlocal

LINE_WIDTH = {"vcc": 4.0, "gnd": 4.0}


# CENTROID PLAN
def plan(legs):
    """Leg of every cell of the ROWS x COLUMNS array, point-symmetric about the centre cell."""
    cells = ROWS * COLUMNS
    centre = cells // 2
    grid = [None] * cells
    odd = [name for name, count in legs.items() if count % 2]
    if len(odd) != 1 or legs[odd[0]] != 1:
        raise SystemExit("the array needs exactly one single-unit leg for its centre cell")
    grid[centre] = odd[0]
    for index in (0, COLUMNS - 1):
        grid[index] = grid[cells - 1 - index] = "dummy"
    pairs = {name: count // 2 for name, count in legs.items() if name != odd[0]}
    slots = [i for i in range(centre) if grid[i] is None]
    if len(slots) != sum(pairs.values()):
        raise SystemExit(f"{len(slots)} pair slots for {sum(pairs.values())} pairs")

    # largest deficit first spreads every leg evenly along the scan
    placed = dict.fromkeys(pairs, 0)
    for n, index in enumerate(slots):
        name = max(pairs, key=lambda k: pairs[k] * (n + 1) / len(slots) - placed[k])
        placed[name] += 1
        grid[index] = grid[cells - 1 - index] = name
    return [grid[r * COLUMNS:(r + 1) * COLUMNS] for r in range(ROWS)]


# SINK ARRAY
class Array:
    def __init__(self, d, devices, x0, y0):
        self.d = d
        self.x0, self.y0 = x0, y0
        legs = {}
        for name, device in devices.items():
            if device["nets"][:2] == ["pgate", "local"]:
                legs[name] = int(device["params"].get("ng", "1"))
        self.sink = devices["xs0"]
        self.switches = {}
        for name in legs:
            source = devices[name]["nets"][2]
            switch = next(k for k, v in devices.items() if v["nets"][0] == source and v["model"] == "sg13_lv_nmos")
            if int(devices[switch]["params"].get("ng", "1")) != legs[name]:
                raise SystemExit(f"{switch} needs one finger for every unit of {name}")
            self.switches[name] = devices[switch]
        self.switch = self.switches["xs0"]
        self.source = {name: devices[name]["nets"][2] for name in legs}
        self.code = {name: s["nets"][1] for name, s in self.switches.items()}
        self.tracks = ["local", "pgate"] + [self.source[k] for k in sorted(legs, key=self.order)] \
            + [self.code[k] for k in sorted(legs, key=self.order)]
        self.grid = plan(legs)
        self.legs = legs
        self.right = x0 + (COLUMNS + 2) * UNIT_PITCH
        self.top = y0 + (ROWS - 1) * ROW_PITCH + TRACK_Y + len(self.tracks) * TRACK_PITCH

    @staticmethod
    def order(name):
        return -10 if name == "xsfix" else -int(name[2:])

    def track(self, net):
        return TRACK_Y + self.tracks.index(net) * TRACK_PITCH

    def unit(self, x, y, leg):
        d = self.d
        sink = {"w": self.sink["text"]["w"], "l": self.sink["text"]["l"], "ng": "1"}
        switch = {"w": self.switch["text"]["w"], "l": self.switch["text"]["l"], "ng": "1"}
        cell = d.pcell("nmosHV", sink, x, y)
        columns, strips = geometry(cell, d)
        sx = x + SWITCH_X
        d.pcell("nmos", switch, sx, y - 0.5)
        gate = (strips[0][0] + strips[0][1]) / 2 + x
        source = (columns[0][0] + columns[0][1]) / 2 + x
        drain = (columns[-1][0] + columns[-1][1]) / 2 + x
        top = self.sink["w"]

        # sink gate contact above the diffusion
        base(d, "GatPoly", gate - 0.25, y + top + 0.1, gate + 0.25, y + top + 0.58)
        contact(d, gate, y + top + 0.38)
        base(d, "ThickGateOx", x - 0.27, y - 0.52, x + columns[-1][1] + 0.34, y + top + 0.9)

        # switch gate contact above its diffusion
        height = float(self.switch["w"])
        strip = sx + 0.405
        base(d, "GatPoly", strip - 0.15, y - 0.5 + height + 0.1, strip + 0.15, y - 0.5 + height + 0.55)
        contact(d, strip, y - 0.5 + height + 0.33)

        # sink source to the switch drain
        d.rect("Metal1", sx + 0.58, y + 0.3, source, y + 0.7)

        # switch source down to the strap
        d.rect("Metal1", sx + 0.07, STRAP_HIGH + y - 0.1, sx + 0.23, y - 0.5)

        if leg == "dummy":
            d.rect("Metal1", source - 0.15, STRAP_HIGH + y - 0.1, source + 0.15, y + top + 0.51)
            d.rect("Metal1", drain - 0.15, STRAP_HIGH + y - 0.1, drain + 0.15, y + top + 0.51)
            d.rect("Metal1", source - 0.15, y + top + 0.25, drain + 0.15, y + top + 0.51)
            d.rect("Metal1", sx + 0.07, y - 0.5 + height - 0.1, sx + 0.23, y - 0.5 + height + 0.46)
            d.rect("Metal1", sx + 0.07, y - 0.5 + height + 0.2, strip + 0.13, y - 0.5 + height + 0.46)
            return
        stubs = [(source, self.source[leg]), (gate, "local"), (drain, "pgate"), (strip, self.code[leg])]
        for x_stub, net in stubs:
            low = y + (0.0 if x_stub in (source, drain) else top + 0.25)
            if x_stub == strip:
                low = y - 0.5 + height + 0.2
            track = y + self.track(net)
            d.rect("Metal1", x_stub - 0.15, low, x_stub + 0.15, track + 0.3)
            d.via_array(0, x_stub - 0.15, track, x_stub + 0.15, track + 0.3)

    def draw(self, channel):
        d = self.d
        self.positions = {name: [] for name in self.legs}
        for r in range(ROWS):
            y = self.y0 + r * ROW_PITCH
            for c in range(COLUMNS + 2):
                leg = "dummy" if c in (0, COLUMNS + 1) else self.grid[r][c - 1]
                x = self.x0 + c * UNIT_PITCH - SWITCH_X + 0.5
                self.unit(x, y, leg)
                if leg != "dummy":
                    self.positions[leg].append((r, c))

            # tracks out to the channel
            for net in self.tracks:
                track = y + self.track(net)
                channel.join(net, "Metal2", track, track + 0.3, self.right)

            # ground strap on Metal1 to Metal3, ptap along it
            low, high = y + STRAP_LOW, y + STRAP_HIGH
            d.pcell("ptap1", {"w": um(self.right - self.x0), "l": "0.78u"}, self.x0, high - 0.69)
            d.rect("Metal1", self.x0, low, self.right, high)
            for index, name in enumerate(("Metal2", "Metal3")):
                d.rect(name, self.x0, low, self.right + 3.0, high - 0.8)
                d.via_array(index, self.x0 + 0.5, low, self.right - 0.5, high - 0.8)
            channel.join("gnd", "Metal1", low, high, self.x0)
            d.rect("Metal2", channel.x["gnd"], low, self.x0, high - 0.8)

        # far-end ground riser, back to the channel under the array on Metal4
        riser = self.right + 1.0
        bottom = self.y0 + STRAP_LOW - 3.0
        d.rect("Metal3", riser, bottom, riser + 2.0, self.y0 + (ROWS - 1) * ROW_PITCH + STRAP_HIGH - 0.8)
        d.rect("Metal4", channel.x["gnd"] - 1.5, bottom, riser + 2.0, bottom + 2.0)
        d.via_array(2, riser, bottom, riser + 2.0, bottom + 2.0)
        d.via_array(2, channel.x["gnd"] - 1.5, bottom, channel.x["gnd"] + 1.5, bottom + 2.0)
        channel.span["gnd"].append((bottom, bottom + 2.0))
        for net in self.tracks[:2 + len(self.legs)]:
            d.name("Metal2", net, self.x0 + 1.0, self.y0 + self.track(net) + 0.15)

    def ground_drops(self, channel):
        """Source potential of every unit's switch from a resistor grid of the drawn straps."""
        strap = 1 / (1 / (SHEET["Metal1"] / (STRAP_HIGH - STRAP_LOW))
                     + 1 / (SHEET["Metal2"] / (STRAP_HIGH - 0.8 - STRAP_LOW))
                     + 1 / (SHEET["Metal3"] / (STRAP_HIGH - 0.8 - STRAP_LOW)))   # ohm per um of strap
        line = SHEET["Metal3"] / LINE_WIDTH["gnd"]
        riser = SHEET["Metal3"] / 2.0
        floor = SHEET["Metal4"] / 2.0
        columns = COLUMNS + 2
        # nodes: every unit of every row, then the channel end and riser end of every row
        n_units = ROWS * columns
        left = n_units
        right = n_units + ROWS
        size = n_units + 2 * ROWS + 1
        pin = size - 1
        g = np.zeros((size, size))

        def link(a, b, ohm):
            g[a, a] += 1 / ohm
            g[b, b] += 1 / ohm
            g[a, b] -= 1 / ohm
            g[b, a] -= 1 / ohm

        for r in range(ROWS):
            base_index = r * columns
            link(left + r, base_index, strap * (UNIT_PITCH / 2 + channel.right - channel.x["gnd"]))
            for c in range(columns - 1):
                link(base_index + c, base_index + c + 1, strap * UNIT_PITCH)
            link(base_index + columns - 1, right + r, strap * (UNIT_PITCH / 2 + 1.0))
            if r:
                link(left + r - 1, left + r, line * ROW_PITCH)
                link(right + r - 1, right + r, riser * ROW_PITCH)
        width = self.right + 1.0 - channel.x["gnd"]
        link(left, pin, line * (3.0 - STRAP_LOW))
        link(right, pin, riser * (3.0 - STRAP_LOW) + floor * width)
        current = np.zeros(size)
        for r in range(ROWS):
            for c in range(columns):
                leg = "dummy" if c in (0, columns - 1) else self.grid[r][c - 1]
                if leg != "dummy":
                    current[r * columns + c] = UNIT_CURRENT
        keep = np.arange(size - 1)
        volts = np.zeros(size)
        volts[keep] = np.linalg.solve(g[np.ix_(keep, keep)], current[keep])
        legs = {name: float(np.mean([volts[r * columns + c] for r, c in cells]))
                for name, cells in self.positions.items()}
        return float(volts[:n_units].max()), legs


def main(path):
    devices = parse(SCHEMATIC)
    d = Drawing("dac")
    nets = ["vcc", "gnd", "nref", "pmid", "local", "pgate", "sfix"] + [f"src{b}" for b in range(5, -1, -1)] \
        + ["vddd"] + [f"code{b}" for b in range(5, -1, -1)]
    channel = Channel(d, nets, LINE_WIDTH)
    x0 = channel.right

    # SINK ARRAY
    array = Array(d, devices, x0, 8.0)
    array.draw(channel)
    y = array.top + 6.0

    # LOCAL DIODE
    local = MosRow(d, devices, [("xnlocal", 50)], x0, y + 1.7)
    local.join(channel)
    y = local.top + 3.0

    # REFERENCE AND MID MIRROR
    # xnref and xnmid alternate over four rows, so that their ratio sees no gradient.
    for row in range(4):
        pieces = [("xnref", 13), ("xnmid", 12)] if row % 2 == 0 else [("xnmid", 13), ("xnref", 12)]
        mirror = MosRow(d, devices, pieces, x0, y + 1.7)
        mirror.join(channel)
        y = mirror.top + 3.0

    # PMOS MIRRORS
    mid = MosRow(d, devices, [("xpmid", 2), ("xpcopy", 2)], x0, y + 1.3)
    mid.join(channel)
    y = mid.top + 3.0
    # xpdio sits at the centre of xpout's pieces
    pieces = [("xpout", 8), ("xpout", 8), ("xpdio", 4), ("xpout", 8), ("xpout", 8)]
    output = MosRow(d, devices, pieces, x0, y + 4.0, hs=3.0, hd=3.0)
    output.join(channel)
    top = y + 4.0 + output.width
    d.rect("Metal2", 0.0, top + 1.0, x0, top + 4.0)
    d.label("Metal2", "vbias", 0.0, top + 1.0, 2.0, top + 4.0)
    y = output.top + 3.0

    # PAD RESISTOR
    pin = devices["xrpin"]
    x = x0 + 2.0
    d.rppd(pin, x, y + 0.5)
    channel.join("nref", "Metal1", y - 0.03, y + 0.37, x + pin["w"] - 0.02)
    head = y + 0.5 + pin["l"] + 0.13
    d.rect("Metal1", 0.0, head, x + pin["w"] - 0.02, head + 0.4)
    d.label("Metal1", "iref", 0.0, head, 2.0, head + 0.4)
    y = head + 1.0

    # NAMES AND PINS
    d.name("Metal1", "pmid", x0 + 1.0, mid.y + mid.width + 0.45)
    channel.draw(["vcc", "gnd", "nref", "vddd"] + [f"code{b}" for b in range(6)])
    d.write(path)

    width = max(array.right + 3.0, local.right, output.right)
    print(f"dac: {width:.1f} x {y:.1f} um, {width * y:.0f} um2")

    worst, legs = array.ground_drops(channel)
    spread = max(legs.values()) - min(legs.values())
    print(f"worst sink ground drop: {worst * 1e3:.3f} mV, legs' mean drops within {spread * 1e3:.4f} mV, "
          f"from the drawn straps on Metal1 to Metal3 at maximum sheet resistance, 2 uA a unit at every code, "
          f"fed from the channel line and the far-end riser")
    ratio = devices["xpout"]["w"] / devices["xpdio"]["w"]
    current = sum(array.legs.values()) * UNIT_CURRENT * (1 + ratio)
    sheet = 1 / sum(1 / SHEET[name] for name in ("Metal1", "Metal2", "Metal3"))
    drop = output.source_drop(current, 0.0, sheet)
    print(f"vcc drop along the output mirror's source bar: xpdio {drop['xpdio'] * 1e3:.3f} mV, "
          f"xpout {drop['xpout'] * 1e3:.3f} mV on average ({(drop['xpdio'] - drop['xpout']) * 1e3:.3f} mV between "
          f"them), from {output.hs:.1f} um of Metal1 to Metal3 fed at the channel end, {current * 1e3:.2f} mA at "
          f"code 63 shared evenly by the source columns")


if __name__ == "__main__":
    main(sys.argv[1])
