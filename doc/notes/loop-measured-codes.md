# Lock codes from the measured line

The bit model built from code 0 and the six single bits put the locks one to three codes away from the
line's own crossings, and it set both detector offsets to zero. At tt the model locked at band 0 code 48
for 500 MHz where the line crosses at code 50, because each single-bit weight is measured with the rest of
the bank off and the six add up to 114 ps more than the line's code 63 in band 0.

The fit (benches/linefit.py) now measures, after the band ends and single bits, five codes around each
of the 400, 500 and 600 MHz locks in the band the sequencer locks in, and measures once more if the
crossing falls outside them. These runs use the lock's own period, so the low pulse is as long as in the
loop. The model returns the measured delay at every measured code. Between two measured codes it adds to
the bit model a correction blended linearly from theirs, and beyond the outermost one it adds that code's
correction. Joining only the nearest measured code would step the curve down halfway between two
measured codes, by as much as 165 ps in band 0 at ss (codes 47 to 48, between the single bit 32 and
code 63). The offsets come from the pd_msff
bench at the same corner.

| Corner | PD, MON offset (ps) | f (MHz) | Band | Line crossing | Model lock | Bit model alone | Best r | Error at best r (ps) | r at MON | Error at r at MON (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27C | -11.50, -11.50 | 400 | 1 | 32 | 32 | 31 | 245 | 1.08 | 249 | 11.38 |
| | | 500 | 0 | 50 | 50 | 48 | 394 | 0.68 | 398 | 11.02 |
| | | 600 | 0 | 34 | 34 | 34 | 266 | -1.07 | 271 | 12.44 |
| ss_1v14_125C | -15.03, -15.03 | 400 | 0 | 30 | 30 | 29 | 235 | 0.73 | 238 | 15.21 |
| | | 500 | 0 | 17 | 17 | 17 | 131 | -1.04 | 134 | 14.59 |
| | | 600 | 0 | 9 | 9 | 9 | 67 | 1.98 | 69 | 13.01 |
| ff_1v26_m40C | -8.74, -8.74 | 400 | 3 | 32 | 32 | 31 | 247 | 0.40 | 254 | 9.19 |
| | | 500 | 2 | 33 | 33 | 32 | 252 | -0.22 | 259 | 9.43 |
| | | 600 | 1 | 37 | 37 | 37 | 290 | -0.10 | 296 | 9.26 |

The figures come from the model bench (`signoff sim signoff/dabtap.toml model`) at each corner on the
schematic netlist, tabulated by `benches/linefit.py RUN --corner X --params PARAMS`. The line crossing is
the lowest measured code at or above T minus the PD offset whose code below is measured and short of it.
"r at MON" is the replica word nearest to T minus the MON offset, which is where the monitor turns and
the logic holds the replica. Because both offsets are negative, the replica sits 9 to 15 ps long in the
model, which is the offset itself and no fault of the fit.

One fit takes 45 line points and 258 to 269 s of CPU, of which the 32 bit runs at a 10 ns period take
about 220 s.

What is left is the bit model's own step down at the major carry, away from the windows: band 0 goes
down by 15.8 ps from code 31 to 32 at tt and by 8.6 ps at ff, because code 31 adds five separately
measured weights. No lock at 400, 500 or 600 MHz falls there at any corner. Measuring code 31 in every
band would remove it for four more points.
