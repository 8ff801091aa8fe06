refloss bench: ref_buf and refloss_det at 400 MHz, reference stopped low and stopped high
* margin is the shortest time from an rl_ck edge to refloss rising through vdd/2, divided by the
* longest gap between rl_ck edges while the reference runs. A false flag needs a gap longer than
* that time, so margin is the factor by which a gap may grow before one.

.param period=2.5n cycles=32

vdd vdd 0 {vdd}

* Each ref_buf carries both lines' inputs as in dabtap_top, element 1 and tap_buf 0 of each line
* with element 2 and the tap's pin set behind them, the divider, and its own bias_gen.
* Codes are band 0 code 0, the fastest mid, which draws the most gate charge through element 1's
* input during an edge.

* 32 cycles, then stopped low
vref_low src_low 0 pulse(0 {vdd} 1.0013n 50p 50p {period/2-50e-12} {period} {cycles})
rref_low src_low ref_low 100
xbuf_low ref_low m_low r_low div_low rl_low vdd 0 ref_buf
xbias_low vbn_low vbp_low vbn_r_low vbp_r_low vdd 0 bias_gen

* master line input
xem1_low m_low em1_low 0 0 0 0 0 0 0 0 vbn_low vbp_low vdd 0 dly_elem
xem2_low em1_low em2_low 0 0 0 0 0 0 0 0 vbn_low vbp_low vdd 0 dly_elem
xtm_low m_low tm_low vdd 0 tap_buf
xpm_low tm_low tm_low tm_low tm_low vdd 0 pin_dummy
ctm_low tm_low 0 13.1f

* replica line input
xer1_low r_low er1_low 0 0 0 0 0 0 0 0 vbn_r_low vbp_r_low vdd 0 dly_elem
xer2_low er1_low er2_low 0 0 0 0 0 0 0 0 vbn_r_low vbp_r_low vdd 0 dly_elem
xtr_low r_low tr_low vdd 0 tap_buf
xpr_low tr_low tr_low tr_low tr_low vdd 0 pin_dummy
ctr_low tr_low 0 13.1f

* divider into a logic input and wire, rl_ck wire, refloss into a logic input and wire
xdiv_low div_low ck8_low vdd 0 tspc_div8
cck8_low ck8_low 0 7f
cwire_low rl_low 0 3f
xdet_low rl_low loss_low vdd 0 refloss_det
closs_low loss_low 0 7f

* 32 inverted cycles, then stopped high on a rising edge
vref_high src_high 0 pulse({vdd} 0 1.0013n 50p 50p {period/2-50e-12} {period} {cycles})
rref_high src_high ref_high 100
xbuf_high ref_high m_high r_high div_high rl_high vdd 0 ref_buf
xbias_high vbn_high vbp_high vbn_r_high vbp_r_high vdd 0 bias_gen

* master line input
xem1_high m_high em1_high 0 0 0 0 0 0 0 0 vbn_high vbp_high vdd 0 dly_elem
xem2_high em1_high em2_high 0 0 0 0 0 0 0 0 vbn_high vbp_high vdd 0 dly_elem
xtm_high m_high tm_high vdd 0 tap_buf
xpm_high tm_high tm_high tm_high tm_high vdd 0 pin_dummy
ctm_high tm_high 0 13.1f

* replica line input
xer1_high r_high er1_high 0 0 0 0 0 0 0 0 vbn_r_high vbp_r_high vdd 0 dly_elem
xer2_high er1_high er2_high 0 0 0 0 0 0 0 0 vbn_r_high vbp_r_high vdd 0 dly_elem
xtr_high r_high tr_high vdd 0 tap_buf
xpr_high tr_high tr_high tr_high tr_high vdd 0 pin_dummy
ctr_high tr_high 0 13.1f

* divider, rl_ck wire and refloss load
xdiv_high div_high ck8_high vdd 0 tspc_div8
cck8_high ck8_high 0 7f
cwire_high rl_high 0 3f
xdet_high rl_high loss_high vdd 0 refloss_det
closs_high loss_high 0 7f

* timestep grid on the r_in edges of cycle 20
* A 40 ps maximum step (T/62) keeps the run short, and these two sources, which drive nothing, only place
* a breakpoint every picosecond for 250 ps after each reference edge of cycle 20, so rin_rise and
* rin_fall read as they do with a 2 ps step.
vgrid_rise grid_rise 0 pulse(0 1m {1.0013n+19*period} 1p 1p 1p 4p 63)
vgrid_fall grid_fall 0 pulse(0 1m {1.0013n+19.5*period} 1p 1p 1p 4p 63)

