# CI's cost: each bench at tt before and after

The clean-clone CI run of commit 2da66e8 took 48.2 minutes of wall time and 295 CPU-minutes on this
8-core AMD EPYC, and that of badb74a 107.5 and 658.5 on an 8-core Intel Xeon at 2.0 GHz. We set out to
halve the CPU without changing what a figure means. This note holds the per-bench table at tt and the
result for CI as a whole. The levers themselves, with every figure before and after at each corner,
are in notes of their own:

| Note | Benches | Levers |
|---|---|---|
| ci-cost-replica-benches.md | taps, ripple, coupling, jitter | a stub of the master's input end after the replica in place of the whole master line; KLU in ripple and coupling; taps at ff skips band 0's top when the seed's reading puts it 100 ps under T |
| ci-cost-fits.md | model, loop (fit) | bands above every lock read at codes 0 and 1; line decks start at 0.1 ns; five fine offset runs |
| ci-cost-line-decks.md | line, monitor, edges deck | two line decks in place of five; eight coarse and five fine monitor runs; the edges deck's operating point by source stepping |
| ci-cost-line-and-faults.md | line, bias, refloss, retime, pd, faults | band_switch_open aimed at band_overlap; step caps in bias, refloss and retime; retime's upper bands only when band 0 falls short; coarse-then-fine pd offsets |
| ci-cost-loop.md | loop (step run) | KLU in the whole-loop deck; reset released at 4 ns, one update sooner; T/100 over the whole run |

The benches in signoff/dabtap.toml are now listed longest run first (flow, loop, ripple, coupling,
model, jitter, then the short ones and the many-sample ones), so that the long runs start first.

## Each bench alone at tt

Each row is `signoff sim signoff/dabtap.toml BENCH --corner tt_1v20_27C -j 1 --samples 0` under
/usr/bin/time, on the drawn element's extraction
with every other block a schematic. CPU is user plus system time of the whole call. Before is commit
2da66e8, six to seven benches at a time beside other runs of this work (load average 7 to 10). After is
commit 993574f, six at a time with a load average of 2 to 5. Both sides were not run at the same time,
so a row carries 10 to 20% of noise; the notes above compare old and new side by side.

| Bench | CPU before (s) | CPU after (s) | Figures at tt, before / after |
|---|---|---|---|
| flow | 1016.6 | 994.6 | every figure the same (hold slack 0.0808 and 0.0316 ns, logic power 1050.9 uW) |
| loop | 918.3 | 921.3 | replica error 0.762 / 1.515 ps, narrowest pulse 48.384 / 48.996 %, power 3.783 / 3.771 mW, locked 1, settling error 0 |
| ripple | 719.3 | 568.2 | last tap 13.272 / 13.211 ps pk-pk, word 139 both |
| jitter | 428.1 | 218.7 | 1.6798 / 1.6804 ps rms (the row reads ss only) |
| coupling | 355.4 | 383.6 | move 0.008 / 0.008 ps, settling 106.9 / 106.9 ns |
| model | 304.9 | 233.4 | lock time 1.995 / 1.995 us |
| line (three temperatures) | 165.1 | 156.9 | every row figure the same at -40, 27 and 125 C; power 1.907 / 1.908 mW at -40 C (no row) |
| retime | 153.0 | 105.0 | margins 259.4 / 261.3 and 313.9 / 312.6 ps, no code errors |
| pd | 145.2 | 130.3 | offset -2.634 / -2.658 ps, at the pins -1.264 / -1.290 ps, settling margin 593.46 ps both |
| bias (three temperatures) | 118.2 | 100.6 | headroom 284.46 / 284.46 mV; start-up 141.4 / 141.1, 222.5 / 222.7, 235.4 / 235.1 ns (ci-cost-line-and-faults.md) |
| refloss (three temperatures) | 113.7 | 90.0 | detection 7.7635 / 7.7622, 6.7316 / 6.7318, 5.529 / 5.5308 ns, no false flags |
| taps (run without mismatch) | 52.4 | 41.5 | spacing 3.1949 / 3.1933 %, end bins 2.6853 / 2.6838 %, word 137 both |
| monitor (one run) | 21.0 | 19.0 | at the pins -0.320 / -0.337 ps, against the line -1.377 / -1.396 ps |
| logic | 7.9 | 8.4 | 28 cases, 0 failures, 0 unknown outputs |

The loop bench did not get cheaper. KLU and the earlier reset took 4 to 8% off it, but the step run
now bounds its step at T/100 over the whole run, because its replica error at T/50 was step error
(4.782 ps at ss against -0.100 ps at T/100, doc/notes/loop-step-convergence.md). Its replica error and
narrowest pulse move for that reason, not through a lever. The taps bench's mismatch samples are new
draws, because the master line stood ahead of bias_gen and the replica in the deck.

## What was tried and not taken

- The flow with one core in place of four: 977 s against 997 s of CPU, the same figures (commit
  2da66e8, run beside the baseline). The detailed router takes 726 s of the flow's CPU, because it
  starts with about 1,360 violations and needs five iterations. The platform's own tracks in place of
  ours started with 2,444 violations, and the run was stopped there. Any change of the routing moves
  the hold slacks, whose margin is 32 ps at the fast corner.
- A second round on the replica benches ran their transients without the step cap where no edge is
  read. With the guard that keeps every chosen word, it saved about 4% of ripple and nothing
  measurable in taps, since the taps bench's creep fit turns a 0.01 ps shift of its settling edges
  into a word flip in about one sample in sixteen at ss. It was not taken into the tree.
- Fewer settling periods in taps, fewer coupling windows, a seeded ripple search, a coarse step before
  the line decks' rising edge and a shorter monitor window, each with its figures in the notes above.

## CI as a whole

`.ci/run` on a clean clone of commit fe144a8, beside the project's shared folder, with an empty HOME,
on this 8-core AMD EPYC with nothing else running: 1881 s of wall time and 13578 s of CPU (13468 s
user, 110 s system), exit 0. Against commit 2da66e8's 48.2 minutes and 295 CPU-minutes on the same
machine type, that is 31.4 minutes and 226.3 CPU-minutes: the wall time is inside its 45 minutes, and
the CPU falls by 23% where half was aimed at. Every row kept its verdict (41 of 42 met, end_bins
listed), the three faults were caught, and the monitor's row met at 2.207 ps.

In wall time summed over their runs, with every core busy, the benches took: loop 2787 s, taps 2504 s
(93 runs), ripple 1773 s, coupling 1377 s, model 759 s, monitor 622 s (30 runs), pd 525 s, line 494 s,
retime 423 s, bias 399 s, refloss 290 s and jitter 180 s, and the flow about 1000 s of CPU on four
threads. The faults took 255 s of wall time after the main pass, where the band-switch fault used to
rerun the model bench at each corner. The build folder of 2da66e8's CI run is not kept, so its
per-bench figures are not given here; the table at tt above compares the benches one by one.

The half was missed by about 79 CPU-minutes. The step run alone costs about 40 of them, and its time
step is not settled (doc/notes/loop-step-convergence.md). The levers left are in the open list under
ci-time.
