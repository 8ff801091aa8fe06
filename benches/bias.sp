bias bench: bias_gen with the starving gates of both lines on their own pairs, start-up, supply rejection, noise

* The supply source carries the DC level for op, ac and noise, and a PWL that each transient
* replaces (start-up ramps, supply step).
vsup vdd 0 dc {vdd} ac 1 pwl(0 0 100n {vdd})

* bias_gen under test, supply through an ammeter
vblock vdd vdd_bias 0
xbias vbn_m vbp_m vbn_r vbp_r vdd_bias 0 bias_gen

* both lines, static, codes and bands off
* The master's chain has its input low and the replica's high, so the two pairs see both gate states.
xa1 0 a1 0 0 0 0 0 0 0 0 vbn_m vbp_m vdd 0 dly_elem
xa2 a1 a2 0 0 0 0 0 0 0 0 vbn_m vbp_m vdd 0 dly_elem
xa3 a2 a3 0 0 0 0 0 0 0 0 vbn_m vbp_m vdd 0 dly_elem
xa4 a3 a4 0 0 0 0 0 0 0 0 vbn_m vbp_m vdd 0 dly_elem
xa5 a4 a5 0 0 0 0 0 0 0 0 vbn_m vbp_m vdd 0 dly_elem
xa6 a5 a6 0 0 0 0 0 0 0 0 vbn_m vbp_m vdd 0 dly_elem
xa7 a6 a7 0 0 0 0 0 0 0 0 vbn_m vbp_m vdd 0 dly_elem
xa8 a7 a8 0 0 0 0 0 0 0 0 vbn_m vbp_m vdd 0 dly_elem
xb1 vdd b1 0 0 0 0 0 0 0 0 vbn_r vbp_r vdd 0 dly_elem
xb2 b1 b2 0 0 0 0 0 0 0 0 vbn_r vbp_r vdd 0 dly_elem
xb3 b2 b3 0 0 0 0 0 0 0 0 vbn_r vbp_r vdd 0 dly_elem
xb4 b3 b4 0 0 0 0 0 0 0 0 vbn_r vbp_r vdd 0 dly_elem
xb5 b4 b5 0 0 0 0 0 0 0 0 vbn_r vbp_r vdd 0 dly_elem
xb6 b5 b6 0 0 0 0 0 0 0 0 vbn_r vbp_r vdd 0 dly_elem
xb7 b6 b7 0 0 0 0 0 0 0 0 vbn_r vbp_r vdd 0 dly_elem
xb8 b7 b8 0 0 0 0 0 0 0 0 vbn_r vbp_r vdd 0 dly_elem

* sensing copy
* A second bias_gen drives one element and two sense devices on each pair, so the sense devices put no
* extra gate on the bias under test. The sense devices are sized as the element's xns and xps (a test
* holds them equal), since the drawn element's devices cannot be read by name. Their drains sit
* half the corner's supply from their sources.
xsense_bias sense_n_m sense_p_m sense_n_r sense_p_r vdd 0 bias_gen
xsense_elem_m 0 sense_out_m 0 0 0 0 0 0 0 0 sense_n_m sense_p_m vdd 0 dly_elem
xsense_elem_r 0 sense_out_r 0 0 0 0 0 0 0 0 sense_n_r sense_p_r vdd 0 dly_elem
xsn_m sn_d_m sense_n_m 0 0 sg13_lv_nmos w=17u l=0.7u ng=2
vsn_d_m sn_d_m 0 {vdd/2}
xsp_m sp_d_m sense_p_m vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
vsp_d_m vdd sp_d_m {vdd/2}
xsn_r sn_d_r sense_n_r 0 0 sg13_lv_nmos w=17u l=0.7u ng=2
vsn_d_r sn_d_r 0 {vdd/2}
xsp_r sp_d_r sense_p_r vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
vsp_d_r vdd sp_d_r {vdd/2}

