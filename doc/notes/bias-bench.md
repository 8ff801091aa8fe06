# bias bench: start-up, supply rejection and noise of bias_gen

The bias bench (benches/bias.sp, a plain deck) runs bias_gen at the corner that signoff sets with its
real load, the starving gates of both lines. Each line has its own pair: the master's eight dly_elem
hang on vbn_m and vbp_m in a static chain with its input low, and the replica's eight on vbn_r and
vbp_r in a chain with its input high, codes and bands off. The gates therefore load each pair as in
the IP. The kick that the switching lines give their biases through the starving devices is not in
this bench, so the line, ripple, coupling and loop benches have to show it.

## Figures

A figure with _m or _r in its name belongs to the master's or the replica's pair. The same name
without it is the worse of the two lines, which is what a row reads.

| Figure | Meaning |
|---|---|
| vbn_m_mv, vbn_r_mv | vbn of each line |
| vbp_drop_m_mv, vbp_drop_r_mv | vdd - vbp of each line, the source-gate voltage of its pMOS starving devices |
| ref_ua | reference current, in xn2 |
| branch_n_m_ua, branch_n_r_ua, branch_p_m_ua, branch_p_r_ua | each line's branch currents, in xn3m, xn3r, xn4m and xn4r |
| supply_ua | bias_gen's own supply current |
| headroom_mv | least saturation margin (\|vds\| - vdss) of xp1, xn2, xp3m, xp3r, xn4m and xn4r. The log lists all six |
| supply_sens_n_pct, supply_sens_p_pct | DC change of the starving currents for +-5 mV of vdd, in %/%: the line whose current moves more, with its sign |
| psrr_n_10mhz_db, psrr_p_10mhz_db | rejection at 10 MHz from vdd to vbn and to vdd - vbp, the lower of the two lines |
| ripple_n_uv, ripple_p_uv | peak-to-peak on vbn and on vdd - vbp for 10 mV peak-to-peak at 10 MHz, the larger line |
| starve_ripple_n_pct, starve_ripple_p_pct | that line's ripple as a peak-to-peak share of the starving current (gm/I of the sense device) |
| noise_n_uv, noise_n_low_uv, noise_n_high_uv | vbn noise from 1 kHz to 1 GHz, and its parts below and above 1 MHz, of the noisier line |
| noise_n_100khz_nv, noise_n_10mhz_nv | spot noise of that line's vbn in nV/rtHz |
| noise_p_... | the same for vbp against vdd |
| startup_ns | from the supply reaching vdd after a 100 ns ramp until all four outputs (vbn and vdd - vbp of both lines) stay within 1% of their operating point (0 if they are there first) |
| startup_slow_ns | the same for a 10 us ramp |
| ring_pct | reference current after a 50 mV supply step: its largest swing past the final value on the side opposite to its largest swing, as a share of that swing |

The supply sensitivity is read from a second bias_gen that drives one more element and two sense
devices on each of its pairs. The sense devices carry the width, length and fingers of the element's
xns and xps, and a test holds them equal. Their drains sit half the corner's supply from their
sources, so only the gate voltage moves with vdd. The second copy keeps the sense devices' gates off
the bias under test.

The noise runs use ngspice's default solver, because KLU breaks .noise. vdd is the input source, so
the vbp figures are the noise of vdd - vbp.

A run exits non-zero when the reference is off at the operating point (node a below 0.1 V), when the
reference current is not back within 1% at the end of either ramp, when an output is still outside 1%
near the end of a ramp run, or when the reference current has not settled 60 ns after the step. The
reference current is checked as well as the outputs because the output capacitors hold vbn and vbp
for a while after the reference stops. The deck probes bias_gen's xn2, xp1 and each line's xn3, xn4
and xp3 by name, so a renamed device stops the run with an ngspice error. An extracted
bias_gen renumbers its devices and will need the probes moved to labelled nets.

## Results

The table below is from the first bias_gen, whose outputs came straight from their diodes onto 2.4 pF
each and which later gained its pMOS branch (doc/notes/bias-pmos-headroom.md). The figures of the bias
per line are in doc/notes/bias-per-line.md.

