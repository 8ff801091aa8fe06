# Loop bench: the monitor on transistors chooses the replica code

The loop bench's step run (benches/dabtap_bench.py, `two_run`) is the only CI run in which the analog
top on transistors works with the logic. Up to commit fd11ad1 it placed the replica at the settling
run's r through the OVERRIDE register, written on every clock, so rep_valid stayed low and MON's
decisions on transistors were never used (design review R5-12 and R6-2). Its settling figure compared a
six-code climb, which a bang-bang loop takes at one code an update whatever its gain, so it read 0% at
every corner.

## What the step run does now

The register port of the bench's wrapper (benches/loop_ctrl.sv) is idle, and the wrapper has no
OVERRIDE parameters any more. The step run starts two codes below the settling run's lock code with
the replica following the master, as after any warm start. The logic then climbs, locks, runs its own
bracketing search with MON on transistors and confirms the result with a stepping check, and the run
ends once rep_valid has been high for a few updates.

The run stops by count. The model (model/cosim.py, the logic's RTL with the fitted loop, started two
codes below its own lock) gives the update at which lock and rep_valid are first high together, and
the step run lasts that many updates, plus four held updates for the measured window, plus a margin of
four. On the present logic that is update 29 at every corner, so the run is 37 updates. The margin
covers one more monitor probe than the model needed (three updates) and one third vote. A search that
takes longer than that ends the run without four held updates, which fails the lock row, and it also
reads as a settling error above 20%, since one probe is about 11% of the count.

The figures require:

| Condition | Test |
|---|---|
| Divider count | eight line edges in every update |
| Climb | from below, one code an update or none, into the final dither |
| Lock | lock high from its first rise to the end of the run, no cal_fail |
| Replica | rep_valid high and one r over the last four updates |
| Agreement with the settling run | the chosen r within one of the settling run's r, in the same band |
| Master | two adjacent codes bracketing the PD's decision point, within T/4 of T |

The replica error, narrowest pulse and power are measured at the r that the transistors chose. The
narrowest pulse is sought from the first update on, so it covers the search's own code moves (steps of
four, then halving) and the confirming check as well as the climb. Both r are printed.

`settle_error_pct` compares the updates from the master code's first move to the first update with
lock and rep_valid, model against transistors. That span holds the climb, lock detection, the search
and, since the replica logic confirms a search's result before rep_valid rises, the stepping check
(doc/notes/logic-rep-valid.md, "How the held replica is watched"). The model's count comes from the same
warm-start case the step run is sized by. When rep_valid never rises on transistors, the run's own
length is used, which is a lower bound and fails the row.

## A period step while locked (make loop-step)

The issue "rep_valid that tells the truth" (item 4) also asks that model_agreement compare the model and
the transistors on a period step taken while locked, so that the replica's re-check is part of the
compared settling. The loop bench has this as a second mode, `make loop-step CORNER=...` (bench
`loop_step` in signoff/dabtap.toml, which no row reads). It is not in CI because it costs more than
twice the CI form (see Cost), so CI's model_agreement still compares the updates to rep_valid above.

The run begins as the step run does. Two updates after the model's rep_valid, the reference's period
lengthens by 1.5 line LSBs of the fit and stays there (34.55 ps at tt, 500 to 491.5 MHz). One and a half
LSBs take the PD's decision point out of the held dither pair wherever it sat inside it, even for a pair
half an LSB wider than the fit's, so the logic must drop rep_valid and check r again. A step inside the
pair would be seen only by the monitor's watch after eight reads (the listed logic case
small_step_down_tt). Every element LSB more costs the re-check three updates, as below.

warm_step_500 also runs in the logic bench on the synthetic line. There it passed with the other cases
(38 cases, no failures, 32.9 s of CPU for the whole bench on commit fd9ce69, run folder
/work/runs/loopmon/logic).

The model case warm_step_500 (tests/logic/loop_cases.py, the same seed as warm_start_500) takes the same
step before the same update, and its counts size the transistor run: the update of the step, the
update at which rep_valid is high again, then the window of four and the margin of four. The reference
is a PWL source with the pulse's own edges, and the step starts the first long cycle 1.5 reference
periods before that update's predicted clk_div8 rise. After the run the bench checks that the first
long cycle began between three periods before and one period after that rise, and stops otherwise,
because a step in the wrong update would skew the comparison by one update.

In this mode `settle_error_pct` compares the updates from the step to rep_valid high again after it
fell, model against transistors. When rep_valid never falls, or never rises again, the run's updates
from the step are used, which fails the row. The window's figures are taken at the new period, and the
narrowest pulse, sought from the first update, is given against the longer period. Lock requires, in
addition to the divider count and the climb:

