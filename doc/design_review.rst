Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and the findings
below were fixed in the plan before the first circuit. A second reading of the plan and the
specification added the cases R2-1 to R2-6, and a reading of the first closed loop added R3-1 to
R3-12. Each row names the run or test that covers the case, or says that it is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Detectors clocked from the input buffer while their data came through tap buffers: the loop
       settled at 8 element delays plus one buffer delay, so the eighth bin was long by 7 buffer delays
       over T (11% at 400 MHz). A single-inverter tap buffer also inverted the decision.
     - blocks tap spacing
     - Every detector is clocked by its own line's tap0, a tap buffer on the line input with a tap's
       load. tap_buf is an inverter pair.
     - ``loop`` bench: replica phase error is measured at replica tap8 against the next tap0. The
       ``taps`` bench (all eight bins) is not built yet.
   * - DR-2
     - Extraction adds 25% or more at code 0, so a 1.55 ns schematic minimum left no room against
       1.67 ns; at 600 MHz a line longer than T at code 0 locks at 2T.
     - blocks line range, harmonic lock
     - Schematic band 0 code 0 at most 1.35 ns at the slow corner, hot and cold. The HC detector
       (master tap3 on tap0) raises cal_fail in SWEEP.
     - ``line`` bench prints delay_min_ns at every corner and temperature; HC is in the ``loop`` run;
       logic bench case cal_fail_at_1p1_period.
   * - DR-3
     - At the fast corner and 400 MHz a move up a band from (0,63) landed below T/2, which reads "too
       long": the code cycled 63, 0, 63 and passed as dither.
     - blocks lock time, false lock
     - After a move up a band the sequencer re-enters SWEEP; the dither window holds (band, code) and
       rejects a window that spans a band move.
     - RTL rule; logic bench case band_overlap_at_half_period (a fast-corner fit at 400 MHz with band 1
       starting 14 ps and 50 ps below T/2).
   * - DR-4
     - A climb L-12, L-11, L-10 looked like the three-value pattern and verified lock seven codes short.
     - false lock in acquisition
     - Dither is D1 == D3; a ramp never has it.
     - logic bench cases ramp_never_locks and three_value_dither_locks.
   * - DR-5
     - The logic's clock stops with the reference, so it never saw refloss, and a return at another
       frequency kept lock high.
     - flags and freeze fail
     - refloss sets a sticky flag asynchronously that gates lock and rep_valid at once; on return two
       updates are discarded, lock drops and the dither is verified again.
     - logic bench cases refloss_same_frequency, refloss_400_to_600 and refloss_500_to_450, with the
       clock stopped; ``refloss`` bench.
   * - DR-6
     - Tracking by neighbour checks moved the held replica to r+1 every few updates.
     - breaks the technique
     - r is held and only the monitor moves it (see R2-2).
     - logic bench case held_replica_1000_updates, which counts every change of r over the whole run
       (7 changes, all inside 4 re-trims with rep_valid low).
   * - DR-7
     - The model applied a new r one update sooner than the circuit.
     - blocks replica phase error
     - The model applies r with rep_retime's latency; the search waits for it.
     - the model applies the code set before the last upd; the logic bench's protocol monitor runs in
       every case. The ``loop`` run's r is not compared with the model's yet.
   * - DR-8
     - At 600 MHz, slow corner, a clock gate plus a flip-flop put the code change after the falling
       edge had entered the element; upd crossed into the tap domains unsynchronised.
     - cuts edges
     - Element k's bits change inside its idle window; upd enters each tap domain through a flip-flop
       on that tap's falling edge; no kit clock gate.
     - ``retime`` bench at 600 MHz, slow and fast (margins each side at least 100 ps).
   * - DR-9
     - Plain kit inverters move 1.3 to 1.6 %/% with supply, so 10 mV moves the line by 31 to 33 ps.
     - blocks supply ripple
     - The element needs a mechanism for at most 1.2 %/%.
     - ``line`` bench prints supply_sensitivity (1.28 to 2.02 %/%, a miss); the ``ripple`` bench is not
       built yet.
   * - DR-10
     - With a 3 to 5 ps LSB, a band bank stuck off moved no row, so the planted circuit fault could not
       be caught.
     - fault 1 could not move its row
     - The band bank is sized so that every band is used across the corners; fault 1 aims at a part
       that the 400 MHz range needs at the fast corner.
     - fault entry band_switch_open (second band switch's gate tied low): at the fast corner the line
       tops out at 1.99 ns, so the model cannot lock at 400 MHz and lock_time fails.
   * - DR-11
     - The replica error budget used the typical LSB; at the slow corner one replica step reached 12 ps.
     - blocks replica phase error
     - Element LSB at most 3.5 ps at tt and 5 ps at slow, DNL at most 0.25 LSB.
     - ``line`` bench prints lsb_ps and dnl_lsb per corner; ``loop`` run's replica_phase_error_ps.
   * - DR-12
     - About 4,000 devices over 288 cycles at T/200 would take 15 to 58 minutes a corner.
     - CI time
     - Few transistors in rep_retime and in the loads; the loop run's CPU time is measured at tt.
     - the ``loop`` bench prints its CPU time (1261 s at tt, 952 s at ss, 1578 s at ff in the CI run);
       CI prints each bench's wall time.
   * - DR-13
     - An element sized by its LSB alone gave 1.8 to 2.5% sigma a spacing; the worst of 240 spacings
       reached 8 to 9%.
     - erodes tap spacing
     - Devices sized for matching, sigma of a spacing at most 1.2%.
     - ``taps`` bench with 30 mismatch samples (not built yet).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - hc_q acted only in SWEEP. Locked at 400 MHz near 2.5 ns at the slow corner, the reference
       returns at 600 MHz: the line sits between 3T/2 and 2T, reads "too short", climbs and locks at
       2T with bins of T/4. A warm start from another frequency's code does the same.
     - false lock at 2T
     - hc_q = 1 in TRACK drops lock and rep_valid and restarts SWEEP from band 0 code 0.
     - logic bench cases refloss_400_to_600 and warm_start_wrong_multiple.
   * - R2-2
     - Replica tracking by the master's dither centre and by the monitor corrected one drift twice;
       the resulting error had the recorded sign, so nothing saw it.
     - replica error beyond the limit
     - Only the monitor moves r. Every RETRIM updates rep_valid drops and r steps toward the crossing
       until the monitor's sign changes; the code just below the crossing is kept.
     - RTL re-trim every RETRIM updates; logic bench cases held_replica_1000_updates and
       slow_drift_held_replica (RETRIM 0 and 256).
   * - R2-3
     - A master band change while locked left the replica at a code of the new band (340 ps short) with
       rep_valid high.
     - wrong bins with rep_valid high
     - On a band move rep_valid drops and the replica's band and r are held; after relock the new band
       and r come from the new dither codes, then the search runs.
     - logic bench case band_change_while_locked.
   * - R2-4
     - One noisy "too short" at T/2 ended the sweep; TRACK then ran down to cal_fail.
     - cal_fail in range
     - TRACK entered from SWEEP with no dither seen yet goes back to SWEEP after three "too long".
     - logic bench case noisy_sweep_400.
   * - R2-5
     - d could change while tap domains were still loading it after upd.
     - wrong replica code
     - d changes only after upd has been low for a whole logic cycle (d at n, upd at n+1, low at n+2,
       next d at n+3), before lock too.
     - ``retime`` bench counts loaded-code errors; the logic bench's protocol monitor checks the
       order of d and upd in every case.
   * - R2-6
     - Locked at the top of a band, the replica could need a code above 63 per element.
     - replica error beyond the limit
     - The master is kept within codes 2 to 61 wherever a neighbouring band exists; r is clamped to
       0 to 504.
     - RTL rule (band edges at codes 2 and 61, r clamped); logic bench case band_top_fast_replica
       (locked at band 0 codes 60 and 61 with the replica 1.5 codes fast). The ``taps`` bench with
       mismatch is not built yet.

Review of the first loop
------------------------

After the first closed loop landed, its netlists, benches, logic and waveforms were read again and a
few short runs were made on copies. R3-1 to R3-4 belong to the delay element, which was settled before
it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The line moves 1.28 to 2.02 %/% with supply (the slow corner, cold, is worst), so 10 mV of
       ripple moves the last tap by about 42 to 47 ps against 30.
     - blocks supply ripple
     - Both edges of the element's middle node are starved from bias_gen, a threshold-referenced
       current mirrored into vbn (referred to vss) and vbp (referred to vdd). The choice was made by
       line runs at every corner (doc/notes/element-starving.md).
     - ``line`` bench, row line_supply_sensitivity at every corner and temperature at the codes that
       lock 400 MHz; ``ripple`` bench, row supply_ripple.
   * - R3-2
     - tap0 carries two clock pins and tap8 and tap3 a data pin, so bin 1 is 2.4 to 3.3% short before
       any mismatch.
     - erodes tap spacing
     - Every tap of both lines carries two detector clock pins, one data pin and one retime window
       input, with pin_dummy standing where a real pin is absent. The replica's HC dummy flip-flop
       is gone.
     - ``taps`` bench (systematic error of each bin in its run without mismatch); ``pd`` bench rows
       pd_offset and pd_offset_pins.
   * - R3-3
     - ref_buf's line branches are sized for 7 fF but drive 17 to 21 fF, and the refloss bench loads
       ref_buf with capacitors instead of the lines and the divider.
     - erodes tap spacing
     - The branches are sized for their real load, and the refloss bench loads ref_buf with both
       lines' first element and tap buffer and a real tspc_div8.
     - ``refloss`` bench at every corner and temperature.
   * - R3-4
     - The element's own wiring carries no estimate, which would move band 0 code 0 at the slow corner
       from 1.317 ns to 1.43 to 1.53 ns.
     - threatens line minimum delay after extraction
     - The element carried 10 fF on its middle node and 1 fF on each bottom plate until it was drawn,
       and band 0 code 0 stayed at or below 1.5 ns at the slow corner. The drawn element carries
       14.6 fF on mid, and its shielded bottom plates 1.2 to 5.9 fF.
     - ``line`` bench, row line_min_delay_drawn_room (1.358 ns at ss, -40 C in the CI run of commit
       97baad9, schematic; now run on the extracted element), and the element row element_min_delay
       (at most 162.3 ps against 208 ps, ``signoff run signoff/dly_elem.toml``, extracted).
   * - R3-5
     - The loop bench compared each master tap8 rise with the nearest tap0 rise, so a line locked at
       2T read an error near zero.
     - the lock rows can pass a harmonic lock
     - The edge is followed from tap0 through every tap to tap8, and the line delay must lie within
       T/4 of T (and within one line LSB for lock).
     - tests/test_loop_measure.py: a 2T line reads 2T and gives locked = 0. ``loop`` and
       ``loop_full`` benches.
   * - R3-6
     - After a band-up move a fresh TRACK that read three "too long" went back to SWEEP at its code,
       so a reference that stepped up before the first lock climbed into HC and cal_fail.
     - cal_fail with the reference in range
     - A fresh TRACK that reads three "too long", or reaches a band floor, restarts from band 0 code 0.
     - logic bench case frequency_step_before_lock (returns at 500 MHz from band 1 code 22 and at
       560 MHz from band 1 code 3).
   * - R3-7
     - A warm start at band 1 code 0 with 600 MHz, or a preset of 62 or 63, passed the band-edge tests
       (code == 2, code == 61) and hung without lock or cal_fail.
     - silent hang
     - Band-edge tests are code <= floor and code >= ceiling.
     - logic bench case preset_band_edges (band 1 codes 0 and 1 at 600 MHz, band 0 codes 62 and 63 at
       400 MHz, all lock).
   * - R3-8
     - With RETRIM written 0, a period drift of four line LSBs moved the master to a new code while r
       stayed put, and the replica ended 83 ps short with rep_valid high.
     - wrong bins with rep_valid high
     - A re-trim starts when the 16-update mean of the master code moves by one code, at RETRIM, and 64
       updates after any check that moved r. The raw dither centre re-trimmed every few updates when
       the lock sat on a code.
     - logic bench case slow_drift_held_replica, with RETRIM 0 and 256 (-2.9 ps at the end of both).
       During this fast drift (four line LSBs in 400 updates) the error with rep_valid high reached
       16 to 17 ps, which the case does not judge.
   * - R3-9
     - A forced hc_q = 1 or a band-down move while locked left lock and rep_valid high for one more
       update.
     - a flag one update late
     - lock is the verified dither lock in TRACK in the verified band with no reference loss, and
       rep_valid is replica ready and lock.
     - logic bench case flags_drop_on_restart.
   * - R3-10
     - pd_msff at the slow corner, cold, reached only 63 to 70% of vdd at T/2 of 600 MHz after a
       near-metastable start, and no check covered the logic's sample through the divider path.
     - a detector decision can arrive late
     - A pd bench at the corner: with the data 1 ps from the decision point, pd_q must be within 10% of
       its rail before the clk_div8 edge that samples it, less the kit flip-flop's setup.
     - ``pd`` bench, row pd_settle_margin at every corner (495 ps tt, 291 ps ss, 619 ps ff). Crossings
       run once outside CI: 215 ps at ss_1v14_125C, -40 C and 584 ps at ff_1v26_m40C, 125 C.
   * - R3-11
     - The monitor's offset goes straight into the replica's error, and the model set both detector
       offsets to zero.
     - replica error budget
     - The model and loop benches measure both offsets at their corner and move the line fit onto the
       loop's own taps. The offset itself is open: -3.4 to -4.4 ps at the pins and -8.7 to -15.0 ps
       against the line (the unequal tap loads of R3-2), and a mismatch sigma of 4.6 ps at ss where
       1.5 to 2 ps was expected.
     - ``pd`` bench rows pd_offset and pd_offset_pins (missed, listed in signoff/pending);
       ``make pd-mismatch`` (recorded in doc/results/sweeps.md, missed); model and loop benches print
       the offsets they use.
   * - R3-12
     - lol needed HYST_LIMIT + 1 updates without the pattern where the register map said HYST_LIMIT,
       cal_fail cleared on enable = 0 where the plan made it sticky, and held_replica_1000_updates
       counted r's moves only where rep_valid was already low.
     - the documents and the logic disagree
     - The register map says lol after HYST_LIMIT + 1 updates (a three-value pattern always has one
       update without a verification) and cal_fail held until reset, as the logic now does. The case
       counts every change of r over the whole run.
     - logic bench cases lol_and_cal_fail_rules and held_replica_1000_updates.

Review of the starved element
-----------------------------

Starving the element from a new bias block changed the architecture, so the change was reviewed before
it was built by a reviewer who got only the specification and the changed plan. The plan then starved
only the pull-down, from one bias, with a filter resistor on its output. The reviewer built a
representative element and bias_gen from the kit's models and ran small ngspice cases. The rows below
give the reviewer's failing case and what the built design does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - With xn1 at 2/2 um the reference sits near xn1's zero-TC point, so the current follows rhigh:
       4.6 to 11.3 uA over corners and temperatures, and the fast corner, hot, runs 20% faster than
       cold, which the bank sizing did not allow for.
     - line range, band overlap
     - xn1 is 4/1 um. The starving current at each corner stays within about 7% from -40 to 125 C
       (460 to 527 uA at tt, in scratch operating-point runs of bias_gen with a test device sized as xns, schematic). The line rows are held at the fast corner, hot, too.
     - ``bias`` bench (current at three temperatures); ``line`` bench at 125 C (line_max_delay
       3.73 ns at ff, 125 C).
   * - R4-2
     - At 1.14 V, xn2 (2/1 um) is left 70 mV and the mirror 0.2 V, so the starving current moves 1.35
       %/% with supply at ss, 125 C.
     - supply ripple
     - xn2 is 10/1 um and the mirror 12/1 um in two fingers.
     - ``bias`` bench, supply sensitivity of the starving current; ``ripple`` bench.
   * - R4-3
     - xns sits at the knee of its curve (its drain reaches 0.19 V at ss, -40 C), so its current rises
       with vdd and cancels most of the starving.
     - supply ripple
     - The first inverter's nMOS is 8 um, which moved the line at ss, -40 C from -1.74 to -0.90 %/% in
       the scratch runs.
     - ``line`` bench, row line_supply_sensitivity (worst 0.88 %/% at ss, 125 C).
   * - R4-4
     - Each element's switching kicks vbias, and with the filter resistor the average takes over
       130 ns to settle after the lines start, leaving the line 54 ps short.
     - replica error, every run started from rest
     - No resistor between the diode and the 2.4 pF capacitor. In a run of both lines at tt the line
       settled within 1 ps in 60 ns. A filter resistor of 20 kohm left it still moving after 300 ns.
     - A scratch run of both lines from rest at tt (not kept as a bench); the ripple bench starts
       its ripple after the lines have settled.
   * - R4-5
     - vbias noise is common to all elements and has no place in the jitter budget: 0.8 to 1.5 ps rms
       at ss, -40 C.
     - random jitter
     - The bias takes a line of its own in the jitter estimate, and the diodes are one eighth of a
       starving device (2.1 um wide) rather than a narrow device.
     - ``bias`` bench prints vbn's noise; the ``jitter`` bench carries vbn and vbp as a common term
       (R5-6).
   * - R4-6
     - xns at 20/0.13 um alone gives a spacing sigma of 1.4 to 1.5%.
     - tap spacing
     - xns is 17/0.7 um in two fingers (11.9 um2, below the reviewer's 17 um2). The taps bench
       decides, since the starved share and the current density differ from the reviewer's element.
     - ``taps`` bench, 30 samples at each corner.
   * - R4-7
     - Starving doubles the LSB, and a 2.1 fF unit is already the smallest cap_cmim.
     - LSB budget
     - The starving current is set by the LSB: 2.91 ps at tt and 3.39 ps at ss, 125 C (4.10 ps at
       ss, -40 C), line bench in the CI run of commit 97baad9, schematic.
     - ``line`` bench, rows line_lsb and line_lsb_typical.
   * - R4-8
     - Band 0 code 0 reaches 1.53 ns at ss, -40 C with the wiring estimate.
     - line minimum delay after extraction
     - The starving current and the inverters were sized together: 1.358 ns at ss, -40 C (line bench
       in the CI run of commit 97baad9, schematic).
     - ``line`` bench, row line_min_delay_drawn_room.
   * - R4-9
     - With only the pull-down starved, rising and falling edges drift apart by up to 84 ps an element
       over the corners, which closes the pulse along the line.
     - min pulse, retime windows
     - The pull-up is starved too, from vbp. The fall-to-rise ratio stayed between 0.93 and 1.18 in
       the scratch runs at tt 27 C, ss -40 and 125 C and ff -40 and 125 C. The retime bench then set
       the pull-up's current inside a narrow window (doc/notes/retime-fall-rise-window.md).
     - Scratch line runs (doc/notes/element-starving.md); ``retime`` bench windows; ``loop`` bench
       min_pulse.

Review of the drawn element
---------------------------

A reading of the drawn element, its extraction, the benches and the logic found R5-1 to R5-13. R5-3
is fixed by the bias per line, R5-6 and R5-7 with the logic's flow and the jitter estimate, and R5-1,
R5-2, R5-4 and R5-5 with the line's rails and ends and the larger monitor, two of them with a miss that
stays on the open list. R5-8 to R5-13 are fixed with the work on rep_valid and the monitor in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - vdd and vss run along the tiles as 1 um Metal1 rails fed at tile 1, so tile 8 sits 15.6 mV low
       on vdd and 9.1 mV high on vss. The starving gates take their bias from bias_gen's rails while
       the starved devices sit on the dropped ones, so the spacing grows from bin 1 to bin 8 (1.9 to
       12.3 ps) and a 9.4 ps bow stays after the loop trims the total.
     - tap spacing on every part
     - Every tile carries vdd and vss straps on Metal3 to Metal5 beside the Metal1 rails, so the
       abutted tiles form one strap fed from both ends of the line: 0.49 ohm of vdd and 0.82 ohm of
       vss a tile at typical sheet resistance, against 4.5 ohm of Metal1 alone, and an estimated
       drop of 0.8 and 1.3 mV at the middle (doc/notes/line-rails.md). dly_line carries these
       resistances between its tiles, at the resistor corner of each sign-off corner. bias_gen's
       diodes share the line's feed.
     - ``taps`` bench without mismatch, row end_bins, in CI. In the runs of the end work (extracted
       element, ends and rails, no mismatch) bin 8 minus bin 1 was -0.13, -0.17 and +0.44% of the
       mean at tt, ss and ff before the end elements got their own bias.
   * - R5-2
     - Bin 8 is 2.5 to 3.1% long because element 8's dummy load was sized for the old element, and
       bin 1 0.6 to 1.3% long because ref_buf drives element 1. No tile has a neighbour at the line's
       ends.
     - tap spacing
     - Each line has an element 9 (tied to band 0 code 0) that loads element 8 as a next element
       does, with its bias through a low-pass of about 49 kohm and 0.3 pF, because its switching
       kicked the line's vbn at the phase of bin 1. An element 0 before element 1 was built and
       taken out again: with both end elements and the larger monitor the loop drew 4.077 mW at tt
       (5.13 mW with the logic, over the 5 mW goal), so bin 1 is still driven by ref_buf. The drawn
       line has a tile at each end.
     - Row end_bins (bins 1 and 8 within 0.5% of the mean of bins 2 to 7, no mismatch), ``taps``
       bench in CI; a listed miss on bin 1 (doc/notes/line-ends.md).
   * - R5-3
     - One bias_gen output served all sixteen elements, so the master's dither moved the held
       replica by 1.12 ps per master code at ss and the replica still drifted 5.4 ps between 60 and
       160 ns after start. The taps and ripple benches stood the master in with one element.
     - dither cancellation
     - bias_gen keeps one reference and gives each line its own mirror devices, diode and filter
       capacitor (vbn_m, vbp_m and vbn_r, vbp_r). Each vbp capacitor is 1.7 pF against the 0.25 pF
       of the eight xps gates it serves. The taps, ripple and jitter benches now hold the real
       master line on its own pair.
     - ``coupling`` bench at every corner: rows coupling_replica_move (at most 0.1 ps) and
       coupling_settle (at most 266 ns, the earliest rep_valid after reset at 600 MHz); the
       ``taps`` and ``ripple`` benches in CI with the real master line. In the CI run of commit 376d83e the held replica moved 0.005, 0.030 and 0.030 ps between
       master codes at tt, ss and ff, and settled within 0.5 ps 89.4, 96.9 and 69.4 ns after the
       reference started.
   * - R5-4
     - dly_elem's switch comments give 0.07 um a unit and one RC for every bit, while bits 0 to 4 are
       drawn at 0.062 to 0.070 um a unit. DNL was swept only at each corner's own temperature.
     - comments no longer true
     - The comments now give the sizes as drawn (0.062 to 0.070 um a unit, about 12% more switch
       RC on bits 0 to 4 than on bit 5). The switches were not resized.
     - ``make line-sweep`` at ss -40 C and ff 125 C as well, on the element with its straps: band 1
       DNL 0.155 and 0.129 LSB against the 0.25 budget (doc/results/sweeps.md).
   * - R5-5
     - The monitor's offset against the line (sigma 5.3 ps over ten samples) and an LSB of
       quantisation give about 16 ps at three sigma, so 1 to 4% of parts would exceed the 15 ps
       replica error.
     - replica error on silicon
     - pd_msff's four nMOS, which set its spread, are four to five times wider (inputs 2.1 um,
       regeneration 1.68 um), and pin_dummy follows. That takes the sigma at the monitor's pins
       from 4.13 to 2.20 ps. The skew of the two tap buffers (3.11 ps) is now the larger share and
       stays.
     - ``monitor`` bench in CI, row mon_offset_sigma (at most 3.2 ps over 30 samples at ss), and
       ``make pd-mismatch`` at 30 samples. In the monitor work the row read 3.69 ps (3.68 in make
       pd-mismatch), a listed miss (doc/notes/pd-msff-offset-mismatch.md).
   * - R5-6
     - All sixteen elements take vbn and vbp from one bias_gen, so its noise moves every element of a
       line at once. An estimate from charge kicks inside the elements alone would leave out the
       largest source (vbn about 138 uV rms from 1 MHz to 1 GHz at ss).
     - random jitter
     - The jitter estimate carries a common term, the last tap's sensitivity to vbn and vbp (both
       edges, with their correlation) times their noise from bias_gen's ``.noise``, beside the
       per-device terms, and states its band (1 kHz to 500 MHz, with the reason in
       doc/notes/jitter-estimate.md). Since the bias per line (R5-3) the term takes the replica's pair,
       with each line's eight elements on its own pair, and splits the shared reference from the
       replica branch: 1.359 ps rms in all, bias_gen 65.7% of it (CI run of commit 376d83e).
     - ``jitter`` bench at ss_1v14_125C (row random_jitter); tests/test_jitter.py checks the
       combination on known answers.
   * - R5-7
     - The loop's power was i(vdd) alone, so logic_io's supply was missing, and the logic's power was
       an estimate (0.6 to 0.9 mW).
     - power margin
     - The loop bench sums every supply of the IP (vdd and vddl); the ``flow`` bench gives the routed
       logic's power from a 500 MHz lock run of the routed netlist, and the goal power_total_mw adds
       them. The routed logic first drew 2.54 mW, mostly clocking, so its idle registers are now
       clock gated.
     - ``loop`` bench (power_mw, power_core_mw, power_io_mw); ``flow`` bench (logic_power_uw); goal
       power_total_mw.
   * - R5-8
     - band_switch_open is caught by lock_time alone, with band 2's floor about 1.2 codes above the
       period at ff, so a 1% change of the line could leave the fault uncaught.
     - a planted fault caught by a hair
     - The fault is aimed at the line bench's band_overlap row in place of lock_time. The line bench
       prints its band figures when no band reaches a lock frequency, and leaves out only the figures
       taken there. Under the patch the least overlap reads -40 to -43 % against at least 10 % at all
       nine points (doc/notes/ci-cost-line-and-faults.md). The model bench's reruns under the fault
       are gone with it.
     - The fault band_switch_open on band_overlap, caught in the clean-clone CI run of commit fe144a8.
   * - R5-9
     - Locked with the replica held, a period step that keeps lock (40 or 84 ps, or 500 to 490 MHz)
       left rep_valid high for about 20 updates with the replica 36 to 80 ps off, because valid
       looked only at the hold and lock and the drift test fired at the end of a 16-update block.
     - wrong bins with rep_valid high
     - rep_valid falls on the update where the master code leaves the dither pair seen at the hold,
       and the monitor, which sits at r while held, must keep its side of the crossing (eight reads
       in a row the other way start a check). A stepping check brings r back before rep_valid rises
       again (doc/notes/logic-rep-valid.md).
     - Logic bench case period_steps_while_locked (+-40 ps, +-84 ps, 500 to 490 MHz): 0 updates
       with rep_valid high and the replica over 15 ps, worst 1.8 to 3.7 ps while valid (logic bench at
       commit 954cc49). A -20 ps step that keeps the master inside its pair is a listed miss
       (small_step_down_tt, 5 updates at 17.9 ps).
   * - R5-10
     - With RETRIM at 0 a drift inside one master code was never corrected.
     - wrong bins with rep_valid high
     - RETRIM = 0 means a check every 65536 updates, the longest interval; the register map and the
       datasheet say so.
     - Logic bench case drift_in_code_retrim_off, a listed miss: a drift of 20 ps inside a 26.4 ps
       code after the last check leaves the replica up to 21.9 ps off until the check at 65536
       updates (logic bench at commit 954cc49); at RETRIM 256 the same drift is bounded by 256
       updates.
   * - R5-11
     - bias_gen settles after reset on a fast release, and one HC reading in the sweep set cal_fail,
       which is sticky.
     - dead after power-up
     - A stated reset hold of 1 us after the supply (datasheet, register map), and an HC reading in
       the sweep restarts it from band 0 code 0 up to seven times before cal_fail
       (doc/notes/power-up.md).
     - Logic bench case slow_line_after_reset (a line 9 times slow at release decaying over 30 to
       160 ns, 400 to 600 MHz: every sub-run locks with rep_valid, with up to four restarts, and none
       sets cal_fail); the supply-ramp run of the analog top at ss_1v14_m40C_wcs (``make power-up``,
       not in CI, commit bbe50b1): after a 10 ns ramp the biases settle within 260.5 ns of vdd, the
       line within 279.0 ns and HC last reads high at 86.9 ns, all inside the 1 us hold.
   * - R5-12
     - The step run wrote OVERRIDE on every clock, so the monitor on transistors was never used in CI
       and the settling figure compared a code climb that reads 0% whatever the loop's gain.
     - the CI loop cannot fail on the monitor
     - The step run releases OVERRIDE: the logic climbs, locks and runs its own search with MON on
       transistors, and the figures require lock, rep_valid and r within one of the settling run's r
       (doc/notes/loop-monitor-on-transistors.md).
     - ``loop`` bench at every corner in CI: on commit 14ca9e1 the step run chose r 321, 227 and 136
       against the settling run's 321, 227 and 135, with rep_valid at the model's update at tt and ss
       and one update later at ff. ``make loop-step`` takes a period step of 1.5 line LSBs while
       locked: at tt the re-check took 44 updates on transistors and in the model alike; it is kept
       out of CI for its cost (loop-period-step on the open list). The pin-swap fault below fails
       the step run.
   * - R5-13
     - The search window was +-20 element LSBs, about three sigma at ff of an estimated spread, and a
       replica at a band's top could not move band.
     - rep_valid never rises on some dies
     - The spread bench measured the replica-to-master spread with both lines on the IP's bias: 36.3 ps
       sigma at ff over 30 samples (doc/notes/replica-master-spread.md). The window is now ten master
       codes beyond the pair (4.6 sigma at ff with the monitor's offset, from the worst placement), and a search whose r
       clamps at its band's top or floor moves the replica one band.
     - ``make spread`` at ff; logic bench cases mid_band_monitor_offset_ff (-3.5 sigma of 36.5 ps,
       held r 308) and band_top_fast_replica (3.5 sigma fast, band 1 r 263), both passing at commit
       07f281d; the spread's source, bias_gen's mirror branches, is on the open list
       (replica-spread).

The logic's flow found that pd_q, hc_q and mon_q reached the next-state logic 0.5 ns before the
clock edge at ss, so the logic now samples them on clk_div8's falling edge and gates the clocks of its
idle registers (doc/notes/flow-detector-inputs.md, doc/notes/logic-clock-gating.md). Both change how
the logic meets the analog side, and neither has had a review of its own yet. The loop bench ran on
the changed logic at every corner in the CI run of commit 979bf06 and locked with the same dither and
replica codes as before.

Review of the specification built
---------------------------------

A reading of the built specification at commit 2da66e8 found R6-1 to R6-11. R6-1, R6-7, R6-8 and
R6-11 are fixed or measured with the work on CI's cost. R6-2, R6-4, R6-5, R6-9 and R6-10 are fixed with
the work on rep_valid, the monitor on transistors in CI and the model and detectors on the IP's own
taps, and R6-6 in part. R6-3 belongs to the work on power room for the line's ends.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 28 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - mon_offset_sigma read MON's offset against the line (3.686 ps at ss), of which the two tap
       buffers' skew is most. MON compares the buffered taps rt8 and rt0, on which the replica error
       is also measured, so that skew is common to both and the offset at MON's pins sets the replica
       error over mismatch.
     - a row judges the wrong quantity
     - mon_offset_sigma judges offset_mon_pin_ps (limit 3.2 ps, unchanged). The offset against the
       line stays printed. The replica error over mismatch in the README and the datasheet takes the
       pin sigma and names both runs, and the datasheet says that an end bin carries the spacing
       error and the placement error. The open list's tap_buf remedy is gone.
     - ``monitor`` bench, row mon_offset_sigma (2.207 ps at ss in the clean-clone CI run of commit fe144a8); the README's over-mismatch figure.
   * - R6-2
     - No run on the present tree has MON choosing r on transistors, so a miswired monitor passes CI.
     - CI cannot fail on a miswired monitor
     - The step run releases OVERRIDE and requires lock, rep_valid and r within one of the settling
       run's (R5-12). A patch that swaps MON's d and ck pins in dabtap_top
       (tests/cases/faults/mon_pins_swapped.patch) was run once against the loop bench at tt on a copy
       of commit 14ca9e1: r walked to 356, rep_valid never rose, and lock, the replica error
       (103.7 ps) and model_agreement (29.6 %) failed. It is not a fault in CI, because it would add a
       whole loop run after the main pass (mon-pins-fault on the open list). make loop-full ran at
       the three corners on commit bbe50b1.
     - ``loop`` bench in CI; the pin-swap run in doc/notes/loop-monitor-on-transistors.md; the
       README's whole-loop table.
   * - R6-3
     - The master's unused taps drive full pin sets that no detector reads, and the logic's power
       is taken in a different state from the loop's.
     - power margin
     - Not built yet: comes with the work on power room for the line's ends.
     - Not covered yet.
   * - R6-4
     - The pd and monitor decks drive tap0's buffer through a kit buffer, where the IP drives it from
       ref_buf's branch.
     - the detector benches' tap0 is not the IP's
     - The pd and monitor decks drive each detector's tap0 from ref_buf's branch with element 1 and
       tap_buf 0 on it, as dabtap_top does; pdchar says so. The settling run and the model take the
       pin offsets, which moved by 0.05 ps or less. The offset against the line now shows the early
       tap0 (PD +5.34, +8.05 and +3.33 ps at tt, ss and ff), a listed miss of row pd_offset that the
       end-bin stage is to mend (doc/notes/detector-tap0-drive.md). The pd bench prints HC's
       threshold at 400 and 600 MHz against the loop's reach below 4T/3.
     - ``pd`` and ``monitor`` benches in CI; model bench offsets.
   * - R6-5
     - rep_valid stays high on wrong bins after a period step or a drift inside one master code.
     - rep_valid still high on wrong bins
     - As R5-9 and R5-10.
     - The logic cases of R5-9 and R5-10.
   * - R6-6
     - No planted fault covers the analog top's wiring between blocks, and the replica benches copy
       the pin sets in Python.
     - the planted faults leave the analog top's wiring uncovered
     - The fault of R6-2 is built and run once, but kept out of CI for its cost, and the replica
       benches still copy the pin sets in Python.
     - Not covered in CI (mon-pins-fault on the open list).
   * - R6-7
     - CI took 107.5 minutes of wall time and 658.5 CPU-minutes on an 8-core Intel Xeon at 2.0 GHz
       (commit badb74a), and 48.2 and 295 on an 8-core AMD EPYC (commit 2da66e8).
     - CI at the edge of its landing limit
     - The replica benches take a stub of the master's input end in place of the whole master line
       (taps, ripple, jitter), the line fit reads the bands above every lock at two codes, the short
       benches cap their steps where their figures allow, the band-switch fault reruns the line
       bench in place of the model bench, and the loop's step run and coupling decks use KLU
       (doc/notes/ci-cost.md).
     - The README's CI time: 31.4 minutes and 226.3 CPU-minutes in the clean-clone CI run of commit
       fe144a8 on an 8-core AMD EPYC, more than the half that was aimed at, so ci-time stays open.
   * - R6-8
     - The lock transient and jitter plots and the whole-loop table were older than the tree, and an
       open-list row spoke of runs made by a role.
     - plots and tables older than the tree
     - The lock transient and jitter plots are remade from the CI run named in their captions, and
       every open-list row names its run. The whole-loop table and its lock plot come from make
       loop-full at the three corners on commit bbe50b1.
     - The README's plots and whole-loop table.
   * - R6-9
     - A hold that ends a replica search gets no follow-up check.
     - wrong bins with rep_valid high after a search
     - A search's result gets a stepping check before rep_valid rises, and every check that moves r
       asks for another one 64 updates later (doc/notes/logic-rep-valid.md).
     - Logic bench cases ramp_600_to_570 (ff and tt fits, the search ending inside the ramp) and
       steps_after_lock_tt (+45 and +120 ps at HYST_LIMIT 3): 0 updates with rep_valid high and the
       replica over 15 ps, worst 5.5, 5.4, 2.6 and 2.4 ps (logic bench at commit 954cc49).
   * - R6-10
     - The model's line fit sums single-bit weights where band 0 is not additive, and the DNL sweep
       runs band 1 only.
     - the model and the DNL budget leave band 0's carries out
     - The fit reads code 0, the six bits and the codes below each carry, and fits bit weights with a
       bow by least squares, joined to the measured codes; the codes the lock and the replica use on
       the loop's own taps are measured after the move. ``make line-sweep`` sweeps all four bands
       (doc/notes/model-line-carries.md).
     - The model bench prints fit_error_ps at each corner (-5.63 ps at tt, commit 220ee44); the
       sweep's worst band DNL (0.29 to 0.34 LSB, bands 0 and 2) is on the open list (line-dnl-bands).
   * - R6-11
     - The step run's measured updates run at a median step of about 33 ps, and no run showed how
       far the replica error and the narrowest pulse move with a finer step.
     - a figure measured coarser than stated
     - Runs of the step deck at each corner with only tmax changed: from T/50 to T/100 the replica
       error moved by 2.29 ps at tt and 4.88 ps at ss, and from T/100 to T/200 by 1.26 and 1.97 ps,
       while the narrowest pulse and the power settled at T/100. The bench now bounds the whole run at
       T/100 and takes its cost, and the replica error, still short of 0.2 ps, is listed
       (loop-step-convergence).
     - doc/notes/loop-step-convergence.md.
