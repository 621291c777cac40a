import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import (ClockCycles, FallingEdge, RisingEdge, SimTimeoutError, Timer, ValueChange,
                             with_timeout)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, parameters  # noqa: E402
from model.calibration import CAL_FINAL_PAIRS, CAL_PAIRS, OFFSET_CONVERSIONS  # noqa: E402
from model.channel import CAL_CX_STEPS, CAL_RAMP_LEN, CYCLES, PACKAGE, RAMP_LEN, Channel  # noqa: E402

CLOCK_NS = PACKAGE["CLK_PERIOD_NS"]
CALIBRATION_CLOCKS = ((PACKAGE["TRIM_BITS"] * CAL_PAIRS + 2 * CAL_FINAL_PAIRS) * 2 * PACKAGE["CAL_TOTAL_LEN"]
                      + OFFSET_CONVERSIONS * PACKAGE["TOTAL_LEN"])

VZ = 0.35
V_RESET = VZ + 0.5
# the column during the calibration if a transfer pulse went out by mistake
V_STRAY = V_RESET - 0.2
TYPICAL = ROOT / "tests" / "cases" / "model_typical.json"
REPORT = Path(os.environ.get("SEQUENCER_REPORT", "sequencer_report.json"))
DRAWS = int(os.environ.get("SEQUENCER_DRAWS", "20"))
DRAW_SEED = 2026
# a search ending in 00 and one ending in 11
ENDINGS = {"t_star_00": (44, 40, 36), "t_star_11": (43, 47, 39)}

# bits of the probe's events vector, most significant first
EVENTS = ("az", "xp", "xt", "rt", "rp", "ta", "tb", "sa", "sb", "c1", "px_rst", "px_tx", "cmp_clk",
          "ramp_run", "done", "ready")
BIT = {name: 1 << (len(EVENTS) - 1 - index) for index, name in enumerate(EVENTS)}

sections = {}


class Log:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.notes = []

    def check(self, ok, text):
        if not ok:
            self.failures.append(text)
        return ok

    def note(self, text):
        self.notes.append(text)

    def close(self, **figures):
        sections[self.name] = {"failures": self.failures, "notes": self.notes, **figures}
        REPORT.write_text(json.dumps(sections, indent=1))


class Conversion:
    def __init__(self, trim):
        self.trim = trim
        self.cx_steps = 0
        self.column_transfers = 0
        self.reference_phases = 0     # Cr's right plate on vg without a column transfer
        self.references = 0           # those with Cr's left plate on vrefp, in a calibration
        self.flips = 0
        self.transfer_pulses = 0
        self.count = 0
        self.d2 = None

    @property
    def calibration(self):
        return self.column_transfers == 0

    @property
    def raw(self):
        return self.d2 if self.calibration else self.count + self.d2


