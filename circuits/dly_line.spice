* dly_line: eight dly_elem in a chain with nine tap_buf
.subckt dly_line in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+ vbn vbp vdd vss

* elements
xe1 in n1 c0 c1 c2 c3 c4 c5 b0 b1 vbn vbp vdd vss dly_elem
xe2 n1 n2 c6 c7 c8 c9 c10 c11 b2 b3 vbn vbp vdd vss dly_elem
xe3 n2 n3 c12 c13 c14 c15 c16 c17 b4 b5 vbn vbp vdd vss dly_elem
xe4 n3 n4 c18 c19 c20 c21 c22 c23 b6 b7 vbn vbp vdd vss dly_elem
xe5 n4 n5 c24 c25 c26 c27 c28 c29 b8 b9 vbn vbp vdd vss dly_elem
xe6 n5 n6 c30 c31 c32 c33 c34 c35 b10 b11 vbn vbp vdd vss dly_elem
xe7 n6 n7 c36 c37 c38 c39 c40 c41 b12 b13 vbn vbp vdd vss dly_elem
xe8 n7 n8 c42 c43 c44 c45 c46 c47 b14 b15 vbn vbp vdd vss dly_elem

* tap buffers
xt0 in tap0 vdd vss tap_buf
xt1 n1 tap1 vdd vss tap_buf
xt2 n2 tap2 vdd vss tap_buf
xt3 n3 tap3 vdd vss tap_buf
xt4 n4 tap4 vdd vss tap_buf
xt5 n5 tap5 vdd vss tap_buf
xt6 n6 tap6 vdd vss tap_buf
xt7 n7 tap7 vdd vss tap_buf
xt8 n8 tap8 vdd vss tap_buf

* estimated wire load from an element's output to its tap_buf, about 15 um beside the drawn line
cw1 n1 vss 2f
cw2 n2 vss 2f
cw3 n3 vss 2f
cw4 n4 vss 2f
cw5 n5 vss 2f
cw6 n6 vss 2f
cw7 n7 vss 2f
cw8 n8 vss 2f

* dummy input load on the last element
* Gate caps sized so that element 8 sees the load of a next element, which keeps the last spacing equal.
xpd vdd n8 vdd vdd sg13_lv_pmos w=5.9u l=0.2u ng=2 $ 0.94 of xp1, set by the tap8 spacing
xnd vss n8 vss vss sg13_lv_nmos w=2.6u l=0.45u ng=2 $ 0.94 of xn1
.ends dly_line
