# Flow: the bench takes 15.5 minutes, most of it in the detailed router

`signoff sim signoff/dabtap.toml flow` took 931 s of wall time and 2264 s of user time with
NUM_CORES = 4, beside other workers' ngspice runs. The flow's steps took 840 s of it. The detailed
router alone took 563 s, global routing with its timing repair 133 s and the tree with its repair 47 s.
The gate-level lock run, the two timing sessions, power and the reset test add about 90 s.

The router starts with about 1,330 violations, nearly all Metal2 shorts and spacing next to the cells'
pins, and needs five iterations of two to three minutes to reach zero. A core at 25% in place of 35%
(with PLACE_DENSITY 0.5) started with the same count and took as long per iteration (run try2, stopped
after two iterations), so the violations are not congestion. The tracks are on the cells' grid
(0.48 um across, 0.42 um up on Metal1 to Metal5) and the global router's layer adjustment is 0.3.

The timing repair after placement, after the tree and after global routing cannot fix the failing
detector paths (doc/notes/flow-detector-inputs.md), and it spent minutes on them. TNS_END_PERCENT = 5
lets it work on the worst 5% of failing endpoints only. Before that setting the repair at floorplan
ran for more than five minutes without gaining anything, and the first complete run (try1, still with
TNS_END_PERCENT = 5) took 1228 s of wall time, 653 s of it in the router.

Once the detector paths are fixed in the RTL, the repair steps should shrink to seconds. The router
remains the part to work on if the bench must stay under 15 minutes in CI.

In the clean-clone CI run of commit 979bf06, with the detector inputs sampled on the falling edge and
the idle registers clock gated, the bench took 1231 s of wall time beside every other bench of the run,
on an 8-core Intel Xeon at 2.0 GHz.
