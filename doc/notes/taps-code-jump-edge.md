# Replica search: the edge after a code jump

The taps and ripple benches find the 400 MHz codes in one transient, altering the code levels between
edges and reading the next edge through the line. At ss_1v14_125C, with the first starved element
(starving nMOS 16/0.5 from a single bias), the first rising edge after a jump from code 0 to about
code 14 read 35 to 40 ps short, about 1.5% of the line, while the edges after it agreed with the
neighbouring words. In some mismatch samples the search then settled four words low, and the line ran
34 ps long at the word it chose. The benches now let one edge pass unmeasured after any change of more
than eight words (a coarse step of every element) or of band, which costs a period each time. Changes
of one or two words showed no such edge.

The delay also creeps by 0.5 to 1 ps a period for the first few tens of ns after the operating point
(tt and ff, the element with both sides starved), while the bias filter settles. The search takes its
words inside that creep, so the chosen word can sit a word or two from the one a settled line would
take. The spacing error is a ratio and hardly moves with it.
