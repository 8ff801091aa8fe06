# bias_gen: the first reference left saturation

The first bias_gen with two outputs (xn2 2 um / 1 um, xp1 and xp2 4 um / 2 um) ran its reference
with xn2 out of saturation at every slow point, at 125 C of the others and by 3 mV at tt, 27 C, and
xp1 with it when hot. At ss_1v14_125C, 125 C the margins were -199 mV (xn2) and -121 mV (xp1), and
the starving currents moved by 1.19 %/% (nMOS) and 1.61 %/% (pMOS), so the reference followed the
supply. The small devices ran at 0.27 to 0.32 V of overdrive, and xn2's drain-source voltage is what
is left of vdd after a pMOS VSG and VGS(xn1).

Four times wider xn2, xp1 and xp2 (pMOS in two fingers) brought both back with 24 mV and 155 mV of
margin at that point and the nMOS sensitivity to 0.15 %/% (scratch configuration
build/work/bias/variant_a.toml). With xn4 also given its own diode (variant_c.toml) the nMOS
sensitivity stayed at or below 0.15 %/% at every corner and temperature. A 32 um single-finger xp3 in
the first try gave about a third of its expected current, as in the note on wide single fingers. The
reference now in bias_gen (xn2 10 um / 1 um, xp1 and xp2 12 um / 1 um in two fingers) keeps at least
104 mV on xn2 and 218 mV on xp1 at every point of the bias bench.
