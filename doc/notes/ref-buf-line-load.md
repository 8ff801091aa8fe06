# ref_buf: line branches sized for their real load

The m_in and r_in branches were sized for 7 fF, the capacitor that the refloss bench put where the
lines should be. Each branch really drives element 1 and tap_buf 0 of its line. With the starved
element we measured 36 fF (charge into m_in over one rising edge, band 0 code 0, tt, scratch deck
with the refloss bench's loads), and with the old sizes r_in rose in 94 ps (10-90%) at tt and
126 ps at ss_1v14_125C. Both lines then start from a slow, corner-dependent edge, which eats into
tap0's timing and the first bin.

The branches are now 4 um nMOS and 9 um pMOS, folded. At that size ref_b became the slow node, so
the input stage went up to 5 um and 12 um, also folded, and folding keeps the drain capacitance
off ref_b and the line inputs. In the refloss bench, which now loads each ref_buf with both lines'
inputs, a tspc_div8 and a bias_gen, r_in rises and falls in these times (schematic, band 0 code 0):

| Corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt_1v20_27C | 31.1 / 29.3 ps | 33.5 / 30.9 ps | 37.0 / 34.8 ps |
| ss_1v14_125C | 39.1 / 37.3 ps | 42.0 / 38.9 ps | 45.6 / 42.9 ps |
| ff_1v26_m40C | 24.9 / 24.0 ps | 27.0 / 25.8 ps | 30.2 / 29.9 ps |

ref_buf draws 126 uW at tt, 500 MHz, with one set of real loads (scratch deck, ref_buf on its own
supply), against 89 uW with the old sizes and a budget of 0.15 mW. Most of the rise is the charge
of the two line inputs, which the old budget did not see.

Note that the element's first inverter is still being sized. When it changes, the refloss bench
prints the new rin_rise and rin_fall, and the branches hold 50 ps at the slow corner up to about
36 fF.
