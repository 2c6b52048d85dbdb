import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (BASE_Y, FEED_PITCH, NPN_BOTTOM, NPN_TOP, RESISTOR_SPACE, ROOT, SHEET, VIA_OHM,  # noqa: E402
                     Channel, Drawing, MosRow, exit_to_rail, parse, um)

SCHEMATIC = os.path.join(ROOT, "circuits/bias.spice")

NETS = ["vcc", "vcc_pa", "vddd", "nref", "hold", "dgate", "dsense", "kick_n", "dmirror", "dsink",
        "dfeed", "dbase", "base", "vcas", "vbias", "gnd"]   # gnd last, so the straps cross no other line
PORTS = ["vcc", "vcc_pa", "vddd", "gnd", "nref", "vbias", "vcas", "hold"]
LINE_WIDTH = {"gnd": 4.0, "vbias": 2.0, "vcc": 1.5, "vcas": 1.0}

STRAP = 5.0                # ground strap under the emitter resistors, Metal1 to Metal4
LANE_PITCH = 0.9
LANE = 0.4
DIODE_CURRENT = 2.56e-3    # the DAC at the reset code
DUMMY_CURRENT = 0.61e-3    # one replica half

# MOS ROWS, BOTTOM TO TOP
# The followers sit in neighbouring rows of the same orientation. The copy is
# split about the sense device, and the 6 to 1 sink about its diode. A device
# named twice in a row has its fingers shared between the two places.
ROWS = [
    ["xfdiode"],
    ["xfollow"],
    ["xpcopy", "xpsense", "xpcopy"],
    ["xpmirror", "xpmirror"],
    ["xdetect"],
    ["xkick"],
    ["xnsink", "xnmirror", "xnsink"],
    ["xsw_sink"],
    ["xkick_sink"],
]


def row_pieces(devices, names):
    """(name, fingers) of every place in a row, the device's ng shared between its places."""
    pieces, placed = [], {}
    for name in names:
        places = names.count(name)
        fingers = int(devices[name]["params"].get("ng", "1"))
        share = fingers // places + (1 if placed.get(name, 0) < fingers % places else 0)
        if share == 0:
            raise SystemExit(f"{name} has {fingers} fingers for {places} places")
        placed[name] = placed.get(name, 0) + 1
        pieces.append((name, share))
    return pieces


def numbered(devices, prefix):
    names = [k for k in devices if re.match(rf"{prefix}_\d+$", k)]
    return [devices[k] for k in sorted(names, key=lambda k: int(k.rsplit("_", 1)[1]))]


class Lanes:
    """Metal2 lanes from the channel, one a net, that Metal1 stubs drop onto."""

    def __init__(self, d, channel, nets, y0):
        self.d, self.channel = d, channel
        self.y = {net: y0 + i * LANE_PITCH for i, net in enumerate(nets)}
        self.reach = dict.fromkeys(nets, None)
        self.top = y0 + len(nets) * LANE_PITCH

    def stub(self, net, x1, x2, y):
        """Metal1 stub from y to the net's lane between x1 and x2, with a via on the lane."""
        d, lane = self.d, self.y[net]
        d.rect("Metal1", x1, y, x2, lane if y > lane else lane + LANE)
        d.via_array(0, x1, lane, x2, lane + LANE)
        self.reach[net] = max(self.reach[net] or x2, x2)

    def draw(self):
        for net, x_end in self.reach.items():
            if x_end is not None:
                self.channel.join(net, "Metal2", self.y[net], self.y[net] + LANE, x_end)


def serpentine(d, pieces, x0, y0, lanes, first, last):
    """rppd pieces side by side, joined alternately at top and bottom, both ends dropped onto their lanes."""
    if len(pieces) % 2:
        raise SystemExit("a feed string needs an even number of pieces, so that both ends are at its foot")
    for k, piece in enumerate(pieces):
        x = x0 + k * FEED_PITCH
        w, l = piece["w"], piece["l"]
        d.rppd(piece, x, y0)
        if k < len(pieces) - 1:
            y = y0 + l + 0.13 if k % 2 == 0 else y0 - 0.43
            d.rect("Metal1", x + 0.02, y, x + FEED_PITCH + w - 0.02, y + 0.3)
    lanes.stub(first, x0 + 0.02, x0 + pieces[0]["w"] - 0.02, y0 - 0.13)
    x = x0 + (len(pieces) - 1) * FEED_PITCH
    lanes.stub(last, x + 0.02, x + pieces[-1]["w"] - 0.02, y0 - 0.13)
    return x + pieces[-1]["w"]


