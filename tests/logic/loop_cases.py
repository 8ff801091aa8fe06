"""Closed-loop cases for dabtap_ctrl around the behavioural model."""

import dataclasses

import cocotb

from loop_env import (A_CONTROL, A_DITHER, A_HYST, A_OVERRIDE, A_PRESET, A_REPLICA, A_RETRIM, A_STATUS,
                      LoopBench, record_figures)
from model import encode_replica_word, lock_code, master_delay, replica_delay, settling_updates
from model.cosim import warm_parameters

LOCK_TIME_LIMIT_NS = 12_000
HYST_LIMIT = 3
CONTROL_RUN = 0b011
CONTROL_WARM = 0b111

CASES = [
    "cold_start_400",
    "cold_start_500",
    "cold_start_600",
    "warm_start_500",
    "cal_fail_at_1p1_period",
    "ramp_never_locks",
    "three_value_dither_locks",
    "held_replica_1000_updates",
    "refloss_same_frequency",
    "refloss_400_to_600",
    "refloss_500_to_450",
    "noisy_sweep_400",
    "band_change_while_locked",
    "search_window_exhausted",
    "warm_start_wrong_multiple",
    "registers_and_override",
]


# helpers
def locked_and_valid(rec):
    return rec.lock and rec.rep_valid


def check_locked_at_period(bench, label):
    last = bench.records[-1]
    bench.check(last.lock and last.rep_valid, f"{label}: lock {last.lock} rep_valid {last.rep_valid} at the end")
    line_lsb = bench.params.w_s[last.band][0]
    error = bench.master_error()
    bench.check(abs(error) <= line_lsb + abs(bench.params.off_pd_s) + 1e-15,
                f"{label}: master line {error * 1e12:.1f} ps from T at band {last.band} code {last.code}")
    bench.check_replica(label)


def check_never_locked_long(bench, label, start=None):
    """No lock while the line is more than 4T/3 (a harmonic)."""
    begin = bench.release_index if start is None else start
    for rec in bench.records[begin:]:
        if rec.lock and master_delay(bench.params, rec.band, rec.code) > 4 / 3 * rec.period:
            bench.check(False, f"{label}: lock at update {rec.index} with the line at "
                               f"{master_delay(bench.params, rec.band, rec.code) / rec.period:.2f} T")
            return


async def warm_start_by_registers(bench, band, code):
    await bench.write(A_CONTROL, 0)
    await bench.write(A_PRESET, (band << 8) | code)
    await bench.write(A_CONTROL, CONTROL_WARM)


async def run_to_lock(bench, label, limit=2000):
    done = await bench.until(locked_and_valid, limit)
    bench.check(done is not None, f"{label}: no lock with rep_valid within {limit} updates")
    return done


async def cold_start(dut, frequency, seed, name, limit=2000):
    bench = LoopBench(dut, frequency, seed=seed, name=name)
    await bench.start()
    await run_to_lock(bench, name, limit)
    await bench.updates(20)
    check_locked_at_period(bench, name)
    return bench


# cold and warm starts
@cocotb.test()
async def cold_start_400(dut):
    bench = await cold_start(dut, 400e6, seed=11, name="cold_start_400")
    lock_ns = bench.lock_time_ns()
    bench.check(lock_ns is not None and lock_ns < LOCK_TIME_LIMIT_NS,
                f"lock time {lock_ns} ns at 400 MHz (limit {LOCK_TIME_LIMIT_NS} ns)")
    error, best = bench.replica_error()
    done = bench.first(locked_and_valid)
    record_figures(lock_time_us=None if lock_ns is None else lock_ns / 1000,
                   run_us=(bench.records[-1].time_ns - bench.release_ns) / 1000,
                   lock_updates=None if done is None else done.index - bench.release_index,
                   replica_error_ps=error * 1e12,
                   replica_best_error_ps=best * 1e12)
    bench.finish()


