"""The logic's cocotb tests on Verilator, one block at a time"""

import pytest

from cocotb_run import run

UNITS = [
    ("deser", "unit_deser"),
    ("bbpd", "unit_bbpd"),
    ("cdr_loop", "unit_cdr_loop"),
    ("prbs7_chk", "unit_prbs7_chk"),
    ("dfe_search", "unit_dfe_search"),
    ("vcentre", "unit_vcentre"),
    ("train_seq", "unit_train_seq"),
    ("regs_cdc", "unit_regs_cdc"),
    ("sieslice_logic", "unit_top"),
]


@pytest.mark.parametrize("top,module", UNITS, ids=[module for _, module in UNITS])
def test_unit(top, module):
    run(top, module)
