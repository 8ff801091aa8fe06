* rep_retime: replica code latches, loaded inside each element's idle window

* One code bit: a clocked inverter into a static latch with a weak keeper. The latch node drives q
* through one inverter, so q has the sense of d and a strong drive into the bank switch.
.subckt retime_bit d q en enb vdd vss
xmp_in mid_p d vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair, five times the keeper
xmp_en x enb mid_p vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair, five times the keeper
xmn_en x en mid_n vss sg13_lv_nmos w=0.4u l=0.13u $ series pair, five times the keeper
xmn_in mid_n d vss vss sg13_lv_nmos w=0.4u l=0.13u $ series pair, five times the keeper
xmn_out q x vss vss sg13_lv_nmos w=0.6u l=0.13u $ a 3 um switch gate and its wire in about 40 ps
xmp_out q x vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ balanced with xmn_out
xmn_keep x q vss vss sg13_lv_nmos w=0.15u l=1u $ weak, holds the code between updates
xmp_keep x q vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak, holds the code between updates
.ends retime_bit

* One element's window. A flip-flop on the tap's falling edge carries upd into the tap's own domain,
* and the latches open while the tap is high and that flip-flop is set. The latched code therefore
* moves just after the tap rises, when the rising edge has left the element, and the falling edge
* enters half a period after the element's input rose. While rst_n is low the flip-flop is cleared and
* the latches stay open.
.subckt retime_window tap upd rst_n rstb en enb vdd vss
* local clock
xmn_ck1 ckb tap vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on the tap
xmp_ck1 ckb tap vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small load on the tap
xmn_ck2 ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u $ two pass gates
xmp_ck2 ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two pass gates

* master, open while the tap is high
xmn_m upd ck m1 vss sg13_lv_nmos w=0.3u l=0.13u $ ten times the keeper
xmp_m upd ckb m1 vdd sg13_lv_pmos w=0.3u l=0.13u $ ten times the keeper
xmn_ma m2 m1 mid_m vss sg13_lv_nmos w=0.4u l=0.13u $ NAND with rst_n, series pair
xmn_mb mid_m rst_n vss vss sg13_lv_nmos w=0.4u l=0.13u $ NAND with rst_n, series pair
xmp_ma m2 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the slave through its pass gate
xmp_mb m2 rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ reset only
xmn_mk m1 m2 vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper
xmp_mk m1 m2 vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak keeper

* slave, open while the tap is low
xmn_s m2 ckb s1 vss sg13_lv_nmos w=0.3u l=0.13u $ ten times the keeper
xmp_s m2 ck s1 vdd sg13_lv_pmos w=0.3u l=0.13u $ ten times the keeper
xmn_sa sync s1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR with rstb
xmn_sb sync rstb vss vss sg13_lv_nmos w=0.3u l=0.13u $ NOR with rstb
xmp_sa sync s1 mid_s vdd sg13_lv_pmos w=0.6u l=0.13u $ NOR with rstb, series pair
xmp_sb mid_s rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ NOR with rstb, series pair
xmn_sk s1 sync vss vss sg13_lv_nmos w=0.15u l=1u $ weak keeper
xmp_sk s1 sync vdd vdd sg13_lv_pmos w=0.15u l=1u $ weak keeper

* enable: enb = not (tap and sync or rstb), straight from the tap to save two gate delays
xmn_ea enb tap mid_e vss sg13_lv_nmos w=0.8u l=0.13u $ series pair, eight clocked-inverter pMOS and xmn_en
xmn_eb mid_e sync vss vss sg13_lv_nmos w=0.8u l=0.13u $ series pair, eight clocked-inverter pMOS and xmn_en
xmn_ec enb rstb vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset only
xmp_ea enb tap mid_p vdd sg13_lv_pmos w=1.2u l=0.13u $ closes the latches as the tap falls
xmp_eb enb sync mid_p vdd sg13_lv_pmos w=1.2u l=0.13u $ parallel with xmp_ea
xmp_ec mid_p rstb vdd vdd sg13_lv_pmos w=2u l=0.13u $ in series with the pair above
xmn_en en enb vss vss sg13_lv_nmos w=0.8u l=0.13u $ eight clocked-inverter nMOS
xmp_en en enb vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ eight clocked-inverter nMOS
.ends retime_window

.subckt rep_retime d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ bd0 bd1 bd2 bd3 bd4 bd5 bd6 bd7 bd8 bd9 bd10 bd11 bd12 bd13 bd14 bd15 upd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 rst_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vdd vss

* reset, active high
xmn_rst rstb rst_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ sixteen gate inputs, reset only
xmp_rst rstb rst_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ sixteen gate inputs, reset only

* tap0 gets the tap inputs of an element, so the monitor's tap0 and tap8 carry equal loads
xmn_dummy1 dummy1 tap0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xmn_ck1
xmp_dummy1 dummy1 tap0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as xmp_ck1
xmn_dummy2 dummy2 tap0 mid_d vss sg13_lv_nmos w=0.8u l=0.13u $ as xmn_ea
xmn_dummy3 mid_d vss vss vss sg13_lv_nmos w=0.8u l=0.13u $ as xmn_eb
xmn_dummy4 dummy2 vss vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xmn_ec
xmp_dummy2 dummy2 tap0 mid_dp vdd sg13_lv_pmos w=1.2u l=0.13u $ as xmp_ea
xmp_dummy3 dummy2 vss mid_dp vdd sg13_lv_pmos w=1.2u l=0.13u $ as xmp_eb
xmp_dummy4 mid_dp vss vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xmp_ec

