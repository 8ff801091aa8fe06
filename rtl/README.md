# dabtap_ctrl registers

The register port is synchronous to clk_div8. A write takes effect on the edge that samples reg_we, and
read data follows the address by one clock. The port works while the reference runs.

| Address | Register | Access | Fields | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | [0] enable, [1] hyst_en, [2] warm start | parameters ENABLE, HYST_EN, WARM_START (1, 1, 0) |
| 0x1 | HYST_LIMIT | read/write | [2:0] verifications in a row for lock (0 counts as 1, and so does hyst_en = 0). lol follows HYST_LIMIT + 1 updates in a row without the pattern. | parameter HYST_LIMIT (3) |
| 0x2 | PRESET | read/write | [5:0] code, [9:8] band, taken by a warm start when enable rises | parameters PRESET_CODE, PRESET_BAND (0, 0) |
| 0x3 | OVERRIDE | read/write | [8:0] r, [13:12] band, [15] enable (holds rep_valid low) | 0 |
| 0x4 | RETRIM | read/write | [15:0] updates between periodic replica re-trims, 0 turns them off | parameter RETRIM (256) |
| 0x8 | STATUS | read, clears | [0] lock, [1] rep_valid, [2] lol, [3] refloss seen, [4] cal_fail, [5] search failed, [7:6] master band, [13:8] master code, [15:14] sequencer state (0 idle, 1 sweep, 2 track, 3 fail). Every clock edge with this address and reg_we low is a read and clears lol and refloss seen. | 0 |
| 0x9 | REPLICA | read | [8:0] r, [10:9] replica band, [13:11] replica state (0 follow, 1 wait, 2 search, 3 check, 4 held), [14] monitor sign at r | 0 (warm start: 8 x PRESET_CODE in PRESET_BAND) |
| 0xA | DITHER | read | [5:0] A (lowest code of the pattern), [11:6] B (highest), [13:12] band | 0 |
| others | | read | 0 | |

## Flags

| Flag | Set | Cleared |
|---|---|---|
| lock | HYST_LIMIT verifications in a row (D1 == D3) in TRACK | at once by refloss, on the update that restarts the sweep, moves the master's band or enters cal_fail, and by lol |
| rep_valid | replica held at its crossing while lock is high | with lock, on a master band move, and while a search or re-trim probes |
| lol | lock lost after HYST_LIMIT + 1 updates in a row without the pattern | a STATUS read or enable = 0 |
| cal_fail | HC in SWEEP, the sweep or a "too short" at band 3 code 63, or "too long" at band 0 code 0 in a TRACK that has locked or came from a warm start | reset only. enable = 0 does not clear it, and the codes stay frozen until rst_n. |

We count lol from HYST_LIMIT + 1 because a three-value dither (A, X, B, X) verifies only at every other
update. With HYST_LIMIT = 1 a count of HYST_LIMIT would lose lock on a healthy three-value pattern.

## Replica re-trims

A held r is moved only by a stepping check, which reads the monitor at r and walks one element LSB at a
time until the sign changes. A check starts every RETRIM updates, when the master's code averaged over 16
updates has moved by one code since the hold, and 64 updates after any check that moved r. The last rule
ends a drift with a check made after the drift has stopped. With RETRIM = 0 only the last two remain.
rep_valid is low while a check runs.

A warm start writes CONTROL with enable low, then PRESET, then CONTROL with enable and warm start. Any
preset code is allowed. The band-edge tests are inequalities, so a preset below code 2 or above 61 climbs
back into range or leaves the band at its first decision that points outward.