class Follower:
    """Answers the comparator from the model, following the sequencer's switch events."""

    def __init__(self, dut, params, log, rng=None):
        self.dut = dut
        self.params = params
        self.log = log
        self.rng = rng
        self.channels = {}
        self.v_reset = V_RESET
        self.v_signal = V_RESET
        self.column = V_RESET
        self.held = {"a": V_RESET, "b": V_RESET}
        self.w = None
        self.current = None
        self.last = None
        self.listeners = []
        self.task = None

    def start(self):
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        self.task.cancel()

    def channel(self, trim):
        if trim not in self.channels:
            self.channels[trim] = Channel(self.params, trim, rng=self.rng)
        return self.channels[trim]

    def snapshot(self):
        return int(self.dut.events.value)

    async def run(self):
        # Each watched bit moves on a clock edge, so 1 ns later all of them have settled.
        before = self.snapshot()
        while True:
            await ValueChange(self.dut.events)
            await Timer(1, "ns")
            now = self.snapshot()
            if self.step(before, now):
                await self.ramp()
                now = self.snapshot()
            before = now

    def step(self, before, now):
        rose = now & ~before
        fell = before & ~now
        conversion = self.current

        if fell & BIT["az"]:
            conversion = self.current = Conversion(int(self.dut.trim.value))
            self.w = self.channel(conversion.trim).auto_zero()
        if rose & BIT["done"] and not now & BIT["ready"]:
            self.log.check(False, "done rose before ready")
        if rose & BIT["px_rst"]:
            self.column = self.v_reset
        if rose & BIT["px_tx"]:
            self.column = self.v_signal
            if conversion:
                conversion.transfer_pulses += 1
        if fell & BIT["sa"]:
            self.held["a"] = self.column
        if fell & BIT["sb"]:
            self.held["b"] = self.column
        if conversion is None:
            return False
        channel = self.channel(conversion.trim)

        if rose & BIT["cmp_clk"] and not now & BIT["ramp_run"]:
            self.dut.cmp_q.value = int(bool(channel.decide(self.w)[0]))
        if rose & BIT["rt"]:
            subtract = bool(now & BIT["rp"])
            add = bool(before & BIT["rp"]) and not subtract
            source = "a" if now & BIT["ta"] else "b" if now & BIT["tb"] else None
            if source:
                self.w = channel.transfer(self.w, self.held[source], VZ, subtract, add)
            else:
                self.w = channel.transfer(self.w, None, None, subtract, add)
            if source:
                conversion.column_transfers += 1
            else:
                conversion.reference_phases += 1
                conversion.references += subtract
            if conversion.flips == 0:
                self.log.check(not add, "a reference charge added before the flip")
                conversion.count += 128 * subtract
            else:
                conversion.count += 128 * (add - subtract)
        if rose & BIT["xp"]:
            self.log.check(now & BIT["xt"], "Cx's left plate moved while its right plate was off the virtual ground")
            self.w = channel.cx_step(self.w)
            conversion.cx_steps += 1
        if rose & BIT["c1"]:
            self.w = channel.flip(self.w)
            conversion.flips += 1
        return bool(rose & BIT["ramp_run"])

    async def ramp(self):
        conversion = self.current
        limit = CAL_RAMP_LEN if conversion.calibration else RAMP_LEN
        self.log.check(int(self.dut.trim.value) == conversion.trim, "trim moved inside a conversion")
        fires = int(self.channel(conversion.trim).ramp_count(self.w, limit)[0])
        # the fire at count k is read on the falling edge 5 ns after it
        self.dut.cmp_q.value = int(fires == 0)
        if 0 < fires < limit:
            await Timer(fires * CLOCK_NS, "ns")
            self.dut.cmp_q.value = 1
        await FallingEdge(self.dut.ramp_run)
        conversion.d2 = fires
        self.current = None
        self.last = conversion
        for listener in self.listeners:
            listener(conversion)


class SearchCheck:
    """The model's search, fed with the counts that the follower answered. The sequencer's trials must match it."""

    def __init__(self, log):
        self.log = log
        self.search = calibration.TrimSearch()
        self.first = None
        self.total = 0
        self.pairs = 0
        self.trials = []
        self.offsets = []
        self.t_star = None

    def __call__(self, conversion):
        if conversion.calibration:
            self.calibration_conversion(conversion)
        else:
            self.log.check(self.search.done, "a conversion with transfers before the search ended")
            self.log.check(conversion.transfer_pulses == 0, "transfer pulse in an offset conversion")
            self.offsets.append(conversion.raw)

    def calibration_conversion(self, conversion):
        log = self.log
        if not log.check(not self.search.done, "a calibration conversion after the search ended"):
            return
        log.check(conversion.trim == self.search.trim,
                  f"trial trim {conversion.trim}, the model's {self.search.trim}")
        log.check(conversion.cx_steps == 1 + CAL_CX_STEPS and conversion.flips == 0
                  and conversion.reference_phases == 1,
                  f"calibration conversion with {conversion.cx_steps} Cx steps, {conversion.flips} flips, "
                  f"{conversion.reference_phases} Cr phases")
        if self.first is None:
            log.check(conversion.references == 0, "a pair began with B")
            self.first = conversion.d2
            return
        log.check(conversion.references == 1, "a pair ended with A")
        self.total += conversion.d2 - self.first
        self.first = None
        self.pairs += 1
        if self.pairs == self.search.pairs:
            if self.search.pairs == CAL_FINAL_PAIRS and self.t_star is None:
                self.t_star = self.search.trim
            self.trials.append((self.search.trim, self.pairs, self.total))
            self.search.record(self.total)
            self.total = 0
            self.pairs = 0

    def finish(self, trim, d_off):
        log = self.log
        log.check(self.search.done, f"ready after {len(self.trials)} trials, before the search ended")
        if self.search.done:
            log.check(trim == self.search.result, f"final trim {trim}, the model's {self.search.result}")
        log.check(len(self.offsets) == OFFSET_CONVERSIONS,
                  f"{len(self.offsets)} offset conversions, not {OFFSET_CONVERSIONS}")
        if len(self.offsets) != OFFSET_CONVERSIONS:
            return None
        expected = calibration.offset_register(self.offsets)
        log.check(d_off == expected, f"D_off {d_off}, {expected} from the offset conversions' raw codes")
        if self.t_star is None and self.search.done:
            self.t_star = self.search.result
        return expected


