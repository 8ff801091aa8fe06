# Tap spacing mismatch

A first mismatch run (kit mismatch libraries, tt) spread the tap spacings by 3.1%. Most of it was
systematic, because the last spacing came out 7% short when element 8 drove no next element, so a
dummy gate load now sits on `n8`. Switching the mismatch on one device at a time (9 seeds each) showed
that tap_buf's input nMOS (0.5 / 0.13) gave 1.4% sigma, the second inverter's pMOS 1.0% and xn1 0.7%.
We moved the tap_buf input nMOS to 1.2 / 0.26 and the second inverter's pMOS to 5.0 / 0.16, which
brought the estimate to 1.05% at tt and 1.24% at ss.
