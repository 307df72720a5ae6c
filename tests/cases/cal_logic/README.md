# Reset-test outputs for tests/test_cal_logic.py

Written for the tests in the format that tb/nutick_cal_reset_tb.sv prints, not output of a run:
one known answer (reset_ok.log: 7 unknown bits in 40 checks) and outputs that must fail (time-out,
a missing, unparsed or repeated figure, fewer checks than asked for).
