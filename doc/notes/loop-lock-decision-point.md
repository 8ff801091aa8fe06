# Master lock judged from the detector's decision point

The step run at tt_1v20_27C with the starved element read locked = 0 although the loop dithered
between codes 38 and 39 as the settling run had. Over the last four updates the master line was 0.5 and
17.8 ps longer than T, and the line LSB at that code was 17.3 ps, so the worst code sat 0.5 ps past the
one-LSB window about T. The PD's own offset at that corner was -3.6 ps against the line (pd deck of the
same bench), which moves the point the loop dithers about to T + 3.6 ps. A loop that brackets that point
can have one code up to an LSB plus the offset away from T.

The check now takes the master's error from the decision point, (line delay - T) + off_pd, and
still asks for one line LSB, as well as T/4 of T against a harmonic lock. The offset itself is held to
+-5 ps by row pd_offset. A unit test with a known dither and an offset of -4 ps passes, and the same
dither with +4 ps fails. The step run was not repeated before the CI run.
