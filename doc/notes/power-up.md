# Power-up: HC restarts in the sweep, a reset hold, and the analog top from a supply ramp

bias_gen needs a few hundred nanoseconds after the supply to bring its outputs to their operating point,
and until then the lines are slow. Before this change a single HC reading in SWEEP set cal_fail, which is
sticky until reset, so a reset released while the bias was still settling could leave a good part dead
(R5-11 of the design review of the plan). We now restart the sweep on HC a bounded number of times,
state a reset hold after the supply, and back the hold with a run of the analog top started from a
supply ramp.

## The sequencer

HC in SWEEP now reloads band 0 code 0 and stays in SWEEP, up to seven times after reset. The eighth HC
reading in SWEEP sets cal_fail as before. The count sits in a 3-bit register of dabtap_seq that only
reset clears, so enable toggles and the sweeps entered from TRACK share it. HC in TRACK restarts the
sweep as it did and is not counted. A part that never reads HC in the sweep takes exactly the path it
took before, so the cold-start lock time on a good part cannot change.

We chose seven from the model. A line 9 times slow at the release of rst_n that settles in a straight
line over 30 to 60 ns takes at most one restart between 400 and 600 MHz, and over 160 ns at most four
(the exploration grid below). Seven keeps a margin over the slower settling and costs one more bit than
three. The price is a later cal_fail on a line that is really too long, since each restart climbs again
from code 0 to HC. In the case cal_fail_at_1p1_period (D(0,0) = 1.1 T) cal_fail now comes 114 updates
(995 ns) after rst_n, against 16 updates (140 ns) before. These two figures were read on commit eef7e6b.
dabtap_seq.sv has not changed since, and the case ends at the same simulated time (1488.12 ns) on
commit bbe50b1.

## The logic case

slow_line_after_reset multiplies both lines' delays by a factor that falls in a straight line from 9 at
the release of rst_n to 1 after 30, 50, 60 or 160 ns (LoopBench.line_scale, applied to the model's line
parameters before each update). Every sub-run must lock with rep_valid inside the lock-time limit, with
the master and replica at the period, and never set cal_fail. The figures are the slow_start_* figures
of the logic bench (`signoff sim signoff/dabtap.toml logic --corner tt_1v20_27C`) on commit bbe50b1,
run folder /work/runs/powerup/logic, from the model with synthetic line parameters. "Before" is the
same case with dabtap_seq.sv of commit fd11ad1, recorded on the tree of commit eef7e6b. That tree did
not yet have the replica's confirming check before rep_valid, so its lock times are 6 to 10 updates
shorter than this tree's for that reason alone (on eef7e6b the new sequencer gave 2255, 2275, 1036,
1052, 796, 610, 623, 663 and 730 ns).

| Reference (MHz) | Settles in (ns) | HC readings before lock | Restarts in SWEEP | Lock with rep_valid after rst_n (ns) | Before |
|---|---|---|---|---|---|
| 400 | 30 | 1 | 0 | 2395 | locked, 2255 |
| 400 | 60 | 1 | 0 | 2415 | locked, 2275 |
| 500 | 30 | 0 | 0 | 1196 | locked, 1036 |
| 500 | 60 | 2 | 1 | 1196 | cal_fail 60 ns after rst_n |
| 550 | 50 | 2 | 1 | 913 | cal_fail 55 ns after rst_n |
| 600 | 30 | 2 | 0 | 690 | locked, 610 |
| 600 | 50 | 2 | 1 | 703 | cal_fail 50 ns after rst_n |
| 600 | 60 | 2 | 0 | 743 | locked, 663 |
| 600 | 160 | 5 | 4 | 823 | cal_fail 50 ns after rst_n |

An HC reading outside the sweep falls in TRACK, which restarted the sweep before this change too. A
restart costs at most an update or two of lock time. At 600 MHz the run with one restart (50 ns) locks
13 ns after the one without (30 ns), and at 500 MHz both read 1196 ns on this tree, where eef7e6b gave
1052 against 1036 ns.

Before choosing seven we ran the case once over a wider grid (400 to 600 MHz in steps of 25 MHz, settling
in 30, 40, 50, 60, 80, 100, 120 and 160 ns, 72 sub-runs, other seeds, the counter read from the RTL): the
most restarts were one for 30 to 60 ns, three for 100 and 120 ns, and four for 160 ns. That grid is not
kept in the bench.