def signed_byte(value):
    return value - 256 if value >= 128 else value


async def restart(dut, test_trim=0, trim_in=0, doff_in=0):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.cmp_q.value = 0
    dut.test_trim.value = test_trim
    dut.trim_in.value = trim_in
    dut.doff_in.value = doff_in & 0xFF
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def calibrate(dut, params, log, rng=None, stray_start=False):
    """Start-up calibration from reset, checked against the model's search. Returns trim, D_off, the
    check and the follower, with None for trim and D_off when ready does not rise."""
    follower = Follower(dut, params, log, rng)
    check = SearchCheck(log)
    follower.listeners.append(check)
    follower.v_signal = V_STRAY
    await restart(dut)
    follower.start()
    if stray_start:
        # start is ignored until ready
        await ClockCycles(dut.clk, 20000)
        await FallingEdge(dut.clk)
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
    try:
        await with_timeout(RisingEdge(dut.ready), 2 * CALIBRATION_CLOCKS * CLOCK_NS, "ns")
    except SimTimeoutError:
        log.check(False, f"ready did not rise within {2 * CALIBRATION_CLOCKS} clocks")
        follower.stop()
        return None, None, check, follower
    await Timer(1, "ns")
    follower.listeners.remove(check)
    trim = int(dut.trim.value)
    d_off = signed_byte(int(dut.d_off.value))
    check.finish(trim, d_off)
    return trim, d_off, check, follower


async def convert(dut, follower, v_reset, v_signal):
    """One conversion after ready. Returns the code and the follower's record of it."""
    follower.v_reset = v_reset
    follower.v_signal = v_signal
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    try:
        await with_timeout(RisingEdge(dut.done), 2 * PACKAGE["TOTAL_LEN"] * CLOCK_NS, "ns")
    except SimTimeoutError:
        follower.log.check(False, "done did not rise after start")
        return None, None
    await Timer(1, "ns")
    code = int(dut.code.value)
    # start is taken only once the sequencer is idle again
    await FallingEdge(dut.done)
    return code, follower.last


def input_for(channel, raw_target, delta):
    """Column levels whose raw code is raw_target, in the middle of that code's input range."""
    v_reset = V_RESET + delta

    def raw(swing):
        return int(channel.convert(np.array([v_reset]), np.array([v_reset - swing]), VZ)[0][0])

    def edge(target):
        low, high = -0.02, 0.55
        for _ in range(40):
            middle = (low + high) / 2
            low, high = (middle, high) if raw(middle) < target else (low, middle)
        return high

    swing = (edge(raw_target) + edge(raw_target + 1)) / 2
    return v_reset, v_reset - swing


async def check_conversions(dut, follower, params, trim, d_off, log):
    """Conversions at chosen inputs against Channel.convert with noise off."""
    follower.rng = None
    follower.channels = {}
    model = Channel(params, trim, d_off=d_off)
    # name: (raw code, reset level misplacement), the boundary pair across the coarse step at 1024
    cases = {
        "bottom": (3 + d_off, 0.0), "top": (2044 + d_off, 0.0),
        "below_boundary": (1024 - 5, 0.0), "above_boundary": (1024 + 5, 0.0),
        "low_high_reset": (12 + d_off, 0.030), "low_low_reset": (12 + d_off, -0.030),
        "top_high_reset": (2030 + d_off, 0.030), "top_low_reset": (2030 + d_off, -0.030),
    }
    coarse = {}
    for name, (target, delta) in cases.items():
        v_reset, v_signal = input_for(model, target, delta)
        raw, code = (int(value[0]) for value in model.convert(np.array([v_reset]), np.array([v_signal]), VZ))
        got, conversion = await convert(dut, follower, v_reset, v_signal)
        if got is None:
            continue
        coarse[name] = conversion.count
        log.check(conversion.column_transfers == 2 * CYCLES and conversion.flips == 1 and conversion.cx_steps == 2,
                  f"{name}: {conversion.column_transfers} column transfers, {conversion.flips} flips, "
                  f"{conversion.cx_steps} Cx steps")
        log.check(got == code, f"{name}: code {got}, model {code} (raw {raw})")
        log.check(conversion.raw == raw, f"{name}: followed raw code {conversion.raw}, model {raw}")
        log.note(f"{name}: swing {1e3 * (v_reset - v_signal):.3f} mV, delta {1e3 * delta:+.0f} mV, code {got}, "
                 f"model {code}")
    if "below_boundary" in coarse and "above_boundary" in coarse:
        log.check(coarse["below_boundary"] != coarse["above_boundary"],
                  "the boundary pair has one coarse count")


