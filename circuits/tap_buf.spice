* tap_buf: non-inverting buffer from a line node to a tap
.subckt tap_buf in out vdd vss
xp1 a in vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ small input load on the line node
xn1 a in vss vss sg13_lv_nmos w=1.2u l=0.26u $ times the rising tap edge, W*L of 0.31 um2 for matching
xp2 out a vdd vdd sg13_lv_pmos w=3.0u l=0.2u $ rising tap edge into two flip-flop D inputs and 10 fF
xn2 out a vss vss sg13_lv_nmos w=1.0u l=0.13u $ falling edge only
.ends tap_buf
