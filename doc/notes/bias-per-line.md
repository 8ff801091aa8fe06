# bias_gen: a bias pair for each line

bias_gen now gives each line its own pair (vbn_m and vbp_m for the master, vbn_r and vbp_r for the
replica) from one threshold reference. Each pair has its own mirror devices, diodes and filter
capacitors, with the sizes that the shared branch had, and the vbp capacitor is 1.7 pF for each line's
eight elements. The master's dither then reaches the held replica only through node c, the supply and
ref_buf (doc/notes/replica-coupling.md has the reason, design review R5-3).

## The bias bench on the new bias_gen

The bias bench (doc/notes/bias-bench.md) now loads each pair with its own line's eight elements and
reads every figure on both pairs; a row reads the worse line. The runs were
`signoff sim -j 2 signoff/dabtap.toml bias --corner C --out build/bias-i15/C` at each corner, each at
-40, 27 and 125 C as the rows ask, on the uncommitted tree over commit bef1bd5 with the bias per line
(schematic bias_gen, extracted dly_elem). "Before" is the same bench
with one shared pair in the clean-clone CI run of commit 979bf06.

| Corner | T (C) | Supply (uA), before / now | Headroom (mV) | Sensitivity n / p (%/%) | PSRR n at 10 MHz (dB), before / now | vbn noise (uV), before / now | vbp noise (uV), before / now | Start-up (ns), before / now |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | -40 | 186 / 351 | 284.5 | 0.122 / 0.698 | 23.4 / 21.2 | 106 / 101 | 153 / 141 | 112 / 140 |
| tt_1v20_27C | 27 | 207 / 390 | 297.4 | 0.109 / 0.604 | 23.1 / 21.2 | 132 / 124 | 174 / 160 | 165 / 222 |
| tt_1v20_27C | 125 | 246 / 465 | 324.3 | 0.108 / 0.488 | 22.5 / 20.9 | 185 / 172 | 208 / 189 | 163 / 234 |
| ss_1v14_125C | -40 | 156 / 294 | 151.3 | 0.136 / 0.782 | 23.6 / 21.5 | 103 / 98 | 148 / 136 | 147 / 169 |
| ss_1v14_125C | 27 | 175 / 330 | 166.6 | 0.120 / 0.676 | 23.5 / 21.6 | 126 / 119 | 168 / 154 | 206 / 293 |
| ss_1v14_125C | 125 | 208 / 394 | 199.1 | 0.116 / 0.543 | 23.0 / 21.5 | 172 / 162 | 200 / 182 | 209 / 279 |
| ff_1v26_m40C | -40 | 236 / 446 | 408.7 | 0.115 / 0.621 | 23.3 / 21.0 | 111 / 105 | 157 / 146 | 81 / 127 |
| ff_1v26_m40C | 27 | 263 / 497 | 415.4 | 0.105 / 0.539 | 22.7 / 20.7 | 140 / 131 | 179 / 166 | 116 / 168 |
| ff_1v26_m40C | 125 | 318 / 601 | 408.4 | 0.108 / 0.438 | 21.7 / 20.0 | 202 / 187 | 216 / 198 | 119 / 192 |

Headroom and supply sensitivity are the old figures to four digits, because each branch is the old
branch at the old current. The two pairs agree with each other to four digits in levels, currents,
sensitivity and noise. Their 10 MHz rejection differs by up to 0.03 dB, because the master's chain
has its input low and the replica's high, so their gates load the pairs slightly differently. The
noise is given from 1 kHz to 1 GHz. All three rows are met: the least headroom is
151.3 mV (ss_1v14_125C, -40 C, xn2 of the reference) against 0, the worst sensitivity 0.136 %/% against
0.3, and the longest start-up 293 ns (ss_1v14_125C, 27 C, vbn of both lines last) against 500.

The second branch pair doubles the branch current, so bias_gen draws 1.8 to 1.9 times its old supply
current, 185 uA more at ss_1v14_125C, 125 C (0.21 mW at 1.14 V) and 284 uA more at ff_1v26_m40C,
125 C. The loop's power figure will move by that much.

Start-up is 22 to 88 ns slower. Node c now carries the gates of four 120 um mirror devices instead of
two, so we expect the reference to take longer to charge it through the start-up device, but we did not
probe node c to confirm this. The same extra capacitance on c would lower the corner of the reference
diode's (xp2's) noise, and that diode is the largest source on vbn (below), which fits the 5 to 8%
lower vbn noise. vbn has only eight gates besides its 4.7 pF now, so its 10 MHz rejection is 1.5 to
2.2 dB lower.

## Noise of the replica's pair

The jitter bench's bias noise run (bias_gen with each line's eight elements on its own pair,
ss_1v14_125C, 125 C) splits the replica's bias noise from 1 kHz to 500 MHz by device:

| Part | vbn_r (161.5 uV rms) | vbp_r (181.2 uV rms) |
|---|---|---|
| reference (xn1, xn2, xr1, xp1, xp2, start-up) | 75.8% (xp2 alone 59.1%) | 32.5% |
| replica branch (xp3r, xn3r, xcnr; xp5r, xn5r, xn4r, xp4r, xcpr) | 24.1% | 67.3% |
| master branch | 0.1% | 0.2% |
| elements on the pairs | 0.02% | 0.03% |

The reference's share is common to both lines and to both of the replica's biases, so the jitter bench
keeps the correlation of vbn_r and vbp_r device by device. The master's own branch barely reaches the
replica's pair.

## Jitter at the replica's last tap

The jitter bench (doc/notes/jitter-estimate.md) at ss_1v14_125C now gives 1.359 ps rms on the falling
edge and 1.087 ps on the rising edge, against 1.481 and 1.117 ps with the shared pair (an estimate from
device noise and simulated sensitivities). bias_gen's share fell from 71.4% to 65.7%. Of the bias term,
the reference gives 34.4% and the replica's own branches 65.4%.

## Failures met

The first version of the deck echoed the start-up times with `$&settled[0]`; ngspice does not expand an
indexed vector there, so every run stopped with "no such variable". The times are now separate vectors.
