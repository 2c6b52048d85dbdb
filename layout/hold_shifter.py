import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import ROOT, SHEET, Channel, Drawing, MosRow, parse  # noqa: E402

SCHEMATIC = os.path.join(ROOT, "circuits/hold_shifter.spice")

LINE_WIDTH = {"vcc": 3.0, "gnd": 3.0, "hold": 1.5, "hold_n": 1.5}
PEAK_CURRENT = 4e-3        # one output stage into 5 pF at ss_hot
STAGE_STRAP = 1.5          # source and drain bars of the output stages

# ROWS, BOTTOM TO TOP
ROWS = ["xninv", "xpinv", "xnset", "xnreset", "xpset", "xpreset", "xcaplatch", "xcaplatch_n",
        "xndrive_n", "xpdrive_n", "xnhold", "xphold", "xndrive", "xpdrive", "xnhold_n", "xphold_n"]


def main(path):
    devices = parse(SCHEMATIC)
    if sorted(ROWS) != sorted(devices):
        raise SystemExit(f"rows and circuit differ: {sorted(set(ROWS) ^ set(devices))}")
    d = Drawing("hold_shifter")
    nets = ["vcc", "gnd", "vddd", "done", "done_n", "latch", "latch_n", "drive", "drive_n", "hold", "hold_n"]
    channel = Channel(d, nets, LINE_WIDTH)
    x0 = channel.right

    y = 1.0
    right = x0
    for name in ROWS:
        device = devices[name]
        strap = STAGE_STRAP if name in ("xphold", "xnhold", "xphold_n", "xnhold_n") else 0.6
        row = MosRow(d, devices, [(name, int(device["params"].get("ng", "1")))], x0, y + strap + 1.2,
                     hs=strap, hd=strap)
        row.join(channel)
        right = max(right, row.right)
        y = row.top + 1.5

    channel.draw(["vcc", "gnd", "vddd", "done", "hold", "hold_n"])
    d.write(path)
    print(f"hold_shifter: {right:.1f} x {y:.1f} um, {right * y:.0f} um2")

    # No static current flows once the latch has switched, so the peak drop is given instead.
    def sheet(names):
        return 1 / sum(1 / SHEET[name] for name in names)

    ohm = (sheet(("Metal1", "Metal2")) * (x0 - channel.x["vcc"])
           + sheet(("Metal1", "Metal2", "Metal3")) * (right - x0)) / STAGE_STRAP
    print(f"static drop: none, the shifter draws only leakage at rest; peak drop on an output stage's vcc bar "
          f"{PEAK_CURRENT * ohm * 1e3:.2f} mV, {PEAK_CURRENT * 1e3:.0f} mA taken at the bar's far end, "
          f"{STAGE_STRAP} um of Metal1 and Metal2 across the channel and Metal1 to Metal3 under the devices, "
          f"maximum sheet resistances")


if __name__ == "__main__":
    main(sys.argv[1])
