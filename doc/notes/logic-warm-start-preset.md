# Warm start through the registers came up cold

A warm start written through the register port (CONTROL with enable low, then PRESET, then CONTROL with
enable and warm start) left the master at band 0 code 0 in TRACK. The idle sequencer loaded its start
values on every clock while enable was low, and on the edge that wrote the final CONTROL it still saw the
old warm-start bit, so it loaded band 0 code 0. We now load the start values again on the edge that
leaves idle, which takes the preset that is in force then. The case band_change_while_locked of the logic
bench boots this way.
