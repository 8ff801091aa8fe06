"""Closed-loop harness: the model answers the logic's outputs once per update (cocotb, Icarus)."""

import dataclasses
import json
import os
import random
from dataclasses import dataclass
from pathlib import Path

from cocotb import start_soon
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, RisingEdge, Timer

from model import (LoopModel, decode_replica_word, encode_replica_word, load_params, master_delay,
                   replica_delay)

ROOT = Path(__file__).resolve().parents[2]

A_CONTROL, A_HYST, A_PRESET, A_OVERRIDE, A_RETRIM = 0x0, 0x1, 0x2, 0x3, 0x4
A_STATUS, A_REPLICA, A_DITHER = 0x8, 0x9, 0xA


def as_int(value):
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def params_path():
    return Path(os.environ.get("DABTAP_PARAMS", ROOT / "tests" / "cases" / "params_synthetic.json"))


def record_figures(**figures):
    path = os.environ.get("DABTAP_FIGURES")
    if not path:
        return
    path = Path(path)
    table = json.loads(path.read_text()) if path.is_file() else {}
    table.update(figures)
    path.write_text(json.dumps(table, indent=2))


@dataclass
class Record:
    index: int
    time_ns: float
    period: float
    band: int
    code: int
    r: int
    rb: int
    upd: int
    lock: int
    rep_valid: int
    lol: int
    cal_fail: int
    rdata: int
    word: tuple


