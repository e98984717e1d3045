"""Logic bench: its case list, known misses and results file"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all" tests="3" failures="1">
    <testcase name="train_tt" classname="test_logic" time="12.5"><properties>
      <property name="sim_time_unit" value="ns" /><property name="sim_time_duration" value="8000.0" />
    </properties></testcase>
    <testcase name="stuck_0" classname="test_logic" time="3.0">
      <failure message="stuck_0: failed ['never locked']"/>
    </testcase>
    <testcase name="word_clock_stopped" classname="test_logic" time="1.0">
      <skipped/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_every_case_of_the_module_is_found():
    cases = logic.cocotb_cases()
    print(f"{len(cases)} cases: {cases}")
    for name in ("train_tt", "train_ss", "train_ff", "cal_one_out_of_range", "stuck_0", "stuck_1",
                 "code_range_in_lock", "recalibration_with_taps", "split_rails_up", "tap_pair_offset", "tap_choice",
                 "word_clock_stopped"):
        assert name in cases
    assert len(set(cases)) == len(cases)
    assert set(logic.TRAININGS) <= set(cases) and logic.CAL_CASE in cases


def test_results_file_known_answer(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    outcome = logic.results(str(path))
    assert outcome["train_tt"] == {"passed": True, "seconds": 12.5, "sim_us": 8.0}
    assert outcome["stuck_0"]["passed"] is False
    assert outcome["word_clock_stopped"]["passed"] is False


def test_garbled_results_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(Exception):
        logic.results(str(path))


def test_known_misses(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\n\nstuck_1 the checker locks on all ones\n")
    assert logic.known_misses(str(path)) == {"stuck_1": "the checker locks on all ones"}
    path.write_text("stuck_1\n")
    with pytest.raises(SystemExit):
        logic.known_misses(str(path))
    with pytest.raises(SystemExit):
        logic.known_misses(str(tmp_path / "missing.txt"))
    assert isinstance(logic.known_misses(), dict)