.control
* operating point
op
let vnom = v(vdd)
let vbn_m_mv = v(vbn_m)*1e3
let vbn_r_mv = v(vbn_r)*1e3
let vbp_drop_m_mv = (v(vdd) - v(vbp_m))*1e3
let vbp_drop_r_mv = (v(vdd) - v(vbp_r))*1e3
let ref_ua = @n.xbias.xn2.nsg13_lv_nmos[ids]*1e6
let branch_n_m_ua = @n.xbias.xn3m.nsg13_lv_nmos[ids]*1e6
let branch_n_r_ua = @n.xbias.xn3r.nsg13_lv_nmos[ids]*1e6
let branch_p_m_ua = @n.xbias.xn4m.nsg13_lv_nmos[ids]*1e6
let branch_p_r_ua = @n.xbias.xn4r.nsg13_lv_nmos[ids]*1e6
let supply_ua = i(vblock)*1e6
print vbn_m_mv vbn_r_mv vbp_drop_m_mv vbp_drop_r_mv ref_ua
print branch_n_m_ua branch_n_r_ua branch_p_m_ua branch_p_r_ua supply_ua
set vnom = "$&vnom"
set vbn_m_op = "$&v(vbn_m)"
set vbn_r_op = "$&v(vbn_r)"
set vsg_m_op = "$&vbp_drop_m_mv"
set vsg_r_op = "$&vbp_drop_r_mv"
set ref_op = "$&@n.xbias.xn2.nsg13_lv_nmos[ids]"
if v(xbias.a) < 0.1
  echo "bias bench error: the reference is off at the operating point"
  quit 1
end
if abs(i(vsn_d_m)) < 1e-9 or abs(i(vsp_d_m)) < 1e-9 or abs(i(vsn_d_r)) < 1e-9 or abs(i(vsp_d_r)) < 1e-9
  echo "bias bench error: a sense device carries no current"
  quit 1
end

* saturation margins of the reference and of each line's mirrors
* PSP gives vsat = |vds| - vdss, negative in triode.
let sat_p1 = @n.xbias.xp1.nsg13_lv_pmos[vsat]*1e3
let sat_n2 = @n.xbias.xn2.nsg13_lv_nmos[vsat]*1e3
let sat_p3m = @n.xbias.xp3m.nsg13_lv_pmos[vsat]*1e3
let sat_p3r = @n.xbias.xp3r.nsg13_lv_pmos[vsat]*1e3
let sat_n4m = @n.xbias.xn4m.nsg13_lv_nmos[vsat]*1e3
let sat_n4r = @n.xbias.xn4r.nsg13_lv_nmos[vsat]*1e3
let margins = vector(6)
let margins[0] = sat_p1
let margins[1] = sat_n2
let margins[2] = sat_p3m
let margins[3] = sat_p3r
let margins[4] = sat_n4m
let margins[5] = sat_n4r
let headroom_mv = vecmin(margins)
echo "saturation margins, mV: xp1 $&sat_p1 xn2 $&sat_n2 xp3m $&sat_p3m xp3r $&sat_p3r xn4m $&sat_n4m xn4r $&sat_n4r"
print headroom_mv

* starving currents against supply, +-5 mV
let gm_n_m = @n.xsn_m.nsg13_lv_nmos[gm]/abs(i(vsn_d_m))
let gm_p_m = @n.xsp_m.nsg13_lv_pmos[gm]/abs(i(vsp_d_m))
let gm_n_r = @n.xsn_r.nsg13_lv_nmos[gm]/abs(i(vsn_d_r))
let gm_p_r = @n.xsp_r.nsg13_lv_pmos[gm]/abs(i(vsp_d_r))
set gm_n_m = "$&gm_n_m"
set gm_p_m = "$&gm_p_m"
set gm_n_r = "$&gm_n_r"
set gm_p_r = "$&gm_p_r"
let v_low = vnom - 5m
let v_high = vnom + 5m
dc vsup $&v_low $&v_high 5m
if length(v(vdd)) ne 3
  echo "bias bench error: the supply sweep did not give three points"
  quit 1
