# pd_msff: a lone release device broke the symmetry

The first version with the ck-side release on ck alone used a single pMOS there, against two
stacked ones on the d side. The offset went to -7.6 ps at tt and -9 ps at ss_1v14_125C, -40 C
(scratch offset deck, schematic), and resizing the single device hardly moved it. The cause is
the gate-drain coupling of the release devices when d and ck rise: the d-side device kicked o1
up by more than the smaller ck-side device kicked o2.

The two releases now mirror each other with one pMOS each from o1 and o2 (gates d and ck) to a
shared node, and one ck-gated pMOS from that node to vdd. The kicks are equal again and the
offset returned to below 0.4 ps.
