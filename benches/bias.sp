bias bench: bias_gen with the starving gates of both lines, start-up, supply rejection, noise

* The supply source carries the DC level for op, ac and noise, and a PWL that each transient
* replaces (start-up ramps, supply step).
vsup vdd 0 dc {vdd} ac 1 pwl(0 0 100n {vdd})

* bias_gen under test, supply through an ammeter
vblock vdd vdd_bias 0
xbias vbn vbp vdd_bias 0 bias_gen

* both lines, static, codes and bands off
xa1 0 a1 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xa2 a1 a2 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xa3 a2 a3 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xa4 a3 a4 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xa5 a4 a5 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xa6 a5 a6 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xa7 a6 a7 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xa8 a7 a8 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xb1 vdd b1 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xb2 b1 b2 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xb3 b2 b3 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xb4 b3 b4 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xb5 b4 b5 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xb6 b5 b6 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xb7 b6 b7 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem
xb8 b7 b8 0 0 0 0 0 0 0 0 vbn vbp vdd 0 dly_elem

* sensing copy
* A second bias_gen drives one element and two sense devices, so the sense devices put no extra
* gate on the bias under test. The sense devices are sized as the element's xns and xps (a test
* holds them equal), since the drawn element's devices cannot be read by name. Their drains sit
* half the corner's supply from their sources.
xsense_bias sense_n sense_p vdd 0 bias_gen
xsense_elem 0 sense_out 0 0 0 0 0 0 0 0 sense_n sense_p vdd 0 dly_elem
xsn sn_d sense_n 0 0 sg13_lv_nmos w=17u l=0.7u ng=2
vsn_d sn_d 0 {vdd/2}
xsp sp_d sense_p vdd vdd sg13_lv_pmos w=48u l=0.2u ng=8
vsp_d vdd sp_d {vdd/2}

.control
* operating point
op
let vnom = v(vdd)
let vbn_mv = v(vbn)*1e3
let vbp_drop_mv = (v(vdd) - v(vbp))*1e3
let ref_ua = @n.xbias.xn2.nsg13_lv_nmos[ids]*1e6
let branch_n_ua = @n.xbias.xn3.nsg13_lv_nmos[ids]*1e6
let branch_p_ua = @n.xbias.xn4.nsg13_lv_nmos[ids]*1e6
let supply_ua = i(vblock)*1e6
print vbn_mv vbp_drop_mv ref_ua branch_n_ua branch_p_ua supply_ua
set vnom = "$&vnom"
set vbn_op = "$&v(vbn)"
set vsg_op = "$&vbp_drop_mv"
set ref_op = "$&@n.xbias.xn2.nsg13_lv_nmos[ids]"
if v(xbias.a) < 0.1
  echo "bias bench error: the reference is off at the operating point"
  quit 1
end
if abs(i(vsn_d)) < 1e-9 or abs(i(vsp_d)) < 1e-9
  echo "bias bench error: a sense device carries no current"
  quit 1
end

* saturation margins of the reference and mirrors
* PSP gives vsat = |vds| - vdss, negative in triode.
let sat_p1 = @n.xbias.xp1.nsg13_lv_pmos[vsat]*1e3
let sat_n2 = @n.xbias.xn2.nsg13_lv_nmos[vsat]*1e3
let sat_p3 = @n.xbias.xp3.nsg13_lv_pmos[vsat]*1e3
let sat_n4 = @n.xbias.xn4.nsg13_lv_nmos[vsat]*1e3
let headroom_mv = sat_p1
if sat_n2 < headroom_mv
  let headroom_mv = sat_n2
end
if sat_p3 < headroom_mv
  let headroom_mv = sat_p3
end
if sat_n4 < headroom_mv
  let headroom_mv = sat_n4
end
echo "saturation margins, mV: xp1 $&sat_p1 xn2 $&sat_n2 xp3 $&sat_p3 xn4 $&sat_n4"
print headroom_mv

* starving currents against supply, +-5 mV
let gm_n = @n.xsn.nsg13_lv_nmos[gm]/abs(i(vsn_d))
let gm_p = @n.xsp.nsg13_lv_pmos[gm]/abs(i(vsp_d))
set gm_n = "$&gm_n"
set gm_p = "$&gm_p"
let v_low = vnom - 5m
let v_high = vnom + 5m
dc vsup $&v_low $&v_high 5m
let i_n = abs(i(vsn_d))
let i_p = abs(i(vsp_d))
if length(i_n) ne 3
  echo "bias bench error: the supply sweep did not give three points"
  quit 1
end
let supply_sens_n_pct = (i_n[2] - i_n[0])/i_n[1] / (10m/v(vdd)[1])
let supply_sens_p_pct = (i_p[2] - i_p[0])/i_p[1] / (10m/v(vdd)[1])
print supply_sens_n_pct supply_sens_p_pct

