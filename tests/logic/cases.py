"""The logic's cases, closed around model/edge.py (run by benches/logic.py under cocotb)."""
from __future__ import annotations

import dataclasses
import json
import os
from pathlib import Path

import cocotb

from model.params import Fit
from tests.logic.loop import Loop

ROOT = Path(__file__).resolve().parent.parent.parent
TYPICAL = ROOT / "tests" / "cases" / "logic_fit_typical.json"
COLD_START = os.environ.get("LOGIC_COLD_START")

WRITE_AFTER_RESET = 2      # the registers leave reset on the second rising edge after release
LOCK_LIMIT = 4e-6          # lock from reset release (or from a restart), trim excluded
BETA_LOW, BETA_HIGH = 0.23 * 0.8, 0.23 * 1.2
LOCK_VREG = (0.40, 0.47)

# registers
CONTROL, DIVIDER, BAND_SET, TRIM_SET, STATUS, BAND_FOUND, TRIM_CODE, GAIN_CODE, LAST_COUNT = range(9)
LOCK, LOL, CAL_FAIL, SEARCH_DONE, ERROR = (1 << k for k in range(5))
START, AUTO_RELOCK, MANUAL_BAND, MANUAL_TRIM, BACKGROUND_TRIM = (1 << k for k in range(5))


class Checks:
    def __init__(self, name: str):
        self.name = name
        self.failed: list[str] = []
        self.notes: list[str] = []

    def check(self, ok: bool, what: str) -> None:
        if not ok:
            self.failed.append(what)

    def note(self, text: str) -> None:
        self.notes.append(text)

    def finish(self) -> None:
        verdict = "FAIL" if self.failed else "pass"
        line = f"{self.name}: {verdict}: " + "; ".join(self.notes + self.failed)
        summary = os.environ.get("LOGIC_SUMMARY")
        if summary:
            with open(summary, "a") as f:
                f.write(line + "\n")
        if self.failed:
            raise AssertionError("; ".join(self.failed))


def typical() -> Fit:
    return Fit.from_json(TYPICAL)


def scaled_band(fit: Fit, factor: float) -> Fit:
    return dataclasses.replace(
        fit, band_f=tuple(tuple(f * factor for f in row) for row in fit.band_f))


def linear_trim(fit: Fit, step: float) -> Fit:
    return dataclasses.replace(fit, trim_delay=tuple(k * step for k in range(-64, 64)))


def expected_band(loop: Loop, n: int) -> int:
    """The search keeps the slowest band that still reaches N fref at vc_preset."""
    target = n * loop.fit.fref
    fast = [code for code in range(32) if loop.model.frequency(code, loop.fit.vc_preset) >= target]
    return max(fast) if fast else 0


async def lock_from_reset(loop: Loop, n: int, checks: Checks, limit: float = LOCK_LIMIT):
    """Reset, write N, wait for lock. Returns the lock time from reset release, or None."""
    release = await loop.reset()
    if n != 20:
        loop.write(DIVIDER, n, delay=WRITE_AFTER_RESET)
    cycles = await loop.until(lambda o: o["lock"] == 1, int(2.5 * limit * loop.fit.fref))
    if cycles is None:
        checks.check(False, f"no lock at N = {n}")
        return None
    lock_time = loop.edge - release
    checks.note(f"N = {n} lock {lock_time * 1e6:.3f} us")
    checks.check(lock_time < limit, f"lock took {lock_time * 1e6:.3f} us (limit {limit * 1e6:g})")
    return lock_time


def check_lock_point(loop: Loop, n: int, checks: Checks) -> None:
    c = loop.controls()
    beta = loop.model.beta(c)
    vreg = loop.model.vreg
    band = expected_band(loop, n)
    checks.note(f"band {c.band} (expected {band}), gain {c.gain}, beta {beta:.3f}, "
                f"vreg {vreg:.4f} V")
    checks.check(abs(c.band - band) <= 1, f"band {c.band}, expected {band} +- 1")
    checks.check(BETA_LOW <= beta <= BETA_HIGH, f"beta {beta:.3f} outside 0.23 +- 20%")
    checks.check(LOCK_VREG[0] <= vreg <= LOCK_VREG[1], f"vreg {vreg:.4f} V outside the lock window")


