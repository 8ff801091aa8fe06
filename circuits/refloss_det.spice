* refloss_det: reference-loss detector, an RC timer reset on every reference edge

.subckt refloss_det ck refloss vdd vss

* edge pulse generator
* n3 and n4 are ck delayed by three and four inverters. Each reset path is on for about three
* inverter delays after its edge, so either edge discharges the capacitor and a reference
* stuck high or stuck low leaves both paths off. The two long inverters set the pulse width.
xi1n n1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u       $ fast, starts the falling-edge path
xi1p n1 ck vdd vdd sg13_lv_pmos w=0.42u l=0.13u      $ fast, starts the falling-edge path
xi2n n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.5u       $ long gate, most of the pulse width
xi2p n2 n1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xi3n n3 n2 vss vss sg13_lv_nmos w=0.15u l=0.5u       $ long gate, most of the pulse width
xi3p n3 n2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xi4n n4 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u       $ fast, ends the falling-edge path
xi4p n4 n3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u      $ fast, ends the falling-edge path

* reset paths
xsa1 c ck sa vss sg13_lv_nmos w=1u l=0.13u           $ rising edge, discharges c within the pulse
xsa2 sa n3 vss vss sg13_lv_nmos w=1u l=0.13u         $ same as xsa1
xsb1 c n1 sb vss sg13_lv_nmos w=1u l=0.13u           $ falling edge, same strength
xsb2 sb n4 vss vss sg13_lv_nmos w=1u l=0.13u         $ same as xsb1

* timer
* 20 fF of MIM charged through 266 kohm of rhigh reaches the inverter threshold 6.5 ns after a
* reset at tt (the resistor's own capacitance and the switches add about 15 fF to the node). The
* current follows rhigh's corner and its -2300 ppm/K, so this time spreads by almost 3x, from
* bcs hot (fastest) to wcs cold (slowest).
xc1 c vss cap_cmim w=3.6u l=3.6u                     $ about 20 fF, sets the threshold time with xr1
xr1 vdd c vss rhigh w=0.5u l=82u                     $ about 266 kohm, 12 uW from vdd while the reference runs

* threshold and output
xd1n f c vss vss sg13_lv_nmos w=0.3u l=0.13u         $ small gate on the timing node
xd1p f c vdd vdd sg13_lv_pmos w=0.42u l=0.13u        $ small gate on the timing node
xd2n refloss f vss vss sg13_lv_nmos w=0.42u l=0.13u  $ kit cell input plus wire
xd2p refloss f vdd vdd sg13_lv_pmos w=0.84u l=0.13u  $ twice xd2n for equal edges

.ends refloss_det