| Condition | Test |
|---|---|
| Hold before the step | lock, rep_valid and one r over the two updates before it, r within one of the settling run's |
| Step response | both ends of the final dither above the old pair's (below for a shorter period) |
| Re-check | rep_valid falls after the step and rises again with lock |
| Lock | lock high from its first rise to the end of the run, no cal_fail |
| Replica | rep_valid high and one r over the last four updates, r within one of the model's after the step |
| Master | two adjacent codes bracketing the PD's decision point at the new period |

## Figures

Each run is `/work/runs/time_bench.sh TREE OUT BENCH CORNER` on the drawn element's extraction, with
every other block a schematic (the loop bench has no mismatch rows). The CI form ran on commit 14ca9e1
of branch loopmon (main at bbe50b1 merged) at all three corners, run folders /work/runs/loopmon/tt, ss
and ff, and once more at tt on the merge commit 797199e, run folder /work/runs/loopmon/tt-merge, with
the same figures and printout. A time.txt names the commit checked out at the run's end, so tt's reads
2b17533 and tt-merge's 14ca9e1. The commits after 14ca9e1 change only the loop-step mode's code and
tests. Before is the clean-clone CI run of commit
5b0afea, in which the step run placed the replica through OVERRIDE and ran 16 updates.

| Corner | Run | Locked | r: step run, settling run | rep_valid at update: step run, model | Replica error (ps) | Narrowest pulse (%) | Power (mW) | Settle error (%) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | before | 1 | 321 (placed), 321 | never (held low) | 1.515 | 48.996 | 3.771 | 0 (climb of 5) |
| | after | 1 | 321, 321 | 29, 29 | 1.689 | 49.099 | 3.769 | 0 (27 against 27) |
| ss_1v14_125C | before | 1 | 227 (placed), 227 | never (held low) | 0.075 | 45.938 | 3.203 | 0 (climb of 5) |
| | after | 1 | 227, 227 | 29, 29 | 0.388 | 45.872 | 3.200 | 0 (27 against 27) |
| ff_1v26_m40C | after | 1 | 136, 135 | 30, 29 | 0.611 | 45.523 | 4.816 | 3.70 (28 against 27) |

On transistors the search ran the model's probes. At tt the replica followed the master to 8 x 41 =
328, read 324, 320, 322 and 321, held 321, and the confirming check stepped to 322 and back. At ss it
read 232, 228, 224, 226 and 227, checked 228 and held 227. At ff it went from 136 to 140, 136, 138 and
137, checked 136 and 137 and held 136, one above the settling run, and rep_valid rose one update after
the model's (lock at update 9 against 8), so one update of the margin was used. The signed replica
errors (line delay minus T) are -1.69, -0.39 and -0.61 ps, against -0.99, -0.39 and -1.55 ps in the
settling run at its own r. The time step was 20 ps over the whole run, so R6-11's step error is
unchanged. In the ff run's model the warm_start_500 case failed its end check (master line 20.6 ps from
T at band 1 code 16, the fit's carries as in R6-10), which does not change the counts the bench reads.

The period step ran once, at tt on commit 14ca9e1, run folder /work/runs/loopmon/step-tt:

| Figure | Transistors | Model |
|---|---|---|
| rep_valid first high | update 29 | 29 |
| r held before the step | 321 (settling run 321) | 321 |
| Period step | 2000.0 to 2034.6 ps, first long cycle at 508.500 ns, clk_div8 rise of update 31 at 509.917 ns | update 31 |
| rep_valid falls | update 33 | 33 |
| rep_valid high again | update 75 | 75 |
| Settle error | 0% (44 updates against 44) | |
| r at the end | 334 | 334 |
| Dither before and after | 40, 41 and 41, 42 | the same |
| Replica error at the new period | +1.69 ps | +2.44 ps at r 334 |
| Master error, worst from the decision point | 16.94 ps (line LSB 23.04 ps) | |
| Narrowest pulse (against 2034.6 ps) | 48.265% | |
| Power over the last four updates | 3.750 mW | |

r on transistors matched the model's r update for update over all 83 updates. After the step the logic
walked r from 321 to 334 one element LSB every three updates, which is 39 of the 44 updates of the
re-check. The bench as run printed `locked = 0`: its step-response test asked the new pair to lie wholly
above the old one, while a 1.5-LSB step moved the dither from 40, 41 to 41, 42. Commit 2b17533 asks both
ends to move instead, and its figures from the same run's saved waveforms read every test met and
`locked = 1`, with the other figures unchanged (script and output in /work/runs/loopmon/step-tt-recheck,
1.4 s of CPU). The bench itself was not rerun on 2b17533.

## Cost

CPU is the user and system time of the `signoff sim` call. The machine's load was between 6 and 20 from
other runs during all of these, and the same bench at tt took 1733 s in one run and 2195 s in the other,
so these CPU times carry about 25% of spread from the machine.

