"""Closed-loop cases for dabtap_ctrl around the behavioural model."""

import dataclasses
import os

import cocotb

from loop_env import (A_CONTROL, A_DITHER, A_HYST, A_OVERRIDE, A_PRESET, A_REPLICA, A_RETRIM, A_STATUS, ROOT,
                      LoopBench, record_figures)
from model import (encode_replica_word, load_params, lock_code, master_delay, replica_delay, settling_updates,
                   wrong_bins)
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
    "warm_step_500",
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
    "frequency_step_before_lock",
    "preset_band_edges",
    "slow_drift_held_replica",
    "flags_drop_on_restart",
    "lol_and_cal_fail_rules",
    "band_overlap_at_half_period",
    "band_top_fast_replica",
    "refloss_before_first_lock",
    "frequency_step_in_sweep",
    "hyst_limit_zero",
    "hysteresis_off",
    "enable_toggled",
    "period_steps_while_locked",
    "steps_after_lock_tt",
    "ramp_600_to_570",
    "drift_in_code_retrim_off",
    "mid_band_monitor_offset_ff",
    "lone_monitor_reads_held",
    "lock_point_on_code",
    "small_step_down_tt",
    "slow_line_after_reset",
]


# helpers
def locked_and_valid(rec):
    return rec.lock and rec.rep_valid


# rep_valid falls for a check whenever the master leaves the held pair or the watch fires, which no case
# times, so the end waits this long for it with lock held throughout
END_WAIT_UPDATES = 40


async def check_locked_at_period(bench, label):
    begin = len(bench.records) - 1
    if not locked_and_valid(bench.records[-1]):
        await bench.until(locked_and_valid, END_WAIT_UPDATES)
    last = bench.records[-1]
    bench.check(all(rec.lock for rec in bench.records[begin:]), f"{label}: lock fell at the end")
    bench.check(last.lock and last.rep_valid, f"{label}: lock {last.lock} rep_valid {last.rep_valid} at the end")
    line_lsb = bench.params.w_s[last.band][0]
    error = bench.master_error()
    bench.check(abs(error) <= line_lsb + abs(bench.params.off_pd_s) + 1e-15,
                f"{label}: master line {error * 1e12:.1f} ps from T at band {last.band} code {last.code}")
    bench.check_replica(label)


def verifies(records, k):
    """The dither test on the window that ends at record k (D3, D2, D1 are records k-2, k-1, k)."""
    if k < 2:
        return False
    oldest, middle, newest = records[k - 2], records[k - 1], records[k]
    return (oldest.band == middle.band == newest.band and newest.code == oldest.code
            and middle.code != newest.code)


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


async def run_all(runs):
    """Run sub-cases one after another, each on its own bench, and fail with all their errors at the end."""
    errors = []
    for run in runs:
        bench = await run()
        bench.dump(bench.name)
        errors += bench.errors
        await bench.stop()
    assert not errors, "\n".join(errors[:20])


def fast_corner_line(params, band1_d0):
    """A fast-corner fit for 400 MHz: 0.62 ns bands overlapping by about 20%, band 3 reaching 2.82 ns, and
    T/2 inside bands 0 and 1."""
    lsb = 0.62e-9 / 63
    weights = tuple(lsb * 2 ** bit for bit in range(6))
    # The element LSB is 1.2 ps here, so the detector noise keeps its ratio to the LSB of the line it came
    # with. At 0.8 ps the search lands one step low in about half the seeds, which is not what these
    # cases test.
    noise = params.noise_sigma_s * (lsb / 8) / params.element_lsb_s
    return dataclasses.replace(params, d0_s=(0.73e-9, band1_d0, 1.72e-9, 2.20e-9), w_s=(weights,) * 4,
                               element_lsb_s=lsb / 8, noise_sigma_s=noise, corrections_s=((),) * 4)


def replica_step(params, r, band):
    """The larger of the two replica steps beside r."""
    return max(abs(replica_delay(params, *encode_replica_word(code + 1, band))
                   - replica_delay(params, *encode_replica_word(code, band)))
               for code in (max(r - 1, 0), min(r, 503)))


async def check_ended(bench, label):
    """Locked at the period or in cal_fail, never silent."""
    last = bench.records[-1]
    if last.cal_fail:
        bench.check(not (last.lock or last.rep_valid), f"{label}: lock or rep_valid with cal_fail")
        return "cal_fail"
    await check_locked_at_period(bench, label)
    return "locked"


async def cold_start(dut, frequency, seed, name, limit=2000):
    bench = LoopBench(dut, frequency, seed=seed, name=name)
    await bench.start()
    await run_to_lock(bench, name, limit)
    await bench.updates(20)
    await check_locked_at_period(bench, name)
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
    """Built with WARM_START and a preset DABTAP_WARM_OFFSET codes (default 8) below the 500 MHz lock."""
    bench = LoopBench(dut, 500e6, seed=14, name="warm_start_500")
    offset = int(os.environ.get("DABTAP_WARM_OFFSET", "8"))
    preset = warm_parameters(bench.params, offset)
    band, code = preset["PRESET_BAND"], preset["PRESET_CODE"]
    await bench.start()
    first = bench.records[bench.release_index]
    bench.check((first.band, first.code) == (band, code),
                f"warm start left reset at band {first.band} code {first.code}, expected {band} {code}")
    bench.check((first.rb, first.r) == (band, 8 * code),
                f"replica left reset at band {first.rb} r={first.r}, expected r={8 * code}")
    await run_to_lock(bench, "warm start", 400)
    await bench.updates(20)
    await check_locked_at_period(bench, "warm start")

    codes = [rec.code for rec in bench.after_release()]
    final = codes[-8:]
    settled = settling_updates(codes, min(final), max(final))
    bench.check(settled is not None and settled <= offset + 4,
                f"code settled after {settled} updates for a step of {offset} codes")
    period_ns = 8 * bench.model.period * 1e9
    record_figures(settle_updates=settled, settle_ns=None if settled is None else settled * period_ns,
                   warm_lock_time_ns=bench.lock_time_ns(), warm_codes=codes)
    bench.finish()