Schematic, `signoff sim ... bias --corner C --at temp=T`, one run each, with the bias_gen whose
outputs come straight from their diodes onto 2.4 pF each. Run folders build/work/bias/r3-C-tT.

| Corner | T (C) | vbn (mV) | vdd - vbp (mV) | supply (uA) | headroom (mV) | sens n / p (%/%) | PSRR n / p (dB) | ripple n / p (uV) | noise n / p (uV) | start-up (ns) | ring (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | -40 | 570 | 868 | 156 | 100 | 0.12 / 0.52 | 28.0 / 18.1 | 397 / 1249 | 124 / 233 | 64 | 3.6 |
| tt_1v20_27C | 27 | 593 | 892 | 169 | 19 | 0.11 / 0.63 | 26.9 / 16.0 | 450 / 1592 | 155 / 258 | 77 | 0.0 |
| tt_1v20_27C | 125 | 652 | 907 | 188 | -102 | 0.11 / 1.14 | 25.1 / 10.3 | 557 / 3051 | 221 / 245 | 77 | 0.2 |
| ss_1v14_125C | -40 | 602 | 883 | 133 | 35 | 0.13 / 0.65 | 27.7 / 17.1 | 410 / 1391 | 121 / 218 | 92 | 4.2 |
| ss_1v14_125C | 27 | 622 | 903 | 143 | -39 | 0.12 / 1.05 | 26.8 / 12.9 | 457 / 2269 | 149 / 218 | 98 | 0.4 |
| ss_1v14_125C | 125 | 673 | 906 | 157 | -143 | 0.12 / 1.54 | 25.2 / 8.6 | 550 / 3733 | 205 / 196 | 107 | 0.1 |
| ff_1v26_m40C | -40 | 549 | 862 | 195 | 148 | 0.11 / 0.46 | 28.4 / 18.4 | 381 / 1198 | 129 / 245 | 36 | 2.5 |
| ff_1v26_m40C | 27 | 581 | 890 | 212 | 59 | 0.10 / 0.50 | 27.1 / 16.9 | 443 / 1429 | 164 / 280 | 55 | 0.0 |
| ff_1v26_m40C | 125 | 659 | 918 | 242 | -88 | 0.11 / 0.97 | 24.8 / 10.9 | 573 / 2844 | 241 / 277 | 46 | 0.5 |

The 10 us ramp gave startup_slow_ns = 0 at every point, because both outputs are within 1% before
the supply stops rising. The reference starts at every corner and temperature, and the step response
of its current is damped (ring_pct at most 4.2%). Each run took 36 to 86 s of CPU.

The negative headroom is always xn4, the nMOS that sinks the pMOS diode's current. It leaves
saturation at 27 C and 125 C of the slow corner and at 125 C of the others, and then the pMOS starving
current follows vdd by up to 1.54 %/% and vdd - vbp keeps up to 37% of a 10 MHz ripple. The note on
the pMOS bias headroom has the cause and a fix.

## Noise against the jitter budget

A scratch line run at ss_1v14_125C, 125 C (master line with its tap buffers, band 1 code 32, about
3.9 ns, bias_gen through 0 V sources that were then stepped by 2 mV) gives 9.6 ps/mV of vbn on the
rising edge at the last tap and 5.5 ps/mV of vdd - vbp on the falling edge. With this bench's noise
at that corner (205 uV on vbn, 176 uV of it above 1 MHz) the rising edge gets about 2.0 ps rms, or
about 1.3 ps rms scaled to a 2.5 ns line. This is an estimate, and it counts all noise from 1 kHz up
as jitter. The noise is common to every element of both lines, so nothing averages it, and the
loop can only remove the part below its bandwidth. With 20 kohm between each diode and its capacitor
the same corner had 124 uV on vbn (68 uV above 1 MHz) and 39 dB of rejection at 10 MHz (run folder
build/work/bias/r2-ss_1v14_125C-t125).
