# pd_msff: slow static slave

The static slave built from two NOR-type gates (two stacked pMOS on each pull-up) made q fall
315 ps after ck at tt and 430 to 450 ps at ss_1v14_125C, and from a start 10 fs off the decision
point q was still at 77% of vdd half a 600 MHz period after the edge at ss_1v14_125C (scratch
resolution deck, schematic). The stacked pMOS had to charge the output inverter's input.

The slave is now a single node x, set low by s1 through a ck-gated nMOS stack and reset high by
one pMOS driven from o2 through two inverters, with a weak long-gate keeper. The reset needs no
clock device because o2 only falls while ck is high. Clock to q is now 155 ps rising and 335 ps
falling at ss_1v14_125C, and the transistor count dropped from 26 to 22.
