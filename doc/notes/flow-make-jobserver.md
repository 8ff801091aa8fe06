# Flow: the ORFS make raced under CI's make -j2

The first clean-clone CI run with the flow bench (commit b0f6115) stopped the bench at floorplan:
"No rule to make target 2_1_floorplan.sdc, needed by 2_floorplan.sdc". The same script had run the
flow to the end several times by hand.

## Cause

`make test` runs the project's tests beside sign-off with `make -j2 unit signoff`, and make passes its
job slots to every process below it through MAKEFLAGS (here `-j2 --jobserver-auth=fifo:...`). The
flow bench starts the ORFS Makefile from inside sign-off, so that make ran with two jobs, and the
flow's Makefile is not written for -j: it asked for 2_floorplan.sdc before 2_1_floorplan.sdc existed.

## Fix

flow/run_flow.py starts the ORFS make without MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES (commit
979bf06). A hand run under `make -j2` then passed floorplan, and the clean-clone CI run of 979bf06 ran
the flow to the end (1231 s of wall time beside the other benches).
