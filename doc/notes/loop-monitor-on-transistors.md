# Loop bench: the monitor on transistors chooses the replica code

The loop bench's step run (benches/dabtap_bench.py, `two_run`) is the only CI run in which the analog
top on transistors works with the logic. Until now it placed the replica at the settling run's r
through the OVERRIDE register, written on every clock, so rep_valid stayed low and MON's decisions on
transistors were never used (design review R5-12 and R6-2). Its settling figure compared a six-code
climb, which a bang-bang loop takes at one code an update whatever its gain, so it read 0% at every
corner.

## What the step run does now

The register port of the bench's wrapper (benches/loop_ctrl.sv) is idle, and the wrapper has no
OVERRIDE parameters any more. The step run starts two codes below the settling run's lock code with
the replica following the master, as after any warm start. The logic then climbs, locks, and runs its
own bracketing search with MON on transistors, and the run ends once rep_valid has been high for a few
updates.

The run stops by count. The model (model/cosim.py, the logic's RTL with the fitted loop, started two
codes below its own lock) gives the update at which lock and rep_valid are first high together, and
the step run lasts that many updates, plus four held updates for the measured window, plus a margin of
four. The margin covers one more monitor probe than the model needed (three updates) and one third
vote. A search that takes longer than that ends the run without four held updates, which fails the
lock row, and it also reads as a settling error above 20%, since one probe is about 15% of the count.

The figures now require:

| Condition | Test |
|---|---|
| Divider count | eight line edges in every update |
| Climb | from below, one code an update or none, into the final dither |
| Lock | lock high from its first rise to the end of the run, no cal_fail |
| Replica | rep_valid high and one r over the last four updates |
| Agreement with the settling run | the chosen r within one of the settling run's r, in the same band |
| Master | as before: two adjacent codes bracketing the PD's decision point, within T/4 of T |

The replica error, narrowest pulse and power are measured as before, now at the r that the
transistors chose. The narrowest pulse is sought from the first update on, so it now covers the
search's own code moves (steps of four, then halving) as well as the climb. Both r are printed.