@cocotb.test()
async def cold_start_500(dut):
    bench = await cold_start(dut, 500e6, seed=12, name="cold_start_500")

    # the dither values read back as A = min and B = max of the pattern
    dither = await bench.read(A_DITHER)
    codes = {rec.code for rec in bench.records[-6:]}
    bench.check((dither & 0x3F, (dither >> 6) & 0x3F) == (min(codes), max(codes)),
                f"dither register A={dither & 0x3F} B={(dither >> 6) & 0x3F}, codes seen {sorted(codes)}")
    bench.finish()


@cocotb.test()
async def cold_start_600(dut):
    bench = await cold_start(dut, 600e6, seed=13, name="cold_start_600")
    bench.finish()


@cocotb.test()
async def warm_start_500(dut):
    """Built with WARM_START and a preset eight codes below the 500 MHz lock: the phase step."""
    bench = LoopBench(dut, 500e6, seed=14, name="warm_start_500")
    preset = warm_parameters(bench.params)
    band, code = preset["PRESET_BAND"], preset["PRESET_CODE"]
    await bench.start()
    first = bench.records[bench.release_index]
    bench.check((first.band, first.code) == (band, code),
                f"warm start left reset at band {first.band} code {first.code}, expected {band} {code}")
    bench.check((first.rb, first.r) == (band, 8 * code),
                f"replica left reset at band {first.rb} r={first.r}, expected r={8 * code}")
    await run_to_lock(bench, "warm start", 400)
    await bench.updates(20)
    check_locked_at_period(bench, "warm start")

    codes = [rec.code for rec in bench.after_release()]
    final = codes[-8:]
    settled = settling_updates(codes, min(final), max(final))
    bench.check(settled is not None and settled <= 8 + 4,
                f"code settled after {settled} updates for an eight-code step")
    period_ns = 8 * bench.model.period * 1e9
    record_figures(settle_updates=settled, settle_ns=None if settled is None else settled * period_ns,
                   warm_lock_time_ns=bench.lock_time_ns(), warm_codes=codes)
    bench.finish()


@cocotb.test()
async def cal_fail_at_1p1_period(dut):
    """D(0,0) = 1.1 T: the sweep meets HC before any "too short", so calibration fails."""
    probe = LoopBench(dut, 500e6, name="cal_fail_at_1p1_period")
    period = master_delay(probe.params, 0, 0) / 1.1
    bench = LoopBench(dut, 1 / period, seed=15, name="cal_fail_at_1p1_period")
    await bench.start()
    failed = await bench.until(lambda rec: rec.cal_fail, 500)
    bench.check(failed is not None, "no cal_fail within 500 updates")
    await bench.updates(50)
    after = [rec for rec in bench.records if failed and rec.index >= failed.index]
    bench.check(len({(rec.band, rec.code) for rec in after}) == 1, "codes moved after cal_fail")
    bench.check(all(rec.cal_fail for rec in after), "cal_fail fell without a reset")
    bench.check(not any(rec.lock or rec.rep_valid for rec in bench.after_release()),
                "lock or rep_valid rose on a reference the line cannot reach")
    status = await bench.read(A_STATUS)
    bench.check(status & 0x10, f"STATUS cal_fail bit clear ({status:#06x})")
    bench.finish()


# dither patterns, open loop on pd_q
@cocotb.test()
async def ramp_never_locks(dut):
    """A ramp of 20 codes up and 20 down (longer than HYST_LIMIT + 3) in TRACK never sets lock."""
    bench = LoopBench(dut, 500e6, seed=16, name="ramp_never_locks")
    await bench.start()
    await warm_start_by_registers(bench, 0, 10)
    begin = len(bench.records)
    bench.decide = lambda b, rec: {"pd_q": 1, "hc_q": 0}
    await bench.updates(20)
    bench.decide = lambda b, rec: {"pd_q": 0, "hc_q": 0}
    await bench.updates(20)
    ramp = bench.records[begin:]
    span = max(rec.code for rec in ramp) - min(rec.code for rec in ramp)
    bench.check(span >= HYST_LIMIT + 3 + 10, f"ramp spanned only {span} codes")
    bench.check(not any(rec.lock for rec in ramp), "lock rose during a ramp")

    # a two-value pattern right after the ramp locks at its third verification
    centre = min(rec.code for rec in ramp[-3:])
    bench.decide = lambda b, rec: {"pd_q": int(rec.code <= centre), "hc_q": 0}
    locked = await bench.until(lambda rec: rec.lock, 40)
    bench.check(locked is not None, "two-value pattern after the ramp did not lock")
    bench.finish()