* At ss_1v14_125C, -40 C, the operating point of this deck failed (gmin and source stepping both
* gave up). 1 Tohm from every node to ground lets it converge and draws about a picoampere.
* Newton from the start and both gmin searches fail on this deck and take 4 s before source stepping
* finds the point, so the search starts with source stepping.
.option rshunt=1e12 noopiter gminsteps=0
.tran 2p 102n 0 40p

.control
run
let half = v(vdd)[0]/2
let settled = 1.0013n + 4*2.5n
let failed = 0

* last edges
let t_last_low = -1
let t_last_high = -1
let t_rl_low = -1
let t_rl_high = -1
meas tran t_last_low when v(ref_low)=$&half cross=LAST
meas tran t_last_high when v(ref_high)=$&half cross=LAST
meas tran t_rl_low when v(rl_low)=$&half cross=LAST
meas tran t_rl_high when v(rl_high)=$&half cross=LAST

* detection after the stop, worse of the two copies
let t_flag_low = -1
let t_flag_high = -1
meas tran t_flag_low when v(loss_low)=$&half rise=1 from=$&t_last_low
meas tran t_flag_high when v(loss_high)=$&half rise=1 from=$&t_last_high
if t_last_low < 0 or t_last_high < 0 or t_rl_low < 0 or t_rl_high < 0
  echo "refloss bench error: no reference edge found"
  let failed = 1
end
if t_flag_low < 0
  echo "refloss bench error: refloss never rose after the reference stopped low"
  let failed = 1
end
if t_flag_high < 0
  echo "refloss bench error: refloss never rose after the reference stopped high"
  let failed = 1
end

* edge gaps in cycle 20
let gap_a = -1
let gap_b = -1
let gap_c = -1
let gap_d = -1
meas tran gap_a trig v(rl_low) val=$&half rise=20 targ v(rl_low) val=$&half fall=20
meas tran gap_b trig v(rl_low) val=$&half fall=20 targ v(rl_low) val=$&half rise=21
meas tran gap_c trig v(rl_high) val=$&half fall=20 targ v(rl_high) val=$&half rise=20
meas tran gap_d trig v(rl_high) val=$&half rise=20 targ v(rl_high) val=$&half fall=21
if gap_a < 0 or gap_b < 0 or gap_c < 0 or gap_d < 0
  echo "refloss bench error: edge gaps not found"
  let failed = 1
end

* r_in edges in cycle 20, 10 to 90%
let low10 = v(vdd)[0]*0.1
let high90 = v(vdd)[0]*0.9
let rin_rise = -1
let rin_fall = -1
meas tran rin_rise trig v(r_low) val=$&low10 rise=20 targ v(r_low) val=$&high90 rise=20
meas tran rin_fall trig v(r_low) val=$&high90 fall=20 targ v(r_low) val=$&low10 fall=20
if rin_rise < 0 or rin_fall < 0
  echo "refloss bench error: r_in edges not found"
  let failed = 1
end

* assertions from cycle 4 to the last edge, both copies
* Rising crossings are counted on the sampled waveform, and a refloss that is already high
* when the window opens counts as one, so a detector stuck high cannot pass.
let high_low = v(loss_low) gt half
let high_high = v(loss_high) gt half
let n = length(time)
let t1 = time[1,n-1]
let window_low = (t1 ge settled) and (t1 le t_last_low)
let window_high = (t1 ge settled) and (t1 le t_last_high)
let rises_low = high_low[1,n-1] gt high_low[0,n-2]
let rises_high = high_high[1,n-1] gt high_high[0,n-2]
let flags = mean(rises_low and window_low)*length(t1) + mean(rises_high and window_high)*length(t1)
meas tran loss_low_start find v(loss_low) at=$&settled
meas tran loss_high_start find v(loss_high) at=$&settled
if loss_low_start > half
  let flags = flags + 1
end
if loss_high_start > half
  let flags = flags + 1
end

if failed > 0
  quit 1
end

* figures
let detect_low = t_flag_low - t_last_low
let detect_high = t_flag_high - t_last_high
let detect_ns = detect_low*1e9
if detect_high > detect_low
  let detect_ns = detect_high*1e9
end
let reach = t_flag_low - t_rl_low
if t_flag_high - t_rl_high < reach
  let reach = t_flag_high - t_rl_high
end
let gap = gap_a
if gap_b > gap
  let gap = gap_b
end
if gap_c > gap
  let gap = gap_c
end
if gap_d > gap
  let gap = gap_d
end
let false_flags = flags
let margin = reach/gap
print detect_ns
print false_flags
print margin
.endc

.end
