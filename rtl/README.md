# dabtap_ctrl

The logic of dabtap, one module a file, with dabtap_ctrl on top. Its register map, flags and re-trim
rules are in the datasheet (doc/datasheet.md, Registers).

| File | Module |
|---|---|
| dabtap_ctrl.sv | top: synchronisers, registers, sequencer, dither detection, replica selection, output gating |
| dabtap_sync.sv | two-stage synchroniser for the reset release and the reference-loss flag |
| dabtap_regs.sv | register block |
| dabtap_seq.sv | band sweep and tracking of the master code |
| dabtap_acc.sv | 6-bit code accumulator |
| dabtap_dither.sv | dither detection (D1 == D3), lock and loss of lock |
| dabtap_replica.sv | replica search, hold, tracking and re-trims |
| dabtap_rep_code.sv | the replica code word from r (k elements at c + 1) |
| dabtap_clock_gate.sv | clock gate (latch open while clk is low, AND with clk) for registers that hold still |
