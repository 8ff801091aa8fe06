* bias_gen: starving biases, one pair for each line (vbn_m, vbp_m for the master, vbn_r, vbp_r for the
* replica), vbn referred to vss and vbp to vdd. Both pairs mirror one reference, and each has its own
* mirror devices, diode and filter capacitor, so the master's dither does not reach the held replica
* through a shared bias node.
.subckt bias_gen vbn_m vbp_m vbn_r vbp_r vdd vss

* threshold reference, I = VGS(xn1) / R
* VGS(xn1) and rhigh both fall with temperature, so the current stays within about 7% from -40 to 125 C at each corner.
xn1 b a vss vss sg13_lv_nmos w=4u l=1u $ near its flat point between 2/2 and 8/1
xn2 c b a vss sg13_lv_nmos w=20u l=1u ng=2 $ low VGS, saturated at 1.14 V up to twice the typical current
xr1 a vss vss rhigh w=0.5u l=10u $ about 30 kohm, 12 uA at tt
xp1 b c vdd vdd sg13_lv_pmos w=24u l=1u ng=4 $ long, for supply rejection, wide for xn2's headroom at ss with bcs rhigh
xp2 c c vdd vdd sg13_lv_pmos w=24u l=1u ng=4 $ copy of xp1

* start-up
* While the reference is off, b is low, s is pulled high and xs3 draws current through the mirror.
xs1 s vss vdd vdd sg13_lv_pmos w=0.15u l=4u $ weak, under 1 uA once running
xs2 s b vss vss sg13_lv_nmos w=2u l=0.5u $ holds s low when b rises
xs3 c s vss vss sg13_lv_nmos w=0.3u l=1u $ start-up kick

* No resistor goes between xn3 and xcn. With 20 kohm there, vbn's average still moved after 300 ns of the
* lines switching, and the line with it by 50 ps. The diode alone brings it back within about 50 ns.
* xn4 takes its gate from a wide diode of its own, at a low current density, so it stays saturated on
* the low vbp of the slow corner, hot. On vbn's gate it lost 60 mV of headroom there. The pMOS branch of
* each line has its own xp5 and xn5, so a kick that reaches g through xn4's drain stays in its line.
* vbp times only the falling edges.

* master line's nMOS bias, one eighth of a starving device
xp3m vbn_m c vdd vdd sg13_lv_pmos w=120u l=1u ng=20 $ five times the reference, about 60 uA at tt
xn3m vbn_m vbn_m vss vss sg13_lv_nmos w=2.125u l=0.7u $ xns of dly_elem over eight
xcnm vbn_m vss cap_cmim w=56u l=56u $ 4.7 pF, sets vbn's noise bandwidth near 3 MHz and holds the kick of eight xns gates

* master line's pMOS bias, one eighth of a starving device
xp5m gm c vdd vdd sg13_lv_pmos w=120u l=1u ng=20 $ five times the reference, as xp3
xn5m gm gm vss vss sg13_lv_nmos w=16u l=0.7u ng=2 $ wide, for a low VGS on xn4
xn4m vbp_m gm vss vss sg13_lv_nmos w=22u l=0.7u ng=4 $ 1.4 times xn5, inside the retime bench's window at ss and ff (see the notes)
xp4m vbp_m vbp_m vdd vdd sg13_lv_pmos w=6u l=0.2u $ xps of dly_elem over eight
xcpm vbp_m vdd cap_cmim w=34u l=34u $ 1.7 pF, about seven times the gates of the eight xps it serves (31 fF each at ss); referred to vdd, so vbp follows supply ripple

* replica line's nMOS bias, one eighth of a starving device
xp3r vbn_r c vdd vdd sg13_lv_pmos w=120u l=1u ng=20 $ five times the reference, about 60 uA at tt
xn3r vbn_r vbn_r vss vss sg13_lv_nmos w=2.125u l=0.7u $ xns of dly_elem over eight
xcnr vbn_r vss cap_cmim w=56u l=56u $ 4.7 pF, sets vbn's noise bandwidth near 3 MHz and holds the kick of eight xns gates

* replica line's pMOS bias, one eighth of a starving device
xp5r gr c vdd vdd sg13_lv_pmos w=120u l=1u ng=20 $ five times the reference, as xp3
xn5r gr gr vss vss sg13_lv_nmos w=16u l=0.7u ng=2 $ wide, for a low VGS on xn4
xn4r vbp_r gr vss vss sg13_lv_nmos w=22u l=0.7u ng=4 $ 1.4 times xn5, inside the retime bench's window at ss and ff (see the notes)
xp4r vbp_r vbp_r vdd vdd sg13_lv_pmos w=6u l=0.2u $ xps of dly_elem over eight
xcpr vbp_r vdd cap_cmim w=34u l=34u $ 1.7 pF, about seven times the gates of the eight xps it serves (31 fF each at ss); referred to vdd, so vbp follows supply ripple
.ends bias_gen