end
let step = 10m/v(vdd)[1]
let i_n_m = abs(i(vsn_d_m))
let i_p_m = abs(i(vsp_d_m))
let i_n_r = abs(i(vsn_d_r))
let i_p_r = abs(i(vsp_d_r))
let supply_sens_n_m_pct = (i_n_m[2] - i_n_m[0])/i_n_m[1] / step
let supply_sens_p_m_pct = (i_p_m[2] - i_p_m[0])/i_p_m[1] / step
let supply_sens_n_r_pct = (i_n_r[2] - i_n_r[0])/i_n_r[1] / step
let supply_sens_p_r_pct = (i_p_r[2] - i_p_r[0])/i_p_r[1] / step
* The worse line is the one whose current moves more, with its sign.
let supply_sens_n_pct = supply_sens_n_m_pct
if abs(supply_sens_n_r_pct) > abs(supply_sens_n_m_pct)
  let supply_sens_n_pct = supply_sens_n_r_pct
end
let supply_sens_p_pct = supply_sens_p_m_pct
if abs(supply_sens_p_r_pct) > abs(supply_sens_p_m_pct)
  let supply_sens_p_pct = supply_sens_p_r_pct
end
print supply_sens_n_m_pct supply_sens_n_r_pct supply_sens_p_m_pct supply_sens_p_r_pct
print supply_sens_n_pct supply_sens_p_pct

* 10 MHz supply rejection
* The pMOS devices see vdd - vbp, so its rejection is taken on that difference.
ac dec 20 1k 1G
let gap = abs(real(frequency) - 10e6)
let at10 = gap le vecmin(gap)
let gain_n_m = vecmax(mag(v(vbn_m))*at10)
let gain_n_r = vecmax(mag(v(vbn_r))*at10)
let gain_p_m = vecmax(mag(v(vdd) - v(vbp_m))*at10)
let gain_p_r = vecmax(mag(v(vdd) - v(vbp_r))*at10)
let psrr_n_m_10mhz_db = -20*log10(gain_n_m)
let psrr_n_r_10mhz_db = -20*log10(gain_n_r)
let psrr_p_m_10mhz_db = -20*log10(gain_p_m)
let psrr_p_r_10mhz_db = -20*log10(gain_p_r)
let ripple_n_m_uv = 10e3*gain_n_m
let ripple_n_r_uv = 10e3*gain_n_r
let ripple_p_m_uv = 10e3*gain_p_m
let ripple_p_r_uv = 10e3*gain_p_r
let starve_ripple_n_m_pct = 100*$gm_n_m*10e-3*gain_n_m
let starve_ripple_n_r_pct = 100*$gm_n_r*10e-3*gain_n_r
let starve_ripple_p_m_pct = 100*$gm_p_m*10e-3*gain_p_m
let starve_ripple_p_r_pct = 100*$gm_p_r*10e-3*gain_p_r
print psrr_n_m_10mhz_db psrr_n_r_10mhz_db psrr_p_m_10mhz_db psrr_p_r_10mhz_db
print ripple_n_m_uv ripple_n_r_uv ripple_p_m_uv ripple_p_r_uv
print starve_ripple_n_m_pct starve_ripple_n_r_pct starve_ripple_p_m_pct starve_ripple_p_r_pct
let gain_n = gain_n_m
let starve_ripple_n_pct = starve_ripple_n_m_pct
if gain_n_r > gain_n_m
  let gain_n = gain_n_r
  let starve_ripple_n_pct = starve_ripple_n_r_pct
end
let gain_p = gain_p_m
let starve_ripple_p_pct = starve_ripple_p_m_pct
if gain_p_r > gain_p_m
  let gain_p = gain_p_r
  let starve_ripple_p_pct = starve_ripple_p_r_pct
end
let psrr_n_10mhz_db = -20*log10(gain_n)
let psrr_p_10mhz_db = -20*log10(gain_p)
let ripple_n_uv = 10e3*gain_n
let ripple_p_uv = 10e3*gain_p
print psrr_n_10mhz_db psrr_p_10mhz_db ripple_n_uv ripple_p_uv starve_ripple_n_pct starve_ripple_p_pct

