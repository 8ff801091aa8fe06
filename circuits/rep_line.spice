* rep_line: the drawn replica line, eight dly_elem tiles in a chain
.subckt rep_line in t1 t2 t3 t4 t5 t6 t7 t8
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+ vbn vbp vdd vss
xe1 in t1 c0 c1 c2 c3 c4 c5 b0 b1 vbn vbp vdd vss dly_elem
xe2 t1 t2 c6 c7 c8 c9 c10 c11 b2 b3 vbn vbp vdd vss dly_elem
xe3 t2 t3 c12 c13 c14 c15 c16 c17 b4 b5 vbn vbp vdd vss dly_elem
xe4 t3 t4 c18 c19 c20 c21 c22 c23 b6 b7 vbn vbp vdd vss dly_elem
xe5 t4 t5 c24 c25 c26 c27 c28 c29 b8 b9 vbn vbp vdd vss dly_elem
xe6 t5 t6 c30 c31 c32 c33 c34 c35 b10 b11 vbn vbp vdd vss dly_elem
xe7 t6 t7 c36 c37 c38 c39 c40 c41 b12 b13 vbn vbp vdd vss dly_elem
xe8 t7 t8 c42 c43 c44 c45 c46 c47 b14 b15 vbn vbp vdd vss dly_elem
.ends rep_line
