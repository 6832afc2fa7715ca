import ctypes
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sliq import logic, trim
from sliq.logic import Address, Logic, State
from sliq.model import Params
from sliq.plant import Plant, cold_start

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "driver"
HEADER = DRIVER / "sliq.h"
SOURCE = DRIVER / "sliq.c"
PARAMS = ROOT / "verif" / "params"
FLAGS = ["-O2", "-Wall", "-Wextra", "-Werror"]

CYCLE_LIMIT = 20000
# An exception cannot leave a ctypes callback, so a driver that keeps calling the bus after the
# model has stopped at CYCLE_LIMIT is ended with the process.
STALLED_CALLS = 100000

NULLS = {"t180": 3.4, "c": -2.3, "t270": 5.6, "u180": -4.2, "k": 2.7}
LOOP_NAMES = [loop.name for loop in trim.LOOPS]


# header constants

def _header_values():
    text = HEADER.read_text()
    defines = {}
    for name, body in re.findall(r"^#define (SLIQ_\w+)[ \t]+([^\n]+)$", text, re.M):
        expression = re.sub(r"\b(0x[0-9A-Fa-f]+|\d+)u\b", r"\1", body)
        expression = re.sub(r"\bSLIQ_\w+\b", lambda match: str(defines[match.group(0)]), expression)
        defines[name] = eval(expression, {"__builtins__": {}})
    enums = {}
    for block in re.findall(r"enum \w+ \{(.*?)\};", text, re.S):
        for name, value in re.findall(r"(SLIQ_\w+) = (-?\d+)", block):
            enums[name] = int(value)
    return defines, enums


DEFINES, ENUMS = _header_values()
OK = ENUMS["SLIQ_OK"]
ERROR_NAMES = {value: name for name, value in ENUMS.items() if name.startswith("SLIQ_ERR_") or name == "SLIQ_OK"}


def saturated_error(index):
    return ENUMS[f"SLIQ_ERR_SATURATED_{LOOP_NAMES[index].upper()}"]


# the library

READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
DELAY = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class BusHooks(ctypes.Structure):
    _fields_ = [("read32", READ), ("write32", WRITE), ("delay_ns", DELAY), ("context", ctypes.c_void_p)]


class Device(ctypes.Structure):
    _fields_ = [("bus", BusHooks), ("poll_ns", ctypes.c_uint32)]


class Codes(ctypes.Structure):
    _fields_ = [(word, ctypes.c_int) for word in trim.WORDS]


