* dabtap_top: analog top, level above the leaf cells (ref_buf, bias_gen, dly_line, pd_msff, tspc_div8, refloss_det, rep_retime, pin_dummy)
.subckt dabtap_top ref_in rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8
+ cm0 cm1 cm2 cm3 cm4 cm5 bm0 bm1
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ bd0 bd1 bd2 bd3 bd4 bd5 bd6 bd7 bd8 bd9 bd10 bd11 bd12 bd13 bd14 bd15 upd rst_n
+ pd_q hc_q mon_q clk_div8 refloss vdd vss

* input buffer and branches
xrefbuf ref_in m_in r_in div_ck rl_ck vdd vss ref_buf

* starving biases, a pair for each line
xbias vbn_m vbp_m vbn_r vbp_r vdd vss bias_gen

* master line: all eight elements take the same code
xmaster m_in mt0 mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8
+ cm0 cm1 cm2 cm3 cm4 cm5 cm0 cm1 cm2 cm3 cm4 cm5 cm0 cm1 cm2 cm3 cm4 cm5 cm0 cm1 cm2 cm3 cm4 cm5
+ cm0 cm1 cm2 cm3 cm4 cm5 cm0 cm1 cm2 cm3 cm4 cm5 cm0 cm1 cm2 cm3 cm4 cm5 cm0 cm1 cm2 cm3 cm4 cm5
+ bm0 bm1 bm0 bm1 bm0 bm1 bm0 bm1 bm0 bm1 bm0 bm1 bm0 bm1 bm0 bm1 vbn_m vbp_m vdd vss dly_line

* replica line, codes through the retiming latches
xreplica r_in rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vbn_r vbp_r vdd vss dly_line
xretime d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ bd0 bd1 bd2 bd3 bd4 bd5 bd6 bd7 bd8 bd9 bd10 bd11 bd12 bd13 bd14 bd15 upd
+ rt0 rt1 rt2 rt3 rt4 rt5 rt6 rt7 rt8 rst_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vdd vss rep_retime

* phase detectors, all clocked by their line's own tap0
xpd mt8 mt0 pd_q vdd vss pd_msff
xhc mt3 mt0 hc_q vdd vss pd_msff
xmon rt8 rt0 mon_q vdd vss pd_msff
* tap pin sets
* Every tap of both lines carries two detector clock pins, one data pin and a retime window. A pin_dummy
* port whose real pin is present goes to vss.
xpinm0 vss vss mt0 mt0 vdd vss pin_dummy
xpinm1 mt1 mt1 mt1 mt1 vdd vss pin_dummy
xpinm2 mt2 mt2 mt2 mt2 vdd vss pin_dummy
xpinm3 mt3 mt3 vss mt3 vdd vss pin_dummy
xpinm4 mt4 mt4 mt4 mt4 vdd vss pin_dummy
xpinm5 mt5 mt5 mt5 mt5 vdd vss pin_dummy
xpinm6 mt6 mt6 mt6 mt6 vdd vss pin_dummy
xpinm7 mt7 mt7 mt7 mt7 vdd vss pin_dummy
xpinm8 mt8 mt8 vss mt8 vdd vss pin_dummy
xpinr0 vss rt0 rt0 vss vdd vss pin_dummy
xpinr1 rt1 rt1 rt1 vss vdd vss pin_dummy
xpinr2 rt2 rt2 rt2 vss vdd vss pin_dummy
xpinr3 rt3 rt3 rt3 vss vdd vss pin_dummy
xpinr4 rt4 rt4 rt4 vss vdd vss pin_dummy
xpinr5 rt5 rt5 rt5 vss vdd vss pin_dummy
xpinr6 rt6 rt6 rt6 vss vdd vss pin_dummy
xpinr7 rt7 rt7 rt7 vss vdd vss pin_dummy
xpinr8 rt8 rt8 vss vss vdd vss pin_dummy

* master taps carry the converter's load too, so both lines see the same loads
cwm1 mt1 vss 13.1f
cwm2 mt2 vss 13.1f
cwm3 mt3 vss 13.1f
cwm4 mt4 vss 13.1f
cwm5 mt5 vss 13.1f
cwm6 mt6 vss 13.1f
cwm7 mt7 vss 13.1f
cwm8 mt8 vss 13.1f
cwm0 mt0 vss 13.1f

xdiv div_ck clk_div8 vdd vss tspc_div8
xrefloss rl_ck refloss vdd vss refloss_det
.ends dabtap_top
