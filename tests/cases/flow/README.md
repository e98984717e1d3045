Reports in the formats of the ORFS flow and `flow/corners.tcl`, written by hand for
tests/test_flow_bench.py; the figures in them are made up for the test.
2_floorplan_final.rpt holds the first sections of a floorplan report in the same way.
