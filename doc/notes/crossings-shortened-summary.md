# Crossings: signoff shortens a long summary line

The first `make crossings` on the drawn element recorded the bias bench as failed at every crossing,
although each run had exited with 0. The bias bench now prints 68 figures (a pair for each line), and
`signoff sim` prints only the first 30 on its summary line and ends it with "and 38 more". The crossings
script took the line for a failure reason because that last item is not a name=number pair, and the
figures of the rows it judges (startup_ns among them) were not on the line at all.

scripts/crossings.py now reads the hidden figures from the bench's own log (command.log for a command
bench, run.log for a deck), takes the last value printed under each name as signoff does, and leaves
out a name that was printed even once as something other than a number. The run still fails if the
log disagrees with a figure on the summary line, or holds fewer figures than the summary counts. The
four bias runs were then repeated with `python3 scripts/crossings.py --bench bias`.
