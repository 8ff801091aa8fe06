# Supply sensitivity of the line

The line delay moves by 1.28 to 2.02 % for 1 % of supply, against the 1.2 %/% target. It is worst at
ss -40 C. The element's ports have no bias input, so light starving from a supply-independent bias
would need a port. We tried to let the switch resistance compensate by lengthening the switches
(0.4 um), hoping that a higher supply would make the bank look larger. It went the wrong way
(1.67 to 1.79 %/% at tt), because the faster `mid` edge hides more of the capacitance behind the
switches than the stronger gate drive recovers. One filtered rail shared by both lines stays open, and
the ripple bench will show what the miss costs.

The element is now starved on both edges of mid from bias_gen, which brought every corner and
temperature within the budget (doc/notes/element-starving.md).