* output noise of each bias, below and above 1 MHz
* vdd is an ideal source here, so the noise of vbp is that of vdd - vbp.
noise v(vbn_m) vsup dec 50 1k 1meg
set noise_low = "$&onoise_total"
setplot previous
let gap = abs(real(frequency) - 100e3)
let at100k = gap le vecmin(gap)
let noise_n_m_100khz_nv = vecmax(onoise_spectrum*at100k)*1e9
set noise_n_m_100khz = "$&noise_n_m_100khz_nv"
print noise_n_m_100khz_nv
noise v(vbn_m) vsup dec 50 1meg 1g
let noise_n_m_low_uv = $noise_low*1e6
let noise_n_m_high_uv = onoise_total*1e6
let noise_n_m_uv = sqrt(noise_n_m_low_uv^2 + noise_n_m_high_uv^2)
set noise_n_m = "$&noise_n_m_uv"
set noise_n_m_low = "$&noise_n_m_low_uv"
set noise_n_m_high = "$&noise_n_m_high_uv"
print noise_n_m_uv noise_n_m_low_uv noise_n_m_high_uv
setplot previous
let gap = abs(real(frequency) - 10e6)
let at10m = gap le vecmin(gap)
let noise_n_m_10mhz_nv = vecmax(onoise_spectrum*at10m)*1e9
set noise_n_m_10mhz = "$&noise_n_m_10mhz_nv"
print noise_n_m_10mhz_nv

noise v(vbn_r) vsup dec 50 1k 1meg
set noise_low = "$&onoise_total"
setplot previous
let gap = abs(real(frequency) - 100e3)
let at100k = gap le vecmin(gap)
let noise_n_r_100khz_nv = vecmax(onoise_spectrum*at100k)*1e9
set noise_n_r_100khz = "$&noise_n_r_100khz_nv"
print noise_n_r_100khz_nv
noise v(vbn_r) vsup dec 50 1meg 1g
let noise_n_r_low_uv = $noise_low*1e6
let noise_n_r_high_uv = onoise_total*1e6
let noise_n_r_uv = sqrt(noise_n_r_low_uv^2 + noise_n_r_high_uv^2)
set noise_n_r = "$&noise_n_r_uv"
set noise_n_r_low = "$&noise_n_r_low_uv"
set noise_n_r_high = "$&noise_n_r_high_uv"
print noise_n_r_uv noise_n_r_low_uv noise_n_r_high_uv
setplot previous
let gap = abs(real(frequency) - 10e6)
let at10m = gap le vecmin(gap)
let noise_n_r_10mhz_nv = vecmax(onoise_spectrum*at10m)*1e9
set noise_n_r_10mhz = "$&noise_n_r_10mhz_nv"
print noise_n_r_10mhz_nv

noise v(vbp_m) vsup dec 50 1k 1meg
set noise_low = "$&onoise_total"
setplot previous
let gap = abs(real(frequency) - 100e3)
let at100k = gap le vecmin(gap)
let noise_p_m_100khz_nv = vecmax(onoise_spectrum*at100k)*1e9
set noise_p_m_100khz = "$&noise_p_m_100khz_nv"
print noise_p_m_100khz_nv
noise v(vbp_m) vsup dec 50 1meg 1g
let noise_p_m_low_uv = $noise_low*1e6
let noise_p_m_high_uv = onoise_total*1e6
let noise_p_m_uv = sqrt(noise_p_m_low_uv^2 + noise_p_m_high_uv^2)
set noise_p_m = "$&noise_p_m_uv"
set noise_p_m_low = "$&noise_p_m_low_uv"
set noise_p_m_high = "$&noise_p_m_high_uv"
print noise_p_m_uv noise_p_m_low_uv noise_p_m_high_uv
setplot previous
let gap = abs(real(frequency) - 10e6)
let at10m = gap le vecmin(gap)
let noise_p_m_10mhz_nv = vecmax(onoise_spectrum*at10m)*1e9
set noise_p_m_10mhz = "$&noise_p_m_10mhz_nv"
print noise_p_m_10mhz_nv

