# retime bench: no operating point at the slow corner, cold

The retime bench drives the replica line through ref_buf, with the master line's input, the divider and
the loss detector on ref_buf's other branches and one bias_gen for the elements. At ss, -40 C (first
seen at ss_1v14_125C at -40 C, and again at the crossing ss_1v14_m40C_wcs) its operating point fails:
Newton, gmin stepping and source stepping give up, and the transient operating point stops with
"timestep too small, trouble with node refin". tt_1v20_27C, ss_1v14_125C and ff_1v26_m40C converge
with the default options.

The cause is the nodes between two devices that are both off at the operating point: the middle nodes
of rep_retime's clocked inverters (xc*.mid_n near 0.85 V and mid_p near 0.075 V in the shunted
solution), the window gate's stack, and the dynamic nodes of tspc_div8. Only leakage defines them, and
at -40 C in the slow corner it is too small for Newton. With `rshunt=1e12` a search converges by gmin
stepping in about 25 s, and then the shunt, not the leakage, sets those nodes. Nodesets from that
solution did not help, since the deck's own Newton iterations without the shunt went NaN again.
An earlier try of the whole deck with rshunt failed at tt 27 C (table below), and a pseudo-transient
from zero (ngspice's `optran`) ran for many minutes without an answer.

| Options on the whole deck (earlier circuit) | tt 27 C | ss 125 C | ss -40 C | ff -40 C |
|---|---|---|---|---|
| default | converges | converges | fails | converges |
| rshunt=1e12 | fails | converges | converges | converges |
| optran 0 0 0 1n 2u 0 | converges | converges | converges | fails |

The bench now searches the operating point once in a run of its own (benches/oppoint.py), plain first
and with `rshunt=1e12` only if that fails, with ngspice's pseudo-transient cut short and refused. A
plain solution goes to the deck as nodesets, so the deck finds its own operating point as before. A
solution that needed the shunt goes to the deck as `.ic` on every node. The transient then starts from
it without the shunt, and the nodes held by the shunt are driven by their clocked devices within the
first reference cycles, long before the first code update.

At ss_1v14_125C the plain search converges, and the mended bench gives the figures of the clean-clone
CI run of commit 376d83e (margins 348.1 and 241.2 ps, no wrong code), from `signoff sim
signoff/dabtap.toml retime --corner ss_1v14_125C` on commit e7b95e9 with the mend (drawn element,
230 s of CPU).

ngspice exits with 0 after an aborted transient, so the bench reads its log for errors as the pd bench
does.
