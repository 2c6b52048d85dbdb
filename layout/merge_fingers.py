"""Merge the parallel MOS fingers of an extracted netlist into one device each.

Magic extracts every finger of a drawn transistor as a device of its own, so
the DAC and the comparator come out with about 600 and 370 PSP instances
against 21 and 51 in their circuits, and the driver's transients run several
times slower. Fingers that share model, length and all four nets are one
device: their widths, junction areas and perimeters add, and ng counts them,
as the circuit files write them. Every capacitor, resistor and net is kept.
"""

import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def merge(text):
    out, groups, order = [], {}, []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            for key in order:
                out.append(render(groups[key]))
            groups, order = {}, []
            inside = False
        model = words[5].lower() if inside and keyword.startswith("x") and len(words) > 5 else ""
        if model not in MOS_MODELS:
            out.append(line)
            continue
        drain, gate, source, bulk = words[1:5]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise ValueError(f"cannot read {line!r}")
            name, text_value = word.split("=", 1)
            params[name.lower()] = text_value
        for name in SUMMED + ("l",):
            if name not in params:
                raise ValueError(f"{words[0]} has no {name}")
        key = (model, params["l"], frozenset((drain, source)), gate, bulk)
        if key not in groups:
            groups[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "model": model,
                           "params": dict(params), "sums": {n: 0.0 for n in SUMMED}, "ng": 0}
            order.append(key)
        group = groups[key]
        for name in SUMMED:
            group["sums"][name] += value(params[name])
        group["ng"] += int(params.get("ng", "1"))
    if inside:
        raise ValueError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def mos_count(text):
    models = (line.split()[5:6] for line in logical_lines(text))
    return sum(1 for model in models if model and model[0].lower() in MOS_MODELS)


def render(group):
    params = dict(group["params"])
    for name in SUMMED:
        params[name] = f"{group['sums'][name]:.6g}"
    params["ng"] = str(group["ng"])
    words = [group["name"], *group["nets"], group["model"]] + [f"{k}={v}" for k, v in params.items()]
    return " ".join(words)


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    merged = merge(text)
    with open(target, "w") as handle:
        handle.write(merged)
    print(f"{target}: {mos_count(text)} MOS fingers merged into {mos_count(merged)} devices")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
