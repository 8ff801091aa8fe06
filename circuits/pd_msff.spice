* pd_msff: phase-detector flip-flop, arbiter master and static slave

.subckt pd_msff d ck q vdd vss

* arbiter
* o1 falls when d rises first and o2 when ck does. The two halves are mirror images with d
* and ck swapped, so the decision offset stays near zero without trimming. o2 is released as
* soon as ck falls, o1 only once d is low as well, so a d that falls while ck is high cannot
* flip the decision. The input devices sit at the top of the stacks because with them at the
* bottom the inner node kept a charge that moved the offset with the previous decision.
* The four nMOS set the offset's mismatch spread, the inputs most, so they are wide. The inputs
* load every tap three times over, which is why they stop at 2.1 um. The release devices grew
* with o1 and o2 to keep the release time close to what HC's threshold was set with.
xn1 n1 o2 vss vss sg13_lv_nmos w=1.68u l=0.13u   $ regeneration
xn2 o1 d n1 vss sg13_lv_nmos w=2.1u l=0.13u      $ input, most of the d pin load
xp1 o1 o2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u   $ regeneration
xp2 o1 d p vdd sg13_lv_pmos w=0.84u l=0.13u      $ release of o1, sets the falling-d offset
xn3 n2 o1 vss vss sg13_lv_nmos w=1.68u l=0.13u   $ mirror of xn1
xn4 o2 ck n2 vss sg13_lv_nmos w=2.1u l=0.13u     $ mirror of xn2
xp4 o2 o1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u   $ mirror of xp1
xp5 o2 ck p vdd sg13_lv_pmos w=0.84u l=0.13u     $ mirror of xp2
xp3 p ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u     $ shared by both releases

* buffers
* Equal inverters on o1 and o2 keep the slave's state-dependent load off the arbiter.
xn5 s1 o1 vss vss sg13_lv_nmos w=0.15u l=0.13u   $ smallest load on the arbiter
xp6 s1 o1 vdd vdd sg13_lv_pmos w=0.2u l=0.13u    $ smallest load on the arbiter
xn6 s2 o2 vss vss sg13_lv_nmos w=0.15u l=0.13u   $ identical to the s1 buffer
xp7 s2 o2 vdd vdd sg13_lv_pmos w=0.2u l=0.13u    $ identical to the s1 buffer
xn7 r s2 vss vss sg13_lv_nmos w=0.3u l=0.13u     $ drives the reset device
xp8 r s2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u    $ drives the reset device

* slave
* Set needs ck high because o1 also falls for a d that rises while ck is low. o2 only falls
* while ck is high, so the reset path needs no clock device.
xn8 x s1 foot vss sg13_lv_nmos w=0.6u l=0.13u    $ set, overrides the keeper
xn9 foot ck vss vss sg13_lv_nmos w=0.6u l=0.13u  $ set, clock gate
xp9 x r vdd vdd sg13_lv_pmos w=0.6u l=0.13u      $ reset, overrides the keeper
xn11 x q vss vss sg13_lv_nmos w=0.15u l=0.5u     $ weak keeper
xp11 x q vdd vdd sg13_lv_pmos w=0.15u l=0.5u     $ weak keeper

* output
xn10 q x vss vss sg13_lv_nmos w=0.42u l=0.13u    $ kit buffer input plus 5 fF of wire
xp10 q x vdd vdd sg13_lv_pmos w=0.84u l=0.13u    $ twice xn10 for equal edges

.ends pd_msff