DEVICE = ctypes.POINTER(Device)
UINT = ctypes.c_uint
SIGNATURES = {
    "sliq_init": [DEVICE, ctypes.POINTER(BusHooks)],
    "sliq_polls": [DEVICE, ctypes.c_uint32],
    "sliq_enable": [DEVICE, UINT, ctypes.c_uint32],
    "sliq_set_channel": [DEVICE, UINT],
    "sliq_wait_lock": [DEVICE, UINT],
    "sliq_wait_calibration": [DEVICE, UINT],
    "sliq_rerun": [DEVICE, UINT, UINT],
    "sliq_set_overrides": [DEVICE, UINT, ctypes.POINTER(Codes)],
    "sliq_power_down": [DEVICE, UINT],
    "sliq_read_status": [DEVICE, ctypes.POINTER(ctypes.c_uint32)],
    "sliq_check": [DEVICE],
    "sliq_clear_loss_of_lock": [DEVICE],
    "sliq_read_band": [DEVICE, ctypes.POINTER(UINT)],
    "sliq_read_codes": [DEVICE, ctypes.POINTER(Codes)],
    "sliq_read_saturated": [DEVICE, ctypes.POINTER(UINT)],
}


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    compiler = shutil.which("g++")
    assert compiler, "g++ is not installed, so the driver cannot be built"
    path = tmp_path_factory.mktemp("driver") / "libsliq.so"
    built = subprocess.run([compiler, *FLAGS, "-fPIC", "-shared", str(SOURCE), "-o", str(path)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    found = ctypes.CDLL(str(path))
    for name, arguments in SIGNATURES.items():
        function = getattr(found, name)
        function.argtypes = arguments
        function.restype = ctypes.c_uint if name == "sliq_polls" else ctypes.c_int
    found.sliq_error_name.argtypes = [ctypes.c_int]
    found.sliq_error_name.restype = ctypes.c_char_p
    return found


def params(corner):
    return Params.load(PARAMS / f"{corner}.json")


class Chip:
    """The register-level logic and its plant behind the driver's bus hooks. An APB transfer
    takes two clk edges (setup and access) and the delay hook runs whole reference periods."""

    def __init__(self, library, corner="typical", limit=CYCLE_LIMIT, **plant_hooks):
        self.library = library
        self.params = params(corner)
        self.plant = Plant(self.params, **plant_hooks)
        self.logic = Logic(self.params.t_ref)
        self.limit = limit
        self.clock_running = True
        self.overrun = False
        self.stalled = 0
        self.refuse_writes = False
        self.transfers = []
        self.errors = []
        self.hooks = (READ(self._read), WRITE(self._write), DELAY(self._delay))
        self.bus = BusHooks(*self.hooks, None)
        self.device = Device()

    # bus hooks
    def edge(self):
        if not self.clock_running:
            return
        if self.logic.cycle >= self.limit:
            self.overrun = True
            self.stalled += 1
            if self.stalled > STALLED_CALLS:
                sys.stderr.write(f"driver still on the bus {STALLED_CALLS} calls after cycle {self.limit}\n")
                os._exit(1)
            return
        fb_times, dout = self.plant.cycle(self.logic.outputs)
        self.logic.step(fb_times, dout)

    def _read(self, context, offset):
        try:
            self.edge()
            value = self.logic.read(offset)
            self.edge()
        except Exception as error:
            self.errors.append(error)
            return 0
        self.transfers.append(("read", offset, value))
        return value

    def _write(self, context, offset, value):
        try:
            self.edge()
            # with the reference stopped a write never lands
            error = self.logic.write(offset, value) if self.clock_running else False
            self.edge()
        except Exception as error:
            self.errors.append(error)
            return 1
        self.transfers.append(("write", offset, value))
        return int(error or self.refuse_writes)

    def _delay(self, context, ns):
        try:
            for _ in range(math.ceil(ns * 1e-9 / self.params.t_ref - 1e-9)):
                self.edge()
        except Exception as error:
            self.errors.append(error)

    # driver calls
    def call(self, name, *arguments):
        result = getattr(self.library, name)(ctypes.byref(self.device), *arguments)
        assert not self.errors, self.errors
        assert not self.overrun, f"{name} ran the model past {self.limit} cycles"
        return result

    def expect(self, wanted, name, *arguments):
        found = self.call(name, *arguments)
        assert found == wanted, f"{name} gave {ERROR_NAMES.get(found, found)}, not {ERROR_NAMES[wanted]}"

    def init(self):
        self.expect(OK, "sliq_init", ctypes.byref(self.bus))
        return self

    def polls(self, ns):
        return self.call("sliq_polls", ns)

    def codes(self):
        found = Codes()
        self.expect(OK, "sliq_read_codes", ctypes.byref(found))
        return {word: getattr(found, word) for word in trim.WORDS}

    def band(self):
        found = UINT()
        self.expect(OK, "sliq_read_band", ctypes.byref(found))
        return found.value

    def status(self):
        found = ctypes.c_uint32()
        self.expect(OK, "sliq_read_status", ctypes.byref(found))
        return found.value

    def saturated(self):
        found = UINT()
        self.expect(OK, "sliq_read_saturated", ctypes.byref(found))
        return found.value

    def run(self, cycles):
        for _ in range(cycles):
            self.edge()
        assert not self.overrun

    def writes(self, since=0):
        return [(offset, value) for kind, offset, value in self.transfers[since:] if kind == "write"]


LOCK_POLLS = DEFINES["SLIQ_LOCK_WAIT_NS"]
CALIBRATION_POLLS = DEFINES["SLIQ_CALIBRATION_WAIT_NS"]


def bring_up(chip, channel=12, options=0):
    chip.init()
    chip.expect(OK, "sliq_enable", channel, options)
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.expect(OK, "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    return chip


def state(status):
    return State(status >> 8 & 7)


def near(codes, nulls):
    return all(abs(codes[word] - null) <= 1 for word, null in nulls.items())


# builds

def test_driver_is_plain_c_for_g_plus_plus_and_for_c99():
    compiler = shutil.which("g++")
    assert compiler, "g++ is not installed"
    for language in (["-x", "c", "-std=c99", "-pedantic"], ["-x", "c++", "-std=c++11", "-pedantic"]):
        subprocess.run([compiler, *language, *FLAGS, "-fsyntax-only", str(SOURCE)], check=True)


def test_makefile_builds_the_driver_with_the_same_flags():
    text = (ROOT / "Makefile").read_text()
    flags = re.search(r"^DRIVER_FLAGS :?= (.+)$", text, re.M).group(1).split()
    assert flags == FLAGS
    assert not any("-march" in line for line in text.splitlines() if not line.startswith("#"))


# bring-up

@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_bring_up_locks_and_calibrates(library, corner):
    chip = Chip(library, corner, nulls=NULLS)
    chip.init()
    assert chip.transfers == [("read", Address.ID, logic.ID)]
    chip.expect(OK, "sliq_enable", 12, 0)
    assert chip.writes() == [(Address.CHANNEL, 12), (Address.CTRL, logic.ENABLE), (Address.STATUS, logic.LOSS_OF_LOCK)]
    enabled_at = chip.logic.cycle

    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    locked_at = chip.logic.cycle
    assert chip.logic.locked and chip.logic.state == State.TRIM
    assert locked_at - enabled_at <= 1250
    chip.expect(OK, "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    assert chip.logic.trim_done and chip.logic.state == State.LOCKED

    codes = chip.codes()
    assert codes == chip.logic.outputs.codes
    assert near(codes, NULLS)
    reference = cold_start(params(corner), 12, cycle_limit=8000, trimmed=True, nulls=NULLS)
    assert chip.band() == chip.logic.outputs.band == reference.band
    assert codes == dict(reference.codes)
    status = chip.status()
    assert status & 0x1F == logic.LOCKED | logic.TRIM_DONE and state(status) == State.LOCKED
    assert chip.saturated() == 0
    chip.expect(OK, "sliq_check")
    # the waits only read STATUS, and CTRL once
    assert not chip.writes(4)


def test_codes_read_back_in_twos_complement(library):
    nulls = {"t180": -20.4, "c": 9.3, "t270": 17.6, "u180": -1.4, "k": -12.3}
    chip = bring_up(Chip(library, nulls=nulls))
    codes = chip.codes()
    assert codes == chip.logic.outputs.codes and near(codes, nulls)
    assert all(code < 0 for word, code in codes.items() if nulls[word] < -1)


# errors

def missing_scale(corner_params, channel, side):
    """Frequency scale at which no band reaches the channel even at the rails."""
    target = channel * corner_params.f_ref
    if side == "slow":
        return min(0.5, target / (1.1 * corner_params.tuning(0).value(corner_params.vdd)))
    return max(2.0, 1.1 * target / corner_params.tuning(15).value(0.0))


@pytest.mark.parametrize("side", ["slow", "fast"])
def test_calibration_that_cannot_succeed_ends_in_band_fail(library, side):
    scale = missing_scale(params("typical"), 12, side)
    chip = Chip(library, frequency_scale=scale, nulls=NULLS).init()
    chip.expect(OK, "sliq_enable", 12, 0)
    enabled_at = chip.logic.cycle
    chip.expect(ENUMS["SLIQ_ERR_BAND_FAIL"], "sliq_wait_lock", chip.polls(LOCK_POLLS))
    # the search's band and its alternate each time out once, 1482 cycles from the ENABLE write
    assert chip.logic.cycle - enabled_at <= 1482 + 2 * DEFINES["SLIQ_POLL_NS"] // 4
    status = chip.status()
    assert state(status) == State.FAIL and status & 0x1F == logic.BAND_FAIL
    chip.expect(ENUMS["SLIQ_ERR_BAND_FAIL"], "sliq_wait_calibration", 10)
    chip.expect(ENUMS["SLIQ_ERR_BAND_FAIL"], "sliq_check")
    assert not chip.plant.decisions

    # a CHANNEL write leaves FAIL
    chip.plant.set_frequency_scale(1.0)
    chip.expect(OK, "sliq_set_channel", 12)
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.expect(OK, "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    assert near(chip.codes(), NULLS)


SATURATING = [("t180", 40.0), ("c", -19.4), ("t270", -37.5), ("u180", 36.2), ("k", -21.6)]


@pytest.mark.parametrize("index", range(5), ids=LOOP_NAMES)
def test_a_saturated_loop_has_its_own_error(library, index):
    loop = trim.LOOPS[index]
    word, null = SATURATING[index]
    nulls = NULLS | {word: null}
    chip = Chip(library, nulls=nulls).init()
    chip.expect(OK, "sliq_enable", 12, 0)
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.expect(saturated_error(index), "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    assert chip.saturated() == 1 << index
    status = chip.status()
    assert status & 0x1F == logic.LOCKED | logic.TRIM_DONE | logic.TRIM_SAT
    codes = chip.codes()
    assert codes[word] == (loop.highest if null > 0 else loop.lowest)
    assert near({w: c for w, c in codes.items() if w != word}, {w: n for w, n in NULLS.items() if w != word})
    chip.expect(saturated_error(index), "sliq_check")

    # once the null is back in range a rerun clears the flag
    chip.plant.nulls[word] = math.copysign(9.6, null)
    chip.expect(OK, "sliq_rerun", index, chip.polls(CALIBRATION_POLLS))
    assert chip.saturated() == 0
    assert abs(chip.codes()[word] - chip.plant.nulls[word]) <= 1
    chip.expect(OK, "sliq_check")


def test_two_saturated_loops_report_the_first(library):
    chip = Chip(library, nulls=NULLS | {"t270": 37.5, "k": 21.6}).init()
    chip.expect(OK, "sliq_enable", 12, 0)
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.expect(ENUMS["SLIQ_ERR_SATURATED_DELAY270"], "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    assert chip.saturated() == 0b10100


def pin(chip, share):
    chip.plant.pinned_share = share
    chip.plant.pinned_from = chip.plant.cycles


def watch(chip, checks, cycles):
    """Software's periodic check: sliq_check every `cycles`, at most `checks` times."""
    for _ in range(checks):
        found = chip.call("sliq_check")
        if found != OK:
            return found
        chip.run(cycles)
    return OK


def test_loss_of_lock_is_reported_and_requalifies_with_the_codes_kept(library):
    chip = bring_up(Chip(library, nulls=NULLS))
    codes = chip.codes()
    band = chip.band()
    pin(chip, 0.03)
    assert watch(chip, 20, 32) == ENUMS["SLIQ_ERR_LOSS_OF_LOCK"]
    status = chip.status()
    assert not status & logic.LOCKED and state(status) == State.LOST

    # the flag stays until software clears it, also once the loop has requalified
    pin(chip, None)
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.expect(ENUMS["SLIQ_ERR_LOSS_OF_LOCK"], "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    chip.expect(ENUMS["SLIQ_ERR_LOSS_OF_LOCK"], "sliq_rerun", 0, 10)
    assert (Address.RERUN, 0) not in chip.writes()
    chip.expect(OK, "sliq_clear_loss_of_lock")
    chip.expect(OK, "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    assert chip.codes() == codes and chip.band() == band
    assert chip.logic.state == State.LOCKED


def test_loss_of_lock_with_auto_relock_searches_and_calibrates_again(library):
    chip = bring_up(Chip(library, nulls=NULLS), options=DEFINES["SLIQ_CTRL_AUTO_RELOCK"])
    band = chip.band()
    pin(chip, -0.03)
    assert watch(chip, 20, 32) == ENUMS["SLIQ_ERR_LOSS_OF_LOCK"]
    assert state(chip.status()) in (State.PRESET, State.SEARCH)
    pin(chip, None)
    chip.expect(OK, "sliq_clear_loss_of_lock")
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.expect(OK, "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    assert chip.band() == band and near(chip.codes(), NULLS)


def rail_scale(corner_params, channel, short):
    """Frequency scale that leaves band 0 short of the channel by `short` with vctrl at vdd."""
    target = channel * corner_params.f_ref
    return (1 - short) * target / corner_params.tuning(0).value(corner_params.vdd)


@pytest.mark.parametrize("auto", [False, True], ids=["lost", "relock"])
def test_band_that_slips_at_the_rail_ends_in_band_fail(library, auto):
    # band 0 is 0.1% short of channel 12 at the rail: lock qualifies and slips, and the loss
    # count ends it in FAIL on the alternate
    scale = rail_scale(params("typical"), 12, 0.001)
    chip = Chip(library, frequency_scale=scale, nulls=NULLS).init()
    options = DEFINES["SLIQ_CTRL_AUTO_RELOCK"] if auto else 0
    chip.expect(OK, "sliq_enable", 12, options)
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    assert chip.band() == 0

    # software retries after each loss until the logic gives up
    results = []
    for _ in range(6):
        found = chip.call("sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
        results.append(found)
        if found != ENUMS["SLIQ_ERR_LOSS_OF_LOCK"]:
            break
        chip.expect(OK, "sliq_clear_loss_of_lock")
    assert results[-1] == ENUMS["SLIQ_ERR_BAND_FAIL"]
    assert 1 <= results.count(ENUMS["SLIQ_ERR_LOSS_OF_LOCK"]) <= 3
    status = chip.status()
    assert state(status) == State.FAIL and not status & logic.LOCKED
    assert chip.band() == 1
    chip.expect(ENUMS["SLIQ_ERR_BAND_FAIL"], "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.run(400)
    assert chip.logic.state == State.FAIL and not chip.logic.locked


def test_lock_that_never_comes_times_out(library):
    # the ring pinned 3% fast on every band from the start: nothing can lock, and the driver's
    # wait runs out before the logic's own retry does
    chip = Chip(library, pinned_share=0.03, limit=3000).init()
    chip.expect(OK, "sliq_enable", 12, 0)
    start, reads = chip.logic.cycle, len(chip.transfers)
    polls = chip.polls(3000)
    chip.expect(ENUMS["SLIQ_ERR_TIMEOUT"], "sliq_wait_lock", polls)
    assert len(chip.transfers) - reads == polls
    poll_cycles = DEFINES["SLIQ_POLL_NS"] // 4
    assert chip.logic.cycle - start == polls * 2 + (polls - 1) * poll_cycles
    status = chip.status()
    assert not status & (logic.LOCKED | logic.BAND_FAIL)
    assert state(status) in (State.ACQUIRE, State.PRESET)

    # a longer wait sees the logic give up
    chip.expect(ENUMS["SLIQ_ERR_BAND_FAIL"], "sliq_wait_lock", chip.polls(LOCK_POLLS))
    assert chip.logic.cycle < 3000


def test_lock_wait_is_bounded_with_the_reference_stopped(library):
    chip = Chip(library, limit=3000).init()
    chip.expect(OK, "sliq_enable", 12, 0)
    chip.clock_running = False
    stopped_at, reads = chip.logic.cycle, len(chip.transfers)
    for polls, result in ((0, "SLIQ_ERR_TIMEOUT"), (1, "SLIQ_ERR_TIMEOUT"), (500, "SLIQ_ERR_TIMEOUT")):
        chip.expect(ENUMS[result], "sliq_wait_lock", polls)
    assert len(chip.transfers) - reads == 501
    assert chip.logic.cycle == stopped_at
    chip.expect(ENUMS["SLIQ_ERR_TIMEOUT"], "sliq_wait_calibration", 200)
    chip.expect(ENUMS["SLIQ_ERR_TIMEOUT"], "sliq_power_down", 50)


# channel change, rerun and overrides

# 13 to 10 is a listed miss (driver_channel_tie in signoff/pending): channel 10 at typical sits on a
# tie between bands 6 and 7, and the change locks on band 6 where the cold start takes band 7.
TIE = pytest.mark.xfail(strict=True, reason="channel 10 at typical ties bands 6 and 7; see signoff/pending")


@pytest.mark.parametrize("first, second", [(10, 13), pytest.param(13, 10, marks=TIE), (12, 12)])
def test_channel_change_locks_and_calibrates_again(library, first, second):
    chip = bring_up(Chip(library, nulls=NULLS), channel=first)
    mark = len(chip.transfers)
    chip.expect(OK, "sliq_set_channel", second)
    assert chip.writes(mark) == [(Address.CHANNEL, second), (Address.STATUS, logic.LOSS_OF_LOCK)]
    status = chip.status()
    assert state(status) == State.PRESET
    assert not status & (logic.LOCKED | logic.TRIM_DONE | logic.TRIM_SAT | logic.BAND_FAIL)
    assert chip.logic.outputs.ndiv == second - 8
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.expect(OK, "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    reference = cold_start(params("typical"), second, cycle_limit=8000, trimmed=True, nulls=NULLS)
    assert chip.band() == reference.band
    assert near(chip.codes(), NULLS)


@pytest.mark.parametrize("index", range(5), ids=LOOP_NAMES)
def test_rerun_of_one_loop_follows_its_null(library, index):
    chip = bring_up(Chip(library, nulls=NULLS))
    word = trim.LOOPS[index].word
    before = chip.codes()
    chip.plant.nulls[word] += 2.6
    chip.plant.decisions.clear()
    mark = len(chip.transfers)
    chip.expect(OK, "sliq_rerun", index, chip.polls(CALIBRATION_POLLS))
    assert (Address.RERUN, index) in chip.writes(mark)
    after = chip.codes()
    assert abs(after[word] - chip.plant.nulls[word]) <= 1
    assert {w: c for w, c in after.items() if w != word} == {w: c for w, c in before.items() if w != word}
    assert chip.plant.decisions
    assert chip.logic.state == State.LOCKED and chip.logic.trim_done


def test_rerun_refusals(library):
    chip = Chip(library, nulls=NULLS).init()
    chip.expect(ENUMS["SLIQ_ERR_STATE"], "sliq_rerun", 0, 10)
    chip.expect(OK, "sliq_enable", 12, 0)
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    assert chip.logic.state == State.TRIM
    chip.expect(ENUMS["SLIQ_ERR_STATE"], "sliq_rerun", 1, 10)
    chip.expect(OK, "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    mark = len(chip.transfers)
    chip.expect(ENUMS["SLIQ_ERR_ARGUMENT"], "sliq_rerun", 5, 10)
    assert len(chip.transfers) == mark
    assert not any(offset == Address.RERUN for offset, _ in chip.writes())


def test_overrides_skip_the_search_and_the_trim(library):
    reference = cold_start(params("typical"), 12, nulls=NULLS)
    chip = Chip(library, nulls=NULLS).init()
    wanted = {"t180": -32, "c": -15, "t270": 31, "u180": 9, "k": -16}
    chip.expect(OK, "sliq_set_overrides", reference.band, ctypes.byref(Codes(**wanted)))
    options = DEFINES["SLIQ_CTRL_BAND_OVR"] | DEFINES["SLIQ_CTRL_TRIM_OVR"]
    chip.expect(OK, "sliq_enable", 12, options)
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.expect(OK, "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))
    assert chip.codes() == wanted and chip.band() == reference.band
    assert not chip.plant.decisions and not chip.logic.trim_done
    seen = {state(value) for kind, offset, value in chip.transfers if kind == "read" and offset == Address.STATUS}
    assert State.SEARCH not in seen
    mark = len(chip.transfers)
    chip.expect(ENUMS["SLIQ_ERR_STATE"], "sliq_rerun", 0, 10)
    assert not any(offset == Address.RERUN for offset, _ in chip.writes(mark))


def test_trim_bypass_leaves_every_code_0(library):
    chip = bring_up(Chip(library, nulls=NULLS), options=DEFINES["SLIQ_CTRL_TRIM_BYPASS"])
    assert chip.codes() == {word: 0 for word in trim.WORDS}
    assert not chip.plant.decisions


@pytest.mark.parametrize("codes", [{"t180": 32}, {"t270": -33}, {"u180": 40}, {"c": -16}, {"c": 16}, {"k": 16}])
def test_override_codes_out_of_range_are_refused(library, codes):
    chip = Chip(library).init()
    mark = len(chip.transfers)
    chip.expect(ENUMS["SLIQ_ERR_ARGUMENT"], "sliq_set_overrides", 4, ctypes.byref(Codes(**codes)))
    chip.expect(ENUMS["SLIQ_ERR_ARGUMENT"], "sliq_set_overrides", 16, None)
    assert len(chip.transfers) == mark


# power down

def test_power_down_turns_the_core_off(library):
    chip = bring_up(Chip(library, nulls=NULLS))
    chip.expect(OK, "sliq_power_down", 4)
    outputs = chip.logic.outputs
    assert (outputs.en, outputs.pump_en, outputs.preset, outputs.band, outputs.dclk, outputs.qs_en) == (0,) * 6
    assert outputs.codes == {word: 0 for word in trim.WORDS}
    status = chip.status()
    assert state(status) == State.OFF and not status & logic.LOCKED
    # the last run's result stays readable until ENABLE is set again
    assert status & logic.TRIM_DONE
    chip.expect(ENUMS["SLIQ_ERR_STATE"], "sliq_wait_lock", 10)
    chip.expect(ENUMS["SLIQ_ERR_STATE"], "sliq_wait_calibration", 10)

    chip.expect(OK, "sliq_enable", 11, 0)
    chip.expect(OK, "sliq_wait_lock", chip.polls(LOCK_POLLS))
    chip.expect(OK, "sliq_wait_calibration", chip.polls(CALIBRATION_POLLS))


# arguments and the bus

def test_arguments_are_checked_before_any_transfer(library):
    chip = Chip(library).init()
    mark = len(chip.transfers)
    for name, arguments in (("sliq_enable", (9, 0)), ("sliq_enable", (14, 0)), ("sliq_enable", (12, 0x20)),
                            ("sliq_enable", (12, logic.ENABLE)), ("sliq_set_channel", (0,)),
                            ("sliq_set_channel", (14,)), ("sliq_rerun", (7, 10)),
                            ("sliq_read_band", (None,)), ("sliq_read_codes", (None,))):
        chip.expect(ENUMS["SLIQ_ERR_ARGUMENT"], name, *arguments)
    assert len(chip.transfers) == mark
    assert library.sliq_wait_lock(None, 10) == ENUMS["SLIQ_ERR_ARGUMENT"]
    assert library.sliq_init(ctypes.byref(Device()), None) == ENUMS["SLIQ_ERR_ARGUMENT"]


def test_init_refuses_a_block_that_is_not_sliq(library):
    chip = Chip(library)
    chip.hooks = (READ(lambda context, offset: 0xFFFFFFFF), *chip.hooks[1:])
    chip.bus = BusHooks(*chip.hooks, None)
    chip.expect(ENUMS["SLIQ_ERR_ID"], "sliq_init", ctypes.byref(chip.bus))


def test_a_refused_write_is_a_bus_error(library):
    chip = Chip(library).init()
    chip.refuse_writes = True
    chip.expect(ENUMS["SLIQ_ERR_BUS"], "sliq_enable", 12, 0)
    assert chip.writes() == [(Address.CHANNEL, 12)]
    chip.expect(ENUMS["SLIQ_ERR_BUS"], "sliq_power_down", 4)


def test_error_names_are_distinct(library):
    names = {library.sliq_error_name(value) for value in ERROR_NAMES}
    assert len(names) == len(ERROR_NAMES) == 13
    assert library.sliq_error_name(-99) == b"unknown error"
    assert len({saturated_error(index) for index in range(5)}) == 5


# the register map against the RTL, the model and the header

REGISTERS_DOC = ROOT / "doc" / "registers.rst"
APB_RTL = ROOT / "rtl" / "sliq_apb_regs.sv"
# doc field: the RTL signal in the read mux (CTRL's bits are read from the model)
READ_SIGNALS = {
    ("CHANNEL", "N"): "channel", ("STATUS", "LOCKED"): "locked", ("STATUS", "LOSS_OF_LOCK"): "loss_of_lock",
    ("STATUS", "BAND_FAIL"): "band_fail", ("STATUS", "TRIM_SAT"): "|trim_sat", ("STATUS", "TRIM_DONE"): "trim_done",
    ("STATUS", "STATE"): "state", ("STATUS", "SATURATED"): "trim_sat", ("BAND", "BAND"): "band",
    ("TRIM", "C"): "code", ("TRIM", "QA"): "qa", ("TRIM", "QB"): "qb", ("COUNT", "COUNT"): "count",
    ("OVERRIDE", "BAND"): "override_band", ("OVERRIDE", "C"): "override_code", ("ID", "ID"): "32'h534C_4951",
    ("CODES", "T180"): "t180_code", ("CODES", "T270"): "t270_code", ("CODES", "U180"): "u180_code",
    ("CODES", "K"): "k_code", ("OVERRIDE_CODES", "T180"): "override_t180",
    ("OVERRIDE_CODES", "T270"): "override_t270", ("OVERRIDE_CODES", "U180"): "override_u180",
    ("OVERRIDE_CODES", "K"): "override_k",
}


def doc_fields():
    """Rows of the register map's field table: (address, register, field, low bit, high bit, reset, access)."""
    lines = REGISTERS_DOC.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:3] == ["Address", "Register", "Field"])
    border = lines[start - 1]
    columns = [match.span() for match in re.finditer(r"=+", border)]
    rows = []
    for line in lines[start + 2:]:
        if line.startswith("="):
            break
        cells = [line[a:b if i < len(columns) - 1 else None].strip() for i, (a, b) in enumerate(columns)]
        address, register, field, bits, reset, access = cells[:6]
        high, _, low = bits.partition(":")
        rows.append((int(address, 16), register, field, int(low or high), int(high), int(reset, 0), access))
    assert rows, "no field table in the register map"
    return rows


def rtl_addresses():
    text = APB_RTL.read_text()
    return {name: int(value, 16) for name, value in re.findall(r"localparam logic \[7:0\] (\w+)\s*= 8'h(\w+);", text)}


def rtl_read_segments():
    """{register: {signal: (low, high)}} from the read mux of the APB block."""
    text = APB_RTL.read_text()
    widths = {name: int(high) - int(low) + 1
              for high, low, name in re.findall(r"logic \[(\d+):(\d+)\]\s+(\w+)", text)}
    widths |= {name: 1 for name in re.findall(r"logic\s+(\w+)[,;\n]", text)}
    mux = re.search(r"case \(paddr\)(.*?)endcase", text, re.S).group(1)
    segments = {}
    for register, select, value in re.findall(r"(\w+):\s*read_value(\[\d+:\d+\])?\s*=\s*([^;]+);", mux):
        if register == "default":
            continue
        found = {}
        if select:
            high, low = map(int, select[1:-1].split(":"))
            found[value.strip()] = (low, high)
        else:
            items = [item.strip() for item in value.strip().strip("{}").split(",")]
            bit = 32
            for item in items:
                literal = re.fullmatch(r"(\d+)'[dhb][\w]+", item)
                width = int(literal.group(1)) if literal else 1 if item.startswith("|") else widths[item]
                bit -= width
                if not re.fullmatch(r"\d+'d0|1'b0", item):
                    found[item] = (bit, bit + width - 1)
            assert bit == 0, f"{register} concatenation is {32 - bit} bits"
        segments[register] = found
    return segments


def test_register_map_addresses_match_the_rtl_model_and_header():
    documented = {register: address for address, register, *_ in doc_fields()}
    assert documented == rtl_addresses()
    assert documented == {member.name: int(member) for member in Address}
    assert documented == {name[5:]: value for name, value in DEFINES.items() if name[5:] in documented}


def test_register_map_read_bits_match_the_rtl():
    segments = rtl_read_segments()
    for _, register, field, low, high, _, access in doc_fields():
        if access == "WO" or register == "CTRL":
            continue
        assert segments[register][READ_SIGNALS[(register, field)]] == (low, high), f"{register}.{field}"
    documented = {(register, field) for _, register, field, *_ in doc_fields()}
    assert set(READ_SIGNALS) <= documented
    for register, found in segments.items():
        signals = {READ_SIGNALS[key] for key in documented if key[0] == register and key in READ_SIGNALS}
        if register != "CTRL":
            assert set(found) == signals, register


def test_register_map_matches_the_model_and_header():
    unit = Logic()
    fields = doc_fields()
    by_register = {}
    for address, register, field, low, high, reset, access in fields:
        by_register.setdefault((address, register), []).append((field, low, high, reset, access))
    for (address, register), rows in by_register.items():
        reset_word = sum(reset << low for _, low, _, reset, _ in rows)
        assert unit.read(address) == (0 if register == "RERUN" else reset_word), register
        writable = sum(((1 << (high - low + 1)) - 1) << low for _, low, high, _, access in rows if access == "RW")
        for field, low, high, _, _ in rows:
            macro = f"SLIQ_{register}_{field}"
            if high == low and macro in DEFINES:
                assert DEFINES[macro] == 1 << low, macro
            elif f"{macro}_SHIFT" in DEFINES:
                assert DEFINES[f"{macro}_SHIFT"] == low, macro
        if register in ("CHANNEL", "RERUN"):
            continue
        probe = Logic()
        assert not probe.write(address, 0xFFFFFFFF)
        probe.step([], 0)
        assert probe.read(address) == reset_word & ~writable | 0xFFFFFFFF & writable, register

    # write 1 to clear, with the sticky flag set
    assert {access for *_, access in fields} == {"RW", "RO", "W1C", "WO"}
    clearing = sum(((1 << (high - low + 1)) - 1) << low for _, _, _, low, high, _, access in fields if access == "W1C")
    probe = Logic()
    probe.loss_of_lock = 1
    before = probe.read(Address.STATUS)
    probe.write(Address.STATUS, 0xFFFFFFFF)
    probe.step([], 0)
    assert before & ~probe.read(Address.STATUS) == clearing == logic.LOSS_OF_LOCK

    # CTRL's bits as the model's sequencer reads them
    ctrl = {field: low for address, register, field, low, *_ in fields if register == "CTRL"}
    assert ctrl == {"ENABLE": 0, "AUTO_RELOCK": 1, "TRIM_BYPASS": 2, "BAND_OVR": 3, "TRIM_OVR": 4}
    assert [1 << ctrl[name] for name in ctrl] == [logic.ENABLE, logic.AUTO_RELOCK, logic.TRIM_BYPASS,
                                                 logic.BAND_OVR, logic.TRIM_OVR]
