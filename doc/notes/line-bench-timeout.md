# Line bench stopped at the slow corner, cold

In the CI run the line bench at ss_1v14_125C, -40 C wrote its sweep and supply decks by about 15 minutes
and printed nothing more. We found no hang. Pinned to one core, as signoff gives each run one core, the
same bench finished in 10.5 minutes with 626 s of CPU. The band ends took 1.8 minutes, the 64-code
sweep 8.2 minutes and the last three decks 30 s together. Its [[bench]] allows 15 minutes, and signoff
stops a run that long after it starts. The time-out message mentions patience = 3, which would triple
the limit, but our configuration sets no patience. The bench ran its decks on three threads, which on
one core only share it. On the CI machine, which is slower and was shared with the other runs, the run
reached its last decks at the limit and was stopped there.

File times make a run look longer than it was. Signoff writes header.spice, cells.spice and the .cmd
file before the run waits for a core, so the first file can be far older than the run's start. With
`-j 1`, a refloss run at ff_1v26_m40C that took 15 s showed 29 s between its first and last files.
scripts/bench_times.py now starts the clock when the run's log is created and prints the wait apart.

The sweep moved to `make line-sweep`. The bench now runs its decks one after another and measures the
band ends in two decks: band 3 code 63 first, then the other seven with the stop sized from it. A run
takes 52 to 107 s of CPU here (ss_1v14_125C at -40 C is the longest). At that point every band end
agrees with the old bench to 0.01 ps, and the nine runs give the line figures of the CI run.