@cocotb.test()
async def three_value_dither_locks(dut):
    """A pure A,X,B,X pattern locks, and the dither values and search start use its centre X."""
    bench = LoopBench(dut, 500e6, seed=17, name="three_value_dither_locks")
    centre = lock_code(bench.params, 0, 2e-9)
    await bench.start()
    await warm_start_by_registers(bench, 0, centre - 12)
    begin = len(bench.records)

    def axbx(b, rec):
        previous = b.records[-2].code if len(b.records) > 1 else rec.code
        if rec.code == centre:
            return {"pd_q": int(previous < centre), "hc_q": 0}
        return {"pd_q": int(rec.code < centre), "hc_q": 0}

    bench.decide = axbx
    locked = await bench.until(lambda rec: rec.lock, 60)
    bench.check(locked is not None, "A,X,B,X did not lock")
    pattern = bench.records[begin:]
    bench.check({rec.code for rec in pattern[-8:]} == {centre - 1, centre, centre + 1},
                f"pattern codes {sorted({rec.code for rec in pattern[-8:]})}")
    dither = await bench.read(A_DITHER)
    bench.check((dither & 0x3F, (dither >> 6) & 0x3F) == (centre - 1, centre + 1),
                f"dither register A={dither & 0x3F} B={(dither >> 6) & 0x3F} for X={centre}")

    # The search starts at 8X: the replica slews there from wherever it was, then probes inside the
    # window 8(X-2) .. 8(X+2) only.
    await run_to_lock(bench, "three-value search", 100)
    after = bench.records[locked.index:]
    positions = [after[0].r] + [now.r for before, now in zip(after, after[1:])
                                if now.word[:2] != before.word[:2]]
    start = positions.index(8 * centre) if 8 * centre in positions else None
    bench.check(start is not None, f"search never probed 8X = {8 * centre} (positions {positions})")
    if start is not None:
        steps = [b - a for a, b in zip(positions[:start + 1], positions[1:start + 1])]
        bench.check(all(step > 0 for step in steps) or all(step < 0 for step in steps),
                    f"replica did not go straight to 8X ({positions[:start + 1]})")
        bench.check(all(8 * (centre - 2) <= r <= 8 * (centre + 2) for r in positions[start:]),
                    f"search probed outside the window: {positions[start:]}")
    bench.finish()


# held replica
@cocotb.test()
async def held_replica_1000_updates(dut):
    bench = LoopBench(dut, 500e6, seed=18, name="held_replica_1000_updates")
    await bench.start()
    done = await run_to_lock(bench, "held replica")
    held = done.r if done else None
    begin = len(bench.records)
    await bench.updates(1000)
    window = bench.records[begin - 1:]

    moves = sum(1 for before, now in zip(window, window[1:])
                if before.rep_valid and now.rep_valid and now.word[:2] != before.word[:2])
    retrims = sum(1 for before, now in zip(window, window[1:]) if before.rep_valid and not now.rep_valid)
    bench.check(moves == 0, f"r moved {moves} times while held")
    bench.check(retrims >= 3, f"only {retrims} re-trims in 1000 updates")
    bench.check(all(rec.lock for rec in window), "lock fell at fixed conditions")
    bench.check(not any(rec.lol for rec in window), "lol rose at fixed conditions")
    results = {rec.r for rec in window if rec.rep_valid}
    bench.check(held is not None and all(abs(r - held) <= 1 for r in results),
                f"re-trims moved r from {held} to {sorted(results)}")
    check_locked_at_period(bench, "held replica")
    record_figures(held_replica_moves=moves, held_replica_retrims=retrims)
    bench.finish()


# reference loss
async def loss_and_return(bench, frequency_after, off_ns=300):
    mark = await bench.reference_loss(off_ns, frequency_after)
    await bench.updates(2)
    return mark