def model_search(params):
    """t* and the final trim of the noise-free search on the model."""
    search = calibration.TrimSearch()
    t_star = None
    while not search.done:
        channel = Channel(params, search.trim)
        difference = int(channel.calibration_count(True, 1)[0]) - int(channel.calibration_count(False, 1)[0])
        if search.pairs == CAL_FINAL_PAIRS and t_star is None:
            t_star = search.trim
        search.record(search.pairs * difference)
    return (search.result if t_star is None else t_star), search.result


def typical():
    return parameters.load(TYPICAL)


def with_reference_step(params, t_star):
    """The typical parameters with gR set so that the noise-free search ends at t_star. A gR whose
    final trim differs from t* is preferred."""
    found = []
    for fraction in np.linspace(-0.006, 0.006, 49):
        slope = Channel(params, t_star).slope()
        candidate = dataclasses.replace(params, reference_step_v=128 * slope * (1 + fraction))
        ends, final = model_search(candidate)
        if ends == t_star:
            found.append((final == t_star, candidate))
    found.sort(key=lambda item: item[0])
    return found[0][1] if found else None


def mismatch_draw(params, rng):
    """Bit weights within half a step, gR spread, comparator trip and flip offset."""
    slopes = params.ramp_slope_v
    step = (sum(slopes[1:]) - 7 * slopes[0]) / 127
    base = slopes[0] * (1 + rng.normal(0, 0.01))
    weights = [base + step * ((1 << bit) + rng.uniform(-0.5, 0.5)) for bit in range(7)]
    low, high = 128 * (base + 4 * step), 128 * (base + 123 * step)
    return dataclasses.replace(
        params,
        ramp_slope_v=tuple([base] + weights),
        reference_step_v=rng.uniform(low, high),
        comparator_trip_v=rng.normal(0, 2e-3),
        flip_offset_v=rng.normal(0, 2e-3),
    )


def start_clock(dut):
    Clock(dut.clk, CLOCK_NS, unit="ns").start()


@cocotb.test()
async def test_trim_load(dut):
    """test_trim = 1: trim and D_off from the pins, no calibration, then one conversion."""
    log = Log("test_trim")
    start_clock(dut)
    params = typical()
    follower = Follower(dut, params, log)
    await restart(dut, test_trim=1, trim_in=77, doff_in=-5)
    follower.start()
    await ClockCycles(dut.clk, 3)
    await Timer(1, "ns")
    log.check(int(dut.ready.value) == 1, "ready low three clocks after reset with test_trim = 1")
    log.check(int(dut.trim.value) == 77, f"trim {int(dut.trim.value)}, not trim_in 77")
    log.check(signed_byte(int(dut.d_off.value)) == -5, f"D_off {signed_byte(int(dut.d_off.value))}, not doff_in -5")
    log.check(follower.current is None and follower.last is None, "a conversion ran before start")
    dut.trim_in.value = 70
    dut.doff_in.value = 3
    await ClockCycles(dut.clk, 3)
    await Timer(1, "ns")
    log.check(int(dut.trim.value) == 70 and signed_byte(int(dut.d_off.value)) == 3,
              "trim and D_off do not follow the pins while idle")
    await check_conversions(dut, follower, params, 70, 3, log)
    follower.stop()
    log.close()