* element 1
xwin1 tap1 upd rst_n rstb en1 enb1 vdd vss retime_window
xc0 d0 q0 en1 enb1 vdd vss retime_bit
xc1 d1 q1 en1 enb1 vdd vss retime_bit
xc2 d2 q2 en1 enb1 vdd vss retime_bit
xc3 d3 q3 en1 enb1 vdd vss retime_bit
xc4 d4 q4 en1 enb1 vdd vss retime_bit
xc5 d5 q5 en1 enb1 vdd vss retime_bit
xb0 bd0 qb0 en1 enb1 vdd vss retime_bit
xb1 bd1 qb1 en1 enb1 vdd vss retime_bit

* element 2
xwin2 tap2 upd rst_n rstb en2 enb2 vdd vss retime_window
xc6 d6 q6 en2 enb2 vdd vss retime_bit
xc7 d7 q7 en2 enb2 vdd vss retime_bit
xc8 d8 q8 en2 enb2 vdd vss retime_bit
xc9 d9 q9 en2 enb2 vdd vss retime_bit
xc10 d10 q10 en2 enb2 vdd vss retime_bit
xc11 d11 q11 en2 enb2 vdd vss retime_bit
xb2 bd2 qb2 en2 enb2 vdd vss retime_bit
xb3 bd3 qb3 en2 enb2 vdd vss retime_bit

* element 3
xwin3 tap3 upd rst_n rstb en3 enb3 vdd vss retime_window
xc12 d12 q12 en3 enb3 vdd vss retime_bit
xc13 d13 q13 en3 enb3 vdd vss retime_bit
xc14 d14 q14 en3 enb3 vdd vss retime_bit
xc15 d15 q15 en3 enb3 vdd vss retime_bit
xc16 d16 q16 en3 enb3 vdd vss retime_bit
xc17 d17 q17 en3 enb3 vdd vss retime_bit
xb4 bd4 qb4 en3 enb3 vdd vss retime_bit
xb5 bd5 qb5 en3 enb3 vdd vss retime_bit

* element 4
xwin4 tap4 upd rst_n rstb en4 enb4 vdd vss retime_window
xc18 d18 q18 en4 enb4 vdd vss retime_bit
xc19 d19 q19 en4 enb4 vdd vss retime_bit
xc20 d20 q20 en4 enb4 vdd vss retime_bit
xc21 d21 q21 en4 enb4 vdd vss retime_bit
xc22 d22 q22 en4 enb4 vdd vss retime_bit
xc23 d23 q23 en4 enb4 vdd vss retime_bit
xb6 bd6 qb6 en4 enb4 vdd vss retime_bit
xb7 bd7 qb7 en4 enb4 vdd vss retime_bit

* element 5
xwin5 tap5 upd rst_n rstb en5 enb5 vdd vss retime_window
xc24 d24 q24 en5 enb5 vdd vss retime_bit
xc25 d25 q25 en5 enb5 vdd vss retime_bit
xc26 d26 q26 en5 enb5 vdd vss retime_bit
xc27 d27 q27 en5 enb5 vdd vss retime_bit
xc28 d28 q28 en5 enb5 vdd vss retime_bit
xc29 d29 q29 en5 enb5 vdd vss retime_bit
xb8 bd8 qb8 en5 enb5 vdd vss retime_bit
xb9 bd9 qb9 en5 enb5 vdd vss retime_bit

* element 6
xwin6 tap6 upd rst_n rstb en6 enb6 vdd vss retime_window
xc30 d30 q30 en6 enb6 vdd vss retime_bit
xc31 d31 q31 en6 enb6 vdd vss retime_bit
xc32 d32 q32 en6 enb6 vdd vss retime_bit
xc33 d33 q33 en6 enb6 vdd vss retime_bit
xc34 d34 q34 en6 enb6 vdd vss retime_bit
xc35 d35 q35 en6 enb6 vdd vss retime_bit
xb10 bd10 qb10 en6 enb6 vdd vss retime_bit
xb11 bd11 qb11 en6 enb6 vdd vss retime_bit

* element 7
xwin7 tap7 upd rst_n rstb en7 enb7 vdd vss retime_window
xc36 d36 q36 en7 enb7 vdd vss retime_bit
xc37 d37 q37 en7 enb7 vdd vss retime_bit
xc38 d38 q38 en7 enb7 vdd vss retime_bit
xc39 d39 q39 en7 enb7 vdd vss retime_bit
xc40 d40 q40 en7 enb7 vdd vss retime_bit
xc41 d41 q41 en7 enb7 vdd vss retime_bit
xb12 bd12 qb12 en7 enb7 vdd vss retime_bit
xb13 bd13 qb13 en7 enb7 vdd vss retime_bit

* element 8
xwin8 tap8 upd rst_n rstb en8 enb8 vdd vss retime_window
xc42 d42 q42 en8 enb8 vdd vss retime_bit
xc43 d43 q43 en8 enb8 vdd vss retime_bit
xc44 d44 q44 en8 enb8 vdd vss retime_bit
xc45 d45 q45 en8 enb8 vdd vss retime_bit
xc46 d46 q46 en8 enb8 vdd vss retime_bit
xc47 d47 q47 en8 enb8 vdd vss retime_bit
xb14 bd14 qb14 en8 enb8 vdd vss retime_bit
xb15 bd15 qb15 en8 enb8 vdd vss retime_bit
.ends rep_retime