The whole logic bench on commit bbe50b1 (the run above) gives 37 cases, 35 passed, 0 failed and the
listed misses drift_in_code_retrim_off and small_step_down_tt. Its reset test reads 0 unknown output
bits on the RTL and the Yosys netlist. The bench took 32.1 s of CPU and 33.1 s of wall time, reset
test included, and the new case takes 0.23 s of it. The same cases on this tree with dabtap_seq.sv of
fd11ad1 print every other figure unchanged (lock_time_us 2.395, warm_lock_time_ns 588), and fail only
slow_line_after_reset, which reads the restart counter that the old sequencer lacks. check_rtl.sh is
clean on bbe50b1.

## The supply-ramp run

`make power-up` runs benches/power_up.py through `signoff sim benches/power_up.toml power_up --corner
ss_1v14_m40C_wcs`. The configuration includes benches/crossings.toml, so the corner (ss, 1.14 V, -40 C,
wcs passives) and the drawn element's extraction are those of the crossing runs, and it adds only the
bench. CI does not read it. The deck holds dabtap_top with the supply ramped from 0 V (`uic`, so every
node starts at 0 V), the reference at 600 MHz through 100 ohm with its swing following the supply, both
lines at band 0 code 0, upd low and the retiming latches in reset. We chose 600 MHz because its update is
the shortest, so the logic decides soonest after rst_n, and because band 0 code 0 must then lie below
the shortest period. The step is bounded at T/50. The bench prints when bias_gen's reference current
rises for good above half its final value, when each bias node is within 1% of its final level, the
master line's delay against time (each edge traced tap by tap, so a line longer than T is read
correctly), pd_q and hc_q at each falling edge of clk_div8, where the logic samples them, and the line
and HC at the logic's first decision after rst_n rises 1 us after vdd is up. It fails if the bias never
starts, if a bias is still moving at the end or settles after the hold, if no edge passes the master
line or the line settles at T or beyond, or if at that decision the line is not below T or HC reads
high.

Both runs below are of commit bbe50b1, with the extracted dly_elem and every other block a schematic.
Each ran the target's command with its own `--out` (/work/runs/powerup/ramp-100ns/run and
/work/runs/powerup/ramp-10ns/run), one ngspice thread each, the two at once. Both passed. Times are
counted from the end of the ramp, when vdd is up at 1.14 V.

| Figure | 100 ns ramp | 10 ns ramp |
|---|---|---|
| Reference current above half its final value for good (ns) | -0.7 | 58.4 |
| Reference current within 1% (ns) | 111.2 | 174.6 |
| vdd - vbp of both lines within 1% (ns) | 131.4 | 194.7 |
| vbn of both lines within 1% (ns) | 197.2 | 260.5 |
| First edge through the master line, at tap 0 (ns) | 104.0 | 167.3 |
| Delay of that edge (ns) | 2.2227 | 2.2176 |
| Master line below T = 1.6667 ns (ns) | 125.7 | 189.0 |
| Master line within 1% of its final delay (ns) | 214.0 | 279.0 |
| Final master delay, band 0 code 0 (ns) | 1.3683 | 1.3683 |
| Final reference current (uA) | 8.43 | 8.43 |
| Last HC reading high at a sampling edge (ns) | 30.2 | 86.9 |
| Logic's first decision after rst_n rises at 1000 ns (ns) | 1030.2 | 1020.2 |
| Master delay at that decision (ns) | 1.3683 | 1.3683 |
| HC at that decision | 0 | 0 |
| CPU, user and system (s) | 1725.8 | 1607.6 |
| Wall time (s) | 1735.7 | 1619.8 |

During the 100 ns ramp the reference current stays below 1 uA until the supply is near 1.1 V, and it
passes half its final value 0.7 ns before vdd is up. After the 10 ns ramp the start-up kick holds it
near 2 to 2.5 uA for about 30 ns, it sags to 1.3 uA at 50 ns, and only at 58 ns does it rise for
good. That kick is why the bench takes half the final current as the start. In both runs vbn of both
lines is the last bias to settle.

Both lines pass no edge at all until the bias is well on its way. After the 10 ns ramp the first edge
reaches tap 1 of the master 144.8 ns after vdd is up and tap 8 169.5 ns after, with the line at 2.218 ns
(1.62 times its final delay). After the 100 ns ramp the same happens 63 ns sooner (tap 1 at 81.5 ns, tap
8 at 106.2 ns). The tap times were read from the runs' waveform files. From its first edge the line
settles from above, and no edge reads below the final delay. The table gives the delay of the edge that
enters tap 0 at the time shown.