async def wait_trim(loop: Loop, checks: Checks, windows: int = 96) -> bool:
    cycles = await loop.until(lambda o: o["wide"] == 0, windows * 32)
    checks.check(cycles is not None, f"trim did not converge within {windows} windows")
    return cycles is not None


def static_error(loop: Loop) -> float:
    recent = [d.error for d in list(loop.model.decisions)[-32:]]
    return sum(recent) / len(recent)


async def normal_lock(dut, name: str, n: int, fit: Fit) -> None:
    checks = Checks(name)
    loop = Loop(dut, fit)
    if await lock_from_reset(loop, n, checks) is not None:
        check_lock_point(loop, n, checks)
        checks.check(loop.out["cal_fail"] == 0, "cal_fail set")
        checks.check(loop.out["wide"] == 1, "lock was not judged in the wide window")
        if await wait_trim(loop, checks):
            await loop.cycles_run(256)
            error = static_error(loop)
            step = abs(fit.trim_delay[65] - fit.trim_delay[64])
            checks.note(f"trim {loop.out['trim']}, static error {error * 1e12:+.2f} ps")
            checks.check(loop.out["lock"] == 1, "lock lost in the narrow window")
            checks.check(abs(error - fit.arbiter_offset) <= 1.5 * step,
                         f"static error {error * 1e12:.2f} ps not at the arbiter's threshold")
            status = await loop.read(STATUS)
            checks.check(status & SEARCH_DONE and not status & (LOL | CAL_FAIL | ERROR),
                         f"status {status:#04x}")
            for register, value in ((BAND_FOUND, loop.out["band"]), (GAIN_CODE, loop.out["gain"]),
                                    (TRIM_CODE, loop.out["trim"] & 0xFF)):
                read = await loop.read(register)
                checks.check(read == value, f"register {register} reads {read}, output {value}")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def lock_n20(dut):
    await normal_lock(dut, "lock_n20", 20, typical())


@cocotb.test(skip=bool(COLD_START))
async def lock_n10(dut):
    await normal_lock(dut, "lock_n10", 10, typical())


@cocotb.test(skip=bool(COLD_START))
async def lock_n20_slow_settling(dut):
    """The typical fit with the settling times and arbiter windows of ss (make model and make trim
    at ss: vc_preset 518 ns from power-up, the step 252 ns; windows 29.2 and 90.4 ps)."""
    await normal_lock(dut, "lock_n20_slow_settling", 20,
                      dataclasses.replace(typical(), t_preset=518e-9, t_step=252e-9,
                                          window=29.2e-12, window_wide=90.4e-12))


@cocotb.test(skip=bool(COLD_START))
async def lock_n20_late_offset(dut):
    """fb lags ref by 8 ps untrimmed: the trim must go negative (a negative code advances the
    detector's reference input) to bring the error to the arbiter's threshold."""
    await normal_lock(dut, "lock_n20_late_offset", 20,
                      dataclasses.replace(typical(), offset=8e-12))


