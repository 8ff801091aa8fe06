# Model codes against the transistors, attempt 2

After attempt 1 the model and loop benches move the line fit onto the loop's own taps. The edge deck
(benches/edgechar.py) runs both lines at the lock code with ref_buf driving them and the detectors and
loads of dabtap_top on their taps, and the fit is shifted by the difference between that tap0-to-tap8
delay and the line bench's. The offsets are then the detectors' at their pins. The shift came out at
-8.42 ps at tt_1v20_27C and -7.78 ps at ff_1v26_m40C, the tap skew that the pd deck gives (8.07 and
6.10 ps) plus about 1 ps, so the threshold moves by almost exactly what the delays do. The codes did not change at tt and ff,
and r moved from 134 to 133 at ss, one code from the transistors' 132.

| Corner | Model, settling run | Transistors | Replica error at the settling run's r, model | Same, step run on transistors |
|---|---|---|---|---|
| tt_1v20_27C | dither 49/50, r = 398 | dither 49/50, r = 396 (full run) | 2.60 ps | 8.82 ps |
| ss_1v14_125C | dither 16/17, r = 133 | dither 16/17, r = 132 (full run) | 3.39 ps | 7.93 ps |
| ff_1v26_m40C | dither 32/33, r = 259 | dither 31/32, r = 256 (full run) | 1.64 ps | 7.16 ps |

Runs: `signoff sim signoff/dabtap.toml loop` at each corner, schematic, after the change; the full runs
are those of attempt 1.

With both errors now taken between the same taps, the replica on transistors reads 4.5 to 6 ps longer
than the model at the same r, and the master about 8 ps longer at ff. The edge deck sets the codes from
ideal sources and holds them, while in the loop logic_io and rep_retime drive them and the master's
code changes every update. At ss_1v14_125C the edge deck showed that the line's delay still creeps
by a few tenths of a ps a cycle twelve cycles after start-up, so a bank bit that has just switched may
well leave the line several ps off its steady delay for a few cycles. That is the next thing to
measure: the line delay over the cycles after a code change, in the loop's surroundings.

The shift stays, because it puts the model's replica error on the same taps as the transistors'. The
row model-codes in signoff/pending stays open.
