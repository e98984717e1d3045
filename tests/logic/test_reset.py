"""Reset test: every output of sieslice_logic is 0 or 1 after an asynchronous reset"""

import os

from reset_check import ROOT, run, run_with_patch

FAULT = os.path.join(ROOT, "tests", "faults", "logic_reset_unknown.patch")


def test_reset_outputs_known():
    passed, text = run()
    print(text)
    assert passed, "an output of sieslice_logic is unknown after reset, or the test did not run"


def test_reset_fails_on_planted_unknown():
    passed, text = run_with_patch(FAULT)
    print(text)
    assert passed is not None, "the planted patch did not apply"
    assert "RESET FAIL" in text, "the reset test passed a code register left out of the reset"
    assert not passed
