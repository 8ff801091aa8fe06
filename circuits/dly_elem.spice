* dly_elem: inverter pair with a switched MIM bank on the middle node
* Every cap_cmim has its top plate on mid and its bottom plate on the switch drain, so an on switch holds
* the bottom plate at vss with full gate drive and an off switch leaves only its drain junction in series.
.subckt dly_elem in out c0 c1 c2 c3 c4 c5 b0 b1 vbn vbp vdd vss

* first inverter, drives mid
* xns and xps set mid's edges from vbn and vbp, which do not follow vdd. The starved fall of mid then
* grows with vdd while the second inverter and the tap_buf input shrink with it, and the line stays
* within 1.2 %/% of supply sensitivity.
xps ptail vbp vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8 $ pull-up current, wide for a low VSG so bias_gen's sink stays saturated at 1.14 V
xp1 mid in ptail vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ switch only, never limits xps
xn1 mid in tail vss sg13_lv_nmos w=8u l=0.13u ng=2 $ switch only, keeps tail low enough for xns to stay saturated
xns tail vbn vss vss sg13_lv_nmos w=17u l=0.7u ng=2 $ about 480 uA at tt, LSB 2.9 ps on a 2.13 fF unit, W*L of 11.9 um2 for matching

* fine bank, about 2.13 fF a unit
* An off bit still leaves Cm*Cg/(Cm+Cg) on mid, where Cg is its bottom plate's load to vss (shield, switch
* drain, gate line). Cg takes a larger share of a small cap, so bits 0 to 4 are drawn above binary.
* The switches kept the widths they had at 0.07 um a unit of binary caps, so bits 0 to 4 now get 0.062 to
* 0.068 um a unit and up to about 12% more switch RC than bit 5. The sweeps' DNL includes that spread.
xc0 mid x0 cap_cmim w=1.255u l=1.255u $ 1.20 units
xs0 x0 c0 vss vss sg13_lv_nmos w=0.15u l=0.26u $ min width with L doubled, like 0.062 um a unit at min length
xc1 mid x1 cap_cmim w=1.765u l=1.765u $ 2.32 units
xs1 x1 c1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ min width, 0.065 um a unit
xc2 mid x2 cap_cmim w=2.48u l=2.48u $ 4.51 units
xs2 x2 c2 vss vss sg13_lv_nmos w=0.28u l=0.13u $ 0.062 um a unit, the slowest switch
xc3 mid x3 cap_cmim w=3.445u l=3.445u $ 8.60 units
xs3 x3 c3 vss vss sg13_lv_nmos w=0.56u l=0.13u $ 0.065 um a unit
xc4 mid x4 cap_cmim w=4.8u l=4.8u $ 16.56 units
xs4 x4 c4 vss vss sg13_lv_nmos w=1.12u l=0.13u $ 0.068 um a unit
xc5 mid x5 cap_cmim w=6.685u l=6.685u $ 31.93 units, the reference for the sizes of bits 0 to 4
xs5 x5 c5 vss vss sg13_lv_nmos w=2.235u l=0.13u $ 0.070 um a unit

* band bank
xcb0 mid y0 cap_cmim w=8.03u l=8.03u $ 46 units, bands overlap by 27% of the fine span
xsb0 y0 b0 vss vss sg13_lv_nmos w=1.61u l=0.13u ng=2 $ 0.035 um a unit, keeps its junction off mid at band 0
xcb1 mid y1 cap_cmim w=11.36u l=11.36u $ 92 units, twice xcb0, so the four bands are equal steps
xsb1 y1 b1 vss vss sg13_lv_nmos w=3.22u l=0.13u ng=2 $ 0.035 um a unit

* second inverter, drives the next element and a tap_buf
xp2 out mid vdd vdd sg13_lv_pmos w=7.5u l=0.16u ng=2 $ rising output edge into the next element's 16 um of input gate, area against threshold mismatch
xn2 out mid vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 $ falling edge only, as fast as the rising one

.ends dly_elem
