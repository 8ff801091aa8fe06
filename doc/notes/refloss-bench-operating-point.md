# refloss bench: no operating point at the slow corner, cold

With the line inputs, the divider and bias_gen added, the refloss deck found no operating point at
ss_1v14_125C, -40 C. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and
every node came back as nan. The other eight corner and temperature runs started normally.

Cutting the deck down did not point at one block. The failure came and went as we removed
elements, the divider or the tap loads, and it stayed with fixed bias voltages in place of
bias_gen, with every bank switch on, and with the old ref_buf sizes. A single element, bias_gen
alone and ref_buf with one element all converged. The retime bench met the same stop once it drove
its line through ref_buf (retime-operating-point.md).

The deck now sets rshunt=1e12, as the retime bench does, which puts 1 Tohm from every node to
ground and draws about a picoampere a node. With it the run converges (detect_ns 10.89 ns, margin
8.43). At tt_1v20_27C, 27 C, the deck gives the same figures with and without it to four digits.
