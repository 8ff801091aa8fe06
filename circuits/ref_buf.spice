* ref_buf: reference input buffer and its four branches, all in phase with ref_in

.subckt ref_buf ref_in m_in r_in div_ck rl_ck vdd vss

* input stage
xn0 ref_b ref_in vss vss sg13_lv_nmos w=1.26u l=0.13u  $ four branch inputs, about 15 fF
xp0 ref_b ref_in vdd vdd sg13_lv_pmos w=2.52u l=0.13u  $ twice xn0 for equal edges

* line inputs
* m_in and r_in are identical and hang on the same node, so both lines see the same delay.
xn1 m_in ref_b vss vss sg13_lv_nmos w=1.5u l=0.13u     $ line input, 7 fF, 26 ps edge at tt
xp1 m_in ref_b vdd vdd sg13_lv_pmos w=3u l=0.13u       $ twice xn1 for equal edges
xn2 r_in ref_b vss vss sg13_lv_nmos w=1.5u l=0.13u     $ copy of xn1
xp2 r_in ref_b vdd vdd sg13_lv_pmos w=3u l=0.13u       $ copy of xp1

* divider and loss-detector clocks
xn3 div_ck ref_b vss vss sg13_lv_nmos w=0.42u l=0.13u  $ divider clock pin plus wire, about 6 fF
xp3 div_ck ref_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u  $ twice xn3 for equal edges
xn4 rl_ck ref_b vss vss sg13_lv_nmos w=0.42u l=0.13u   $ loss-detector pin plus wire, about 7 fF
xp4 rl_ck ref_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u   $ twice xn4 for equal edges

.ends ref_buf