noise v(vbp_r) vsup dec 50 1k 1meg
set noise_low = "$&onoise_total"
setplot previous
let gap = abs(real(frequency) - 100e3)
let at100k = gap le vecmin(gap)
let noise_p_r_100khz_nv = vecmax(onoise_spectrum*at100k)*1e9
set noise_p_r_100khz = "$&noise_p_r_100khz_nv"
print noise_p_r_100khz_nv
noise v(vbp_r) vsup dec 50 1meg 1g
let noise_p_r_low_uv = $noise_low*1e6
let noise_p_r_high_uv = onoise_total*1e6
let noise_p_r_uv = sqrt(noise_p_r_low_uv^2 + noise_p_r_high_uv^2)
set noise_p_r = "$&noise_p_r_uv"
set noise_p_r_low = "$&noise_p_r_low_uv"
set noise_p_r_high = "$&noise_p_r_high_uv"
print noise_p_r_uv noise_p_r_low_uv noise_p_r_high_uv
setplot previous
let gap = abs(real(frequency) - 10e6)
let at10m = gap le vecmin(gap)
let noise_p_r_10mhz_nv = vecmax(onoise_spectrum*at10m)*1e9
set noise_p_r_10mhz = "$&noise_p_r_10mhz_nv"
print noise_p_r_10mhz_nv

* the noisier line of each output, by its total from 1 kHz to 1 GHz
let noise_n_uv = $noise_n_m
let noise_n_low_uv = $noise_n_m_low
let noise_n_high_uv = $noise_n_m_high
let noise_n_100khz_nv = $noise_n_m_100khz
let noise_n_10mhz_nv = $noise_n_m_10mhz
if $noise_n_r > $noise_n_m
  let noise_n_uv = $noise_n_r
  let noise_n_low_uv = $noise_n_r_low
  let noise_n_high_uv = $noise_n_r_high
  let noise_n_100khz_nv = $noise_n_r_100khz
  let noise_n_10mhz_nv = $noise_n_r_10mhz
end
let noise_p_uv = $noise_p_m
let noise_p_low_uv = $noise_p_m_low
let noise_p_high_uv = $noise_p_m_high
let noise_p_100khz_nv = $noise_p_m_100khz
let noise_p_10mhz_nv = $noise_p_m_10mhz
if $noise_p_r > $noise_p_m
  let noise_p_uv = $noise_p_r
  let noise_p_low_uv = $noise_p_r_low
  let noise_p_high_uv = $noise_p_r_high
  let noise_p_100khz_nv = $noise_p_r_100khz
  let noise_p_10mhz_nv = $noise_p_r_10mhz
end
print noise_n_uv noise_n_low_uv noise_n_high_uv noise_n_100khz_nv noise_n_10mhz_nv
print noise_p_uv noise_p_low_uv noise_p_high_uv noise_p_100khz_nv noise_p_10mhz_nv

* start-up, supply ramped in 100 ns
* The reference current is checked as well as the outputs, because the output capacitors hold them
* for a while after the reference stops.
* The 1 ns step cap sets how finely startup_ns is read, well inside its 500 ns limit.
save v(vdd) v(vbn_m) v(vbp_m) v(vbn_r) v(vbp_r) @n.xbias.xn2.nsg13_lv_nmos[ids]
tran 0.1n 3u 0 1n
let out_n_m = abs(v(vbn_m) - $vbn_m_op) gt 0.01*$vbn_m_op
let out_n_r = abs(v(vbn_r) - $vbn_r_op) gt 0.01*$vbn_r_op
let out_p_m = abs((v(vdd) - v(vbp_m))*1e3 - $vsg_m_op) gt 0.01*$vsg_m_op
let out_p_r = abs((v(vdd) - v(vbp_r))*1e3 - $vsg_r_op) gt 0.01*$vsg_r_op
let t_n_m = vecmax(time*out_n_m)
let t_n_r = vecmax(time*out_n_r)
let t_p_m = vecmax(time*out_p_m)
let t_p_r = vecmax(time*out_p_r)
let settled = vector(4)
let settled[0] = t_n_m
let settled[1] = t_n_r
let settled[2] = t_p_m
let settled[3] = t_p_r
let t_last = vecmax(settled)
let n = length(time)
let ref_end = @n.xbias.xn2.nsg13_lv_nmos[ids][n-1]
if ref_end < 0.5*$ref_op
  echo "bias bench error: the reference stayed off after the 100 ns ramp"
  quit 1