@cocotb.test()
async def refloss_same_frequency(dut):
    bench = LoopBench(dut, 500e6, seed=19, name="refloss_same_frequency")
    await bench.start()
    await run_to_lock(bench, "before the loss")
    await bench.updates(10)

    mark = await loss_and_return(bench, None)
    held = bench.records[mark - 1]
    discarded = bench.records[mark:mark + 2]
    bench.check(all((rec.band, rec.code) == (held.band, held.code) for rec in discarded),
                "the code moved on the two discarded updates")
    bench.check(not any(rec.lock or rec.rep_valid for rec in discarded), "lock held through the return")
    await run_to_lock(bench, "after the return", 200)
    await bench.updates(10)
    after = bench.records[mark:]
    # the stepping check may visit neighbours while rep_valid is low, but no search runs
    bench.check(all(abs(rec.r - held.r) <= 2 for rec in after) and abs(bench.records[-1].r - held.r) <= 1,
                f"r left {held.r} after a return at the same frequency: {sorted({rec.r for rec in after})}")
    check_locked_at_period(bench, "same frequency")

    status = await bench.read(A_STATUS)
    bench.check(status & 0x08, f"refloss seen not set ({status:#06x})")
    status = await bench.read(A_STATUS)
    bench.check(not status & 0x08, f"refloss seen not cleared by the read ({status:#06x})")
    bench.finish()


@cocotb.test()
async def refloss_400_to_600(dut):
    """Locked at 400 MHz near 2.5 ns, the reference returns at 600 MHz: HC must catch the 2T point."""
    bench = LoopBench(dut, 400e6, seed=20, name="refloss_400_to_600")
    await bench.start()
    await run_to_lock(bench, "at 400 MHz")
    await bench.updates(10)
    before = bench.records[-1]
    bench.check(master_delay(bench.params, before.band, before.code) > 2.4e-9, "400 MHz lock not near 2.5 ns")

    mark = await loss_and_return(bench, 600e6)
    await run_to_lock(bench, "after the return at 600 MHz", 600)
    await bench.updates(20)
    check_never_locked_long(bench, "return at 600 MHz", start=mark)
    check_locked_at_period(bench, "return at 600 MHz")
    bench.finish()


@cocotb.test()
async def refloss_500_to_450(dut):
    """The centre moves by far more than two codes, so r is searched again."""
    bench = LoopBench(dut, 500e6, seed=21, name="refloss_500_to_450")
    await bench.start()
    await run_to_lock(bench, "at 500 MHz")
    await bench.updates(10)
    before = bench.records[-1]
    await loss_and_return(bench, 450e6)
    await run_to_lock(bench, "after the return at 450 MHz", 600)
    await bench.updates(20)
    bench.check(abs(bench.records[-1].r - before.r) > 16, "r was not searched again")
    check_locked_at_period(bench, "return at 450 MHz")
    bench.finish()


# sweep noise
def inject_once(at_code, band=0):
    state = {"done": False}

    def decide(bench, rec):
        if state["done"] or bench.release_index is None or rec.index < bench.release_index:
            return {}
        if (rec.band, rec.code) == (band, at_code):
            state["done"] = True
            state["index"] = rec.index
            return {"pd_q": 1}
        return {}

    return decide, state


