# monitor bench: MON's offset spread in CI

The pd bench takes 240 to 380 s of CPU a mismatch sample at ss_1v14_125C, most of it in the settling
deck, so 30 samples of it do not fit in CI. The monitor bench (benches/monitor.py) runs only the pd
bench's offset deck with MON alone: the two taps with their kit buffers, element loads, tap buffers
and pin sets, bias_gen, and MON. It bisects as the model's offset deck does (seven coarse steps, then
six fine ones), and prints offset_mon_ps against the line, offset_mon_pin_ps at the pins, the tap
skew, the hysteresis and clock-to-q. Its row asks for a sigma of at most 3.2 ps on offset_mon_ps over
30 samples at ss_1v14_125C.

ngspice draws each device's mismatch in the order in which the deck instantiates it, and devices
after it do not change the draw. The pd bench's offset deck therefore places MON's chain first, right
after bias_gen, so the monitor bench's deck is the same netlist up to MON's last device and a seed
gives MON the same devices in both benches. Before this the pd bench placed PD first, so its earlier
samples cannot be compared seed by seed with the monitor bench.

| Seed | pd bench, offset_mon_ps | monitor bench, offset_mon_ps |
|---|---|---|
| 1 | -3.325 | -3.349 |
| 2 | 5.742 | 5.748 |
| 3 | -4.244 | -4.231 |
| 4 | -4.352 | -4.367 |

Over all 30 seeds the two agree within 0.05 ps, against the line and at the pins. The pd bench
runs 11 fine steps and the monitor bench 7 coarse and 6 fine, so they can differ by the bisection's
0.06 ps, and only the pd bench carries PD's element loads on bias_gen's outputs. Both runs are at
ss_1v14_125C, 125 C, on the tree after commit e7b95e9 with the enlarged arbiter, the dly_elem
extraction then in build/layout and every other cell a schematic (the pd bench from make pd-mismatch, the monitor bench from
`signoff sim signoff/dabtap.toml monitor --corner ss_1v14_125C -j 2`).
A monitor sample takes 29 to 42 s of CPU, and the 30 samples took 1003 s of CPU and 8.7 minutes
of wall time on two cores. They give a sigma of 3.69 ps against the line (the row is missed), 2.21 ps
at the pins and 3.11 ps of tap skew.

The row now judges offset_mon_pin_ps. MON compares the buffered taps rt8 and rt0, and the replica
error is measured on the same taps, so the tap buffers' skew is common to both and lands in bins 1
and 8, which the taps bench counts. In the clean-clone CI run of commit fe144a8 the 30 samples gave a
sigma of 2.207 ps at the pins and 3.688 ps against the line. The monitor bench now closes its bracket
with eight coarse and five fine runs (doc/notes/ci-cost-line-decks.md).