@cocotb.test(skip=bool(COLD_START))
async def count_slip_reaches_the_kv_count(dut):
    """The model's count slip, which the model bench uses for the worst count error, moves the
    logic's kv count at the step level (register 8, last count) by exactly one edge."""
    checks = Checks("count_slip_reaches_the_kv_count")
    counts = {}
    for slip in (0, 1, -1):
        loop = Loop(dut, typical(), count_slip=slip)
        await loop.reset()
        closed = await loop.until(lambda o: o["inj_en"] == 1, int(LOCK_LIMIT * loop.fit.fref))
        checks.check(closed is not None, f"slip {slip:+d}: the loop was never closed")
        counts[slip] = await loop.read(LAST_COUNT)
        checks.check(loop.count_slip == 0 and loop.model.slip == 0,
                     f"slip {slip:+d} not taken by the count")
    checks.note(f"count at the step level {counts[0]}, with slips +1 / -1: {counts[1]} / {counts[-1]}")
    checks.check(counts[1] - counts[0] == 1 and counts[0] - counts[-1] == 1,
                 f"counts {counts} do not differ by one edge")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def n_write_in_lock(dut):
    checks = Checks("n_write_in_lock")
    loop = Loop(dut, typical())
    if await lock_from_reset(loop, 20, checks) is not None:
        loop.write(DIVIDER, 10)
        written = loop.edge + loop.t_ref
        previous = loop.out
        ndiv_outside_reset = False
        lock_time = None
        for _ in range(int(2 * LOCK_LIMIT * loop.fit.fref)):
            out = await loop.cycle()
            if out["ndiv"] != previous["ndiv"] and not (out["rst_count"] and previous["rst_count"]):
                ndiv_outside_reset = True
            previous = out
            if out["lock"] and out["ndiv"] == 10 and loop.edge > written + 10 * loop.t_ref:
                lock_time = loop.edge - written
                break
        checks.check(not ndiv_outside_reset, "ndiv changed while the counter ran")
        checks.check(lock_time is not None and lock_time < LOCK_LIMIT,
                     f"relock at N = 10 took {lock_time}")
        if lock_time is not None:
            checks.note(f"relock at N = 10 {lock_time * 1e6:.3f} us after the write")
            check_lock_point(loop, 10, checks)
        checks.check(loop.out["lol"] == 0, "a write to N set lol")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def bad_n_writes(dut):
    checks = Checks("bad_n_writes")
    loop = Loop(dut, typical())
    if await lock_from_reset(loop, 20, checks) is not None:
        for value in (9, 21, 0, 255):
            loop.write(DIVIDER, value)
            held = True
            for _ in range(8):
                out = await loop.cycle()
                held = held and out["lock"] == 1 and out["ndiv"] == 20 and out["rst_count"] == 0
            status = await loop.read(STATUS)
            divider = await loop.read(DIVIDER)
            checks.check(bool(status & ERROR), f"N = {value}: error bit not set")
            checks.check(divider == 20, f"N = {value}: register reads {divider}")
            checks.check(held and loop.out["lock"] == 1, f"N = {value}: lock or N disturbed")
            loop.write(STATUS, ERROR)
            await loop.cycles_run(2)
            status = await loop.read(STATUS)
            checks.check(not status & ERROR, f"N = {value}: error bit not cleared by a write")
        checks.note("9, 21, 0, 255 refused")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def reference_stop(dut):
    checks = Checks("reference_stop")
    loop = Loop(dut, typical())
    if await lock_from_reset(loop, 20, checks) is not None:
        vctrl = loop.model.vctrl
        last_edge = loop.edge
        rises = loop.fbdiv_rises
        held = True
        for _ in range(500):
            out = await loop.cycle(ref=False)
            if loop.after_ref_loss is not None and loop.after_ref_loss[0] < loop.edge:
                held = held and not (out["lock"] or out["inj_en"] or out["cp_en"]) and out["lol"] \
                    and out["en"] and not (out["rst_line"] or out["preset"])
        if loop.after_ref_loss is None:
            checks.check(False, "ref_ok never fell")
        else:
            when, out = loop.after_ref_loss
            trip = when - last_edge
            checks.check(trip <= 2 * loop.t_ref, f"ref_ok fell {trip * 1e9:.2f} ns after ref's last edge")
            checks.check(not (out["lock"] or out["inj_en"] or out["cp_en"]) and out["lol"],
                         "lock, inj_en, cp_en not cleared or lol not set without a clock")
            checks.note(f"cleared {trip * 1e9:.2f} ns after ref's last rising edge")
        checks.check(held, "outputs changed while ref was stopped (line reset, preset or lock)")
        checks.check(loop.fbdiv_rises - rises > 400, "the line stopped with ref")
        checks.check(abs(loop.model.vctrl - vctrl) < 1e-3, "vctrl moved while ref was stopped")
        restored = loop.t
        cycles = await loop.until(lambda o: o["lock"] == 1, int(2 * LOCK_LIMIT * loop.fit.fref))
        checks.check(cycles is not None and loop.edge - restored < LOCK_LIMIT,
                     "no relock within 4 us of ref's return")
        if cycles is not None:
            checks.note(f"relock {(loop.edge - restored) * 1e6:.3f} us after ref returned")
        checks.check(loop.out["lol"] == 1, "lol did not stay set")
    checks.finish()


async def phase_step_loss(loop: Loop, step: float) -> int:
    """A reference phase step; returns the number of cycles from the step to lol rising, or 0."""
    await loop.cycle(extra=step)
    for k in range(1, 40):
        out = await loop.cycle()
        if out["lol"]:
            return k
    return 0


