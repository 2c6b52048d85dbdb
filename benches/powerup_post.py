import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.thin_oxide import GROUNDS, largest_across, read_netlist, thin_oxide_devices  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
subcircuits, top = read_netlist([run / "cells.spice", run / "run.sp"])
devices = list(thin_oxide_devices(subcircuits, top))
if not devices:
    raise SystemExit("no thin-oxide device in the run's netlist")

# WAVEFORMS
path = run / "powerup.txt"
header = path.read_text().split("\n", 1)[0].lower().split()
names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in header]
data = read_wrdata(path, columns=len(names))
waves = dict(zip(names, data.T))
time = waves["time"]


def wave(net):
    if net not in waves:
        raise SystemExit(f"net {net} is not saved by the deck")
    return waves[net]


# LARGEST VOLTAGE ACROSS A THIN-OXIDE DEVICE
# A device whose bulk is neither vddd nor ground sits in the vcc domain
worst = {
    "all": largest_across(devices, wave),
    "vcc": largest_across([(name, pins) for name, pins in devices if pins["bulk"] not in ("vddd",) + GROUNDS], wave),
}

# The sense drop follows the replica current, so its drift shows whether the bias settled before the step
sense = wave("vcc") - wave("xdut.rep")
before, settled = np.interp([900e-9, 1000e-9], time, sense)
print(f"replica current moves {100 * (settled / before - 1):+.4f} % from 900 to 1000 ns")


# HOLD
# The row covers hold only if done has switched it on before the run ends
def crossing(net, level, after, rising):
    samples = (wave(net) - level) * (1 if rising else -1)
    index = np.flatnonzero((samples[:-1] <= 0) & (samples[1:] > 0) & (time[1:] > after))
    if not index.size:
        raise SystemExit(f"{net} does not cross {level:.3f} V after {after * 1e9:.1f} ns")
    return time[index[0] + 1]


done_at = crossing("done", wave("vddd")[-1] / 2, 0.0, True)
hold_at = crossing("xdut.hold", wave("vcc")[-1] / 2, done_at, True)
hold_n_at = crossing("xdut.hold_n", wave("vcc")[-1] / 2, done_at, False)
print(f"hold rises {(hold_at - done_at) * 1e9:.2f} ns and hold_n falls {(hold_n_at - done_at) * 1e9:.2f} ns after done, "
      f"at {time[-1] * 1e9:.0f} ns hold {wave('xdut.hold')[-1]:.4f} V and hold_n {wave('xdut.hold_n')[-1]:.4f} V")

print(f"{len(devices)} thin-oxide devices")
for domain, label in (("all", "any"), ("vcc", "vcc domain")):
    value, device, pair, index = worst[domain]
    print(f"largest, {label}: {value:.4f} V, {pair} of {device} at {time[index] * 1e9:.1f} ns")
print(f"thin_oxide_max_v = {worst['all'][0]:.4f}")
print(f"thin_oxide_vcc_max_v = {worst['vcc'][0]:.4f}")
