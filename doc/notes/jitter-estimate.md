# Random jitter at the replica's last tap

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter bench
(benches/jitter.py) estimates the random jitter that the IP adds at the replica's tap8 from two kinds of
run: transients that give the sensitivity of tap8 to charge injected at each node that carries noise,
and .noise runs that give the noise current at those nodes. The result is an estimate from device noise
and simulated sensitivities, and every figure the bench prints says so. Reference jitter is left out,
and so is the thermal noise of the reference's 100 ohm source.

## Method

The replica line runs as in the taps bench: driven by ref_buf from a 100 ohm source with 50 ps edges,
every tap loaded with its pin set and the converter's load, on its own pair of bias_gen. The master
line runs beside it on its own pair at the coarse part of the replica's code, with its detectors and
tap loads as in dabtap_top. The bench first finds
the 500 MHz lock code with the replica search machinery (the word whose tap0-to-tap8 delay is nearest
2 ns) and notes when each followed node crosses half supply and 10% of its swing.

**Impulse sensitivity.** A second transient at that code carries 50 triangular charge kicks, 6 ps wide.
Every other cycle is kicked, once on the rising and once on the falling reference edge, and tap8's
edge in a kicked cycle is compared with the mean of its two quiet neighbours, which removes the slow
settling of the bias. h(tau) is that shift over the charge, with tau counted from the kicked node's own
half-supply crossing. The kicks cover each node from before its edge starts until the next stage has
crossed:

| Node | Net | Charge (fC) | Kicks an edge |
|---|---|---|---|
| ref_buf's branch into the line | r_in | 3.0 | 3 |
| element 4, first inverter's output | xreplica.xe4.mid | 0.8 | 5 |
| element 4, largest bank plate switched on | xreplica.xe4.x4 at the lock code | 0.8 | 3 |
| element 4, output | xreplica.n4 | 1.5 | 5 |
| tap buffer 8, inner node | xreplica.xt8.a | 0.6 | 4 |
| tap8 | rt8 | 0.7 | 4 |

At a held code every element takes c or c+1, so element 4 stands for all eight, each with its own edge
time, and its terms are counted eight times. The plate kick is timed on mid, because a switch's noise
moves tap8 only while mid is moving. The last kicked cycle repeats mid's middle point with the opposite
sign, which checks linearity.

