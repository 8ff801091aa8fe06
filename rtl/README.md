# dabtap_ctrl registers

| Address | Register | Access | Fields | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read/write | [0] enable, [1] hyst_en, [2] warm start | parameters ENABLE, HYST_EN, WARM_START (1, 1, 0) |
| 0x1 | HYST_LIMIT | read/write | [2:0] verifications for lock and updates without the pattern for lol (0 counts as 1) | parameter HYST_LIMIT (3) |
| 0x2 | PRESET | read/write | [5:0] code, [9:8] band, taken by a warm start when enable rises | parameters PRESET_CODE, PRESET_BAND (0, 0) |
| 0x3 | OVERRIDE | read/write | [8:0] r, [13:12] band, [15] enable (holds rep_valid low) | 0 |
| 0x4 | RETRIM | read/write | [15:0] updates between replica re-trims, 0 turns them off | parameter RETRIM (256) |
| 0x8 | STATUS | read, clears | [0] lock, [1] rep_valid, [2] lol, [3] refloss seen, [4] cal_fail, [5] search failed, [7:6] master band, [13:8] master code, [15:14] sequencer state (0 idle, 1 sweep, 2 track, 3 fail). Every clock edge with this address and reg_we low is a read and clears lol and refloss seen. | 0 |
| 0x9 | REPLICA | read | [8:0] r, [10:9] replica band, [13:11] replica state (0 follow, 1 wait, 2 search, 3 check, 4 held), [14] monitor sign at r | 0 (warm start: 8 x PRESET_CODE in PRESET_BAND) |
| 0xA | DITHER | read | [5:0] A (lowest code of the pattern), [11:6] B (highest), [13:12] band | 0 |
| others | | read | 0 | |