@cocotb.test(skip=bool(COLD_START))
async def lol_write_clear(dut):
    checks = Checks("lol_write_clear")
    loop = Loop(dut, typical())
    if await lock_from_reset(loop, 20, checks) is not None:
        loop.write(CONTROL, BACKGROUND_TRIM)
        await loop.cycles_run(2)

        # a loss sets lol; its latency from the step is measured here
        latency = await phase_step_loss(loop, 800e-12)
        checks.check(latency > 0, "an 800 ps reference step did not set lol")
        relock = await loop.until(lambda o: o["lock"] == 1, 400)
        checks.check(relock is not None, "no lock after the step")

        # a clear that lands on the edge of a new loss: lol must read 1 throughout
        if latency and relock:
            await loop.cycle(extra=800e-12)
            loop.write(STATUS, LOL, delay=latency - 2)
            dropped = False
            for _ in range(latency + 20):
                out = await loop.cycle()
                dropped = dropped or out["lol"] == 0
            checks.check(not dropped, "a clear in the cycle of a new loss cleared lol")
            relock = await loop.until(lambda o: o["lock"] == 1, 400)

            # a clear alone clears it
            loop.write(STATUS, LOL)
            await loop.cycles_run(3)
            checks.check(loop.out["lol"] == 0, "writing 1 to the lol bit did not clear it")
            checks.note(f"lol {latency} cycles after an 800 ps step; clear and loss in one cycle "
                        f"{'kept lol' if not dropped else 'cleared lol'}")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def end_code_locks(dut):
    """The fastest band reaches 5 GHz only above vc_preset: the search ends at code 0 with the
    count off, and the loop still locks."""
    checks = Checks("end_code_locks")
    loop = Loop(dut, scaled_band(typical(), 27.0 / 40.58))
    count = 64 * loop.model.frequency(0, loop.fit.vc_preset) / (20 * loop.fit.fref)
    checks.note(f"code 0 counts {count:.1f} of 64 at vc_preset")
    if await lock_from_reset(loop, 20, checks) is not None:
        checks.check(loop.out["band"] == 0, f"band {loop.out['band']}, not the end code 0")
        checks.check(loop.out["cal_fail"] == 0, "cal_fail set although the loop locked")
        vreg = loop.model.vreg
        checks.note(f"band {loop.out['band']}, vreg {vreg:.4f} V, gain {loop.out['gain']}")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def calibration_fails(dut):
    """No band reaches 5 GHz within the pump's range: cal_fail 8 us after the start."""
    checks = Checks("calibration_fails")
    loop = Loop(dut, scaled_band(typical(), 14.0 / 40.58))
    release = await loop.reset()
    cycles = await loop.until(lambda o: o["cal_fail"] == 1 or o["lock"] == 1,
                              int(10e-6 * loop.fit.fref))
    elapsed = loop.edge - release
    checks.check(cycles is not None and loop.out["cal_fail"] == 1, "cal_fail never set")
    checks.check(loop.out["lock"] == 0, "lock set")
    checks.check(7.9e-6 < elapsed < 8.2e-6, f"cal_fail at {elapsed * 1e6:.3f} us, not 8 us")
    checks.check(loop.out["band"] == 0 and loop.out["inj_en"] == 1,
                 "the loop was not closed at the end code")
    await loop.cycles_run(50)
    checks.check(loop.out["cal_fail"] == 1, "cal_fail did not stay set")
    checks.note(f"cal_fail {elapsed * 1e6:.3f} us after reset release, band {loop.out['band']}, "
                f"vctrl {loop.model.vctrl:.3f} V")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def manual_band_too_slow(dut):
    """Band 31 set by hand at N = 20: at 0.47 V the line is 36% slow, beyond what the slow side
    pulls in. No lock: cal_fail at 8 us."""
    checks = Checks("manual_band_too_slow")
    loop = Loop(dut, typical())
    release = await loop.reset()
    loop.write(BAND_SET, 31, delay=WRITE_AFTER_RESET)
    loop.write(CONTROL, MANUAL_BAND | AUTO_RELOCK | BACKGROUND_TRIM, delay=WRITE_AFTER_RESET + 1)
    locked = await loop.until(lambda o: o["lock"] == 1 or o["cal_fail"] == 1,
                              int(10e-6 * loop.fit.fref))
    elapsed = loop.edge - release
    rate = loop.model.frequency(31, loop.model.vreg) / (20 * loop.fit.fref)
    checks.note(f"band {loop.out['band']}, line at {rate:.3f} of N fref, lock {loop.out['lock']}, "
                f"cal_fail {loop.out['cal_fail']} at {elapsed * 1e6:.3f} us")
    checks.check(loop.out["band"] == 31, "the manual band was not used")
    checks.check(locked is not None and loop.out["lock"] == 0, "lock declared off the target rate")
    checks.check(loop.out["cal_fail"] == 1, "cal_fail not set")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def manual_band_and_trim(dut):
    """Band and trim set by hand, then a software start: the codes are used as written, and the
    window narrows once lock is found."""
    checks = Checks("manual_band_and_trim")
    loop = Loop(dut, typical())
    await loop.reset()
    loop.write(BAND_SET, 8, delay=WRITE_AFTER_RESET)
    loop.write(TRIM_SET, -5 & 0x7F, delay=WRITE_AFTER_RESET + 1)
    loop.write(CONTROL, START | AUTO_RELOCK | MANUAL_BAND | MANUAL_TRIM | BACKGROUND_TRIM,
               delay=WRITE_AFTER_RESET + 2)
    await loop.cycles_run(WRITE_AFTER_RESET + 4)
    started = loop.edge
    cycles = await loop.until(lambda o: o["lock"] == 1, int(2 * LOCK_LIMIT * loop.fit.fref))
    lock_time = loop.edge - started
    checks.check(cycles is not None and lock_time < LOCK_LIMIT, "no lock within 4 us of the start")
    checks.check(loop.out["band"] == 8 and loop.out["trim"] == -5,
                 f"band {loop.out['band']}, trim {loop.out['trim']}, not as written")
    await loop.cycles_run(300)
    checks.check(loop.out["lock"] == 1 and loop.out["wide"] == 0 and loop.out["trim"] == -5,
                 "lock in the narrow window with the written trim not held")
    status = await loop.read(STATUS)
    checks.check(bool(status & SEARCH_DONE), "search done not set with a manual band")
    if cycles is not None:
        checks.note(f"lock {lock_time * 1e6:.3f} us after the start, band 8, trim -5")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def half_rate_is_no_lock(dut):
    """The fastest band reaches only 0.6 of 5 GHz at 0.47 V: from there the loop settles with one
    injection every two reference cycles and the arbiters see no error. That is no lock."""
    checks = Checks("half_rate_is_no_lock")
    loop = Loop(dut, scaled_band(typical(), 12.0 / 40.58))
    release = await loop.reset()
    await loop.until(lambda o: o["lock"] == 1 or o["cal_fail"] == 1, int(10e-6 * loop.fit.fref))
    elapsed = loop.edge - release
    rate = loop.model.frequency(loop.out["band"], loop.model.vreg) / (20 * loop.fit.fref)
    checks.note(f"line at {rate:.3f} of N fref, lock {loop.out['lock']}, "
                f"cal_fail {loop.out['cal_fail']} at {elapsed * 1e6:.3f} us")
    checks.check(loop.out["lock"] == 0, "lock declared at half the rate")
    checks.check(loop.out["cal_fail"] == 1, "cal_fail not set")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def offset_15ps_ff_window(dut):
    """R14: 15 ps untrimmed (fb leads ref) against the narrow window of ff (make trim CORNER=ff,
    wire = 1: 14.6 ps, wide 34.8 ps); lock is judged in the wide window until the trim has
    converged. The trim here has the largest step allowed (0.3 ps, reach 18.9 ps)."""
    checks = Checks("offset_15ps_ff_window")
    fit = linear_trim(dataclasses.replace(typical(), offset=-15e-12, window=14.6e-12,
                                          window_wide=34.8e-12), 0.3e-12)
    loop = Loop(dut, fit)
    if await lock_from_reset(loop, 20, checks) is not None:
        checks.check(loop.out["wide"] == 1, "lock not judged in the wide window")
        if await wait_trim(loop, checks, windows=96):
            await loop.cycles_run(512)
            error = static_error(loop)
            checks.note(f"trim {loop.out['trim']}, static error {error * 1e12:+.2f} ps")
            checks.check(loop.out["lock"] == 1, "lock lost in the narrow window")
            checks.check(abs(error - fit.arbiter_offset) <= 0.45e-12,
                         f"static error {error * 1e12:.2f} ps after trim")
            checks.check(loop.out["cal_fail"] == 0, "cal_fail set")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def trim_out_of_reach(dut):
    """The same 15 ps with the trim that ff has (make trim CORNER=ff, wire = 1: +13.18 ps at code
    +63): cal_fail from the trim held at its end, lock kept in the wide window."""
    checks = Checks("trim_out_of_reach")
    fit = linear_trim(dataclasses.replace(typical(), offset=-15e-12, window=14.6e-12,
                                          window_wide=34.8e-12), 13.18e-12 / 63)
    loop = Loop(dut, fit)
    if await lock_from_reset(loop, 20, checks) is not None:
        cycles = await loop.until(lambda o: o["cal_fail"] == 1, 100 * 32)
        checks.check(cycles is not None, "cal_fail not set by a trim at its end")
        checks.check(loop.out["trim"] == 63, f"trim {loop.out['trim']}, not at its end")
        checks.check(loop.out["lock"] == 1 and loop.out["wide"] == 1,
                     "lock in the wide window not kept")
        checks.note(f"trim {loop.out['trim']}, cal_fail {loop.out['cal_fail']}")
    checks.finish()


