* tspc_div8: ripple divide-by-eight from three TSPC toggle stages

.subckt tspc_div8 ck clk_div8 vdd vss

* stage 1, toggles on the falling edge of ck
* This is the dual TSPC (clocked pMOS stacks), so no clock inverter is needed. Each stage
* feeds its inverted output back to its input and cannot hold a wrong state, so the divider
* starts from any power-up state.
xa1 a1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u         $ small, full-rate stage
xa2 x1 ck a1 vss sg13_lv_nmos w=0.3u l=0.13u          $ small, full-rate stage
xa3 x1 q1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u        $ small, full-rate stage
xa4 y1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u         $ small, full-rate stage
xa5 y1 x1 b1 vdd sg13_lv_pmos w=0.6u l=0.13u          $ stacked pMOS, wider for 600 MHz at ss
xa6 b1 ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ stacked pMOS, wider for 600 MHz at ss
xa7 q1 y1 vss vss sg13_lv_nmos w=0.3u l=0.13u         $ small, full-rate stage
xa8 q1 ck c1 vdd sg13_lv_pmos w=0.6u l=0.13u          $ stacked pMOS, wider for 600 MHz at ss
xa9 c1 y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u         $ stacked pMOS, wider for 600 MHz at ss

* stage 2, toggles on the rising edge of q1
xb1 a2 q2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u        $ small, half-rate or slower
xb2 x2 q1 a2 vdd sg13_lv_pmos w=0.42u l=0.13u         $ small, half-rate or slower
xb3 x2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u         $ small, half-rate or slower
xb4 y2 q1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u        $ small, half-rate or slower
xb5 y2 x2 b2 vss sg13_lv_nmos w=0.42u l=0.13u         $ small, half-rate or slower
xb6 b2 q1 vss vss sg13_lv_nmos w=0.42u l=0.13u        $ small, half-rate or slower
xb7 q2 y2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u        $ small, half-rate or slower
xb8 q2 q1 c2 vss sg13_lv_nmos w=0.42u l=0.13u         $ small, half-rate or slower
xb9 c2 y2 vss vss sg13_lv_nmos w=0.42u l=0.13u        $ small, half-rate or slower

* stage 3, toggles on the rising edge of q2
xc1 a3 q3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u        $ small, half-rate or slower
xc2 x3 q2 a3 vdd sg13_lv_pmos w=0.42u l=0.13u         $ small, half-rate or slower
xc3 x3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u         $ small, half-rate or slower
xc4 y3 q2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u        $ small, half-rate or slower
xc5 y3 x3 b3 vss sg13_lv_nmos w=0.42u l=0.13u         $ small, half-rate or slower
xc6 b3 q2 vss vss sg13_lv_nmos w=0.42u l=0.13u        $ small, half-rate or slower
xc7 q3 y3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u        $ small, half-rate or slower
xc8 q3 q2 c3 vss sg13_lv_nmos w=0.42u l=0.13u         $ small, half-rate or slower
xc9 c3 y3 vss vss sg13_lv_nmos w=0.42u l=0.13u        $ small, half-rate or slower

* output
* q3 is dynamic while q2 is low, so a static inverter isolates it from the clock load.
xo1 clk_div8 q3 vss vss sg13_lv_nmos w=0.42u l=0.13u  $ kit buffer input plus 10 fF of wire
xo2 clk_div8 q3 vdd vdd sg13_lv_pmos w=0.84u l=0.13u  $ twice xo1 for equal edges

.ends tspc_div8
