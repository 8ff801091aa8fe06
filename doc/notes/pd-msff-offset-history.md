# pd_msff: offset that depended on the previous decision

With the arbiter's input devices at the bottom of the nMOS stacks, the offset was -1.7 ps after
a 0 and +0.2 ps after a 1 at tt (-2.7 ps and +0.4 ps at ss_1v14_125C, scratch offset deck,
schematic). The node between the two stacked devices is recharged through a source follower
after each release and is still creeping up when the next edge arrives, and which side was
recharged last depends on the previous decision. A bang-bang loop sees this as hysteresis.

The input devices now sit at the top of the stacks, next to o1 and o2. The inner node is then
held at ground by the cross-coupled device while the arbiter waits, whatever happened before.
The difference between the two histories dropped below 0.1 ps at tt and ff and to 0.4 ps at
ss_1v14_125C at -40 C.