@cocotb.test(skip=bool(COLD_START))
async def reference_glitch(dut):
    """R8: a 100 ps extra reference pulse 1 ns before an edge (after mid-count) pairs with the
    line's edge once: lol, then lock again. One before mid-count is ignored."""
    checks = Checks("reference_glitch")
    loop = Loop(dut, typical())
    if await lock_from_reset(loop, 20, checks) is not None:
        await wait_trim(loop, checks)
        await loop.cycle(glitch_lead=1.9e-9)
        kept = await loop.until(lambda o: o["lol"] == 1 or o["lock"] == 0, 200)
        checks.check(kept is None, "a glitch before mid-count disturbed the lock")

        await loop.cycle(glitch_lead=1.0e-9)
        glitched = loop.t
        lost = await loop.until(lambda o: o["lol"] == 1, 40)
        checks.check(lost is not None, "no lol after a glitch after mid-count")
        relock = await loop.until(lambda o: o["lock"] == 1, int(2 * LOCK_LIMIT * loop.fit.fref))
        checks.check(relock is not None and loop.edge - glitched < LOCK_LIMIT,
                     "no lock again within 4 us of the glitch")
        if lost and relock:
            checks.note(f"lol {lost} cycles after the glitch, lock again "
                        f"{(loop.edge - glitched) * 1e6:.3f} us after it")
    checks.finish()


