# Planted band-switch fault crashed the model bench

The model bench ran the 500 MHz warm-start case beside the 400 MHz cold start, and the cocotb runner
worked out the warm-start preset even when no warm case was asked for. With the second band switch
planted open, the line at ff cannot hold 500 MHz eight codes above a preset, so setting up the warm case
stopped the bench and the fault was judged a crash rather than a catch. The model bench now runs the
cold start alone, the runner works out the preset only for a warm case, and a run with no lock prints
the run's length as its lock time, so the row fails as it should.
