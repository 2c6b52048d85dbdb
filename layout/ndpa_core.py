import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (CAP_SPACE, FEED_PITCH, HALF_CURRENT, LOW_BAND, METALS, RAIL, RESISTOR_SPACE, ROOT,  # noqa: E402
                     VIA_OHM, Drawing, Row, ground_drop, pairs_of, parse)

SCHEMATIC = os.path.join(ROOT, "circuits/ndpa_core.spice")


def feed_string(d, pieces, x_last, y0, x_base, rail):
    """rppd pieces as a serpentine from the vbias rail to the base stack."""
    n = len(pieces)
    if n % 2:
        raise SystemExit("a feed string needs an even number of pieces, so that it ends beside the series cap")
    for k, piece in enumerate(pieces):
        x = x_last + (n - 1 - k) * FEED_PITCH
        w, l = piece["w"], piece["l"]
        d.rppd(piece, x, y0)
        bottom = (x, y0 - 0.43, x + w, y0 - 0.13)
        top = (x, y0 + l + 0.13, x + w, y0 + l + 0.43)
        if k == 0:
            d.rect("Metal1", x + 0.02, rail[0], x + w - 0.02, y0 - 0.13)
            d.via_array(0, x + 0.02, rail[0], x + w - 0.02, rail[1])
        if k < n - 1:
            end = top if k % 2 == 0 else bottom
            d.rect("Metal1", end[0] - FEED_PITCH + 0.02, end[1], end[2] - 0.02, end[3])
        else:
            end = top if k % 2 == 0 else bottom
            d.rect("Metal1", x_base - 0.6, end[1], end[2] - 0.02, end[3])
            d.stack(x_base, (end[1] + end[3]) / 2, 0, 4, width=1.0)


