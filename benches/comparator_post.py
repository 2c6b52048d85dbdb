import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_TARGET_MA = 22.0


def units(block):
    """Common-emitter units of one block, counted in its schematic."""
    text = (ROOT / "circuits" / f"{block}.spice").read_text()
    return len(re.findall(r"^xce\S*\s.*\bnpn13G2\b", text, re.MULTILINE | re.IGNORECASE))


run = Path(os.environ.get("SIGNOFF_DIR", "."))
found = re.findall(r"^decision_ma = (\S+)", (run / "run.log").read_text(), re.MULTILINE)
if not found:
    raise SystemExit(f"no decision_ma in {run / 'run.log'}")
decision = float(found[-1])

# The replica's current at the target, in proportion to its units
target = CELLS_TARGET_MA * units("replica") / units("ndpa_core")
print(f"replica target {target:.4f} mA, {units('replica')} replica units against {units('ndpa_core')} in the cells")
print(f"error_pct = {100 * (decision / target - 1):.4f}")
