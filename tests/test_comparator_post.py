import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from comparator_post import block_units, units  # noqa: E402

PAIR = """
xce_1 mid_1 base emit_1 gnd npn13G2 Nx=1   ; a half
xce_2 mid_1 base emit_2 gnd npn13G2 Nx=1
xcb_1 out vcas mid_1 gnd npn13G2 Nx=1
* xce_9 mid_9 base emit_9 gnd npn13G2 Nx=1
"""
DUMMY = "xced_1 gnd gnd emitd_1 gnd npn13G2 Nx=1   ; tied off\n"


def test_counts_common_emitter_halves():
    assert units(PAIR) == 2


def test_tied_off_dummy_is_no_unit():
    assert units(PAIR + DUMMY) == 2
    assert units(DUMMY + PAIR) == 2


def test_circuits_have_equal_units():
    assert block_units("replica") == 36
    assert block_units("ndpa_core") == 36


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        units("xce_1 mid_1 npn13G2 Nx=1\n")
