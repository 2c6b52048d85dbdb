import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from measure import sparam  # noqa: E402
from measure.touchstone import load_touchstone  # noqa: E402

RAIL = "0.15n"   # estimated, with no loss as the worst case
FAR_CELLS = ("2", "3", "4")
STABILITY_BAND = (0.1e9, 40e9)
SWEEP_POINTS = 3991

run = Path(os.environ["SIGNOFF_DIR"])
circuits = ROOT / "circuits"

# CORE WITH THE VCAS RAIL
# Every device of a far cell on vcas moves to a node of its own, and each such
# node reaches the core's vcas pin through the estimated rail inductance. The
# cell is the first digit of the instance name (xcb2_1, xcvcas2).
moved = set()
core = []
for line in (circuits / "ndpa_core.spice").read_text().splitlines():
    tokens = line.split()
    if tokens and tokens[0] == ".subckt":
        line = line.replace("ndpa_core", "ndpa_core_rail", 1)
    elif tokens and tokens[0] == ".ends":
        for cell in FAR_CELLS:
            core.append(f"lrail{cell} vcas vcas{cell} {RAIL}")
        line = ".ends ndpa_core_rail"
    elif tokens and tokens[0].lower().startswith("x") and "vcas" in tokens[1:]:
        cell = re.search(r"\d", tokens[0]).group(0)
        if cell in FAR_CELLS:
            tokens = [f"vcas{cell}" if token == "vcas" else token for token in tokens]
            line = " ".join(tokens)
            moved.add(cell)
    core.append(line)
if moved != set(FAR_CELLS):
    sys.exit(f"no vcas device found in cells {sorted(set(FAR_CELLS) - moved)}")
(run / "ndpa_core_rail.spice").write_text("\n".join(core) + "\n")

# TOP LEVEL AND BENCH
top = (circuits / "beitaperdriver.spice").read_text()
top = re.sub(r"^\.include (\S+)", lambda match: f".include {circuits / match.group(1)}", top, flags=re.MULTILINE)
top = re.sub(r"\bndpa_core$", "ndpa_core_rail", top, flags=re.MULTILINE)
(run / "beitaperdriver_rail.spice").write_text(top)

deck = (ROOT / "benches/sparam.sp").read_text()
includes = "\n".join(f".include {path}" for path in (
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
    run / "ndpa_core_rail.spice", run / "beitaperdriver_rail.spice"))
deck = deck.replace(".include circuits/beitaperdriver.spice", includes)
deck = deck.replace(".control\n", ".control\nset num_threads=1\n", 1)

# The rail and the local caps make a narrow resonance that 0.1 GHz steps can
# step over, so the copy sweeps in 10 MHz steps.
deck, sweeps = re.subn(r"^sp lin \d+ 0\.1G 40G$", f"sp lin {SWEEP_POINTS} 0.1G 40G", deck, flags=re.MULTILINE)
if sweeps != 1:
    sys.exit("no sweep from 0.1 to 40 GHz in benches/sparam.sp")
(run / "sparam_rail.sp").write_text(deck)

# SIMULATION
touchstone = run / "sparam.s2p"
touchstone.unlink(missing_ok=True)
with open(run / "ngspice.log", "w") as log:
    result = subprocess.run(["ngspice", "-b", "sparam_rail.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
text = (run / "ngspice.log").read_text()
if result.returncode != 0 or not touchstone.is_file() or re.search(r"^Error", text, re.MULTILINE | re.IGNORECASE):
    sys.exit(f"ngspice failed (exit {result.returncode}), see {run / 'ngspice.log'}")

network = load_touchstone(touchstone)
for name in ("trim_code", "cells_ma"):
    found = re.findall(rf"^{name} = (\S+)", text, re.MULTILINE)
    if found:
        print(f"{name} = {found[-1]}")
print(f"k_min = {sparam.k_min(network, *STABILITY_BAND):.4f}")
print(f"delta_max = {sparam.delta_max(network, *STABILITY_BAND):.4f}")
