* pin_dummy: the tap pins of two detector clocks, a detector data input and a retime window
* Every tap of both lines carries one full pin set. Where a real pin is absent this cell stands in, and a
* port whose real pin is present is tied to vss.
.subckt pin_dummy ck1 ck2 d win vdd vss

* clock pins, as pd_msff xn4, xp5 and xp3
xn1 vss ck1 vss vss sg13_lv_nmos w=2.1u l=0.13u
xp1 vdd ck1 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xp2 vdd ck1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2 vss ck2 vss vss sg13_lv_nmos w=2.1u l=0.13u
xp3 vdd ck2 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xp4 vdd ck2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* data pin, as pd_msff xn2 and xp2
xn3 vss d vss vss sg13_lv_nmos w=2.1u l=0.13u
xp5 vdd d vdd vdd sg13_lv_pmos w=0.84u l=0.13u

* retime window, as rep_retime xmn_ck1, xmp_ck1, xmn_ea and xmp_ea
xn4 vss win vss vss sg13_lv_nmos w=0.3u l=0.13u
xp6 vdd win vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn5 vss win vss vss sg13_lv_nmos w=0.8u l=0.13u
xp7 vdd win vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends pin_dummy
