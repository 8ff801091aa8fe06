# rep_valid that follows the replica's error

The replica selection (dabtap_replica) now lets rep_valid stand only while two things hold that it can
watch on every update. The master code must stay inside the dither pair seen when r was held, and the
monitor, which already sits at r while the replica is held, must keep reading the held side of the
crossing. When either fails, rep_valid falls on that update and a stepping check starts at once. Before
this change rep_valid looked only at the hold, lock and the band, and a drift test fired at the end of a
16-update block, so a period step that kept lock left the replica 36 to 80 ps off with rep_valid high
for about 20 updates (R5-9, R6-5).

All figures here come from the logic bench (RTL in Icarus around the model, no SPICE), on the synthetic
line unless a fit is named. The tt and ff fits are the model bench's params.json from the clean-clone
CI run of commit 5b0afea (extracted element, every other block a schematic), copied to tests/cases as
params_fit_tt.json and params_fit_ff.json. The fits carry no detector noise, so the cases give them the
synthetic line's 0.8 ps.

## How the held replica is watched

| Rule | What it catches | Cost |
|---|---|---|
| master code outside the held pair [A, B] drops rep_valid on the same update and starts a check | a period step or drift larger than the distance to the pair's edge (at most one line LSB) | a check whenever the lock point sits on a code and the pattern wanders (below) |
| eight monitor reads in a row across the crossing start a check one step beyond r | a step or drift that moves the crossing past the held code while the master keeps its pattern | such a step is seen after eight reads |
| a search's result gets a stepping check before rep_valid rises | a search that ends while the period still moves (R6-9) | 6 to 7 more updates from lock to rep_valid |
| every check that moves the crossing asks for another one 64 updates later | a drift that stops between two master codes | unchanged |
| RETRIM = 0 means a check every 65536 updates | the drift that nothing else sees (R5-10) | unchanged for other values |

The held code depends on the last direction the crossing moved. After a search, or a check that found
the crossing two or more LSBs lower, r is the highest "too short" code, and the watch fires on "too
long" reads, which a shorter period gives. After a check that found it two or more LSBs higher, r is the
lowest "too long" code and the watch fires on "too short" reads, so a period that keeps rising is
followed one LSB at a time instead of waiting for the master to leave its pair. A move of one LSB keeps
the direction, because at fixed conditions the monitor's noise moves a check's result by one LSB now and
then, and with one-LSB direction changes the held code wandered up to two codes from the crossing.

We first watched r with the search's own votes (two agreeing reads, a third on disagreement). A search
can hold a code that reads "too long" about half the time, which is a good part, and the votes then
moved r down within a few updates, after which the follow-up check moved it back. In the 84 ps down step
the held code went back and forth between 284 and 285 five times in about 310 updates and ended 4.55 ps
short, outside the end check. Four reads in a row still fired 4 to 20 updates after a search's hold on
other noise draws (enable_toggled and band_overlap_at_half_period at DABTAP_SEED_OFFSET 1). For a code
that reads "too long" half to 60% of the time, eight reads in a row are expected once in about 150 to 500
updates. The price is the case small_step_down_tt below.

A search's result used to be held at once. With only the 64-update follow-up, the ff ramp left 3 updates
at up to 16.3 ps on one noise draw (DABTAP_SEED_OFFSET 1), because the search's result was already 7 ps
stale when it was held and the period rose for 17 more updates before the master left its pair. A
follow-up 16 updates after the hold, with rep_valid high in between, dropped rep_valid about 20 updates
after it first rose, which 18 existing cases read as a failure. Checking the result before rep_valid
rises avoids both.

## The search window and the replica's band

