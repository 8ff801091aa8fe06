# pd_msff: offset left by the dummy clock pins

With one pin set on every tap (design review R3-2), the pd bench reads PD offsets against the line
of -3.57 ps at tt_1v20_27C, -4.72 ps at ss_1v14_125C and -2.70 ps at ff_1v26_m40C, each at its
corner's temperature (schematic, 600 MHz, build/work/pinsets/pd-CORNER). They were -8.7 to -15.0 ps
with the old pin loads. At the pins the offsets are -1.48, -1.89 and -1.12 ps. Both rows are met,
but the slow corner keeps only 0.28 ps of its 5 ps.

What is left comes from the clock pins. PD's tap0 carries two real clock pins (PD and HC) and its
tap8 two pin_dummy clock ports, while MON's tap0 carries one real pin and one dummy port. At tt the
tap skew (tap0 after tap8) is 2.09 ps for PD and 1.16 ps for MON, so a real clock pin delays its tap
by about 0.94 ps more than a dummy port does (1.29 ps at ss, 0.70 ps at ff). The offsets at the pins
follow the same count, -1.48 ps for PD and -0.67 ps for MON at tt, because the clock edge is also
slower at the detector. The dummy port has the same gates as the real pin, but its drains and
sources sit on the rails. In pd_msff, xn4, xp5 and xp3 move o2 and p as the clock rises, so the real
pin draws more charge.

This is not fixed. A dummy clock port whose devices drive their own drains, as in pd_msff, could
make the two taps equal. Until then the line bench, which loads every tap with dummy ports only,
gives a tap0-to-tap8 delay about 2 ps longer than the one between PD's pins in dabtap_top (tt).
