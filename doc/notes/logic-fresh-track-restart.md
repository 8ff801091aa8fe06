# A frequency step before the first lock ended in cal_fail

A cold start at 400 MHz was lost for 300 ns at band 1 code 22, before its first lock, and came back at
500 MHz. The line was then 1.16 T, so the fresh TRACK read three "too long" in a row and went back to SWEEP
at code 21. SWEEP ignores "too long", so it climbed until HC fired at code 40 and cal_fail stayed set with
the reference in range. A fresh TRACK now restarts from band 0 code 0 after three "too long", as the HC
path does. The same happened when the walk reached a band floor first (band 1 code 3, back at 560 MHz), so
that path restarts too. The case frequency_step_before_lock runs both returns.
