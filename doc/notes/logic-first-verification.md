# The first verification after a ramp looks like A,X,B,X

When a climb ends in a two-value dither (..., L-1, L, L+1, L), the first window with D1 == D3 has a gap
before it and D4 = L-1, which is exactly the three-value pattern around L. Its dither values then give a
centre half a code low. The values are taken again at every verification, and with HYST_LIMIT of 2 or more
the verification that sets lock always follows another one, so the two-value reading wins. Only with
hysteresis off can the replica search start half a code away, which the search window absorbs.
