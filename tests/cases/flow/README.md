# Flow report excerpts

Short hand-written excerpts in the formats that OpenROAD's timer, detailed router, antenna checker and
power report print, for the parsers of flow/run_flow.py (tests/test_flow.py). The numbers are chosen
for the tests and are no results.
