# bias_gen: the pMOS bias loses its sink when hot

In the bias bench, xn4 (the nMOS that sinks xp4's diode current and so sets vbp) leaves saturation at
ss_1v14_125C, 27 C and 125 C, and at 125 C of tt and ff, by up to 143 mV. The pMOS starving current
then moves by 0.97 to 1.54 %/% of supply, as much as an unstarved inverter, and vdd - vbp keeps 23 to
37% of a 10 MHz ripple (3.7 mV peak-to-peak for 10 mV at ss, 125 C). The nMOS side stays at 0.10 to
0.13 %/%.

The cause is the stack between the rails. xp4 is a scaled copy of the starving pMOS and runs at its
current density, so it drops 0.86 to 0.92 V, and xn4 shares xn3's gate, so it needs the same 0.29 to
0.38 V of vdsat as the starving nMOS. At 1.14 V and 125 C that leaves xn4 about 0.23 V.

Giving xn4 its own low-overdrive gate fixes the headroom. In a scratch copy of bias_gen (before the
filter resistors were removed) we added xp5 (a copy of xp3) into a wide diode xn5 (16 um / 0.7 um,
ng=2) and made xn4 28 um / 0.7 um with ng=4 on xn5's gate. At ss_1v14_125C, 125 C xn4 came back into
saturation (17 mV of margin, against -143), the pMOS sensitivity fell from 1.54 to 0.76 %/% and the
10 MHz rejection rose from 22.0 to 25.8 dB, for 61 uA more supply. At 27 C the sensitivity stayed at
0.69 to 0.77 %/%, and lengthening xn4 and xn5 to 2 um only took it to 0.55 %/% at tt, so the rest
comes from the mirrors' output conductance and would need a cascode. A wider xps at the same current
would lower vdd - vbp and help as well. Run folders build/work/bias/vd-* and ve-*, configurations
build/work/bias/variant_d.toml and variant_e.toml.