def main(path):
    devices = parse(SCHEMATIC)
    d = Drawing("bias")
    channel = Channel(d, NETS, LINE_WIDTH)
    x0 = channel.right
    gnd_x = channel.x["gnd"] - LINE_WIDTH["gnd"] / 2

    # HBT ROW
    # Four diode units and the dummy half at the replica's pitch, the dummy at the far end.
    units = numbered(devices, "xdio")
    emitters = numbered(devices, "xre")
    dummy_re = devices["xrd"]
    resistor = max(v["w"] for v in emitters + [dummy_re])
    length = max(v["l"] for v in emitters + [dummy_re])
    spacing = max(d.npn.dbbox().width(), resistor + RESISTOR_SPACE)
    xs = [x0 + 4.0 + k * spacing for k in range(len(units) + 1)]
    strap_low, strap_top = 1.0, 1.0 + STRAP
    re_y = strap_top + 0.3
    ce_y = re_y + length + 3.6 - NPN_BOTTOM
    base_y = ce_y + BASE_Y
    row_top = ce_y + NPN_TOP
    right = xs[-1] + spacing / 2

    # ground strap, ptaps along it
    for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
        d.rect(name, gnd_x, strap_low, right, strap_top)
    for index in range(3):
        d.via_array(index, gnd_x, strap_low, right, strap_top - 1.0)
    channel.span["gnd"].append((strap_low, strap_top))
    x = x0 + 1.0
    while x < right - 1.0:
        d.ptap(x, strap_low + 1.5)
        x += 4.0

    feet = []
    for k, (x, re) in enumerate(zip(xs, emitters + [dummy_re])):
        net = re["nets"][0]
        d.rppd(re, x - re["w"] / 2, re_y)
        d.rect("Metal1", x - re["w"] / 2 + 0.02, strap_top - 0.2, x + re["w"] / 2 - 0.02, re_y - 0.13)
        feet.append(x)
        head = re_y + re["l"] + 0.28
        d.rect("Metal2", x - re["w"] / 2 + 0.02, head - 0.15, x + re["w"] / 2 - 0.02, head + 0.15)
        d.via_array(0, x - re["w"] / 2 + 0.02, head - 0.15, x + re["w"] / 2 - 0.02, head + 0.15)
        d.rect("Metal2", x - 0.4, head, x + 0.4, ce_y - 0.6)
        d.name("Metal2", net, x, head + 1.0)
        d.transistor(x, ce_y)
        d.rect("Metal1", x - 0.9, ce_y + 1.0, x + 0.9, ce_y + 2.4)
        d.via_array(0, x - 0.9, ce_y + 1.5, x + 0.9, ce_y + 2.4)
        exit_to_rail(d, x, base_y, 1 if k == len(units) else -1)

    # diode bases on a Metal3 rail, collectors on a Metal2 bar to vbias
    d.rect("Metal3", xs[0] - 2.3, base_y - 0.5, xs[len(units) - 1] - 1.2, base_y + 0.5)
    channel.join("base", "Metal2", base_y - 0.5, base_y + 0.5, xs[0] - 1.2)
    channel.join("vbias", "Metal2", ce_y + 1.5, ce_y + 2.4, xs[len(units) - 1] + 0.9)

    # dummy collector and base up on Metal3 to lanes above the row
    xd = xs[-1]
    d.rect("Metal2", xd - 0.9, ce_y + 1.5, xd + 0.9, ce_y + 2.4)
    vddd_lane = row_top + 1.0
    dbase_lane = row_top + 2.2
    d.rect("Metal3", xd - 0.5, ce_y + 1.5, xd + 0.5, vddd_lane + 0.6)
    d.via_array(1, xd - 0.5, ce_y + 1.5, xd + 0.5, ce_y + 2.4)
    d.via_array(1, xd - 0.5, vddd_lane, xd + 0.5, vddd_lane + 0.6)
    channel.join("vddd", "Metal2", vddd_lane, vddd_lane + 0.6, xd + 0.5)
    d.rect("Metal3", xd + 1.2, base_y - 0.5, xd + 2.3, dbase_lane + 0.6)
    d.via_array(1, xd + 1.2, dbase_lane, xd + 2.3, dbase_lane + 0.6)
    channel.join("dbase", "Metal2", dbase_lane, dbase_lane + 0.6, xd + 2.3)
    y = dbase_lane + 2.0

    # RESISTORS
    # Both feed strings and the V_CAS divider stand side by side above lanes to the channel.
    lanes = Lanes(d, channel, ["vbias", "base", "dfeed", "dbase", "vcas"], y)
    y_r = lanes.top + 1.0
    x = x0 + 1.0
    feed = numbered(devices, "xfeed")
    x = serpentine(d, feed, x, y_r, lanes, feed[0]["nets"][0], feed[-1]["nets"][1]) + 3.0
    dfeed = numbered(devices, "xdfeed")
    x = serpentine(d, dfeed, x, y_r, lanes, dfeed[0]["nets"][0], dfeed[-1]["nets"][1]) + 3.0
    top, bottom = devices["xrcas_top"], devices["xrcas_bot"]
    tallest = max(v["l"] for v in feed + dfeed + [top, bottom])
    upper = Lanes(d, channel, [top["nets"][0], bottom["nets"][1]], y_r + tallest + 1.5)
    for piece, far in ((top, top["nets"][0]), (bottom, bottom["nets"][1])):
        d.rppd(piece, x, y_r)
        middle = x + piece["w"] / 2
        lanes.stub("vcas", middle - 0.5, middle + 0.5, y_r - 0.13)
        upper.stub(far, middle - 0.5, middle + 0.5, y_r + piece["l"] + 0.13)
        x += piece["w"] + 3.0
    lanes.draw()
    upper.draw()
    y = upper.top + 1.5

    # MOS ROWS
    for names in ROWS:
        pieces = row_pieces(devices, names)
        device = devices[pieces[0][0]]
        grounded = device["nets"][2] == "gnd" or "pmos" in device["model"]
        lift = 0.0 if grounded else 1.1
        row = MosRow(d, devices, pieces, x0, y + 1.8 + lift, tap=grounded)
        row.join(channel)
        if not grounded:
            # substrate tie of its own, below the source bar
            tap_y = row.y - 2.7
            d.pcell("ptap1", {"w": um(row.right - x0), "l": "0.78u"}, x0, tap_y)
            channel.join("gnd", "Metal1", tap_y + 0.1, tap_y + 0.68, x0 + 0.5)
        y = row.top + 1.5

    # DECOUPLING CAPS
    # Both bottom plates share one Metal5 band to gnd, and each top plate reaches its
    # line on TopMetal1, the V_CAS one below the band.
    cbias, ccas = devices["xcbias"], devices["xccas"]
    vcas_strip = y + 1.0
    band = vcas_strip + 3.5
    cap_y = band + 2.5
    cap_x = [x0 + 1.0, x0 + 1.0 + cbias["w"] + 3.0]
    d.cmim(cbias, cap_x[0], cap_y)
    d.cmim(ccas, cap_x[1], cap_y)
    d.rect("Metal5", gnd_x, band, cap_x[1] + ccas["w"] + 0.6, cap_y)
    d.stack(channel.x["gnd"], band + 1.0, 2, 4, width=2.0)
    channel.span["gnd"].append((band, band + 2.0))

    middle = cap_x[1] + ccas["w"] / 2
    d.rect("TopMetal1", channel.x["vcas"], vcas_strip, middle + 1.0, vcas_strip + 2.0)
    d.rect("TopMetal1", middle - 1.0, vcas_strip, middle + 1.0, cap_y + 2.0)
    d.stack(channel.x["vcas"], vcas_strip + 1.0, 2, 5, width=1.0)
    channel.span["vcas"].append((vcas_strip, vcas_strip + 2.0))

    strip = cap_y + cbias["l"] / 2
    d.rect("TopMetal1", channel.x["vbias"], strip - 1.0, cap_x[0] + 2.0, strip + 1.0)
    d.stack(channel.x["vbias"], strip, 2, 5, width=1.0)
    channel.span["vbias"].append((strip - 1.0, strip + 1.0))

    channel.draw(PORTS)
    d.write(path)
    box = d.top.dbbox()
    print(f"bias: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")

    # STATIC DROPS
    # The strap carries every emitter's current to the gnd line on its left end,
    # then down the line to the pin, whose centre is 2 um below the strap.
    sheet = 1 / (1 / SHEET["Metal1"] + 3 / SHEET["Metal2"])
    per_um = sheet / STRAP
    currents = [DIODE_CURRENT / len(units)] * len(units) + [DUMMY_CURRENT]
    line = SHEET["Metal3"] / LINE_WIDTH["gnd"] * (2.0 + STRAP / 2)
    volts, last, flowing = [], channel.x["gnd"], sum(currents)
    running = line * flowing
    for x, current in zip(feet, currents):
        running += flowing * per_um * (x - last)
        volts.append(running)
        flowing -= current
        last = x
    diode = volts[:len(units)]
    mean = sum(diode) / len(diode)
    print(f"ground drop at the bias diode's emitter feet: {mean * 1e3:.3f} mV on average, "
          f"{(max(diode) - min(diode)) * 1e3:.3f} mV between units, dummy {volts[-1] * 1e3:.3f} mV; "
          f"{DIODE_CURRENT * 1e3:.2f} mA in the diode at the reset code and {DUMMY_CURRENT * 1e3:.2f} mA in "
          f"the dummy, {STRAP:.0f} um of Metal1 to Metal4 at maximum sheet resistance, fed from the gnd line "
          f"with its pin below, vias ({VIA_OHM['Via1']:.0f} ohm each, hundreds a level) neglected")

    # The diode's feed taps the vbias line above the collector bar, so it sees the
    # line's drop from the pin, which the cells' feeds do not.
    feed = SHEET["Metal3"] / LINE_WIDTH["vbias"] * (2.0 + 0.45) * DIODE_CURRENT
    print(f"vbias line drop from its pin to the collector bar: {feed * 1e3:.3f} mV at "
          f"{DIODE_CURRENT * 1e3:.2f} mA, {LINE_WIDTH['vbias']:.0f} um of Metal3; the diode's feed sees it "
          f"and the cells' and replica's feeds alike do not, so calibration takes it out")


if __name__ == "__main__":
    main(sys.argv[1])
