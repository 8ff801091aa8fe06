* rep_line: the drawn replica line, ten dly_elem tiles in a chain
* Tile 0 drives tile 1 as the line's first element does, and tile 9 loads tile 8 as a next element would.
.subckt rep_line in t0 t1 t2 t3 t4 t5 t6 t7 t8 t9
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+ first_c0 first_c1 first_c2 first_c3 first_c4 first_c5 first_b0 first_b1
+ last_c0 last_c1 last_c2 last_c3 last_c4 last_c5 last_b0 last_b1
+ vbn vbp vdd vss
xe0 in t0 first_c0 first_c1 first_c2 first_c3 first_c4 first_c5 first_b0 first_b1 vbn vbp vdd vss dly_elem
xe1 t0 t1 c0 c1 c2 c3 c4 c5 b0 b1 vbn vbp vdd vss dly_elem
xe2 t1 t2 c6 c7 c8 c9 c10 c11 b2 b3 vbn vbp vdd vss dly_elem
xe3 t2 t3 c12 c13 c14 c15 c16 c17 b4 b5 vbn vbp vdd vss dly_elem
xe4 t3 t4 c18 c19 c20 c21 c22 c23 b6 b7 vbn vbp vdd vss dly_elem
xe5 t4 t5 c24 c25 c26 c27 c28 c29 b8 b9 vbn vbp vdd vss dly_elem
xe6 t5 t6 c30 c31 c32 c33 c34 c35 b10 b11 vbn vbp vdd vss dly_elem
xe7 t6 t7 c36 c37 c38 c39 c40 c41 b12 b13 vbn vbp vdd vss dly_elem
xe8 t7 t8 c42 c43 c44 c45 c46 c47 b14 b15 vbn vbp vdd vss dly_elem
xe9 t8 t9 last_c0 last_c1 last_c2 last_c3 last_c4 last_c5 last_b0 last_b1 vbn vbp vdd vss dly_elem
.ends rep_line