| Edge at tap 0 (ns after vdd is up) | Master delay, 100 ns ramp (ns) | Master delay, 10 ns ramp (ns) |
|---|---|---|
| 104.0 | 2.2227 | no edge yet |
| 125.7 | 1.6651 | no edge yet |
| 150.7 | 1.4774 | no edge yet |
| 167.3 | 1.4289 | 2.2176 |
| 170.7 | 1.4215 | 2.0776 |
| 175.7 | 1.4151 | 1.9177 |
| 180.7 | 1.4079 | 1.8043 |
| 190.7 | 1.3964 | 1.6443 |
| 200.7 | 1.3886 | 1.5454 |
| 225.7 | 1.3777 | 1.4372 |
| 250.7 | 1.3740 | 1.3987 |
| 275.7 | 1.3714 | 1.3827 |
| 300.7 | 1.3700 | 1.3764 |
| 350.7 | 1.3688 | 1.3706 |
| 400.7 | 1.3685 | 1.3690 |
| 500.7 | 1.3684 | 1.3684 |
| 1000.7 | 1.3683 | 1.3683 |

While the line passes no edge, the detectors are not meaningful. At 600 MHz clk_div8 runs as soon as
the reference swings, so it already runs during the 100 ns ramp and first falls 6.9 ns after the 10 ns
one. pd_q and hc_q both read 1 at its first seven falling edges after the 10 ns ramp (to 86.9 ns) and
at its first five in the 100 ns run (two of them during the ramp, the last at 30.2 ns). They then read 0
until the line passes edges. From the first sampling edge after the line falls below T (193.6 and
136.9 ns) pd_q reads "too short", as it should for a line between T/2 and T. A reset released at vdd
would therefore see HC in the sweep. The hold keeps the logic in reset through all of it, and the
restarts cover a release that comes early.

## The reset hold

rst_n must be held low for at least 1 us after vdd and vddl reach 1.14 V, with the reference running.
The worst of the two runs is the 10 ns ramp. There the biases are within 1% 260.5 ns after vdd is up,
the line at band 0 code 0 is below T after 189.0 ns and within 1% of its final delay after 279.0 ns,
and HC last reads high at 86.9 ns. The logic decides first 1.5 to 2.5 updates after rst_n rises,
depending on the phase of clk_div8, because the core leaves reset on the second rising edge of clk_div8
and samples on the falling edge after it. In the two runs that was 30.2 and 20.2 ns after rst_n, and
both read the line at 1.3683 ns, below T, with HC low. A hold of 1 us therefore leaves more than three
times the settling of this corner. The longest bias_gen start-up in the datasheet's Results is 293.6 ns
(ss_1v14_125C at 27 C after a 100 ns ramp, bias bench, schematic, clean-clone CI run of commit fe144a8),
so the other corners are expected inside the hold as well. The supply-ramp run was made at this
crossing only.

## What was run

- The logic bench at tt_1v20_27C on commit bbe50b1 (/work/runs/powerup/logic, 32.1 s of CPU).
- The cases cal_fail_at_1p1_period and slow_line_after_reset alone through run_logic.py on bbe50b1 and
  on eef7e6b (/work/runs/powerup/logic-cases and /work/runs/powerup/logic-cases-eef7e6b), and every
  case on bbe50b1 with dabtap_seq.sv of fd11ad1 (/work/runs/powerup/logic-oldseq). check_rtl.sh on
  bbe50b1.
- The supply-ramp run, once for each ramp, on commit bbe50b1 as above. The 100 ns ramp is the default
  of `make power-up` and the 10 ns ramp is `make power-up POWER_UP_RAMP_NS=10`. The target writes to
  build/power-up, so its command was run with `--out` in the run folders instead.
- The bench's unit tests (tests/test_power_up.py) on bbe50b1, 18 passed.
- Two earlier runs of the same deck to 900 ns after vdd is up, with an earlier version of the bench
  that did not yet read the first decision after the hold. Their folders were lost, and no figure here
  comes from them.
- Not run: the supply ramp at any other corner or crossing, a slower ramp than 100 ns, vddl ramped apart
  from vdd, the whole loop (logic included) from a ramp, and the warm-start word in the ramp run.
