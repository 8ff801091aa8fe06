# Ripple bench: a shorter run

The ripple bench holds the replica at the 400 MHz codes through rep_retime, puts 10 mV pk-pk at 10 MHz
on the IP's supply and reads the last tap against the reference over one ripple period. Since the bias
was split into a pair for each line, the deck also holds the whole master line with its detectors, pin
sets and converter loads, 1398 transistors in all (746 of them in rep_retime). At T/200 it costs about 7
s of ngspice CPU a simulated ns on this machine while other benches run beside it, and the cost a ns is
set by device evaluation (see the taps and ripple note on CPU time). The only lever left without
dropping a block or a load is the length of the run.

## What the run spends its time on

Before this change the bench ran the search (about 35 ns with the operating point), a load of four
logic edges (reset released with the codes, `upd` high, `upd` low, then a check), 50 ns or more of
settling, a wait for the next whole 100 ns so that the sine's zeros fell on its windows, 100 ns of quiet
and 107.5 ns of ripple. At tt that schedule comes to about 410 ns. The old bench on the split-bias deck
had used 1450 s of ngspice CPU by 151 ns at tt, with the same search words as the new one, and we
stopped it there.

## What we changed

- The sine is started by `alter` with a delay equal to its start time, so it starts from a zero
  wherever the settling ends, and the quiet window no longer waits for a whole 100 ns.
- The quiet window is the last 45 ns of settling before the sine starts, ending 5 ns before it so its
  last edge has left the line. Its spread must stay under 1.35 ps (the old 3 ps per 100 ns, cut in
  proportion) and every edge in it must come after `upd` fell. The settling loop runs until both this
  and the old chunk test (two 25 ns chunks within 0.3 ps) hold.
- The chosen codes go in as soon as the search ends, while rep_retime is still transparent in reset.
  Reset is released with `upd` raised on the next logic edge, and `upd` falls on the one after. The
  held codes are read after the run, one logic cycle after `upd` fell and at the end of the ripple.
- The run stops once the last edge of the ripple window has reached tap8, not 7.5 ns later.
- The search steps from the first guess by the band's mean step per word, from its two ends, in place
  of a secant through the last two words. A secant through close words reads the creep of the line as
  well as its step. At ff near the top of band 1 the line moved only 1.1 to 1.2 ps a word against a
  band mean of 2.24 ps, so a word more than a quarter of the band step from the period has its
  neighbour measured, and the nearest word is taken once two measured neighbours bracket the period.

## Results

Runs of `signoff sim signoff/dabtap.toml ripple --corner NAME`, drawn element extracted, every other
block a schematic, on the working tree of issue 15 (split bias) above commit bef1bd5. The tt and ss
runs were made before the search's neighbour rule and (tt) the earlier stop were added. At tt the rule
picks the same word from the same points. At ss it would also measure r 381 before taking 380, which
was not run.

| Corner | Band, r | Last tap (ps pk-pk) | Quiet window (ps pk-pk) | Settled after upd fell (ns) | Simulated (ns) | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| tt_1v20_27C | 1, 143 | 13.03 | 0.27 | 75 | 243.4 | 1707 |
| ss_1v14_125C | 0, 380 | 23.23 | 0.24 | 100 | 262.2 | 1747 |
| ff_1v26_m40C, search without the neighbour rule | 1, 362 | 9.97 | 0.18 | 75 | 237.2 | 1636 |
| ff_1v26_m40C | 1, 360 | 9.82 | 0.23 | 50 | 232.2 | 1562 |

At ff the neighbour rule measured r 361 and 360 as well and took 360, which moved the figure from 9.97
to 9.82 ps. One word and two more code changes in the search's history are worth about 0.15 ps here.

The last figures of the old bench, on the deck with one shared bias and a one-element master stub,
were 11.92, 23.00 and 8.18 ps at tt, ss and ff, at the same words (1, 143), (0, 380) and (1, 362). The
old bench could not be run to its end on the new deck in the time we had, so the change of deck and
the change of bench are not separated.

When the sine started, the line was still creeping up by about 0.006 ps a ns at tt and 0.005 ps a ns at
ss, and slower after. Over the 50 ns between the ripple's low and high crests that is at most 0.3 ps,
which the early start can add to the figure.

At 7 s a ns, the ripple window alone costs about 12 minutes, so the 10-minute aim for a corner cannot
be met at T/200 with this deck. A corner now costs 26 to 29 minutes of ngspice CPU, against about
48 minutes for the old bench's 410 ns at the same rate.
