import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.compression import ToneSteps, p1db, step_output_dbm  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

# SCHEDULE OF THE DECK
SCHEDULE = ToneSteps(
    frequency=10e9,
    step_duration=6e-9,
    settle_time=4e-9,
    input_dbm=(-18.0, -17.0) + tuple(float(power) for power in range(-7, 3)),
    start=2e-9,
)
# The architecture's device-limit case is the output at 6 dBm
DRIVE_LEVEL_DBM = 6.0


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(run / "compression.txt", columns=3)
    time, output, vce = data[:, 0], data[:, 1], data[:, 2]

    # COMPRESSION
    output_dbm = step_output_dbm(time, output, SCHEDULE)
    input_p1db, output_p1db = p1db(SCHEDULE.input_dbm, output_dbm)
    print("step output dBm: " + " ".join(f"{value:.2f}" for value in output_dbm))

    # DEVICE LIMITS UNDER DRIVE
    reached = np.nonzero(output_dbm >= DRIVE_LEVEL_DBM)[0]
    last_step = reached[0] if len(reached) else SCHEDULE.steps - 1
    window = time <= SCHEDULE.start + (last_step + 1) * SCHEDULE.step_duration
    print(f"Vce taken up to step {last_step + 1} at {output_dbm[last_step]:.2f} dBm out")

    print(f"op1db_dbm = {output_p1db:.3f}")
    print(f"ip1db_dbm = {input_p1db:.3f}")
    print(f"vce_max_drive_v = {np.max(vce[window]):.4f}")


if __name__ == "__main__":
    main()