@cocotb.test()
async def test_typical(dut):
    """Calibration on the typical parameters with noise off, a start pulse before ready, conversions."""
    log = Log("typical")
    start_clock(dut)
    params = typical()
    trim, d_off, check, follower = await calibrate(dut, params, log, stray_start=True)
    if trim is not None:
        expected = calibration.calibrate(params, None)
        log.check((trim, d_off) == tuple(int(value) for value in expected),
                  f"trim and D_off {trim}, {d_off}; calibrate gives {expected}")
        log.note(f"typical: trials {[t for t, _, _ in check.trials]}, t* {check.t_star}, trim {trim}, "
                 f"D_off {d_off}")
        await check_conversions(dut, follower, params, trim, d_off, log)
        follower.stop()
    log.close()


@cocotb.test()
async def test_search_endings(dut):
    """Searches whose t* ends in binary 00 and 11, noise off."""
    log = Log("endings")
    start_clock(dut)
    base = typical()
    for name, candidates in ENDINGS.items():
        params = None
        for t_star in candidates:
            params = with_reference_step(base, t_star)
            if params is not None:
                break
        if not log.check(params is not None, f"{name}: no gR gives a search ending in {candidates}"):
            continue
        trim, d_off, check, follower = await calibrate(dut, params, log)
        follower.stop()
        if trim is None:
            continue
        log.check(check.t_star == t_star, f"{name}: t* {check.t_star}, aimed at {t_star}")
        expected = calibration.calibrate(params, None)
        log.check((trim, d_off) == tuple(int(value) for value in expected),
                  f"{name}: trim and D_off {trim}, {d_off}; calibrate gives {expected}")
        log.note(f"{name}: gR {1e3 * params.reference_step_v:.4f} mV, t* {check.t_star} ({check.t_star:07b}), "
                 f"final trim {trim}, best trim {calibration.best_trim(params)}, "
                 f"final sums {[total for _, pairs, total in check.trials if pairs == CAL_FINAL_PAIRS]}")
    log.close()


@cocotb.test()
async def test_known_offset(dut):
    """A flip offset of about 5.5 LSB: D_off takes it and the codes match the offset-free channel's."""
    log = Log("offset")
    start_clock(dut)
    base = typical()
    clean = dataclasses.replace(base, flip_offset_v=0.0, comparator_trip_v=0.0)
    shifted = dataclasses.replace(clean, flip_offset_v=5.5 * base.reference_step_v / 128)
    trim, d_off, _, follower = await calibrate(dut, shifted, log)
    if trim is not None:
        clean_trim, clean_offset = (int(value) for value in calibration.calibrate(clean, None))
        log.check(trim == clean_trim, f"trim {trim} with the offset, {clean_trim} without")
        log.check(abs(abs(d_off - clean_offset) - 5.5) <= 1,
                  f"D_off {d_off} against {clean_offset} without the offset, for 5.5 LSB")
        log.note(f"offset: D_off {d_off} with a 5.5 LSB flip offset, {clean_offset} without")
        await check_conversions(dut, follower, shifted, trim, d_off, log)
        for swing in (0.05, 0.25, 0.45):
            levels = (np.array([V_RESET]), np.array([V_RESET - swing]), VZ)
            with_offset = int(Channel(shifted, trim, d_off=d_off).convert(*levels)[1][0])
            without = int(Channel(clean, clean_trim, d_off=clean_offset).convert(*levels)[1][0])
            got, _ = await convert(dut, follower, V_RESET, V_RESET - swing)
            if got is None:
                continue
            log.check(got == with_offset, f"offset: code {got} at {swing} V, model {with_offset}")
            log.check(abs(got - without) <= 1, f"offset: code {got} at {swing} V, {without} without the offset")
        follower.stop()
    log.close()


@cocotb.test()
async def test_mismatch(dut):
    """Calibration across mismatch draws with noise on, and the trims found against best_trim."""
    log = Log("mismatch")
    start_clock(dut)
    base = typical()
    draws = np.random.default_rng(DRAW_SEED)
    errors = []
    for index in range(DRAWS):
        params = mismatch_draw(base, draws)
        noise = np.random.default_rng(DRAW_SEED + 1 + index)
        trim, d_off, check, follower = await calibrate(dut, params, log, rng=noise)
        follower.stop()
        if trim is None:
            continue
        best = int(calibration.best_trim(params))
        errors.append(trim - best)
        span = calibration.span_error_pct(params, trim)
        text = (f"draw {index}: trim {trim}, best {best}, t* {check.t_star}, D_off {d_off}, "
                f"span error {span:+.3f} %")
        if abs(trim - best) > 1:
            log.note(f"miss {text}")
        else:
            log.note(text)
    log.close(errors=errors)