`settle_error_pct` now compares the updates from the master code's first move to the first update with
lock and rep_valid (climb, lock detection and the replica's search), model against transistors. The
model's count comes from the same warm-start case the step run is sized by. When rep_valid never rises
on transistors, the run's own length is used, which is a lower bound and fails the row.

## Figures

Each run is `/work/runs/time_bench.sh TREE OUT loop CORNER` (the loop bench has no mismatch rows) on
the drawn element's extraction, with every other block a schematic. After is worktree loopmon over
fd11ad1 (commit fdc73f7 at tt and ss, 8cd4019 at ff, the same bench), run folders
/work/runs/loopmon/tt1, ss1 and ff2. Before is the clean-clone CI run of commit 5b0afea
(/work/ci-check), in which the step run placed the replica through OVERRIDE and ran 16 updates.

| Corner | Run | Locked | r: step run, settling run | rep_valid at update: step run, model | Replica error (ps) | Narrowest pulse (%) | Power (mW) | Settle error (%) | Step run CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | before | 1 | 321 (placed), 321 | never (held low) | 1.515 | 48.996 | 3.771 | 0 (climb of 5) | 769 |
| | after | 1 | 321, 321 | 22, 22 | 1.644 | 49.099 | 3.771 | 0 (20 against 20) | 1321 |
| ss_1v14_125C | before | 1 | 227 (placed), 227 | never (held low) | 0.075 | 45.938 | 3.203 | 0 (climb of 5) | 724 |
| | after | 1 | 227, 227 | 22, 22 | 0.304 | 45.872 | 3.202 | 0 (20 against 20) | 1229 |
FFROWS

On transistors the search ran the same probes as in the model at both corners: from 8 x 41 = 328 at
tt it read 324 too long, 320 too short, 322 too long and 321 too short, and held 321 (at ss 232, 228,
224, 226, 227, held 227). Lock rose at update 8 and rep_valid at update 22, exactly the model's
update, so the margin of four was not used and eight updates were held at the end. The replica
errors are signed -1.64 ps at tt and -0.30 ps at ss (line delay minus T), against -1.10 and -0.21 ps
in the settling run at the same r. They moved by 0.13 and 0.23 ps from the CI run at the same r,
which measured an earlier window of the dither. The time step was 20 ps over the whole run, as
before, so R6-11's step error is unchanged.

So on this tree the model and the monitor on transistors choose the same r at tt and ss. The
comparison of the step run's replica error with the full run's (design review R5-12, r 228 against
230 at ss on commit f8abdfc) is not rerun here.

## Cost

The step run's CPU grows with its updates, at about 44 s an update at tt and 41 s at ss in these runs
(48 and 45 s in the CI run). Of its 30 updates, the first three are in reset, the code moves at
update 3 and reaches its dither at 4, lock rises at 8, the search takes the fourteen updates to 22
(five probes), and four held updates for the window and four of margin follow. Only the climb, the
window and the margin are the bench's choice.

| Choice | Updates | CPU at tt (s, about) |
|---|---|---|
| Step of two codes in place of six | 4 fewer | 180 less |
| Window of four held updates | 4 | 180 |
| Margin of one probe and a third vote | 4 | 180 |

Two codes still show a climb of the right sign and still put the follow mode's replica moves of eight
element LSBs into the narrowest pulse's window, and the search's own moves are in it as well. The
margin was not used at tt or ss. A run that stops a fixed number of updates after rep_valid rises
(an ngspice `stop when` on the rep_valid node, then a resume by count) would take it off when it is
not needed, which we did not try.

The whole bench took 1571 s of CPU at tt (1960 s wall) and 1484 s at ss (1853 s wall), user and system
time of the `signoff sim` call, with the machine's load between 8 and 11 from other runs. Against the
CI run the step run adds 552 s at tt and 505 s at ss. FFCOST

## A period step while locked

The issue asked for a period step taken while locked, so that the replica's re-check is part of the
compared settling. We measured what that needs in the model at tt (the logic's RTL with the fitted loop
of the CI run of commit fe144a8 at tt, 500 MHz, warm start two codes below lock, rep_valid at update
22 with r 321, script outside the tree):

| Step, taken after the hold | rep_valid after the step | r |
|---|---|---|
| +1 line LSB, 4 updates after rep_valid | high for all 200 updates run | 321 throughout |
| -1 line LSB, 4 updates after rep_valid | high for all 200 updates run | 321 throughout |
| +3 line LSBs, 4 updates after rep_valid | low from update 27 to 99 | walks 321 to 344, held at 343 |
| +1 line LSB, 40 updates after rep_valid | low from update 23 to 50 | walks to 329, held at 328 |

With the present logic the re-check starts only when the drift test fires, at the end of a 16-update
block and only after its reference block has been taken, and then walks r one element LSB every
three updates. A step run that includes a re-check would run about 22 + 40 + 51 + 4 = 117 updates at
tt, about 5600 s of CPU (at 48 s an update), against 30 updates for the form built here. We did not
build it. Once rep_valid falls when the master leaves its held pair (the change to the replica logic
under the same issue), a step taken just after the hold should be seen within a few updates, and the
run would be near 60 updates (about 2900 s at tt, estimated and not run).

The first two rows are a finding of their own: a period step of one line LSB within the first 16
updates after the hold leaves r a whole code (about 23 ps at tt) from the crossing with rep_valid high
until the 256-update re-trim, because the drift test's reference block already holds the new codes.

## Faults that invert MON's sense

Two patches in tests/cases/faults invert MON's sense. Neither is in CI. Each was applied to a copy of
commit 8cd4019 and the loop bench was run once at tt_1v20_27C.

mon_pins_swapped.patch swaps MON's d and ck pins in dabtap_top (design review R6-2), so MON samples rt0
on the rise of rt8 and reads "too long" where the line is short. Only the transistor run sees it.
SWAPRESULT

mon_inverted.patch inverts MON's sample in the logic (dabtap_ctrl). The loop bench stopped at the
settling run, before the transistors: its search walked r to 344 at the window's end and rep_valid
never rose, so no row was measured (236.6 s of CPU, 315 s wall, run folder /work/runs/loopmon/inv-tt).
The logic bench fails it at once as well, with 25 of its 28 cases failing (21.8 s of CPU, run folder
/work/runs/loopmon/inv-logic). The old step run would have stopped at the same place, so this fault
says nothing about the monitor on transistors, and only the pin swap does.

As a [[fault]] entry, the pin swap would name `fails = "spec:lock_tt"`, which simulates the tt row
alone, so its cost is one loop bench run at tt, about 1570 s of CPU (the run above). The run is no
shorter with the fault, since the model, which does not see it, sets its length. The logic's inversion
would cost 22 s as `fails = "spec:logic_failures"`.

## What was not run

The step run with the replica logic's coming changes (rep_valid after a search, the monitor read while
held) was not run; the model sizes the run from the same RTL, so its length follows any change to the
search. The whole runs of make loop-full at the three corners (design review R6-2) were not rerun, and
the step bound of R6-11 was left at T/100. The period step while locked was measured in the model only
and not built. Each fault ran once, at tt only. The unit tests (tests/test_loop_measure.py,
tests/test_dabtap_bench.py and the rest of tests/) pass.
