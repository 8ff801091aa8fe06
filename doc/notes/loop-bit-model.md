# Lock code from the bit model

The loop bench fits the model with the line's delay at code 0 and at each single bit. At tt the single-bit
weights of band 0 add up to 114 ps more than the line's own code 63, because the middle node's slew grows
with its load, so the model put the 500 MHz lock a few codes away from the line's and the warm start and
the settling comparison would have been off. The bench now measures the band around the model's lock code
and shifts that band's d0 so that the model crosses T at the measured code. Eleven extra line points cost
about 30 s a corner.
