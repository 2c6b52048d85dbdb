import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.compression import p1db, read_pwl, step_output_dbm, steps_from_pwl  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

TONE_HZ = 10e9
SETTLE_TIME = 4e-9  # skipped after every step edge
ENVELOPE_SOURCE = "venvelope"
# The architecture's device-limit case is the output at 6 dBm
DRIVE_LEVEL_DBM = 6.0


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))

    # SCHEDULE FROM THE RUN'S DECK
    schedule = steps_from_pwl(*read_pwl(run / "run.sp", ENVELOPE_SOURCE), TONE_HZ, SETTLE_TIME)
    print(
        f"{schedule.steps} steps of {schedule.step_duration * 1e9:g} ns from {schedule.start * 1e9:g} ns, "
        f"each measured over {schedule.periods} periods after {SETTLE_TIME * 1e9:g} ns"
    )
    print("step input dBm: " + " ".join(f"{value:.2f}" for value in schedule.input_dbm))

    data = read_wrdata(run / "compression.txt", columns=3)
    time, output, vce = data[:, 0], data[:, 1], data[:, 2]

    # COMPRESSION
    output_dbm = step_output_dbm(time, output, schedule)
    input_p1db, output_p1db = p1db(schedule.input_dbm, output_dbm)
    print("step output dBm: " + " ".join(f"{value:.2f}" for value in output_dbm))

    # DEVICE LIMITS UNDER DRIVE
    reached = np.nonzero(output_dbm >= DRIVE_LEVEL_DBM)[0]
    last_step = reached[0] if len(reached) else schedule.steps - 1
    window = time <= schedule.start + (last_step + 1) * schedule.step_duration
    print(f"Vce taken up to step {last_step + 1} at {output_dbm[last_step]:.2f} dBm out")

    print(f"op1db_dbm = {output_p1db:.3f}")
    print(f"ip1db_dbm = {input_p1db:.3f}")
    print(f"vce_max_drive_v = {np.max(vce[window]):.4f}")


if __name__ == "__main__":
    main()