* 10 MHz supply rejection
* The pMOS devices see vdd - vbp, so its rejection is taken on that difference.
ac dec 20 1k 1G
let gap = abs(real(frequency) - 10e6)
let at10 = gap le vecmin(gap)
let gain_n = vecmax(mag(v(vbn))*at10)
let gain_p = vecmax(mag(v(vdd) - v(vbp))*at10)
let psrr_n_10mhz_db = -20*log10(gain_n)
let psrr_p_10mhz_db = -20*log10(gain_p)
let ripple_n_uv = 10e3*gain_n
let ripple_p_uv = 10e3*gain_p
let starve_ripple_n_pct = 100*$gm_n*10e-3*gain_n
let starve_ripple_p_pct = 100*$gm_p*10e-3*gain_p
print psrr_n_10mhz_db psrr_p_10mhz_db ripple_n_uv ripple_p_uv starve_ripple_n_pct starve_ripple_p_pct

* output noise of vbn, below and above 1 MHz
noise v(vbn) vsup dec 50 1k 1meg
set noise_low = "$&onoise_total"
setplot previous
let gap = abs(real(frequency) - 100e3)
let at100k = gap le vecmin(gap)
let noise_n_100khz_nv = vecmax(onoise_spectrum*at100k)*1e9
print noise_n_100khz_nv
noise v(vbn) vsup dec 50 1meg 1g
let noise_n_low_uv = $noise_low*1e6
let noise_n_high_uv = onoise_total*1e6
let noise_n_uv = sqrt(noise_n_low_uv^2 + noise_n_high_uv^2)
print noise_n_uv noise_n_low_uv noise_n_high_uv
setplot previous
let gap = abs(real(frequency) - 10e6)
let at10m = gap le vecmin(gap)
let noise_n_10mhz_nv = vecmax(onoise_spectrum*at10m)*1e9
print noise_n_10mhz_nv

* output noise of vbp against vdd
noise v(vbp) vsup dec 50 1k 1meg
set noise_low = "$&onoise_total"
setplot previous
let gap = abs(real(frequency) - 100e3)
let at100k = gap le vecmin(gap)
let noise_p_100khz_nv = vecmax(onoise_spectrum*at100k)*1e9
print noise_p_100khz_nv
noise v(vbp) vsup dec 50 1meg 1g
let noise_p_low_uv = $noise_low*1e6
let noise_p_high_uv = onoise_total*1e6
let noise_p_uv = sqrt(noise_p_low_uv^2 + noise_p_high_uv^2)
print noise_p_uv noise_p_low_uv noise_p_high_uv
setplot previous
let gap = abs(real(frequency) - 10e6)
let at10m = gap le vecmin(gap)
let noise_p_10mhz_nv = vecmax(onoise_spectrum*at10m)*1e9
print noise_p_10mhz_nv

* start-up, supply ramped in 100 ns
* The reference current is checked as well as the outputs, because the output capacitors hold them
* for a while after the reference stops.
save v(vdd) v(vbn) v(vbp) @n.xbias.xn2.nsg13_lv_nmos[ids]
tran 0.1n 3u 0 0.5n
let vsg = (v(vdd) - v(vbp))*1e3
let out_n = abs(v(vbn) - $vbn_op) gt 0.01*$vbn_op
let out_p = abs(vsg - $vsg_op) gt 0.01*$vsg_op
let t_n = vecmax(time*out_n)
let t_p = vecmax(time*out_p)
let n = length(time)
let ref_end = @n.xbias.xn2.nsg13_lv_nmos[ids][n-1]
if ref_end < 0.5*$ref_op
  echo "bias bench error: the reference stayed off after the 100 ns ramp"
  quit 1
end
if abs(ref_end - $ref_op) > 0.01*$ref_op or t_n > 2.9u or t_p > 2.9u
  echo "bias bench error: the reference or a bias did not settle after the 100 ns ramp"
  quit 1
end
echo "100 ns ramp, vbn and vdd - vbp within 1% at $&t_n and $&t_p s"
let startup_ns = (t_n - 100n)*1e9
if t_p > t_n
  let startup_ns = (t_p - 100n)*1e9
end
if startup_ns < 0
  let startup_ns = 0
end
print startup_ns

* start-up, supply ramped in 10 us
alter @vsup[pwl] = [ 0 0 10u $vnom ]
tran 5n 14u 0 10n
let vsg = (v(vdd) - v(vbp))*1e3
let out_n = abs(v(vbn) - $vbn_op) gt 0.01*$vbn_op
let out_p = abs(vsg - $vsg_op) gt 0.01*$vsg_op
let t_n = vecmax(time*out_n)
let t_p = vecmax(time*out_p)
let n = length(time)
let ref_end = @n.xbias.xn2.nsg13_lv_nmos[ids][n-1]
if ref_end < 0.5*$ref_op
  echo "bias bench error: the reference stayed off after the 10 us ramp"
  quit 1
end
if abs(ref_end - $ref_op) > 0.01*$ref_op or t_n > 13.9u or t_p > 13.9u
  echo "bias bench error: the reference or a bias did not settle after the 10 us ramp"
  quit 1
end
echo "10 us ramp, vbn and vdd - vbp within 1% at $&t_n and $&t_p s"
let startup_slow_ns = (t_n - 10u)*1e9
if t_p > t_n
  let startup_slow_ns = (t_p - 10u)*1e9
end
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