def main(path):
    devices = parse(SCHEMATIC)
    d = Drawing("ndpa_core")
    numbers = sorted({int(m.group(1)) for m in (re.match(r"xce(\d+)_", k) for k in devices) if m})
    pairs = {c: pairs_of(devices, c) for c in numbers}

    # BOTTOM BAND
    rail = (0.5, 1.5)
    feed_y = 3.5
    cap_y = 3.0
    band = max(max(devices[f"xcs{c}"]["l"] + cap_y + 0.6 for c in numbers),
               max(v["l"] + feed_y + 0.43 for k, v in devices.items() if k.startswith("xfeed")))
    lower = Row(d, devices, band + 1.5)
    upper = Row(d, devices, lower.top + 1.5)

    # CELLS ALONG X
    # Halves sit at the least spacing, which the npn13G2 cells set where they abut, and pairs at twice it.
    peak = max(v["w"] for k, v in devices.items() if k.startswith("xcpk"))
    resistor = max(v["w"] for k, v in devices.items() if k.startswith("xre"))
    spacing = max(d.npn.dbbox().width(), peak + CAP_SPACE, resistor + RESISTOR_SPACE)
    spacing = np.ceil(spacing * 100 - 1e-6) / 100
    pitch = 2 * spacing
    plan = []
    x = 0.0
    for c in numbers:
        rows = 2 if len(pairs[c]) > 6 else 1
        per_row = -(-len(pairs[c]) // rows)
        cs = devices[f"xcs{c}"]
        vcap = devices[f"xcvcas{c}"]
        damp = devices.get(f"xrdamp{c}")
        if damp and (damp["model"] != "rppd" or vcap["nets"][1] not in damp["nets"][:2]):
            damp = None
        pieces = sorted((k for k in devices if re.match(rf"xfeed{c}_\d+$", k)), key=lambda k: int(k.split("_")[1]))
        pieces = [devices[k] for k in pieces]
        ground_bar = 4.5 if rows == 2 else 0.0
        need_left = 0.6 + cs["w"] + 2.75 - per_row * pitch / 2
        first = x + max(ground_bar + 0.5, need_left + 0.5)
        mid = first + per_row * pitch / 2
        end = first + per_row * pitch
        stack_x = end + (3.5 if rows == 2 else 2.5)
        cap_left = stack_x + 1.8
        right = max(cap_left + vcap["w"] + 1.6,
                    mid + 2.0 + (len(pieces) - 1) * FEED_PITCH + pieces[0]["w"] + 1.0)
        plan.append(dict(number=c, rows=rows, per_row=per_row, x0=x, first=first, mid=mid,
                         end=end, stack_x=stack_x, cap_left=cap_left, right=right,
                         cs=cs, vcap=vcap, damp=damp, pieces=pieces))
        x = right + 1.0
    core_right = x - 1.0
    core_top = max(upper.top if p["rows"] == 2 else lower.top for p in plan)
    boxes, feet, pins, names = [], [], [], []

    for p in plan:
        c = p["number"]
        xr = p["mid"]
        columns = [p["first"] + (i + 0.5) * pitch for i in range(p["per_row"])]
        rows = [lower, upper][:p["rows"]]

        # PAIRS
        placed = []
        for index, (mid, halves) in enumerate(pairs[c]):
            row = rows[index // p["per_row"]]
            column = columns[index % p["per_row"]]
            row.pair(column, spacing, devices, c, mid, halves)
            placed += [(row, column + side * spacing / 2, half) for side, half in zip((-1, 1), halves)]
        for row in rows:
            d.rect("Metal3", p["first"] + 1.0, row.base_y - RAIL / 2, p["end"] - 1.0, row.base_y + RAIL / 2)
            d.name("Metal3", f"base{c}", p["first"] + 1.5, row.base_y)
            if row is lower and p["rows"] == 2:
                # split where the base riser passes up to the upper row, so base and collector never cross
                d.rect("TopMetal2", columns[0] - 1.0, row.c_y - 1.0, xr - 3.2, row.c_y + 1.0)
                d.rect("TopMetal2", xr + 3.2, row.c_y - 1.0, columns[-1] + 1.0, row.c_y + 1.0)
            else:
                d.rect("TopMetal2", columns[0] - 1.0, row.c_y - 1.0, columns[-1] + 1.0, row.c_y + 1.0)

        # SERIES CAP, FEED STRING AND BASE RISER
        cs = p["cs"]
        cap_right = xr - 2.75
        d.cmim(cs, cap_right - cs["w"], cap_y)
        d.rect("Metal5", cap_right, cap_y - 0.6, xr + 1.0, cap_y + cs["l"] + 0.6)
        feed_string(d, p["pieces"], xr + 2.0, feed_y, xr, rail)
        foot = cap_y + cs["l"] - 1.0
        d.stack(xr, foot, 4, 6, width=1.0)
        d.stack(xr, lower.base_y, 2, 6, width=1.0)
        if p["rows"] == 2:
            d.rect("TopMetal2", xr - 1.0, foot, xr + 1.0, upper.base_y)
            d.stack(xr, upper.base_y, 2, 6, width=1.0)
        else:
            d.rect("TopMetal2", xr - 1.0, foot, xr + 1.0, lower.base_y)

        # b PIN
        cap_centre = cap_right - cs["w"] / 2
        d.rect("TopMetal1", min(cap_centre, p["mid"]) - 1.0, 0.0, max(cap_centre, p["mid"]) + 1.0, cap_y + 0.5)
        d.label("TopMetal1", f"b{c}", p["mid"] - 1.0, 0.0, p["mid"] + 1.0, 2.0)

        # c PIN
        if p["rows"] == 2:
            for spine in (p["mid"] - pitch, p["mid"] + pitch):
                d.rect("TopMetal2", spine - 1.0, lower.c_y, spine + 1.0, upper.c_y)
        else:
            d.rect("TopMetal2", p["mid"] - 1.0, lower.c_y, p["mid"] + 1.0, core_top)
        d.label("TopMetal2", f"c{c}", p["mid"] - 1.0, core_top - 2.4, p["mid"] + 1.0, core_top)

        # LOCAL VCAS CAP
        vcap = p["vcap"]
        vcap_y = max(lower.strap_top + 0.6, lower.vcas_y + 1.0 - vcap["l"])
        d.cmim(vcap, p["cap_left"], vcap_y)
        plate = lower.strap_top - 0.1
        damp = p["damp"]
        if damp:
            # bottom plate off the strap, down through the damping resistor to the strap's Metal1
            x = p["cap_left"] + (vcap["w"] - damp["w"]) / 2
            d.rppd(damp, x, lower.re_y)
            d.rect("Metal1", x + 0.02, lower.strap_top - 0.2, x + damp["w"] - 0.02, lower.re_y - 0.13)
            plate = lower.re_y + damp["l"] + 0.13
            for index in range(4):
                d.rect(METALS[index], x + 0.02, plate, x + damp["w"] - 0.02, plate + 1.0)
                d.via_array(index, x + 0.02, plate, x + damp["w"] - 0.02, plate + 1.0)
            d.name("Metal5", vcap["nets"][1], p["cap_left"] + vcap["w"] / 2, plate + 0.5)
        d.rect("Metal5", p["cap_left"] - 0.6, plate, p["cap_left"] + vcap["w"] + 0.6, vcap_y)
        d.stack(p["stack_x"], lower.vcas_y, 2, 5, width=1.0)
        d.rect("TopMetal1", p["stack_x"] - 0.95, lower.vcas_y - 0.95, p["cap_left"] + 1.0, lower.vcas_y + 0.95)
        if p["rows"] == 2:
            bar = p["end"] + 1.0
            d.rect("Metal3", p["first"] + 1.0, upper.vcas_y - RAIL / 2, bar + 1.0, upper.vcas_y + RAIL / 2)
            d.rect("Metal3", bar, lower.vcas_y - RAIL / 2, bar + 1.0, upper.vcas_y + RAIL / 2)

        # GROUND
        centres = [column + side * spacing / 2 for column in columns for side in (-1, 1)]
        cap_gaps = [(a + peak / 2, b - peak / 2) for a, b in zip(centres, centres[1:])]
        for row in rows:
            if row is upper:
                x1, x2 = p["first"] - 4.0, p["end"] + 0.2
                upper.strap(x1, x2, [p["mid"]], cap_gaps + [(x1 + 0.5, x1 + 2.5)])
                for name in METALS[:4]:
                    d.rect(name, x1, lower.y0, p["first"] - 0.5, upper.strap_top)
                boxes.append((x1, lower.y0, p["first"] - 0.5, upper.strap_top))
            else:
                x1, x2 = p["x0"], p["right"] + (1.0 if p is not plan[-1] else 0.0)
                lower.strap(x1, x2, [p["mid"]], cap_gaps + [(p["first"] - 2.0, p["first"]), (p["end"], p["end"] + 2.0)])
            boxes.append((x1, row.y0, x2, row.strap_top))
            pins.append((p["mid"] - 1.5, row.y0 + 0.5, p["mid"] + 1.5, row.y0 + LOW_BAND - 0.5))
        for row, x, half in placed:
            width = devices[f"xre{c}_{half}"]["w"]
            feet.append((x - width / 2, x + width / 2, row.strap_top))
            names.append(f"xre{c}_{half}")

    # GLOBAL RAILS
    first = plan[0]["first"]
    d.rect("Metal3", first + 1.0, lower.vcas_y - RAIL / 2, core_right - 1.0, lower.vcas_y + RAIL / 2)
    d.label("Metal3", "vcas", first + 1.0, lower.vcas_y - RAIL / 2, first + 3.0, lower.vcas_y + RAIL / 2)
    d.rect("Metal2", 0.0, rail[0], core_right, rail[1])
    d.label("Metal2", "vbias", 0.0, rail[0], 2.0, rail[1])

    d.write(path)
    width, height = core_right, core_top
    print(f"ndpa_core: {width:.1f} x {height:.1f} um, {width * height:.0f} um2")
    drop, worst = ground_drop(d, boxes, feet, pins)
    print(f"worst ground drop: {drop * 1e3:.3f} mV under {names[worst]}, from a 1 um resistor grid of the drawn "
          f"strap on Metal1 to Metal4 (maximum sheet resistances of the process specification, "
          f"{VIA_OHM['Via1']:.0f} ohm a via), {HALF_CURRENT * 1e3:.2f} mA into every half's foot, "
          f"Metal4 under every gnd pin at 0 V")


if __name__ == "__main__":
    main(sys.argv[1])