# The warm step holds the replica for this many updates and then lengthens the period by STEP_LINE_LSBS line
# LSBs. One and a half keep the decision point out of the held pair wherever it sat inside it, with room for
# a pair half an LSB wider than the fit's, and each element LSB more costs the check three updates of walk.
STEP_HOLD_UPDATES = 2
STEP_LINE_LSBS = 1.5


@cocotb.test()
async def warm_step_500(dut):
    """The warm start of warm_start_500, then a period step of STEP_LINE_LSBS once the replica is held."""
    bench = LoopBench(dut, 500e6, seed=14, name="warm_step_500")
    offset = int(os.environ.get("DABTAP_WARM_OFFSET", "8"))
    await bench.start()
    await run_to_lock(bench, "warm step", 400)
    await bench.updates(STEP_HOLD_UPDATES - 1)
    held = bench.records[-STEP_HOLD_UPDATES:]
    bench.check(all(locked_and_valid(rec) for rec in held), "warm step: the replica was not held up to the step")

    # the next update's decisions are the first on the new period
    step_update = len(bench.records) - bench.release_index
    step_s = STEP_LINE_LSBS * 8 * bench.params.element_lsb_s
    bench.model.period += step_s
    dropped = await bench.until(lambda rec: not rec.rep_valid, 40)
    bench.check(dropped is not None, "warm step: rep_valid never fell after the period step")
    again = await run_to_lock(bench, "warm step", 400)
    await bench.updates(20)
    await check_locked_at_period(bench, "warm step")

    after = bench.after_release()
    first_lock = next(index for index, rec in enumerate(after) if rec.lock)
    bench.check(all(rec.lock for rec in after[first_lock:]), "warm step: lock fell after its first rise")
    record_figures(step_codes=[rec.code for rec in after], step_valid=[int(rec.lock and rec.rep_valid) for rec in after],
                   step_replica=[rec.r for rec in after], step_replica_band=after[-1].rb, step_update=step_update,
                   step_s=step_s, step_offset_codes=offset,
                   step_drop_update=None if dropped is None else dropped.index - bench.release_index,
                   step_valid_update=None if again is None else again.index - bench.release_index)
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
    pairs = list(zip(window, window[1:]))

    # Every change of r counts, wherever rep_valid is. A re-trim reads at r before it moves, and a re-trim
    # visits one neighbour and back. The only move straight out of a valid update is the monitor's watch,
    # which has read across the crossing eight times in a row and steps one LSB as rep_valid falls.
    visits = sum(1 for before, now in pairs if now.word[:2] != before.word[:2])
    left = [(before, now) for before, now in pairs if before.rep_valid and now.word[:2] != before.word[:2]]
    watched = sum(1 for before, now in left
                  if now.rb == before.rb and abs(now.r - before.r) == 1 and not now.rep_valid)
    moves = len(left) - watched
    retrims = sum(1 for before, now in pairs if before.rep_valid and not now.rep_valid)
    bench.check(moves == 0, f"r moved {moves} times straight out of a valid update, not by the watch")
    bench.check(watched <= 1, f"the watch moved r {watched} times at fixed conditions")
    bench.check(visits <= 3 * retrims, f"r changed {visits} times in {retrims} re-trims")
    bench.check(3 <= retrims <= 2 * (1000 // 256 + 1), f"{retrims} re-trims in 1000 updates (RETRIM 256)")
    bench.check(all(held is not None and abs(rec.r - held) <= 2 for rec in window),
                f"r visited {sorted({rec.r for rec in window})} around {held}")
    bench.check(all(rec.lock for rec in window), "lock fell at fixed conditions")
    bench.check(not any(rec.lol for rec in window), "lol rose at fixed conditions")
    results = {rec.r for rec in window if rec.rep_valid}
    bench.check(held is not None and all(abs(r - held) <= 1 for r in results),
                f"re-trims moved r from {held} to {sorted(results)}")
    await check_locked_at_period(bench, "held replica")
    record_figures(held_replica_visits=visits, held_replica_retrims=retrims, held_replica_watch_moves=watched)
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
    await check_locked_at_period(bench, "same frequency")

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
    await check_locked_at_period(bench, "return at 600 MHz")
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
    await check_locked_at_period(bench, "return at 450 MHz")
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
        await check_locked_at_period(bench, label)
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
    first = master_delay(params, 1, 6) + params.off_pd_s - lsb / 2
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
    await check_locked_at_period(bench, "after the band change")
    bench.finish()


# search window
@cocotb.test()
async def search_window_exhausted(dut):
    """A monitor offset of 100 element LSBs puts the crossing outside [8(A-10), 8(B+10)]: the search fails."""
    params = LoopBench(dut, 500e6, name="search_window_exhausted").params
    skewed = dataclasses.replace(params, off_mon_s=100 * params.element_lsb_s)
    bench = LoopBench(dut, 500e6, seed=24, params=skewed, name="search_window_exhausted")
    await bench.start()
    await bench.write(A_RETRIM, 60)
    locked = await bench.until(lambda rec: rec.lock, 400)
    bench.check(locked is not None, "no master lock")
    # the walk to the window's end takes about 21 probes of four element LSBs
    for _ in range(50):
        await bench.updates(4)
        status = await bench.read(A_STATUS)
        if status & 0x20:
            break
    dither = await bench.read(A_DITHER)
    low = 8 * max((dither & 0x3F) - 10, 0)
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
    await check_locked_at_period(bench, "warm start at 600 MHz")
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
    await bench.until(locked_and_valid, END_WAIT_UPDATES)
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
    await check_locked_at_period(bench, "after the override")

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


# a frequency step before the first lock
@cocotb.test()
async def frequency_step_before_lock(dut):
    """Cold start at 400 MHz, lost in band 1 before the first lock and back at a higher frequency.

    At band 1 code 22 the return at 500 MHz reads three "too long"; at band 1 code 3 the return at
    560 MHz walks to the band floor. Both must restart from band 0 code 0 and lock, never cal_fail.
    """
    def run(at_code, frequency, seed):
        async def body():
            name = f"frequency_step_before_lock_{at_code}"
            bench = LoopBench(dut, 400e6, seed=seed, name=name)
            await bench.start()
            there = await bench.until(lambda rec: rec.band == 1 and rec.code == at_code, 600)
            bench.check(there is not None, f"{name}: never reached band 1 code {at_code}")
            bench.check(not any(rec.lock for rec in bench.after_release()), f"{name}: locked before the loss")
            mark = await bench.reference_loss(300, frequency)
            await run_to_lock(bench, name, 800)
            await bench.updates(20)
            after = bench.records[mark:]
            bench.check(any((rec.band, rec.code) == (0, 0) for rec in after), f"{name}: no restart from band 0 code 0")
            bench.check(not any(rec.cal_fail for rec in bench.records), f"{name}: cal_fail")
            check_never_locked_long(bench, name, start=mark)
            await check_locked_at_period(bench, name)
            return bench
        return body

    await run_all([run(22, 500e6, 41), run(3, 560e6, 42)])


# presets outside the band's usual codes
@cocotb.test()
async def preset_band_edges(dut):
    """Warm starts by register at codes 0, 1, 62 and 63 must end locked or in cal_fail, never hang."""
    presets = ((1, 0, 600e6), (1, 1, 600e6), (0, 62, 400e6), (0, 63, 400e6))

    def run(band, code, frequency, seed):
        async def body():
            name = f"preset_band_edges_{band}_{code}"
            bench = LoopBench(dut, frequency, seed=seed, name=name)
            await bench.start()
            await warm_start_by_registers(bench, band, code)
            done = await bench.until(lambda rec: (rec.lock and rec.rep_valid) or rec.cal_fail, 800)
            bench.check(done is not None, f"{name}: neither lock nor cal_fail within 800 updates")
            await bench.updates(20)
            outcome = await check_ended(bench, name)
            dut._log.info(f"{name}: {outcome} at {frequency / 1e6:.0f} MHz")
            return bench
        return body

    await run_all([run(band, code, frequency, 43 + index)
                   for index, (band, code, frequency) in enumerate(presets)])


# slow drift against a held replica
DRIFT_UPDATES = 400
SETTLE_UPDATES = 100


@cocotb.test()
async def slow_drift_held_replica(dut):
    """Locked at 500 MHz, the period drifts by four line LSBs over 400 updates, with RETRIM 0 and 256.

    The replica must follow: at the end its error (replica delay minus T) may not exceed one replica
    step plus the monitor's offset.
    """
    figures = {}

    def run(retrim, seed):
        async def body():
            label = "off" if retrim == 0 else str(retrim)
            name = f"slow_drift_held_replica_retrim_{label}"
            bench = LoopBench(dut, 500e6, seed=seed, name=name)
            await bench.start()
            await bench.write(A_RETRIM, retrim)
            await run_to_lock(bench, name)
            await bench.updates(10)
            start = bench.records[-1]
            lsb = bench.params.w_s[start.band][0]
            base = bench.model.period

            worst = 0.0
            for step in range(DRIFT_UPDATES):
                bench.model.period = base + 4 * lsb * (step + 1) / DRIFT_UPDATES
                await bench.updates(1)
                if bench.records[-1].rep_valid:
                    worst = max(worst, abs(bench.model.replica_now() - bench.model.period))
            await bench.updates(SETTLE_UPDATES)
            await bench.until(lambda rec: rec.rep_valid, SETTLE_UPDATES)

            last = bench.records[-1]
            error = bench.model.replica_now() - bench.model.period
            allowed = replica_step(bench.params, last.r, last.rb) + abs(bench.params.off_mon_s)
            dut._log.info(f"{name}: replica error {error * 1e12:.2f} ps at the end (allowed "
                          f"{allowed * 1e12:.2f} ps), worst while valid {worst * 1e12:.2f} ps")
            figures[f"drift_error_retrim_{label}_ps"] = error * 1e12
            figures[f"drift_worst_valid_retrim_{label}_ps"] = worst * 1e12

            bench.check(abs(error) <= allowed + 1e-15,
                        f"{name}: replica error {error * 1e12:.2f} ps, allowed {allowed * 1e12:.2f} ps")
            bench.check(last.code - start.code >= 3, f"{name}: master moved from {start.code} to {last.code} only")
            bench.check(last.lock and last.rep_valid, f"{name}: lock {last.lock} rep_valid {last.rep_valid} at the end")
            bench.check(not any(rec.lol for rec in bench.records[start.index:]), f"{name}: lol during the drift")
            return bench
        return body

    try:
        await run_all([run(0, 51), run(256, 52)])
    finally:
        record_figures(**figures)


# flags on the update that restarts or moves the band
@cocotb.test()
async def flags_drop_on_restart(dut):
    """lock and rep_valid are low on the very update that shows the restart or the band move."""
    async def hc_restart():
        name = "flags_drop_on_restart_hc"
        bench = LoopBench(dut, 500e6, seed=53, name=name)
        await bench.start()
        await run_to_lock(bench, name)
        await bench.updates(10)
        forced = len(bench.records) + 2
        bench.forced[forced] = {"hc_q": 1}
        await bench.updates(6)
        before, restart = bench.records[forced], bench.records[forced + 1]
        bench.check(before.lock and before.rep_valid, f"{name}: not locked when hc_q was forced")
        bench.check((restart.band, restart.code) == (0, 0), f"{name}: no restart after hc_q")
        bench.check(not restart.lock and not restart.rep_valid,
                    f"{name}: lock {restart.lock} rep_valid {restart.rep_valid} on the restart")
        await run_to_lock(bench, f"{name} relock", 300)
        return bench

    async def band_down():
        # locked at band 1 codes 3 and 4, then the period drops two line LSBs below code 2
        name = "flags_drop_on_restart_band"
        params = LoopBench(dut, 500e6, name=name).params
        first = (master_delay(params, 1, 3) + master_delay(params, 1, 4)) / 2 + params.off_pd_s
        second = (master_delay(params, 1, 1) + master_delay(params, 1, 2)) / 2 + params.off_pd_s
        bench = LoopBench(dut, 1 / first, seed=54, name=name)
        await bench.start()
        await warm_start_by_registers(bench, 1, 8)
        await run_to_lock(bench, name)
        await bench.updates(10)
        bench.model.period = second
        moved = await bench.until(lambda rec: rec.band == 0, 50)
        bench.check(moved is not None, f"{name}: no band move")
        if moved:
            before = bench.records[moved.index - 1]
            bench.check(before.lock, f"{name}: lock already low before the band move")
            bench.check(not moved.lock and not moved.rep_valid,
                        f"{name}: lock {moved.lock} rep_valid {moved.rep_valid} on the band move")
        await run_to_lock(bench, f"{name} relock", 400)
        return bench

    await run_all([hc_restart, band_down])


# lol and cal_fail as the register map gives them
@cocotb.test()
async def lol_and_cal_fail_rules(dut):
    """lol rises after HYST_LIMIT + 1 updates without the pattern; cal_fail holds until reset."""
    async def lol_counts():
        name = "lol_and_cal_fail_rules_lol"
        bench = LoopBench(dut, 500e6, seed=55, name=name)
        await bench.start()
        for limit in (0, 1, 3, 7):
            await bench.write(A_CONTROL, 0)
            await bench.write(A_HYST, limit)
            await warm_start_by_registers(bench, 0, 20)
            bench.decide = lambda b, rec: {"pd_q": int(rec.code <= 24), "hc_q": 0}
            locked = await bench.until(lambda rec: rec.lock, 40)
            bench.check(locked is not None, f"{name}: HYST_LIMIT {limit} never locked")
            await bench.updates(4)
            bench.decide = lambda b, rec: {"pd_q": 1, "hc_q": 0}
            lost = await bench.until(lambda rec: rec.lol, 20)
            bench.check(lost is not None and not lost.lock, f"{name}: HYST_LIMIT {limit} no lol")
            if lost is None:
                continue
            misses = 0
            while not verifies(bench.records, lost.index - 1 - misses):
                misses += 1
            expected = max(limit, 1) + 1
            bench.check(misses == expected, f"{name}: lol after {misses} updates without the pattern "
                                            f"at HYST_LIMIT {limit}, expected {expected}")
            bench.check(bench.records[lost.index - 1].lock, f"{name}: lock fell before lol")
        bench.decide = None
        return bench

    async def cal_fail_sticky():
        name = "lol_and_cal_fail_rules_cal_fail"
        params = LoopBench(dut, 500e6, name=name).params
        bench = LoopBench(dut, 1.1 / master_delay(params, 0, 0), seed=56, name=name)
        await bench.start()
        failed = await bench.until(lambda rec: rec.cal_fail, 500)
        bench.check(failed is not None, f"{name}: no cal_fail")
        await bench.write(A_CONTROL, 0)
        await bench.updates(10)
        await bench.write(A_CONTROL, CONTROL_RUN)
        await bench.updates(10)
        after = bench.records[failed.index:] if failed else []
        bench.check(all(rec.cal_fail for rec in after), f"{name}: cal_fail fell when enable was toggled")
        bench.check(len({(rec.band, rec.code) for rec in after}) == 1, f"{name}: codes moved after cal_fail")

        # only a reset clears it; the loop then locks at a reference in range
        bench.model.period = 2e-9
        await bench.reset()
        cleared = bench.records[-1]
        bench.check(not cleared.cal_fail, f"{name}: cal_fail still set after reset")
        await run_to_lock(bench, f"{name} after reset", 600)
        await bench.updates(20)
        await check_locked_at_period(bench, f"{name} after reset")
        return bench

    await run_all([lol_counts, cal_fail_sticky])


# DR-3: T/2 inside the overlap of bands 0 and 1
@cocotb.test()
async def band_overlap_at_half_period(dut):
    """Fast-corner fit at 400 MHz: band 0 code 63 above T/2, band 1 code 0 below it.

    A move up a band must not land where "too long" is the false reading and walk back (63, 0, 63),
    and no such cycle may pass as lock.
    """
    params = LoopBench(dut, 400e6, name="band_overlap_at_half_period").params

    def run(band1_d0, seed):
        async def body():
            line = fast_corner_line(params, band1_d0)
            name = f"band_overlap_at_half_period_{band1_d0 * 1e12:.0f}ps"
            bench = LoopBench(dut, 400e6, seed=seed, params=line, name=name)
            bench.check(master_delay(line, 1, 0) < 1.25e-9 < master_delay(line, 0, 63),
                        f"{name}: T/2 is not inside the overlap")
            await bench.start()
            await run_to_lock(bench, name)
            await bench.updates(20)
            records = bench.after_release()
            bench.check(not any(now.band < before.band for before, now in zip(records, records[1:])),
                        f"{name}: a band move down at a fixed period")
            bench.check(not any(rec.band == 1 and rec.code < 2 for rec in records),
                        f"{name}: band 1 below code 2 was used")
            line_lsb = line.w_s[0][0]
            for rec in records:
                if rec.lock and abs(master_delay(line, rec.band, rec.code) - rec.period) > 2 * line_lsb:
                    bench.check(False, f"{name}: lock at update {rec.index} at band {rec.band} code {rec.code}")
                    break
            lock_ns = bench.lock_time_ns()
            bench.check(lock_ns is not None and lock_ns < LOCK_TIME_LIMIT_NS, f"{name}: lock time {lock_ns} ns")
            await check_locked_at_period(bench, name)
            return bench
        return body

    # band 1 codes 0 and 1 below T/2, then codes 0 to 5 below it
    await run_all([run(1.236e-9, 57), run(1.200e-9, 58)])


# R2-6: locked at the top of a band with a fast replica
# The replica's tap0-to-tap8 delay less the master's with both lines on the IP's bias, sigma over 30
# mismatch samples at ff_1v26_m40C (spread bench, extracted element), and the monitor's offset against the
# line (monitor bench, 30 samples at ss); they add in quadrature.
SPREAD_SIGMA_S = 36.3e-12
MON_SIGMA_S = 3.7e-12
REPLICA_SIGMA_S = (SPREAD_SIGMA_S ** 2 + MON_SIGMA_S ** 2) ** 0.5


@cocotb.test()
async def band_top_fast_replica(dut):
    """Locked at band 0 codes 60 and 61 while the replica reads 3.5 sigma of its spread fast: r runs into
    band 0's top, and the search moves on to band 1."""
    params = LoopBench(dut, 500e6, name="band_top_fast_replica").params
    fast = dataclasses.replace(params, off_mon_s=-3.5 * REPLICA_SIGMA_S)
    period = (master_delay(fast, 0, 60) + master_delay(fast, 0, 61)) / 2 + fast.off_pd_s
    bench = LoopBench(dut, 1 / period, seed=59, params=fast, name="band_top_fast_replica")
    await bench.start()
    await run_to_lock(bench, "band top")
    await bench.updates(20)
    last = bench.records[-1]
    bench.check((last.band, last.rb) == (0, 1) and last.code >= 60,
                f"locked at band {last.band} code {last.code}, replica band {last.rb}")
    bench.check(all(code <= 63 for code in last.word[2]), f"element codes {last.word[2]}")

    # The crossing is where the replica equals T minus the monitor's offset. The held code is the last one
    # below it, or the first one above it after a check that found the crossing higher, give or take one
    # code for the monitor's noise.
    error = bench.model.replica_now() - (bench.model.period - fast.off_mon_s)
    step = replica_step(fast, last.r, last.rb)
    bench.check(abs(error) <= 2 * step + 1e-15,
                f"replica {error * 1e12:.2f} ps from its crossing (step {step * 1e12:.2f} ps)")
    done = bench.first(locked_and_valid)
    record_figures(band_top_r=last.r, band_top_rb=last.rb,
                   band_top_lock_updates=None if done is None else done.index - bench.release_index)
    bench.finish()


# reference loss before the first lock
@cocotb.test()
async def refloss_before_first_lock(dut):
    """Lost during the climb at 500 MHz and during SWEEP on a fast-corner line; back at the same frequency."""
    def run(params, frequency, at_code, seed, label):
        async def body():
            name = f"refloss_before_first_lock_{label}"
            bench = LoopBench(dut, frequency, seed=seed, params=params, name=name)
            await bench.start()
            there = await bench.until(lambda rec: rec.band == 0 and rec.code == at_code, 200)
            bench.check(there is not None and not there.lock, f"{name}: not before the first lock at code {at_code}")
            mark = await bench.reference_loss(300)
            await bench.updates(2)
            held = bench.records[mark - 1]
            bench.check(all((rec.band, rec.code) == (held.band, held.code) for rec in bench.records[mark:mark + 2]),
                        f"{name}: the code moved on the two discarded updates")
            await run_to_lock(bench, name, 800)
            await bench.updates(20)
            bench.check(not any(rec.cal_fail for rec in bench.records), f"{name}: cal_fail")
            await check_locked_at_period(bench, name)
            return bench
        return body

    params = LoopBench(dut, 500e6, name="refloss_before_first_lock").params
    await run_all([run(params, 500e6, 15, 60, "climb"),
                   run(fast_corner_line(params, 1.236e-9), 400e6, 20, 61, "sweep")])


# a frequency step during SWEEP
@cocotb.test()
async def frequency_step_in_sweep(dut):
    """On a fast-corner line the sweep starts below T/2; the reference steps up, then down, mid-sweep."""
    params = fast_corner_line(LoopBench(dut, 500e6, name="frequency_step_in_sweep").params, 1.236e-9)

    def run(first, second, at_code, seed):
        async def body():
            name = f"frequency_step_in_sweep_{first / 1e6:.0f}_{second / 1e6:.0f}"
            bench = LoopBench(dut, first, seed=seed, params=params, name=name)
            bench.check(master_delay(params, 0, at_code) < 0.5 / max(first, second), f"{name}: step not in SWEEP")
            await bench.start()
            there = await bench.until(lambda rec: rec.band == 0 and rec.code == at_code, 200)
            bench.check(there is not None, f"{name}: never reached code {at_code}")
            mark = len(bench.records)
            bench.model.period = 1 / second
            await run_to_lock(bench, name, 1500)
            await bench.updates(20)
            bench.check(not any(rec.cal_fail for rec in bench.records), f"{name}: cal_fail")
            check_never_locked_long(bench, name, start=mark)
            await check_locked_at_period(bench, name)
            return bench
        return body

    await run_all([run(400e6, 500e6, 20, 62), run(500e6, 400e6, 10, 63)])


# hysteresis settings
async def lock_on_first_verification(bench, label):
    locked = await run_to_lock(bench, label)
    await bench.updates(20)
    await check_locked_at_period(bench, label)
    first = bench.first(lambda rec: rec.lock)
    if first is None:
        return
    seen = [k for k in range(bench.release_index, first.index) if verifies(bench.records, k)]
    bench.check(len(seen) == 1, f"{label}: lock rose after {len(seen)} verifications, expected 1")
    bench.check(locked is not None, f"{label}: no lock")


@cocotb.test()
async def hyst_limit_zero(dut):
    """HYST_LIMIT written 0 counts as 1: lock on the first verification, and the replica still holds."""
    bench = LoopBench(dut, 500e6, seed=64, name="hyst_limit_zero")
    await bench.start()
    await bench.write(A_HYST, 0)
    bench.check(await bench.read(A_HYST) == 0, "HYST_LIMIT did not read back 0")
    await lock_on_first_verification(bench, "HYST_LIMIT 0")
    bench.finish()


@cocotb.test()
async def hysteresis_off(dut):
    """hyst_en = 0 with HYST_LIMIT 3: lock on the first verification."""
    bench = LoopBench(dut, 500e6, seed=65, name="hysteresis_off")
    await bench.start()
    await bench.write(A_CONTROL, 0b001)
    bench.check(await bench.read(A_CONTROL) == 0b001, "CONTROL did not read back hyst_en = 0")
    await lock_on_first_verification(bench, "hysteresis off")
    bench.finish()


# enable
@cocotb.test()
async def enable_toggled(dut):
    """enable low while locked parks the master at band 0 code 0 and brings r down; enable high starts over."""
    bench = LoopBench(dut, 500e6, seed=66, name="enable_toggled")
    await bench.start()
    await run_to_lock(bench, "first lock")
    await bench.updates(10)

    await bench.write(A_CONTROL, 0)
    mark = len(bench.records)
    await bench.updates(60)
    idle = bench.records[mark:]
    bench.check(not any(rec.lock or rec.rep_valid or rec.lol for rec in idle),
                "lock, rep_valid or lol with enable low")
    bench.check(all((rec.band, rec.code) == (0, 0) for rec in idle), "master not parked at band 0 code 0")
    positions = [rec.r for rec in idle]
    bench.check(all(after <= before for before, after in zip(positions, positions[1:])) and positions[-1] == 0,
                f"replica did not slew to 0: {positions[:8]} ... {positions[-1]}")

    await bench.write(A_CONTROL, CONTROL_RUN)
    await run_to_lock(bench, "after enable", 600)
    await bench.updates(10)
    await check_locked_at_period(bench, "after enable")

    # a short toggle in the middle of the climb
    await bench.write(A_CONTROL, 0)
    await bench.write(A_CONTROL, CONTROL_RUN)
    climbing = await bench.until(lambda rec: rec.code == 15, 100)
    bench.check(climbing is not None, "no climb after the second enable")
    await bench.write(A_CONTROL, 0)
    await bench.write(A_CONTROL, CONTROL_RUN)
    await run_to_lock(bench, "after the toggle in the climb", 600)
    await bench.updates(20)
    await check_locked_at_period(bench, "after the toggle in the climb")
    bench.finish()


# rep_valid against the replica's real error (R5-9, R5-10, R5-13, R6-9)
WRONG_BIN_S = 15e-12
# The update a step lands on, and those whose decisions can still match the locked pattern (the master at
# A reads "too short" after a longer period as it did before, and walks through the pair), so no logic can
# drop rep_valid there. That is two updates for a pattern A, B and three for A, X, B.
def step_grace(bench):
    codes = [rec.code for rec in bench.records[-8:]]
    return max(codes) - min(codes) + 2

# the detectors' noise of the synthetic line, for fits that carry none
FIT_NOISE_S = 0.8e-12


def fit_params(corner):
    line = load_params(ROOT / "tests" / "cases" / f"params_fit_{corner}.json")
    return dataclasses.replace(line, noise_sigma_s=FIT_NOISE_S)


class WrongBins:
    """rep_valid and the applied replica's error against T, one sample an update."""

    def __init__(self, bench, grace=0):
        self.bench = bench
        self.grace = grace
        self.samples = []

    async def run(self, updates, period=None, until=None):
        for step in range(updates):
            if period is not None:
                self.bench.model.period = period(step)
            await self.bench.updates(1)
            record = self.bench.records[-1]
            self.samples.append((record.rep_valid, self.bench.model.replica_now() - self.bench.model.period))
            if until is not None and until(record):
                return record
        return None

    @property
    def count(self):
        return wrong_bins(self.samples, WRONG_BIN_S, self.grace)[0]

    @property
    def worst_s(self):
        return wrong_bins(self.samples, WRONG_BIN_S, self.grace)[1]

    @property
    def valid(self):
        return sum(valid for valid, _ in self.samples)


async def locked_replica(dut, frequency, seed, name, params=None, settle=40):
    bench = LoopBench(dut, frequency, seed=seed, params=params, name=name)
    await bench.start()
    await run_to_lock(bench, name)
    await bench.updates(settle)
    return bench


def report_wrong_bins(bench, label, wrong, figures):
    figures[f"{label}_wrong_valid_updates"] = wrong.count
    figures[f"{label}_worst_valid_error_ps"] = wrong.worst_s * 1e12
    bench.dut._log.info(f"{label}: {wrong.count} updates with rep_valid high and the replica over "
                        f"{WRONG_BIN_S * 1e12:.0f} ps, worst {wrong.worst_s * 1e12:.2f} ps while valid")
    bench.check(wrong.count == 0, f"{label}: {wrong.count} updates with rep_valid high and the replica more "
                                  f"than {WRONG_BIN_S * 1e12:.0f} ps off (worst {wrong.worst_s * 1e12:.1f} ps)")


@cocotb.test()
async def period_steps_while_locked(dut):
    """Locked at 500 MHz, the period steps by +-40 and +-84 ps, and from 500 to 490 MHz (R5-9)."""
    figures = {}
    steps = (("up_40", 40e-12), ("down_40", -40e-12), ("up_84", 84e-12), ("down_84", -84e-12),
             ("500_to_490", 1 / 490e6 - 1 / 500e6))

    def run(label, step, seed):
        async def body():
            name = f"period_steps_while_locked_{label}"
            bench = await locked_replica(dut, 500e6, seed, name)
            after = bench.model.period + step
            wrong = WrongBins(bench, step_grace(bench))
            await wrong.run(400, lambda _: after)
            report_wrong_bins(bench, label, wrong, figures)
            await bench.until(locked_and_valid, 200)
            await check_locked_at_period(bench, name)
            return bench
        return body

    try:
        await run_all([run(label, step, 70 + index) for index, (label, step) in enumerate(steps)])
    finally:
        record_figures(**figures)


@cocotb.test()
async def steps_after_lock_tt(dut):
    """The tt fit at 500 MHz and HYST_LIMIT 3: period steps of +45 and +120 ps (R6-9)."""
    figures = {}
    line = fit_params("tt")

    def run(label, step, seed):
        async def body():
            name = f"steps_after_lock_tt_{label}"
            bench = await locked_replica(dut, 500e6, seed, name, params=line)
            after = bench.model.period + step
            wrong = WrongBins(bench, step_grace(bench))
            await wrong.run(400, lambda _: after)
            report_wrong_bins(bench, f"tt_{label}", wrong, figures)
            await bench.until(locked_and_valid, 400)
            await check_locked_at_period(bench, name)
            return bench
        return body

    try:
        await run_all([run("up_45", 45e-12, 75), run("up_120", 120e-12, 76)])
    finally:
        record_figures(**figures)


RAMP_NS = 2000


@cocotb.test()
async def ramp_600_to_570(dut):
    """At ff and tt the reference ramps from 600 to 570 MHz over 2 us from the master's first lock, so the
    replica search ends inside the ramp (R6-9)."""
    figures = {}

    def run(corner, seed):
        async def body():
            name = f"ramp_600_to_570_{corner}"
            line = fit_params(corner)
            bench = LoopBench(dut, 600e6, seed=seed, params=line, name=name)
            await bench.start()
            locked = await bench.until(lambda rec: rec.lock, 2000)
            bench.check(locked is not None, f"{name}: no master lock at 600 MHz")
            start_ns = bench.now_ns()

            def period(_):
                elapsed = min(bench.now_ns() - start_ns, RAMP_NS)
                return 1 / (600e6 - 30e6 * elapsed / RAMP_NS)

            wrong = WrongBins(bench)
            ramp_updates = 0
            while bench.now_ns() - start_ns < RAMP_NS:
                await wrong.run(1, period)
                ramp_updates += 1
            first_valid = bench.first(lambda rec: rec.rep_valid, locked.index if locked else None)
            bench.check(first_valid is not None and first_valid.time_ns - start_ns < RAMP_NS,
                        f"{name}: the replica search did not end inside the ramp")
            await wrong.run(300, period)
            figures[f"ramp_{corner}_valid_updates_in_ramp"] = sum(
                rec.rep_valid for rec in bench.records[-300 - ramp_updates:-300])
            figures[f"ramp_{corner}_ramp_updates"] = ramp_updates
            report_wrong_bins(bench, f"ramp_{corner}", wrong, figures)
            await bench.until(locked_and_valid, 100)
            await check_locked_at_period(bench, name)
            ramp = bench.records[locked.index:] if locked else []
            bench.check(not any(rec.lol for rec in ramp), f"{name}: lock lost in the ramp")
            return bench
        return body

    try:
        await run_all([run("ff", 77), run("tt", 78)])
    finally:
        record_figures(**figures)


@cocotb.test()
async def drift_in_code_retrim_off(dut):
    """The tt fit at RETRIM 0, locked with the period just above the master's code A, then a drift of all
    but 8 sigma of noise of a line LSB, which keeps the pattern A, A+1 (R5-10). The check every 65536
    updates must bring r back."""
    figures = {}
    params = fit_params("tt")
    code = lock_code(params, 0, 2e-9) - 1
    lsb = master_delay(params, 0, code + 1) - master_delay(params, 0, code)
    margin = 4 * params.noise_sigma_s
    start = master_delay(params, 0, code) + params.off_pd_s + margin
    bench = LoopBench(dut, 1 / start, seed=79, params=params, name="drift_in_code_retrim_off")
    await bench.start()
    await bench.write(A_RETRIM, 0)
    await run_to_lock(bench, "drift_in_code_retrim_off")
    # past the search's follow-up checks, which would follow a drift that starts within 64 updates
    await bench.updates(200)
    held = bench.records[-1]

    drift = lsb - 2 * margin
    figures["retrim_off_line_lsb_ps"] = lsb * 1e12
    wrong = WrongBins(bench)
    await wrong.run(400, lambda step: start + drift * min(step + 1, 200) / 200)
    pairs = {rec.code for rec in bench.records[held.index:]}
    bench.check(pairs <= {code, code + 1}, f"the master left codes {code}, {code + 1}: {sorted(pairs)}")

    # the longest interval: a check within 65536 updates of the last one
    checked = await wrong.run(65536, until=lambda rec: not rec.rep_valid)
    bench.check(checked is not None, "no re-trim within 65536 updates at RETRIM 0")
    report_wrong_bins(bench, "retrim_off_in_code", wrong, figures)
    await bench.until(locked_and_valid, 100)
    error = bench.model.replica_now() - bench.model.period
    figures["retrim_off_check_after_updates"] = None if checked is None else checked.index - held.index
    figures["retrim_off_error_after_check_ps"] = error * 1e12
    await check_locked_at_period(bench, "drift_in_code_retrim_off")
    record_figures(**figures)
    bench.finish()


@cocotb.test()
async def mid_band_monitor_offset_ff(dut):
    """The ff fit at band 1's middle, the monitor's offset at -3.5 sigma: 3.7 ps, the monitor's sigma against
    the line, and 36.5 ps, that with the measured replica-to-master spread (R5-13)."""
    figures = {}
    line = fit_params("ff")
    period = (master_delay(line, 1, 31) + master_delay(line, 1, 32)) / 2 + line.off_pd_s

    def run(label, sigma, seed):
        async def body():
            name = f"mid_band_monitor_offset_ff_{label}"
            skewed = dataclasses.replace(line, off_mon_s=-3.5 * sigma)
            bench = await locked_replica(dut, 1 / period, seed, name, params=skewed)
            last = bench.records[-1]
            bench.check((last.band, last.rb) == (1, 1), f"{name}: master band {last.band}, replica band {last.rb}")
            status = await bench.read(A_STATUS)
            bench.check(not status & 0x20, f"{name}: search failed ({status:#06x})")
            error = bench.model.replica_now() - (bench.model.period - skewed.off_mon_s)
            step = replica_step(skewed, last.r, last.rb)
            bench.check(abs(error) <= 2 * step + 1e-15, f"{name}: replica {error * 1e12:.2f} ps from its crossing")
            wrong = WrongBins(bench)
            await wrong.run(300)
            figures[f"mid_band_ff_{label}_r"] = last.r
            figures[f"mid_band_ff_{label}_valid_updates"] = wrong.valid
            await check_locked_at_period(bench, name)
            return bench
        return body

    try:
        await run_all([run("monitor", MON_SIGMA_S, 80), run("spread", REPLICA_SIGMA_S, 81)])
    finally:
        record_figures(**figures)


@cocotb.test()
async def lone_monitor_reads_held(dut):
    """Lone "too long" reads of the monitor at a held r, one every 5 updates, must not drop rep_valid."""
    bench = LoopBench(dut, 500e6, seed=82, name="lone_monitor_reads_held")
    await bench.start()
    await bench.write(A_RETRIM, 4000)
    await run_to_lock(bench, "lone_monitor_reads_held")
    # past the search's follow-up check
    await bench.updates(120)
    begin = len(bench.records)
    for offset in range(2, 200, 5):
        bench.forced[begin + offset] = {"mon_q": 0}
    await bench.updates(200)
    window = bench.records[begin + 3:]
    dropped = sum(1 for before, now in zip(window, window[1:]) if before.rep_valid and not now.rep_valid)
    record_figures(lone_reads_valid_drops=dropped)
    bench.check(all(rec.rep_valid for rec in window), f"rep_valid fell {dropped} times on lone reads")
    bench.finish()


@cocotb.test()
async def lock_point_on_code(dut):
    """The lock point on a master code, so the pattern wanders between A-1, A and A, A+1 at a fixed period:
    rep_valid falls each time the master leaves the held pair, and comes back after a check."""
    params = LoopBench(dut, 500e6, name="lock_point_on_code").params
    code = lock_code(params, 0, 2e-9)
    period = master_delay(params, 0, code) + params.off_pd_s
    bench = await locked_replica(dut, 1 / period, 83, "lock_point_on_code", settle=100)
    begin = len(bench.records)
    wrong = WrongBins(bench)
    await wrong.run(1000)
    window = bench.records[begin:]
    drops = sum(1 for before, now in zip(window, window[1:]) if before.rep_valid and not now.rep_valid)
    patterns = len({rec.code for rec in window})
    record_figures(on_code_valid_updates=wrong.valid, on_code_valid_drops=drops, on_code_codes=patterns)
    report_wrong_bins(bench, "on_code", wrong, {})
    bench.finish()


@cocotb.test()
async def small_step_down_tt(dut):
    """The tt fit with the period 4 sigma below the master's code A+1, then 20 ps shorter: the master stays
    in its pair, so only the monitor's watch at r can drop rep_valid."""
    figures = {}
    params = fit_params("tt")
    code = lock_code(params, 0, 2e-9) - 1
    start = master_delay(params, 0, code + 1) + params.off_pd_s - 4 * params.noise_sigma_s
    bench = await locked_replica(dut, 1 / start, 84, "small_step_down_tt", params=params, settle=120)
    wrong = WrongBins(bench, step_grace(bench))
    await wrong.run(200, lambda _: start - 20e-12)
    report_wrong_bins(bench, "small_step_down_tt", wrong, figures)
    record_figures(**figures)
    bench.finish()


# a bias still settling when rst_n rises
SLOW_START = 9.0
# (reference, ns to settle): those of 50 and 60 ns read HC in the sweep, and 160 ns takes four restarts
SLOW_STARTS = ((400e6, 30), (400e6, 60), (500e6, 30), (500e6, 60), (550e6, 50), (600e6, 30), (600e6, 50),
               (600e6, 60), (600e6, 160))


def settling_line(decay_ns):
    """Line delay over its settled value, ns after rst_n rose: 9 at the release, falling in a straight line
    to 1 at decay_ns."""
    def scale(since_ns):
        return max(1.0, SLOW_START - (SLOW_START - 1) * since_ns / decay_ns)

    return scale


@cocotb.test()
async def slow_line_after_reset(dut):
    """Both lines 9 times slow at the release of rst_n, settling in 30 to 60 ns (and once in 160 ns): the
    cold start locks with rep_valid and never sets cal_fail, at 400 to 600 MHz."""
    figures = {}

    def run(frequency, decay_ns, seed):
        async def body():
            name = f"slow_line_after_reset_{frequency / 1e6:.0f}_{decay_ns}ns"
            bench = LoopBench(dut, frequency, seed=seed, name=name)
            bench.line_scale = settling_line(decay_ns)
            await bench.start()
            done = await bench.until(lambda rec: (rec.lock and rec.rep_valid) or rec.cal_fail, 2000)
            bench.check(done is not None and not done.cal_fail,
                        f"{name}: {'cal_fail' if done is not None else 'no lock'} "
                        f"{'' if done is None else f'{done.time_ns - bench.release_ns:.0f} ns after rst_n'}")
            await bench.updates(20)
            records = bench.after_release()
            bench.check(not any(rec.cal_fail for rec in records), f"{name}: cal_fail")
            lock_ns = bench.lock_time_ns()
            first = bench.first(locked_and_valid)
            end = len(bench.records) if first is None else first.index
            readings = sum(hc for _, hc, _ in bench.decisions[bench.release_index:end])
            bench.check(lock_ns is not None and lock_ns < LOCK_TIME_LIMIT_NS, f"{name}: lock time {lock_ns} ns")
            await check_locked_at_period(bench, name)
            label = f"{frequency / 1e6:.0f}_{decay_ns}ns"
            restarts = int(dut.seq.restarts.value)
            figures[f"slow_start_restarts_{label}"] = restarts
            figures[f"slow_start_hc_readings_{label}"] = readings
            figures[f"slow_start_lock_us_{label}"] = None if lock_ns is None else lock_ns / 1000
            dut._log.info(f"{name}: {readings} HC readings before lock, {restarts} in the sweep, lock with rep_valid "
                          f"{lock_ns} ns after rst_n")
            return bench
        return body

    try:
        await run_all([run(frequency, decay_ns, seed)
                       for seed, (frequency, decay_ns) in enumerate(SLOW_STARTS, start=67)])
    finally:
        record_figures(**figures)
