* dly_line: eight dly_elem and a last element as their load, a tap_buf on each, on per-tile rails
.subckt dly_line in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
+ vbn vbp vdd vss

* rail resistance of one tile
* Metal1 rail and Metal3 to Metal5 straps in parallel over a 40.92 um tile, from the note Rails of the
* drawn line (Resistance of a tile). The kit's resistor corner, which sets rsh_rhigh to 1020, 1360 or
* 1700 ohm/sq, picks the low, typical or high sheet resistance, so wcs passives get the high figure.
.param rail_vdd = {rsh_rhigh > 1500 ? 0.578 : rsh_rhigh < 1200 ? 0.404 : 0.491}
.param rail_vss = {rsh_rhigh > 1500 ? 0.973 : rsh_rhigh < 1200 ? 0.673 : 0.824}

* last element's bias through a low-pass
* Element 9 switches together with element 1, so on the line's own vbn and vbp its gate kicks land at
* the phase of bin 1 and shorten it. It takes its bias through about 49 kohm of rhigh (36 squares) into
* about 296 fF of cmim on its own tile, a time constant near 15 ns (10 to 20 ns over the passive
* corners). That is four periods or more at 400 MHz, so a kick stays on the local node, and it leaves
* the bias settled well inside the loop's start-up.
xr9n vbn vbn9 vss_t9 rhigh w=0.5u l=18u
xr9p vbp vbp9 vss_t9 rhigh w=0.5u l=18u
xc9n vbn9 vss_t9 cap_cmim w=14u l=14u
xc9p vbp9 vdd_t9 cap_cmim w=14u l=14u

* elements
xe1 in n1 c0 c1 c2 c3 c4 c5 b0 b1 vbn vbp vdd_t1 vss_t1 dly_elem
xe2 n1 n2 c6 c7 c8 c9 c10 c11 b2 b3 vbn vbp vdd_t2 vss_t2 dly_elem
xe3 n2 n3 c12 c13 c14 c15 c16 c17 b4 b5 vbn vbp vdd_t3 vss_t3 dly_elem
xe4 n3 n4 c18 c19 c20 c21 c22 c23 b6 b7 vbn vbp vdd_t4 vss_t4 dly_elem
xe5 n4 n5 c24 c25 c26 c27 c28 c29 b8 b9 vbn vbp vdd_t5 vss_t5 dly_elem
xe6 n5 n6 c30 c31 c32 c33 c34 c35 b10 b11 vbn vbp vdd_t6 vss_t6 dly_elem
xe7 n6 n7 c36 c37 c38 c39 c40 c41 b12 b13 vbn vbp vdd_t7 vss_t7 dly_elem
xe8 n7 n8 c42 c43 c44 c45 c46 c47 b14 b15 vbn vbp vdd_t8 vss_t8 dly_elem

* last element, the load that element 8 would see from a next element
* It is tied to band 0 code 0, where its mid swings the least charge, to save power. At 400 MHz that
* also raised bin 8 by about half a percent over element 8's codes, to within 0.2% of the middle bins.
xe9 n8 n9 vss_t9 vss_t9 vss_t9 vss_t9 vss_t9 vss_t9 vss_t9 vss_t9 vbn9 vbp9 vdd_t9 vss_t9 dly_elem

* tap buffers, each on its element's tile
xt0 in tap0 vdd_t0 vss_t0 tap_buf
xt1 n1 tap1 vdd_t1 vss_t1 tap_buf
xt2 n2 tap2 vdd_t2 vss_t2 tap_buf
xt3 n3 tap3 vdd_t3 vss_t3 tap_buf
xt4 n4 tap4 vdd_t4 vss_t4 tap_buf
xt5 n5 tap5 vdd_t5 vss_t5 tap_buf
xt6 n6 tap6 vdd_t6 vss_t6 tap_buf
xt7 n7 tap7 vdd_t7 vss_t7 tap_buf
xt8 n8 tap8 vdd_t8 vss_t8 tap_buf
xt9 n9 tap9 vdd_t9 vss_t9 tap_buf

* estimated wire load from an element's output to its tap_buf, about 15 um beside the drawn line
cw1 n1 vss_t1 2f
cw2 n2 vss_t2 2f
cw3 n3 vss_t3 2f
cw4 n4 vss_t4 2f
cw5 n5 vss_t5 2f
cw6 n6 vss_t6 2f
cw7 n7 vss_t7 2f
cw8 n8 vss_t8 2f
cw9 n9 vss_t9 2f

* vdd rail, fed at both ends of the line
rvdd0 vdd vdd_t0 {rail_vdd / 2} $ half a tile, feed to the middle of tile 0
rvdd1 vdd_t0 vdd_t1 {rail_vdd} $ one tile
rvdd2 vdd_t1 vdd_t2 {rail_vdd} $ one tile
rvdd3 vdd_t2 vdd_t3 {rail_vdd} $ one tile
rvdd4 vdd_t3 vdd_t4 {rail_vdd} $ one tile
rvdd5 vdd_t4 vdd_t5 {rail_vdd} $ one tile
rvdd6 vdd_t5 vdd_t6 {rail_vdd} $ one tile
rvdd7 vdd_t6 vdd_t7 {rail_vdd} $ one tile
rvdd8 vdd_t7 vdd_t8 {rail_vdd} $ one tile
rvdd9 vdd_t8 vdd_t9 {rail_vdd} $ one tile
rvdd10 vdd_t9 vdd {rail_vdd / 2} $ half a tile, middle of tile 9 to the feed

* vss rail, fed at both ends of the line
rvss0 vss vss_t0 {rail_vss / 2} $ half a tile, feed to the middle of tile 0
rvss1 vss_t0 vss_t1 {rail_vss} $ one tile
rvss2 vss_t1 vss_t2 {rail_vss} $ one tile
rvss3 vss_t2 vss_t3 {rail_vss} $ one tile
rvss4 vss_t3 vss_t4 {rail_vss} $ one tile
rvss5 vss_t4 vss_t5 {rail_vss} $ one tile
rvss6 vss_t5 vss_t6 {rail_vss} $ one tile
rvss7 vss_t6 vss_t7 {rail_vss} $ one tile
rvss8 vss_t7 vss_t8 {rail_vss} $ one tile
rvss9 vss_t8 vss_t9 {rail_vss} $ one tile
rvss10 vss_t9 vss {rail_vss / 2} $ half a tile, middle of tile 9 to the feed
.ends dly_line
