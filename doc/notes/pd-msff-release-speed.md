# pd_msff: slow release moved the false-lock check

HC compares master tap3 with tap0 and must read 1 only for D > 4T/3. Near that point tap3 rises
just after tap0 falls, and it can only win if the arbiter has released the node that ck pulled
low. In the first arbiter the release went through two 0.3 um pMOS in series and took about 130
ps, which moved the HC threshold by 134 ps of tap3 time at 600 MHz, tt (periodic scratch deck,
schematic). That is 0.36 ns of line delay and puts the threshold above 3T/2, so the check would
miss the harmonic region it exists for.

Two changes fixed it. The ck side now releases on ck alone (the d side still waits for both
inputs low, so a d that falls while ck is high cannot flip a decision), and the release devices
were widened while the cross-coupled devices went down to 0.42 um to take load off o1 and o2.
The threshold shift is now -44 ps at tt, -64 ps at ss_1v14_125C and -69 ps at its -40 C end,
which places the HC threshold between T and 4T/3 with room on both sides.
