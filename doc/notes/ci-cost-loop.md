# Loop bench: CPU of the step run

The loop bench runs once at each of tt_1v20_27C, ss_1v14_125C and ff_1v26_m40C in CI. Each run fits the
line at the corner, runs the behavioural settling run and the model, and then the step run: the analog
top on transistors with the logic in Verilator through d_cosim, from six codes below the settling run's
lock code to seven updates of dither with the replica placed. The step run takes about two thirds of
the bench's CPU. This note covers what we changed in the step run and what we tried and dropped. The
fit is not changed here.

## What changed

| Change | Why |
|---|---|
| `.option klu` in the whole-loop deck | The same time points to the last digit at tt and ss and ten more at ff, 8 to 11% less time in the step run. |
| Reset released at 4 ns in place of 20 ns | clk_div8 runs free from the start and first rises near 14 ns at every corner (13.90, 14.05 and 13.80 ns at tt, ss and ff). The logic's reset synchroniser counts its edges, so with the release before that rise the updates begin one divider period sooner, and the run ends 16 ns (one update, 6% of the run) sooner with the same updates in it. refloss falls 1.0 ns into the run at tt (a run of the first 8 ns), well before the release. |
| tmax T/100 over the whole run | The step error of the replica error and the narrowest pulse at T/50 (note "Loop step run: convergence of the measured figures in the time step"). This costs CPU. |
| ngspice's CPU from the child's resource use | `step_run_cpu_s` was the wall time of the ngspice call. |

The bench also prints the median and largest time step over the last four updates and from the first
update. The Verilator build of the logic takes 10 s of CPU a corner and was left as it is.

## Figures and CPU

The runs are `/work/runs/time_bench.sh TREE OUT loop CORNER` (the loop bench has no mismatch rows, so
no sample count applies), on the drawn element's extraction with every other block a schematic. Before
is /work/base (commit 2da66e8). KLU is worktree loop over 2da66e8 with `.option klu` alone. After is
commit a72f709 on branch loop. The CPU is the user and system time of the whole `signoff sim` call.
Before and KLU ran side by side at each corner, and at ff before and after ran again side by side.

| Corner | Run | Locked | Replica error (ps) | Narrowest pulse (%) | Power (mW) | Settle error (%) | Bench CPU (s) | Step run (s) |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | before | 1 | 0.762 | 48.384 | 3.783 | 0 | 877 | 602 (wall) |
| | KLU | 1 | 0.762 | 48.384 | 3.783 | 0 | 840 | 556 (wall) |
| | after | 1 | 1.515 | 48.996 | 3.771 | 0 | 1312 | 873 |
| ss_1v14_125C | before | 1 | 4.782 | 45.736 | 3.208 | 0 | 964 | 592 (wall) |
| | KLU | 1 | 4.782 | 45.736 | 3.208 | 0 | 883 | 538 (wall) |
| | after | 1 | 0.075 | 45.938 | 3.203 | 0 | 1286 | 834 |
| ff_1v26_m40C | before | 1 | 0.495 | 45.683 | 4.825 | 0 | 1070 | 738 (wall) |
| | KLU | 1 | 0.495 | 45.686 | 4.825 | 0 | 996 | 659 |
| | before, again | 1 | 0.495 | 45.683 | 4.825 | 0 | 1184 | 820 (wall) |
| | after | 1 | 0.468 | 45.829 | 4.816 | 0 | 1136 | 770 |

KLU alone took 4%, 8% and 7% off the bench at tt, ss and ff, about 190 s over the three corners, and
moved no figure by more than 0.003.

At ff, where before and after ran side by side, the bench took 1136 s against 1184 s, 4% less: KLU and
the shorter run pay for the T/100 bound there. The after runs at tt and ss ran beside each other while
the machine was busier. The fit, settling run and model, which did not change, took 439 and 452 s there
against 284 and 345 s in the KLU runs, so those two bench times are high by some 30 to 50%. The
convergence runs give the step run's cost at T/100 on a quieter machine: the KLU runs' decks took 637
and 586 s at T/100 against about 550 s at T/50 at tt and ss. With one update less that is about 600
and 550 s, which puts the bench at tt and ss near its KLU time plus 0 to 8%, and the three corners
together near their old CPU. The loop bench does not shrink in this issue, then. In exchange its
narrowest pulse and power come from a converged step, and its replica error carries about half the
step error it did.

Every figure moved by the step bound, and the replica error at ss by far more than a tenth of its
margin: 4.782 ps at T/50 was step error (the convergence note has the runs). The narrowest pulse at tt
moved by 0.2 points with the reset as well as with the step. In the old run, and in the T/100 run with
reset at 20 ns (48.794%), the narrowest pulse was the tap 8 low pulse at 19.6 ns, cut by the reset's
release at 20 ns, which fell after the first update. With the release at 4 ns the narrowest pulse at
tt is a pulse of the run itself (48.996% at 21.6 ns, and 48.997 to 49.01% at every later low pulse on
tap 8). The row asks for pulses during code updates, which the release is not. At ss and ff the
narrowest pulse lies between 95 and 170 ns in every run, and the release moved the replica error by
0.013 ps at tt and 0.025 ps at ss and the narrowest pulse at ss by 0.001 points (T/100 runs with the
release at 20 and at 4 ns).

## Tried and dropped

| Lever | Result |
|---|---|
| A shorter warm start (fewer codes of step) | Not run. settle_error_pct compares the transistors' settling with the model's for the same step. Six codes settle in five updates, so one update of difference is 20%, the limit; three codes would settle in two, and one update would be 50%. The row would judge something coarser. |
| Fewer updates of dither at the end | Not run. The last eight codes set the final dither range from which settling is counted, and the arrival comes on the eighth clk_div8 rise after the release. The run needs 15 rises after the release. One update less would leave 2 ns to spare at these corners, where the first rise comes 10 ns after the release, and none if the divider started in another phase or the climb paused for an update, which the sign check allows. |
| A larger step over the updates before the measured four | Not possible in one ngspice run, since tmax cannot change inside a run (convergence note). The narrowest pulse is also sought over those updates. |
