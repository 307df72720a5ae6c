# Report excerpts for tests/test_flow_reports.py

Written for the tests in the formats of the flow's reports, not output of a run: timing reports
(`corner` line of flow/run_flow.sh, then OpenSTA's `worst slack max|min`), the detailed router's
DRC report and log, and check_antennas' summary lines. Set a has the worst setup at the slow corner
and the worst hold at the fast one; set b the other way round, with a negative setup slack.