The window is now ten master codes (80 element LSBs) beyond the dither pair on each side. It was five
codes while the replica-to-master spread was an estimate of 14 ps sigma. The spread bench then measured
36.3 ps sigma at ff_1v26_m40C over 30 mismatch samples with both lines on the IP's bias (36.5 ps with
the monitor's offset, doc/notes/replica-master-spread.md), and at ff's 2.28 ps LSB five codes reach only
about 2.4 sigma. Ten codes reach 4.6 sigma beyond the sample mean at ff from the worst placement in the pair (the spread bench's summary). The walk
from the dither centre takes four LSBs a probe, so a part near the window's end needs about 21 probes
before the bisection, where a part near the centre searches exactly as before. In the logic bench on
commit 07f281d (tt_1v20_27C, synthetic line and the ff fit) mid_band_monitor_offset_ff at -3.5 x 36.5 ps
holds r 308 and passes, band_top_fast_replica at 3.5 x 36.5 ps fast moves to band 1 at r 263 and
passes, and search_window_exhausted uses a monitor offset of 100 LSBs.

The first form, five codes, is described below with its figures, which were taken before the change.

The search window is now five master codes (40 element LSBs) beyond the dither pair on each side, in
place of two. The element LSB is 2.2 to 2.4 ps at ff (bands 0 to 3 of the ff fit, 2.26 ps in band 1 on
the line bench), so the window reaches at least 87 ps beyond the pair at every corner, more than the
82 ps that two codes gave at ss. The search walks from the dither centre and bisects once it has a
bracket, so a wider window costs nothing when the crossing is inside the old one.

When the search walks into r = 504 with every read "too short" (or r = 0 with every read "too long") and
the replica is not in the last band, it moves the replica one band up (or down) and bisects that whole
band. A result there is held only if both sides of the crossing were read, else the search fails as
before. rep_valid then compares the master's band with the band the result was found for, not with the
replica's own band.

| Cold start, updates from lock to rep_valid | 400 MHz | 500 MHz | 600 MHz |
|---|---|---|---|
| tt fit, before | 15 | 15 | 13 |
| tt fit, after | 21 | 22 | 20 |
| ss fit, before | 14 | 13 | 17 |
| ss fit, after | 21 | 20 | 23 |
| ff fit, before | 13 | 14 | 15 |
| ff fit, after | 20 | 21 | 22 |

The search's own probes are the same update for update in these runs. The 6 to 7 added updates are the
confirming check. The ss fit is the model bench's params.json at ss_1v14_125C from the same CI run (not
copied to tests/cases). In these runs cold_start_500 on the tt fit and cold_start_600 on the ss fit fail
the master-line check (24.6 and 39.8 ps from T) on both trees, which is the fits' band 0 carries (R6-10),
not this change.

## Cases

The new cases count the updates with rep_valid high and the applied replica more than 15 ps from T
(model.wrong_bins). A step gets a grace of the update it lands on and the updates in which the master can
still walk through its pair without a decision that differs from lock: two updates for a pattern A, B
and three for A, X, B.

| Case | Before: updates over 15 ps, worst while valid | After |
|---|---|---|
| period_steps_while_locked, +40 ps | 18, 42.9 ps | 0, 2.60 ps |
| period_steps_while_locked, -40 ps | 18, 37.1 ps | 0, 3.68 ps |
| period_steps_while_locked, +84 ps | 2, 86.9 ps | 0, 2.10 ps |
| period_steps_while_locked, -84 ps | 3, 83.7 ps | 0, 2.14 ps |
| period_steps_while_locked, 500 to 490 MHz | 18, 43.7 ps | 0, 1.78 ps |
| steps_after_lock_tt, +45 ps (HYST_LIMIT 3) | 19, 46.6 ps | 0, 2.59 ps |
| steps_after_lock_tt, +120 ps | 1, 121.6 ps | 0, 2.44 ps |
| ramp_600_to_570, ff fit (search ends inside the ramp) | 9, 19.9 ps | 0, 5.48 ps |
| ramp_600_to_570, tt fit | 25, 29.1 ps | 0, 5.39 ps |
| mid_band_monitor_offset_ff, monitor at -3.5 x 3.7 ps | held r 258, passes | the same |
| mid_band_monitor_offset_ff, -3.5 x 14.5 ps (spread estimate with the monitor) | search failed at r 272 | held r 275, passes |
| band_top_fast_replica (2 x 46.1 ps fast at band 0 codes 60, 61) | r clamped at 504, no rep_valid (listed) | band 1 r 249, rep_valid 147 updates after reset, passes |
| lone_monitor_reads_held (a forced "too long" every 5 updates) | 0 drops | 0 drops |
| lock_point_on_code (1000 updates) | 969 valid, 4 drops | 919 valid, 7 drops |
| drift_in_code_retrim_off (RETRIM 0, tt fit) | not run (the check never comes) | 65205 updates, 21.9 ps (listed) |
| small_step_down_tt (-20 ps, master stays in its pair) | not run | 5 updates, 17.9 ps (listed) |

