# lock stayed high on the update of a restart

With one forced hc_q = 1 while locked at 500 MHz, the master restarted at band 0 code 0 in SWEEP, but
lock and rep_valid stayed high for that update. The dither block clears its lock on the next edge, after
it has seen the new state. A band-down move kept lock high the same way. lock is now gated with TRACK and
with the band of the last verification, and rep_valid is gated with lock, so both fall on the update that
shows the new codes. The case flags_drop_on_restart checks both moves.
