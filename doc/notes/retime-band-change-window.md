# Band change that left the line at twice the period

The first retime bench sequence changed band in its third update and returned to the operating point
in the fourth. At ss_1v14_125C and 600 MHz the only band that reaches the period is band 0, and band 1
at code 0 put the line at 3.0 ns. The fourth update was then loaded while each element took 373 ps and
the pulses shrank along the line (tap8 was high for 335 ps), so the windows closed before the code
moved and the bench printed an after margin of -321 ps. The loop never runs the replica that far above
the period, so this was the bench's fault and not the block's. The band change is now the last update,
and every update after the warm start must begin with the line within 8% of the period, or the bench
fails.