@cocotb.test()
async def noisy_sweep_400(dut):
    """One false "too short" below T/2 during SWEEP at 400 MHz must not stop the loop from locking."""
    params = LoopBench(dut, 400e6, name="noisy_sweep_400").params
    half = 1.25e-9

    def band0_below_half(codes):
        # band 0 moved so that codes 0 .. codes-1 sit below T/2, the next one above it
        shift = half - (master_delay(params, 0, codes) + master_delay(params, 0, codes - 1)) / 2
        return dataclasses.replace(params, d0_s=(params.d0_s[0] + shift,) + params.d0_s[1:])

    # A false "too short" at code 1 with three codes below T/2 walks back to band 0 code 0; one at
    # code 3 with eight codes below T/2 meets three "too long" decisions first.
    cases = (("band 0 floor", band0_below_half(3), 1), ("three too long", band0_below_half(8), 3))
    errors = []
    for label, line, at_code in cases:
        bench = LoopBench(dut, 400e6, seed=22, params=line, name=f"noisy_sweep_400_{at_code}")
        bench.check(master_delay(line, 0, at_code + 1) < 1.25e-9 - 4 * line.noise_sigma_s,
                    f"{label}: the injected decision is not below T/2")
        decide, state = inject_once(at_code)
        bench.decide = decide
        await bench.start()
        await run_to_lock(bench, label)
        await bench.updates(20)
        bench.check(state["done"], f"{label}: the false decision was never injected")
        after = [rec.code for rec in bench.records if rec.index > state.get("index", 0)][:8]
        bench.check(min(after) < at_code + 1, f"{label}: no step back after the false decision ({after})")
        bench.check(not any(rec.cal_fail for rec in bench.records), f"{label}: cal_fail")
        lock_ns = bench.lock_time_ns()
        bench.check(lock_ns is not None and lock_ns < LOCK_TIME_LIMIT_NS, f"{label}: lock time {lock_ns} ns")
        check_locked_at_period(bench, label)
        bench.dump(bench.name)
        errors += bench.errors
        await bench.stop()
    assert not errors, "\n".join(errors[:20])


# band change
@cocotb.test()
async def band_change_while_locked(dut):
    """Locked near band 1's floor, the period steps below it: the master moves down a band.

    The periods come from the line (band 1 code 6, then four line LSBs below band 1 code 2), so they
    fall inside 400-600 MHz for the synthetic line but need not for every fitted one.
    """
    params = LoopBench(dut, 500e6, name="band_change_while_locked").params
    lsb = params.w_s[1][0]
    first = master_delay(params, 1, 6) - params.off_pd_s - lsb / 2
    second = master_delay(params, 1, 2) - 4 * lsb
    bench = LoopBench(dut, 1 / first, seed=23, name="band_change_while_locked")
    bench.check(master_delay(params, 0, 61) > second > master_delay(params, 0, 0),
                "band 0 does not cover the second period")
    await bench.start()
    await warm_start_by_registers(bench, 1, 10)
    await run_to_lock(bench, "band 1")
    await bench.updates(10)
    before = bench.records[-1]
    bench.check(before.band == 1 and before.rb == 1, f"not locked in band 1 (band {before.band})")

    bench.model.period = second
    moved = await bench.until(lambda rec: rec.band == 0, 200)
    bench.check(moved is not None, "no band move")
    if moved:
        bench.check(not moved.rep_valid, "rep_valid high at the band move")
        await run_to_lock(bench, "after the band move", 400)
        between = [rec for rec in bench.records if moved.index <= rec.index and not rec.lock]
        bench.check(all(rec.rb == 1 and rec.r == between[0].r for rec in between),
                    "the replica moved before the relock")
        await bench.updates(20)
        bench.check(bench.records[-1].rb == 0, "replica band not moved to the master's")
    check_locked_at_period(bench, "after the band change")
    bench.finish()


# search window
@cocotb.test()
async def search_window_exhausted(dut):
    """A monitor offset of 30 element LSBs puts the crossing outside [8(A-2), 8(B+2)]: the search fails."""
    params = LoopBench(dut, 500e6, name="search_window_exhausted").params
    skewed = dataclasses.replace(params, off_mon_s=30 * params.element_lsb_s)
    bench = LoopBench(dut, 500e6, seed=24, params=skewed, name="search_window_exhausted")
    await bench.start()
    await bench.write(A_RETRIM, 60)
    locked = await bench.until(lambda rec: rec.lock, 400)
    bench.check(locked is not None, "no master lock")
    await bench.updates(40)
    status = await bench.read(A_STATUS)
    dither = await bench.read(A_DITHER)
    low = 8 * max((dither & 0x3F) - 2, 0)
    last = bench.records[-1]
    bench.check(status & 0x20, f"search failed not reported ({status:#06x})")
    bench.check(not last.rep_valid and last.lock, "rep_valid high or lock low after a failed search")
    bench.check(last.r == low, f"r held at {last.r}, window end is {low}")
    margin = 2e-9 - replica_delay(skewed, *encode_replica_word(low, 0)) - skewed.off_mon_s
    bench.check(margin < -8 * skewed.noise_sigma_s, f"window end only {margin * 1e12:.1f} ps from the crossing")

    # retried after one re-trim interval, failing the same way
    begin = len(bench.records)
    await bench.updates(120)
    retried = [rec for rec in bench.records[begin:] if rec.r != low]
    bench.check(retried, "the failed search was not retried")
    bench.check(not any(rec.rep_valid for rec in bench.records[begin:]), "rep_valid rose without a crossing")
    bench.finish()