end
if abs(ref_end - $ref_op) > 0.01*$ref_op or t_last > 2.9u
  echo "bias bench error: the reference or a bias did not settle after the 100 ns ramp"
  quit 1
end
echo "100 ns ramp, within 1% at (s): vbn_m $&t_n_m vbn_r $&t_n_r vdd - vbp_m $&t_p_m vdd - vbp_r $&t_p_r"
let startup_ns = (t_last - 100n)*1e9
if startup_ns < 0
  let startup_ns = 0
end
print startup_ns

* start-up, supply ramped in 10 us
alter @vsup[pwl] = [ 0 0 10u $vnom ]
tran 5n 14u 0 20n
let out_n_m = abs(v(vbn_m) - $vbn_m_op) gt 0.01*$vbn_m_op
let out_n_r = abs(v(vbn_r) - $vbn_r_op) gt 0.01*$vbn_r_op
let out_p_m = abs((v(vdd) - v(vbp_m))*1e3 - $vsg_m_op) gt 0.01*$vsg_m_op
let out_p_r = abs((v(vdd) - v(vbp_r))*1e3 - $vsg_r_op) gt 0.01*$vsg_r_op
let t_n_m = vecmax(time*out_n_m)
let t_n_r = vecmax(time*out_n_r)
let t_p_m = vecmax(time*out_p_m)
let t_p_r = vecmax(time*out_p_r)
let settled = vector(4)
let settled[0] = t_n_m
let settled[1] = t_n_r
let settled[2] = t_p_m
let settled[3] = t_p_r
let t_last = vecmax(settled)
let n = length(time)
let ref_end = @n.xbias.xn2.nsg13_lv_nmos[ids][n-1]
if ref_end < 0.5*$ref_op
  echo "bias bench error: the reference stayed off after the 10 us ramp"
  quit 1
end
if abs(ref_end - $ref_op) > 0.01*$ref_op or t_last > 13.9u
  echo "bias bench error: the reference or a bias did not settle after the 10 us ramp"
  quit 1
end
echo "10 us ramp, within 1% at (s): vbn_m $&t_n_m vbn_r $&t_n_r vdd - vbp_m $&t_p_m vdd - vbp_r $&t_p_r"
let startup_slow_ns = (t_last - 10u)*1e9
if startup_slow_ns < 0
  let startup_slow_ns = 0
end
print startup_slow_ns

* supply step of 50 mV, reference current
* ring_pct is the largest swing of the reference current past its final value, on the side opposite
* to its largest swing, as a share of that swing: near 0 for a damped loop, near 100 for a ringing one.
let v_step = $vnom + 50m
alter @vsup[pwl] = [ 0 $vnom 20n $vnom 20.1n $&v_step ]
tran 10p 80n 0 20p
let i_ref = @n.xbias.xn2.nsg13_lv_nmos[ids]
let tail = time ge 70n
let i_final = mean(i_ref*tail)/mean(tail)
let swing = (i_ref - i_final)*(time gt 20n)
let above = vecmax(swing)
let below = -vecmin(swing)
let largest = above
let opposite = below
if below > above
  let largest = below
  let opposite = above
end
if largest < 1e-6*i_final
  let ring_pct = 0
else
  let ring_pct = 100*opposite/largest
  if abs(i_ref[length(time)-1] - i_final) > 0.05*largest
    echo "bias bench error: the reference current has not settled 60 ns after the supply step"
    quit 1
  end
end
print ring_pct
.endc

.end