| Corner | Bench | Updates | Step run CPU (s) | Per update (s) | Bench CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|
| tt_1v20_27C | loop (797199e) | 37 | 1521 | 41 | 1733 | 2370 |
| tt_1v20_27C | loop (14ca9e1) | 37 | 1855 | 50 | 2195 | 2197 |
| ss_1v14_125C | loop | 37 | 1557 | 42 | 1824 | 2473 |
| ff_1v26_m40C | loop | 37 | 1870 | 51 | 2174 | 2832 |
| tt_1v20_27C | loop_step | 83 | 4131 | 50 | 4396 | 5024 |

The bench took 2174 s at ff and 2195 s in the second run at tt, both a few percent over the 2100 s the
CI budget leaves the loop bench, and 1733 s at tt in the first run. The seven updates of the replica's
confirming check (290 to 350 s at tt, about 360 s at ff) came in with main's replica logic, and nothing
else in the CI form changed. The loop-step run costs 4396 s at tt, two to two and a half times the CI
form, because the re-check after a step walks r one element LSB every three updates. At ff, where the
model's re-check ends at update 72 on the ff fit of tests/cases, the same mode would be near 80 updates
and 4400 s (estimated, not run).

Of the CI form's 37 updates, the first three are in reset, the code moves at update 3 and reaches its
dither at 4, lock rises at 8, the search and its check take the 21 updates to 29, and four held updates
for the window and four of margin follow. Only the climb, the window and the margin are the bench's
choice (41 to 50 s of CPU an update at tt, 51 s at ff).

| Choice | Updates | CPU at tt (s, about) |
|---|---|---|
| Step of two codes in place of six | 4 fewer | 160 to 200 less |
| Window of four held updates | 4 | 160 to 200 |
| Margin of one probe and a third vote | 4 | 160 to 200 |

The margin was not used at tt or ss and one update of it was used at ff. After these runs the margin
was cut to two updates (commit 59b86d6 onward), because with the confirming check the ff loop bench
stood at about 2170 s of CPU, the longest job of CI. Two updates cover the one that ff used; a search
a whole probe longer than the model's now ends with fewer than four held updates and fails the lock
row, so the bench is stricter, not looser. The step run is then 35 updates. A run that stops a fixed
number of updates after rep_valid rises (an ngspice `stop when` on the rep_valid node, then a resume by
count) would take it off when it is not needed, which we did not try.

## Faults that invert MON's sense

Two patches in tests/cases/faults invert MON's sense. Neither is in CI.

mon_pins_swapped.patch swaps MON's d and ck pins in dabtap_top (design review R6-2), so MON samples rt0
on the rise of rt8 and reads "too long" where the line is short. Only the transistor run sees it. It was
applied to a copy of commit 14ca9e1 (git archive, then the patch) and the loop bench ran once at
tt_1v20_27C, run folder /work/runs/loopmon/swap-tt. The settling run held r 321 as before. In the step
run the search read 324 from 328 and then climbed four element LSBs a probe to 356 at the run's end, and rep_valid
never rose. The bench read `locked = 0`, a replica error of 103.67 ps and `settle_error_pct = 29.63`
(35 updates, the run's own, against 27), so the rows lock_tt, lock, replica_phase_error,
replica_phase_error_stretch and model_agreement failed. The narrowest pulse (49.124%) and power (3.865
mW) still passed. It took 2331 s of CPU (2349 s wall), of which 2033 s was the step run.

mon_inverted.patch inverts MON's sample in the logic (dabtap_ctrl). It was applied to a copy of commit
8cd4019, before main's replica logic was merged, and run once at tt. The loop bench stopped at the
settling run, before the transistors: its search walked r to 344 and rep_valid never rose, so no row
was measured (236.6 s of CPU, 315 s wall). The logic bench failed 25 of its 28 cases (21.8 s of CPU).
The run folders of both runs were lost in a restart of the machine, and neither was rerun on the
merged tree. The old step run would have stopped at the same place, so this fault says nothing about
the monitor on transistors, and only the pin swap does.

As a [[fault]] entry, the pin swap would name `fails = "spec:lock_tt"`, which simulates the tt row alone,
so its cost is one loop bench run at tt, about 2300 s of CPU (the run above). The run is no shorter with
the fault, since the model, which does not see it, sets its length. The logic's inversion would cost
about 22 s as `fails = "spec:logic_failures"`.

## What was not run

The loop-step mode ran at tt only, once, and its corrected lock test was applied to that run's saved
waveforms rather than in a new run. The whole runs of make loop-full at the three corners (design
review R6-2) were not rerun, and the step bound of R6-11 was left at T/100. The pin swap ran once, at tt
only. The unit tests (`python3 -m pytest -q tests`) pass on the last commit.
