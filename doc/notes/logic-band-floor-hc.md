# Moving down a band can land above 4T/3

With 46% overlap between bands, the move from band 1 code 2 down to band 0 code 61 lengthens the line by
about half a nanosecond. When the band-change case first stepped the reference to 560 MHz, band 0 code 61
(2.42 ns on the synthetic line) was 1.36 T, above the HC threshold of 4T/3, so HC restarted the sweep from
band 0 code 0 instead of the code walking down. The loop still locked at the right point, about a hundred
updates later. We keep the move to code 61 because HC catches the case. The case now steps to four line
LSBs below band 1's floor (543 MHz on the synthetic line), where the code walks down.
