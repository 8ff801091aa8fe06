* refloss_det: reference-loss detector, an RC timer reset on every reference edge

.subckt refloss_det ck refloss vdd vss

* edge pulse generator
* n3 and n4 are ck delayed by three and four inverters. Each reset path is on for about three
* inverter delays after its edge, so either edge discharges the capacitor and a reference
* stuck high or stuck low leaves both paths off. The two long inverters set the pulse width.
xi1n n1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p n1 ck vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xi2n n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.5u      $ long gate, most of the pulse width
xi2p n2 n1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xi3n n3 n2 vss vss sg13_lv_nmos w=0.15u l=0.5u      $ long gate, most of the pulse width
xi3p n3 n2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xi4n n4 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi4p n4 n3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u

* reset paths
xsa1 c ck sa vss sg13_lv_nmos w=1u l=0.13u          $ rising edge, discharges c within the pulse
xsa2 sa n3 vss vss sg13_lv_nmos w=1u l=0.13u
xsb1 c n1 sb vss sg13_lv_nmos w=1u l=0.13u          $ falling edge, same strength
xsb2 sb n4 vss vss sg13_lv_nmos w=1u l=0.13u

* timer
* About 20 fF of MIM with about 300 kohm of rhigh gives 6.7 ns to threshold at tt. The
* charging current follows rhigh's corner and its -2300 ppm/K, so the threshold time spreads
* by almost 3x, from bcs hot (fastest) to wcs cold (slowest).
xc1 c vss cap_cmim w=3.6u l=3.6u
xr1 vdd c vss rhigh w=0.5u l=82u

* threshold and output
xd1n f c vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1p f c vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xd2n refloss f vss vss sg13_lv_nmos w=0.42u l=0.13u  $ kit cell input plus wire
xd2p refloss f vdd vdd sg13_lv_pmos w=0.84u l=0.13u

.ends refloss_det