class LoopBench:
    def __init__(self, dut, frequency, seed=1, params=None, name="case"):
        self.dut = dut
        self.name = name
        self.params = params or load_params(params_path())
        # DABTAP_SEED_OFFSET moves every case to other noise draws, for robustness runs
        seed += int(os.environ.get("DABTAP_SEED_OFFSET", "0"))
        self.model = LoopModel(self.params, 1.0 / frequency, seed)
        self.coin = random.Random(seed + 1000)
        self.records = []
        # the detector decisions answered to each record, as the model gave them
        self.decisions = []
        self.errors = []
        self.forced = {}
        self.decide = None
        self.garbage = 0
        self.running = False
        self.resume = Event()
        self.release_index = None
        self.release_ns = None
        self.protocol_from = 0
        self.tasks = []
        # line_scale(ns after rst_n rose) multiplies both lines' delays, for a bias that is still settling
        self.line_scale = None
        self.scale_now = 1.0

    # clock and loop
    async def _clock(self):
        while True:
            if not self.running:
                self.resume.clear()
                await self.resume.wait()
            half_ps = round(self.model.period * 4e12)
            self.dut.clk.value = 1
            await Timer(half_ps, unit="ps")
            self.dut.clk.value = 0
            await Timer(half_ps, unit="ps")

    async def _loop(self):
        while True:
            # the logic samples the detectors on the falling edge, so they are set a quarter update ahead
            await RisingEdge(self.dut.clk)
            await Timer(round(self.model.period * 2e12), unit="ps")
            record = self._sample()
            if record is None:
                continue
            self.records.append(record)
            self._check_protocol()
            if self.line_scale is not None:
                self._scale_lines()

            pd_q, hc_q, mon_q = self.model.update(record.band, record.code, record.word[0],
                                                  record.word[1], record.upd)
            if self.decide is not None:
                chosen = self.decide(self, record)
                pd_q = chosen.get("pd_q", pd_q)
                hc_q = chosen.get("hc_q", hc_q)
                mon_q = chosen.get("mon_q", mon_q)
            forced = self.forced.get(record.index, {})
            pd_q = forced.get("pd_q", pd_q)
            hc_q = forced.get("hc_q", hc_q)
            mon_q = forced.get("mon_q", mon_q)
            if self.garbage > 0:
                # the detectors' first decisions after the reference returns are not trusted
                self.garbage -= 1
                pd_q, hc_q, mon_q = (self.coin.randint(0, 1) for _ in range(3))

            self.decisions.append((pd_q, hc_q, mon_q))
            self.dut.pd_q.value = pd_q
            self.dut.hc_q.value = hc_q
            self.dut.mon_q.value = mon_q

    def _scale_lines(self):
        since = 0.0 if self.release_ns is None else self.now_ns() - self.release_ns
        scale = self.line_scale(since)
        if scale == self.scale_now:
            return
        p = self.params
        self.model.params = p if scale == 1.0 else dataclasses.replace(
            p, d0_s=tuple(d * scale for d in p.d0_s), w_s=tuple(tuple(w * scale for w in band) for band in p.w_s),
            corrections_s=tuple(tuple((code, shift * scale) for code, shift in band) for band in p.corrections_s))
        self.scale_now = scale

    def _sample(self):
        dut = self.dut
        names = ("cm", "bm", "rd", "rbd", "upd", "lock", "rep_valid", "lol", "cal_fail", "reg_rdata")
        values = {}
        for name in names:
            value = getattr(dut, name).value
            if not value.is_resolvable:
                self.errors.append(f"update {len(self.records)}: output {name} is {value}")
                return None
            values[name] = as_int(value)
        codes, bands = decode_replica_word(values["rd"], values["rbd"])
        r = sum(codes)
        return Record(
            index=len(self.records),
            time_ns=self.now_ns(),
            period=self.model.period,
            band=values["bm"],
            code=values["cm"],
            r=r,
            rb=bands[0],
            upd=values["upd"],
            lock=values["lock"],
            rep_valid=values["rep_valid"],
            lol=values["lol"],
            cal_fail=values["cal_fail"],
            rdata=values["reg_rdata"],
            word=(values["rd"], values["rbd"], tuple(codes), tuple(bands)),
        )

    def now_ns(self):
        return get_sim_time(unit="ns")

    def _check_protocol(self):
        records = self.records
        k = len(records) - 1
        now = records[k]
        if k < self.protocol_from:
            return

        codes, bands = list(now.word[2]), list(now.word[3])
        if (codes, bands) != encode_replica_word(now.r, now.rb):
            self.errors.append(f"update {k}: replica word {codes} {bands} is not the spread of r={now.r}")

        def changed(i):
            return i >= 1 and records[i].word[:2] != records[i - 1].word[:2]

        if now.upd and not changed(k - 1):
            self.errors.append(f"update {k}: upd high without a code change one update before")
        if changed(k - 1) and not now.upd:
            self.errors.append(f"update {k}: no upd one update after the code change")
        if changed(k) and (changed(k - 1) or changed(k - 2)):
            self.errors.append(f"update {k}: replica code changed again before n+3")

    # stimulus
    async def start(self, reset_updates=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.pd_q.value = 0
        dut.hc_q.value = 0
        dut.mon_q.value = 0
        dut.refloss.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = A_CONTROL
        dut.reg_wdata.value = 0
        dut.clk.value = 0
        self.running = True
        self.tasks = [start_soon(self._clock()), start_soon(self._loop())]
        await self.updates(reset_updates)
        dut.rst_n.value = 1
        self.release_index = len(self.records)
        self.release_ns = self.now_ns()
        # the core leaves reset two clocks later; the register port is live from then on
        await self.updates(3)

    async def reset(self, held_updates=4):
        """Pulse rst_n with the clock running; the core leaves reset two clocks after it rises."""
        # rep_retime resets with the logic, so its code jumps without upd and the protocol pauses
        self.protocol_from = 1 << 30
        self.dut.rst_n.value = 0
        self.model.applied_codes = [0] * 8
        self.model.applied_bands = [0] * 8
        await self.updates(held_updates)
        self.dut.rst_n.value = 1
        await self.updates(3)
        self.protocol_from = len(self.records) + 2

    async def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []
        self.dut.rst_n.value = 0
        await Timer(10, unit="ns")

    async def updates(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)
            await Timer(1, unit="ps")

    async def until(self, predicate, limit):
        for _ in range(limit):
            await self.updates(1)
            if self.records and predicate(self.records[-1]):
                return self.records[-1]
        return None

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_we.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await FallingEdge(dut.clk)
        dut.reg_we.value = 0
        dut.reg_addr.value = A_CONTROL
        await Timer(1, unit="ps")

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        await FallingEdge(dut.clk)
        value = as_int(dut.reg_rdata.value)
        dut.reg_addr.value = A_CONTROL
        await Timer(1, unit="ps")
        return value

    async def reference_loss(self, off_ns, new_frequency=None):
        """Stop the clock with the reference, raise refloss, and return (maybe at another frequency)."""
        dut = self.dut
        await FallingEdge(dut.clk)
        self.running = False
        await Timer(round(self.model.period * 4e12) + 5000, unit="ps")
        dut.refloss.value = 1
        await Timer(1, unit="ns")
        if as_int(dut.lock.value) or as_int(dut.rep_valid.value):
            self.errors.append("lock or rep_valid still high 1 ns after refloss rose")
        await Timer(off_ns, unit="ns")
        if as_int(dut.lock.value) or as_int(dut.rep_valid.value):
            self.errors.append("lock or rep_valid high while the reference was missing")
        if new_frequency is not None:
            self.model.period = 1.0 / new_frequency
        dut.refloss.value = 0
        # untrusted decisions for the first two edges after the return: one now, one from the loop
        dut.pd_q.value, dut.hc_q.value, dut.mon_q.value = (self.coin.randint(0, 1) for _ in range(3))
        self.garbage = 1
        await Timer(2, unit="ns")
        mark = len(self.records)
        self.running = True
        self.resume.set()
        return mark

    # figures
    def after_release(self):
        return self.records[self.release_index:]

    def first(self, predicate, start=None):
        begin = self.release_index if start is None else start
        for record in self.records[begin:]:
            if predicate(record):
                return record
        return None

    def lock_time_ns(self):
        done = self.first(lambda rec: rec.lock and rec.rep_valid)
        return None if done is None else done.time_ns - self.release_ns

    def replica_error(self):
        """Applied replica delay minus T, and the same for the best code of its band."""
        last = self.records[-1]
        error = self.model.replica_now() - self.model.period
        best = min(abs(replica_delay(self.params, *encode_replica_word(r, last.rb)) - self.model.period)
                   for r in range(505))
        return error, best

    def check_replica(self, label):
        error, best = self.replica_error()
        # One replica step at the held code (a fitted line's steps are not all equal) and the monitor's own
        # offset, which is outside the logic's reach, are allowed on top of the best code's error.
        last = self.records[-1]
        steps = [abs(replica_delay(self.params, *encode_replica_word(r + 1, last.rb))
                     - replica_delay(self.params, *encode_replica_word(r, last.rb)))
                 for r in (max(last.r - 1, 0), min(last.r, 503))]
        allowed = best + max(self.params.element_lsb_s, *steps) + abs(self.params.off_mon_s)
        if abs(error) > allowed + 1e-15:
            self.errors.append(f"{label}: replica error {error * 1e12:.2f} ps, best code "
                               f"{best * 1e12:.2f} ps, allowed {allowed * 1e12:.2f} ps")
        return error

    def master_error(self):
        last = self.records[-1]
        return master_delay(self.params, last.band, last.code) - self.model.period

    def check(self, condition, message):
        if not condition:
            self.errors.append(message)

    def dump(self, name):
        folder = os.environ.get("DABTAP_TRACE")
        if not folder:
            return
        path = Path(folder) / f"{name}.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w") as out:
            out.write("index,time_ns,period_ps,band,code,r,rb,upd,lock,rep_valid,lol,cal_fail,rdata\n")
            for rec in self.records:
                out.write(f"{rec.index},{rec.time_ns:.3f},{rec.period * 1e12:.3f},{rec.band},{rec.code},"
                          f"{rec.r},{rec.rb},{rec.upd},{rec.lock},{rec.rep_valid},{rec.lol},"
                          f"{rec.cal_fail},{rec.rdata}\n")

    def finish(self):
        self.dump(self.name)
        assert not self.errors, "\n".join(self.errors[:20])
