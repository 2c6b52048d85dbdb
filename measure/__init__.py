from measure.compression import (
    CompressionError,
    ToneSteps,
    amplitude_from_dbm,
    op1db_dbm,
    p1db,
    power_dbm,
    read_pwl,
    spice_number,
    step_gain_db,
    step_output_dbm,
    steps_from_pwl,
    tone_amplitude,
)
from measure.sparam import (
    delta_max,
    flatness_db,
    gd_variation_ps,
    group_delay_s,
    k_min,
    rollett,
    s11_max_db,
    s21_min_db,
    s22_max_db,
)
from measure.touchstone import TouchstoneError, band, band_mask, load_touchstone
from measure.wrdata import WrdataError, read_wrdata
