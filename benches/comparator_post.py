import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS_TARGET_MA = 22.0


def units(text):
    """Common-emitter npn13G2 units in a circuit's text. A tied-off dummy, whose base is on gnd, is no unit."""
    count = 0
    for line in text.splitlines():
        tokens = line.split(";")[0].split()
        if not tokens or not re.fullmatch(r"xce\S*", tokens[0], re.IGNORECASE) or "npn13G2" not in tokens:
            continue
        if tokens.index("npn13G2") != 5:
            raise ValueError(f"common-emitter device without four pins: {line.strip()}")
        if tokens[2].lower() != "gnd":
            count += 1
    return count


def block_units(block):
    return units((ROOT / "circuits" / f"{block}.spice").read_text())


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = re.findall(r"^decision_ma = (\S+)", (run / "run.log").read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"no decision_ma in {run / 'run.log'}")
    decision = float(found[-1])

    # The replica's current at the target, in proportion to its units
    replica, cells = block_units("replica"), block_units("ndpa_core")
    if not replica or not cells:
        raise SystemExit(f"no common-emitter units counted: {replica} in the replica, {cells} in the cells")
    target = CELLS_TARGET_MA * replica / cells
    print(f"replica target {target:.4f} mA, {replica} replica units against {cells} in the cells")
    print(f"error_pct = {100 * (decision / target - 1):.4f}")


if __name__ == "__main__":
    main()
