* ref_buf: reference input buffer and its four branches, all in phase with ref_in

.subckt ref_buf ref_in m_in r_in div_ck rl_ck vdd vss

* input stage
* Both stages are folded, which keeps their drain capacitance off ref_b and the line inputs.
xn0 ref_b ref_in vss vss sg13_lv_nmos w=5u l=0.13u ng=2    $ about 28 um of branch gates, ref_b as fast as the outputs
xp0 ref_b ref_in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4   $ 2.4 times xn0, equal ref_b edges at ss

* line inputs
* m_in and r_in are identical and hang on the same node, so both lines see the same delay.
xn1 m_in ref_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ element 1 and tap_buf 0, about 36 fF, 10-90% under 50 ps at ss
xp1 m_in ref_b vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4      $ 2.25 times xn1 for equal edges
xn2 r_in ref_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2      $ copy of xn1
xp2 r_in ref_b vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4      $ copy of xp1

* divider and loss-detector clocks
xn3 div_ck ref_b vss vss sg13_lv_nmos w=0.42u l=0.13u  $ divider clock pin plus wire, about 6 fF
xp3 div_ck ref_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u  $ twice xn3 for equal edges
xn4 rl_ck ref_b vss vss sg13_lv_nmos w=0.42u l=0.13u   $ loss-detector pin plus wire, about 7 fF
xp4 rl_ck ref_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u   $ twice xn4 for equal edges

.ends ref_buf