The monitor flip-flop on tap8 is replaced by its pin loads (pin_dummy's clock and data pins) in this
bench. At the lock code tap8 meets the next tap0 at the monitor's decision point, and its kickback moved
tap8's falling edge by up to 0.7 ps from one cycle to the next as its decisions went (run r4 below),
which would swamp the kicks. That effect is deterministic and is not counted here.

**Device noise.** Each kicked node is held at half supply by a measurement-side source (a noiseless 1
mohm resistor and a 0 V sense source), with the reference held at the rail that follows the edge, so
the node's driver conducts as it does when its edge crosses half supply. The noise of the hold current
is the node's short-circuit noise current. Its per-device parts from ngspice's noise analysis are split
into thermal and flicker parts by the names of PSP's noise sources, and into groups by the nets that each
device's channel touches: the element's own devices (the starving devices, the first inverter and, at
out, the second inverter), the bank switches, tap buffer 8 and ref_buf. Devices upstream of a node reach
it through its driver's gate and are counted at their own node, and bias_gen's devices are the common
term below. The noise runs use the sparse solver, named in the deck, because KLU breaks .noise.

The white part of a node is read at 10 MHz. A bank switch reaches mid through its capacitor, so its
noise there rises until 1 / (2 pi Ron C), a few GHz. Its white part is read at the top of the sweep
(100 GHz), where it is the switch's whole channel noise, and it is combined with the plate kick's h.

**Combination.** For each node k and edge, with S one-sided in A^2/Hz:

    white:   sigma^2 = (S_k / 2) * integral of h_k(tau)^2 dtau
    flicker: sigma^2 = (integral of h_k(tau) dtau)^2 * integral over the band of S_flicker,k(f) df

h is integrated by the trapezoid rule over the kicks, with a zero one kick spacing beyond each end.

**Common bias term.** The eight elements of the replica share vbn_r and vbp_r, their own pair of
bias_gen. At the end of the kick transient 1.5 uA is stepped into vbn_r, and after 12 cycles into vbp_r
as well (measurement-side current sources, about 3 mV on each). tap8 and both biases are averaged over
four cycles before the steps and after each, and the two sensitivities of each edge are solved from the
two steps. bias_gen's .noise runs with each line's eight starving gates on its own pair as the bias
bench loads them (static chains, the master's input low and the replica's high) and is read on the
replica's pair. Its noise is the replica branch's own devices plus the shared reference (node c), which
reaches vbn_r and vbp_r through both of the replica's branches. The noise of vbn_r, vbp_r and their sum
gives the correlation of the two, device by device, so the weighted sum keeps it. The bench splits the
term by part of bias_gen (reference, replica branch, master branch, elements) and stops if the device
parts do not add up to the total spectra.

## The band

The converter times a stop event against a reference edge a few hundred ns earlier. The reference edge
carries no line noise, so nothing cancels the slow part of the line's noise within a measurement. The
master's loop corrects only the master, and a re-trim moves the held replica only in whole element LSBs,
so slow noise moves a pass's bins from one measurement to the next. We therefore take the lower edge at
1 kHz, assuming that noise slower than a millisecond is seen by a ranging frame as an offset, like
drift. The upper edge is 500 MHz, the line's own rate (1 / 2 ns): bias noise faster than that averages
over an edge's passage through the line. The white terms of the nodes need no band, since the kicks
give the whole variance of one edge.

## Results

Run r8: `signoff sim signoff/dabtap.toml jitter --corner ss_1v14_125C --out build/jitter-sim/r8` on
commit 14cdc5d with this bench added (uncommitted), extracted dly_elem (`make extract`), every other
block a schematic. Run r7, on the same bench before two changes to its retry path and comments, gave the
same figures to the last digit. Band 0, r = 233, tap0 to tap8 2000.7 ps. All figures are estimates from
device noise and simulated sensitivities.

| Figure | Value |
|---|---|
| rj_rms_ps, the worse edge (falling) | 1.481 ps (limit 2) |
| rj_rise_rms_ps, rj_fall_rms_ps | 1.117, 1.481 ps |
| Falling edge, thermal and flicker parts | 1.275, 0.753 ps |
| Falling edge, band from 1 MHz | 1.321 ps |
| Falling edge, band from 100 Hz | 1.522 ps (a decade more below adds 0.041 ps) |
| tap8 against vbn: rising, falling | -4.31, -0.30 ps/mV |
| tap8 against vbp: rising, falling | -0.05, 6.14 ps/mV |
| vbn noise, 1 kHz and 1 MHz to 500 MHz | 172.0, 138.1 uV rms |
| vbp noise, 1 kHz to 500 MHz | 199.8 uV rms |
| Linearity, mid's middle kick at +-0.8 fC | 10.9% |
| Numerical floor (quiet cycles' second difference) | 0.063 ps rms |
| CPU (ngspice and the bench), wall | 435 s, 363 s |
| ngspice CPU by run: search, kicks, bias noise, node noise (two) | 40, 317, 5, 29 and 30 s |

| Source | Rising edge (ps rms) | Falling edge (ps rms) | Share of the falling edge's variance |
|---|---|---|---|
| bias_gen (vbn and vbp, common) | 0.737 | 1.252 | 71.4% |
| element devices (eight elements) | 0.804 | 0.732 | 24.4% |
| tap buffer 8 | 0.206 | 0.279 | 3.6% |
| bank switches (eight elements) | 0.116 | 0.109 | 0.5% |
| ref_buf's branch | 0.058 | 0.044 | 0.1% |

The run folder's jitter/jitter_sources.json holds the same table with the thermal and flicker parts of
each source, and jitter_table.txt every kick.

The review of the drawn element gave -5.09 ps/mV against vbn for the rising edge and 6.63 ps/mV against
vbp for the falling edge, with vbn's noise at 138 uV from 1 MHz and 172 uV from 1 kHz, and expected 0.8 to
0.95 ps with 78% from the bias. The noise of vbn is the same here. The sensitivities are 15% and 7%
lower, and we do not know the code that the review measured at; a 2.5 ns line at the 400 MHz codes has
a larger starved share of its delay. The total is higher for three reasons. The falling edge follows
vbp, whose 200 uV gives 1.25 ps on its own, and the review weighed only vbn. The elements give 0.73 to
0.80 ps against the review's 0.34 ps, because the flicker noise of the starving devices and of the
second inverter at their edge bias is counted (0.46 ps of the rising edge's 0.80), and the second
inverter's white noise at full gate drive is larger than mid's. The tap buffer gives 0.2 to 0.28 ps.

### With a bias pair for each line

Run `signoff sim -j 2 signoff/dabtap.toml jitter --corner ss_1v14_125C --out build/bias-i15/jitter` on
the uncommitted tree over commit bef1bd5 with bias_gen's pair for each line and the real master line in
the deck, extracted dly_elem, every other block a schematic. Band 0, r = 232, tap0 to tap8 1999.2 ps.
All figures are estimates from device noise and simulated sensitivities.

| Figure | Shared pair (CI run of 979bf06) | Pair for each line |
|---|---|---|
| rj_rms_ps, the worse edge (falling) | 1.481 ps | 1.359 ps (limit 2) |
| rj_rise_rms_ps | 1.117 ps | 1.087 ps |
| Falling edge, thermal and flicker parts | 1.275, 0.753 ps | 1.145, 0.732 ps |
| bias_gen's share of the falling edge's variance | 71.4% | 65.7% |
| Elements, tap buffer, switches, ref_buf | 24.4, 3.6, 0.5, 0.1% | 29.3, 4.2, 0.7, 0.1% |
| tap8 against vbn: rising, falling | -4.31, -0.30 ps/mV | -4.29, -0.21 ps/mV |
| tap8 against vbp: rising, falling | -0.05, 6.14 ps/mV | -0.06, 6.00 ps/mV |
| vbn noise (vbn_r now), 1 kHz to 500 MHz | 172.0 uV | 161.5 uV |
| vbp noise (vbp_r now), 1 kHz to 500 MHz | 199.8 uV | 181.2 uV |
| CPU (ngspice and the bench), wall | 441 s, 395 s | 908 s, 974 s |
| ngspice CPU: search, kicks, bias noise, node noise (two) | 41, 321, 7, 28 and 30 s | 90, 662, 7, 60 and 62 s |

The falling edge's bias term (1.10 ps) splits into the reference, 0.65 ps (34.4% of the term), the
replica's own branches, 0.89 ps (65.4%), the master's branches, 0.05 ps (0.2%), and the elements on
the pairs, 0.02 ps. The bias term is lower because vbp_r is quieter than the shared vbp was (181 against
200 uV), which fits its own 1.7 pF where the shared vbp had 0.86 pF. The shared reference still gives
a third of the term, and that part is common to both lines. The run costs
about twice the CPU, because the master line with its tap buffers, detectors and pin sets roughly
doubles the deck (each node-noise table grew from 12.1 to 22.9 MB). The wall time was taken on a
machine shared with other benches, so we raised the bench's limit from 20 to 30 minutes.

## Checks on the estimate

A dense map of mid and out, 12 kicks an edge at the windows of run r7 (a scratch run in
build/jitter-sim/dense), gave integrals of h^2 within -3% to +21% of the bench's five kicks (out's
falling edge is the +21%), and integrals of h within -1% to +12%. The linearity figure is mostly a
numerical offset and not the circuit. On the falling edge the shift of mid's middle kick is -1.836 ps for
+0.8 fC and +1.636 ps for -0.8 fC, so about -0.1 ps is common to both signs. The same offset showed at
0.3 fC, so it does not grow with the charge. On the rising edge the two signs agree within 0.8%.

## What the estimate leaves out

- The noise is taken at one bias point an edge, with the node at half supply. The driver's noise
  earlier and later in the edge is assumed the same.
- The windows cut h where it is not yet zero in a few places: mid's kicks start where h is still about a
  quarter of its peak, out's end at a tenth to a sixth of its peak and r_in's at about half. Taking the
  dense map's tails as exponential, we estimate that this leaves out about 2% of mid's integral of h^2
  and up to 10% of its integral of h.
- ref_buf's input stage (ref_b) is not kicked. An earlier run (r1) that kicked it put ref_b and r_in
  together at 0.26% of the variance.
- Noise of the supply and substrate, the master's dither kicks (which now reach the replica only
  through node c, the supply and ref_buf), the monitor's kickback and mismatch are not in it. The bench runs at the slow corner only, because only that
  corner's row reads it.
- Induced gate noise, which rises with frequency, is read at 10 MHz with the rest of the white part.

## Runs

| Run | What changed | Result |
|---|---|---|
| r1 | first kicks, four at fixed fractions of each node's transition | the bench's table parser took minutes, so the run was stopped and analysed afterwards: 1.45 ps; the grid missed mid's plateau |
| r3, r4 | kick windows from each node's own edge; mid at 0.3 and 0.8 fC | a bug in the bench stopped the figures; analysed after: 1.45 to 1.52 ps, linearity 11 to 26%, tap8's falling edge toggled by the monitor |
| r5, r6 | monitor as pins | ngspice stopped on "timestep too small" at a kick (doc/notes/jitter-kick-timestep.md) |
| r7, r8 | corners written in full; r8 on the final bench | the figures above, equal in both |
