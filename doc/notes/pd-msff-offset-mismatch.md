# pd_msff: offset spread from mismatch

Over ten mismatch samples at ss_1v14_125C (125 C, schematic, 600 MHz, pd bench with `--samples
10`), MON's offset against the line's tap0-to-tap8 delay has a mean of -13.6 ps and a sigma of
4.6 ps (offset_mon_ps, -21.4 to -8.5 ps), and PD's a sigma of 4.2 ps. At the detector's own pins
the sigma is 4.2 ps for MON and 3.3 ps for PD, so most of the spread comes from pd_msff itself
and not from the two tap buffers. The design review expected 1.5 to 2 ps (R3-11), and the replica
error budget allows 3 ps for the whole monitor offset.

The arbiter's devices are 0.42/0.13 um, where the kit's mismatch model gives about 17 mV of
threshold sigma for an nMOS and 9 mV for a pMOS. We have not yet found which pair dominates.

This is not fixed. Larger arbiter devices cost speed at the slow corner, where the settling margin
is now 215 ps at -40 C, so a trim of the monitor's offset may be the better fix.