@cocotb.test(skip=not COLD_START)
async def cold_start(dut):
    """benches/logic.py's cold_start: lock from reset around a given fit."""
    fit = Fit.from_json(COLD_START)
    n = int(os.environ["LOGIC_N"])
    slip = int(os.environ.get("LOGIC_COUNT_SLIP", "0"))
    checks = Checks(f"cold_start N = {n}, count slip {slip:+d}")
    loop = Loop(dut, fit, count_slip=slip)
    release = await loop.reset()
    if n != 20:
        loop.write(DIVIDER, n, delay=WRITE_AFTER_RESET)
    limit = int(12e-6 * fit.fref)
    cycles = await loop.until(lambda o: o["lock"] == 1 or o["cal_fail"] == 1, limit)
    result = {"lock_us": None, "band": loop.out["band"], "gain": loop.out["gain"],
              "trim": loop.out["trim"], "cal_fail": loop.out["cal_fail"]}
    checks.check(loop.count_slip == 0 and loop.model.slip == 0,
                 f"the count slip {slip:+d} never reached the kv count")
    if cycles is not None and loop.out["lock"]:
        result["lock_us"] = (loop.edge - release) * 1e6
        await loop.until(lambda o: o["wide"] == 0 or o["cal_fail"] == 1, 128 * 32)
        result.update(band=loop.out["band"], gain=loop.out["gain"], trim=loop.out["trim"],
                      cal_fail=loop.out["cal_fail"])
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(result))
    checks.finish()
