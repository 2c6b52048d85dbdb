import os
from pathlib import Path

import numpy as np

TARGET_CELLS = 22e-3
COLUMNS = ("code", "cells", "replica", "level", "vbias", "cascode", "margin", "diode", "lower", "upper")


def crossing(x, y, level):
    """First x where y rises through level, linearly interpolated."""
    for k in range(1, len(x)):
        if y[k - 1] < level <= y[k]:
            return x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])
    return float("nan")


run = Path(os.environ.get("SIGNOFF_DIR", "."))
table = np.loadtxt(run / "sweep.txt", ndmin=2)
if table.shape != (64, len(COLUMNS)):
    raise SystemExit(f"sweep.txt holds {table.shape[0]} codes of {table.shape[1]} columns")
sweep = dict(zip(COLUMNS, table.T))
cells = sweep["cells"]
steps = 100 * np.diff(cells) / TARGET_CELLS
flip = crossing(sweep["code"], sweep["level"], 0.5)
at = int(flip) if np.isfinite(flip) else 32

figures = {
    "cells_code0_ma": 1e3 * cells[0],
    "cells_code63_ma": 1e3 * cells[-1],
    "step_min_pct": steps.min(),
    "step_max_pct": steps.max(),
    "monotonic": float(np.all(steps > 0)),
    "target_code": crossing(sweep["code"], cells, TARGET_CELLS),
    "flip_code": flip,
    # at the code below the comparator's flip
    "cells_ma": 1e3 * cells[at],
    "replica_ma": 1e3 * sweep["replica"][at],
    "vbias_v": sweep["vbias"][at],
    "cascode_v": sweep["cascode"][at],
    "margin_v": sweep["margin"][at],
    "vce_diode_v": sweep["diode"][at],
    "vce_replica_ce_v": sweep["lower"][at],
    "vce_replica_cb_v": sweep["upper"][at],
    # over every code
    "cascode_min_v": sweep["cascode"].min(),
    "cascode_max_v": sweep["cascode"].max(),
    "vbias_code63_v": sweep["vbias"][-1],
    "margin_code63_v": sweep["margin"][-1],
    "vce_diode_worst_v": sweep["diode"].max(),
    "vce_replica_ce_worst_v": sweep["lower"].max(),
    "vce_replica_cb_worst_v": sweep["upper"].max(),
}
print(f"figures at code {at}, below the comparator's flip")
for name, value in figures.items():
    print(f"{name} = {value:.4f}")