@cocotb.test()
async def warm_start_wrong_multiple(dut):
    """Warm start from the 400 MHz code while running at 600 MHz: HC restarts the sweep."""
    bench = LoopBench(dut, 600e6, seed=25, name="warm_start_wrong_multiple")
    await bench.start()
    code = lock_code(bench.params, 1, 2.5e-9)
    mark = len(bench.records)
    await warm_start_by_registers(bench, 1, code)
    await run_to_lock(bench, "warm start at 600 MHz", 600)
    await bench.updates(20)
    bench.check(any(rec.band == 0 and rec.code == 0 for rec in bench.records[mark:]), "no restart from band 0 code 0")
    check_never_locked_long(bench, "warm start at 600 MHz", start=mark)
    check_locked_at_period(bench, "warm start at 600 MHz")
    bench.finish()


# registers
@cocotb.test()
async def registers_and_override(dut):
    bench = LoopBench(dut, 500e6, seed=26, name="registers_and_override")
    await bench.start()

    expected = {A_CONTROL: CONTROL_RUN, A_HYST: HYST_LIMIT, A_PRESET: 0, A_OVERRIDE: 0, A_RETRIM: 256,
                0x5: 0, 0xF: 0}
    for address, value in expected.items():
        got = await bench.read(address)
        bench.check(got == value, f"reset value at {address:#x} is {got:#06x}, expected {value:#06x}")
    for address, value in ((A_HYST, 0x5), (A_PRESET, 0x0215), (A_RETRIM, 0x1234)):
        await bench.write(address, value)
        got = await bench.read(address)
        bench.check(got == value, f"read back {got:#06x} at {address:#x}, wrote {value:#06x}")
    await bench.write(A_HYST, HYST_LIMIT)
    await bench.write(A_RETRIM, 256)

    await run_to_lock(bench, "before the override")
    await bench.updates(10)
    held = bench.records[-1]
    status = await bench.read(A_STATUS)
    bench.check((status & 0x3, (status >> 6) & 0x3) == (0x3, held.band)
                and abs(((status >> 8) & 0x3F) - held.code) <= 1,
                f"status {status:#06x} against band {held.band} code {held.code}")
    replica = await bench.read(A_REPLICA)
    bench.check((replica & 0x1FF, (replica >> 9) & 0x3) == (held.r, held.rb), f"replica status {replica:#06x}")

    # override takes the replica through the same protocol and drops rep_valid
    await bench.write(A_OVERRIDE, 0x8000 | (2 << 12) | 100)
    await bench.updates(6)
    last = bench.records[-1]
    bench.check((last.r, last.rb) == (100, 2), f"override gave r={last.r} band {last.rb}")
    bench.check(last.word[2:] == tuple(tuple(x) for x in encode_replica_word(100, 2)), "override code word")
    bench.check(not last.rep_valid, "rep_valid high under override")
    await bench.write(A_OVERRIDE, 0)
    await run_to_lock(bench, "after the override", 200)
    await bench.updates(5)
    check_locked_at_period(bench, "after the override")

    # a step of ten line LSBs sets lol; reading STATUS clears it
    bench.model.period += 10 * bench.params.w_s[held.band][0]
    lost = await bench.until(lambda rec: rec.lol, 100)
    bench.check(lost is not None and not lost.lock, "no lol after a frequency step")
    await run_to_lock(bench, "after the step", 300)
    status = await bench.read(A_STATUS)
    bench.check(status & 0x04, f"lol not in STATUS ({status:#06x})")
    await bench.updates(2)
    bench.check(not bench.records[-1].lol, "lol not cleared by reading STATUS")
    bench.finish()
