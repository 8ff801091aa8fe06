* dly_elem: inverter pair with a switched MIM bank on the middle node
* Every cap_cmim has its top plate on mid and its bottom plate on the switch drain, so an on switch holds
* the bottom plate at vss with full gate drive and an off switch leaves only its drain junction in series.
.subckt dly_elem in out c0 c1 c2 c3 c4 c5 b0 b1 vdd vss

* first inverter, drives mid
xp1 mid in vdd vdd sg13_lv_pmos w=6.3u l=0.2u ng=2 $ pull-up near xn1, rise and fall within 18% over corners and temperature
xn1 mid in vss vss sg13_lv_nmos w=2.8u l=0.45u ng=2 $ about 1.7 kohm at tt sets the LSB, W*L of 1.26 um2 for matching

* fine bank, about 2.13 fF a unit
xc0 mid x0 cap_cmim w=1.17u l=1.17u $ 1.05 units, trimmed with bit 5 for DNL
xs0 x0 c0 vss vss sg13_lv_nmos w=0.15u l=0.26u $ min width, L doubled to keep its RC equal to the other bits
xc1 mid x1 cap_cmim w=1.633u l=1.633u $ 2 units
xs1 x1 c1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ min width, 0.07 um a unit
xc2 mid x2 cap_cmim w=2.332u l=2.332u $ 4 units
xs2 x2 c2 vss vss sg13_lv_nmos w=0.28u l=0.13u $ 0.07 um a unit, the same switch RC on every bit
xc3 mid x3 cap_cmim w=3.319u l=3.319u $ 8 units
xs3 x3 c3 vss vss sg13_lv_nmos w=0.56u l=0.13u $ 0.07 um a unit
xc4 mid x4 cap_cmim w=4.716u l=4.716u $ 16 units
xs4 x4 c4 vss vss sg13_lv_nmos w=1.12u l=0.13u $ 0.07 um a unit
xc5 mid x5 cap_cmim w=6.683u l=6.683u $ 31.93 units, trimmed for DNL at the 31 to 32 step
xs5 x5 c5 vss vss sg13_lv_nmos w=2.235u l=0.13u $ 0.07 um a unit

* band bank
xcb0 mid y0 cap_cmim w=8.03u l=8.03u $ 46 units, a band step of about 0.7 of the fine span
xsb0 y0 b0 vss vss sg13_lv_nmos w=1.61u l=0.13u ng=2 $ 0.035 um a unit, keeps its junction off mid at band 0
xcb1 mid y1 cap_cmim w=10.61u l=10.61u $ 80 units rather than 92, so band 3 is needed at ff for 400 MHz
xsb1 y1 b1 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 $ 0.035 um a unit

* second inverter, drives the next element and a tap_buf
xp2 out mid vdd vdd sg13_lv_pmos w=5.0u l=0.16u ng=2 $ rising output edge, area against threshold mismatch on the slow mid edge
xn2 out mid vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ falling edge only, small to keep mid light
.ends dly_elem