"Before" is the present RTL of commit fd11ad1 with this branch's tests and model (run old_rtl_cases),
"after" the branch's last commit at DABTAP_SEED_OFFSET 0 (the timed logic bench run below). The mid-band
case uses 3.7 ps, the last CI's sigma of the monitor's offset against the line, and the estimated 14 ps
replica-to-master spread combined with it; no spread measured with both lines on one bias was
available. The slow_drift_held_replica case
(four line LSBs over 400 updates) now reads 6.5 and 7.1 ps worst while valid at RETRIM 256 and 0, against
16.1 and 16.7 ps before, and ends 0.5 ps short and 1.9 ps long.

Two cases fail and are listed. In drift_in_code_retrim_off the period rises by 20 ps of a 26.4 ps line
LSB, starting after the last check had found r unmoved, so the master keeps its pattern and the monitor
at r keeps reading "too short". Nothing but the periodic check sees that, and at RETRIM 0 it comes after
65536 updates (65336 updates after the drift began in this run), when the replica returns to 1.2 ps. At
RETRIM 256 the same drift is bounded by 256 updates. In small_step_down_tt the step is shorter than the distance to the pair's lower edge, so only the
watch sees it, after eight reads. A first segment of a ramp that begins after a confirmed hold, and a
period that turns back after a rising hold, are bounded the same way, by the pair (one line LSB).

Existing cases changed with the rules. The end check (check_locked_at_period) now waits up to 40 updates
for rep_valid with lock held throughout, since a check can start on any update. held_replica_1000_updates
accepts a watch move straight out of a valid update (at most one at fixed conditions) and
search_window_exhausted uses a 50-LSB monitor offset for the wider window. band_top_fast_replica expects
the replica in band 1, and the crossing checks there and in the mid-band case accept the held code on
either side. registers_and_override waits for rep_valid before it reads STATUS.

## Runs and CPU

| Run | Tree | Result | CPU (user + sys) |
|---|---|---|---|
| logic bench, signoff sim at tt_1v20_27C | worktree replica17 at fd11ad1 (unchanged) | 28 cases, 0 failures, 1 listed miss | 11.57 s (11.10 s wall) |
| logic bench, signoff sim at tt_1v20_27C | branch replica17 with main at 46033df merged | 36 cases, 0 failures, the 2 listed misses | 23.4 s (22.7 s wall) |
| new cases on the old RTL (old_rtl_cases) | fd11ad1 RTL with this branch's tests and model | 2 passed, 5 failed | 4.66 s |
| whole bench at DABTAP_SEED_OFFSET 0 to 5 | branch replica17, last commit | 36 cases, no failures, the 2 listed misses each | 116.0 s for the six |
| whole bench at DABTAP_SEED_OFFSET 6 to 11 | worktree replica17 over commit 24202f6 | no failures (small_step_down_tt listed from offset 8 on, added during the runs) | 135.8 s for the six |
| whole bench at DABTAP_SEED_OFFSET 1 to 5 | fd11ad1 | 28 cases, no failures, 1 listed miss each | 23.4 s for the five |
| cold starts at 400/500/600 MHz on the tt, ss and ff fits | fd11ad1 and the branch | table above | 9.55 s for both |

The logic bench's CPU more than doubles. About 15 s of it is drift_in_code_retrim_off, which must run
65536 updates to show the check at RETRIM 0. check_rtl.sh (Yosys, Icarus, Verilator) and run_reset.py
pass on the last commit. The flow bench on the merged tree (954cc49) missed logic_hold_fast by -0.0016 ns on a
clock-gating check of the port gate; doc/notes/logic-gating-hold.md has the cause and the fix.
