element bench: dly_elem at band 0 code 0, driven and loaded as in the line
.option method=trap

* supply and bias
vline vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
* The elements are a line's, on the master's pair; the replica's pair drives no element here.
xbias vbn vbp vbn_r vbp_r vdd 0 bias_gen

* reference through 100 ohm into a kit inverter, 2 ns period
vref ref_src 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
rref ref_src ref_in 100
xdrive n0 ref_in vdd_logic 0 sg13g2_inv_2

* driver, element under test, two loading elements, a tap_buf on every element output
* Codes and bands are all off (band 0 code 0).
xdriver n0 n1 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xdut n1 n2 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xload1 n2 n3 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xload2 n3 n4 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xtap1 n1 tap1 vdd 0 tap_buf
xtap2 n2 tap2 vdd 0 tap_buf
xtap3 n3 tap3 vdd 0 tap_buf
xtap4 n4 tap4 vdd 0 tap_buf

.control
tran 4p 9n 0 8p
let half = v(vdd)[0]/2

* third rising and falling edge, after the bias has taken the lines' first kicks
meas tran t_in_rise when v(n1)=$&half rise=3
meas tran t_out_rise when v(n2)=$&half rise=3
meas tran t_in_fall when v(n1)=$&half fall=3
meas tran t_out_fall when v(n2)=$&half fall=3
let delay_rise_ps = (t_out_rise - t_in_rise)*1e12
let delay_fall_ps = (t_out_fall - t_in_fall)*1e12
print delay_rise_ps delay_fall_ps

* The line's delay is timed on rising edges (tap0 to tap8), so the row takes the rising edge. The
* falling edge is printed beside it for the pulse width.
let delay_min_ps = delay_rise_ps
print delay_min_ps
.endc
.end
