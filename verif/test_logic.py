"""cocotb cases of the logic bench: sliq_logic closed around the loop model's plant."""

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer

from sliq import trim
from sliq.logic import (
    AUTO_RELOCK, BAND_FAIL, BAND_OVR, ENABLE, LOCKED, LOSS_OF_LOCK, SATURATED_SHIFT, TRIM_BYPASS,
    TRIM_DONE, TRIM_OVR, TRIM_SAT, Address, State, pack_codes,
)
from sliq.model import Params
from sliq.plant import Plant
from verif.cases import CASES
from verif.harness import Bench, BenchError, Transfer

PARAMS = Path(os.environ.get("SLIQ_LOGIC_PARAMS", "verif/params"))
RECORD = Path(os.environ.get("SLIQ_LOGIC_RECORD", "logic_record.json"))

# cycle limits, 4 ns each
LOCK_LIMIT = 1250          # 5 us from the ENABLE write
TRIM_LIMIT = 6240          # the longest calibration, 386 decisions of 16 cycles, and a margin
FAIL_LIMIT = 1600          # preset, search, two acquisitions and the retry's preset
REQUALIFY_LIMIT = 2500
WINDOW_LIMIT = 4 * 32 + 4  # four lock windows from ACQUIRE and the count's pipeline
HOLD = 400
CHANNEL_EFFECT = 2         # a CHANNEL write restarts the sequence one edge after it lands

VCTRL_WINDOW = (0.30, 0.70)

# registers of the fb counter, which must be known with no edge at all
FB_COUNTER = ("count", "gray", "gray_fall", "gray_sync", "last")

# Two starts of at most 1881 cycles each (preset, search, a whole acquisition and a slip within
# 1000 cycles at 0.1% short) and the retry's 600
RAIL_LIMIT = 6000

_params = {}
_bench = None
_record = {"cases": {}, "unknown": {}, "cycles": 0}


def params(corner):
    if corner not in _params:
        path = PARAMS / f"{corner}.json"
        if not path.is_file():
            raise BenchError(f"no parameter file {path}")
        _params[corner] = Params.load(path)
    return _params[corner]


def save():
    RECORD.write_text(json.dumps(_record, indent=1, sort_keys=True))


# hooks changed in the middle of a case
def set_scale(plant, scale):
    plant.set_frequency_scale(scale)


def pin(plant, share):
    plant.pinned_share = share
    plant.pinned_from = plant.cycles


def in_window(bench, corner_params):
    low, high = (share * corner_params.vdd for share in VCTRL_WINDOW)
    return low <= bench.plant.vctrl <= high


def vctrl_share(bench, corner_params):
    return bench.plant.vctrl / corner_params.vdd


# common steps
async def new_case(case, **hooks):
    bench = _bench
    bench.plant = Plant(params(case.corner), **hooks)
    bench.monitors = []
    await bench.reset()
    return bench


async def start(bench, channel, ctrl=ENABLE):
    if await bench.write(Address.CHANNEL, channel):
        bench.fail(f"CHANNEL write of {channel} refused")
    await bench.write(Address.CTRL, ctrl)


async def wait_locked(bench, limit, what):
    count = await bench.until(lambda b: b.now["locked"] == 1, limit)
    if count is None:
        bench.fail(f"LOCKED not asserted within {limit} cycles {what}")
    return count


async def wait_state(bench, state, limit, what):
    count = await bench.until(lambda b: b.seen.state == state, limit)
    if count is None:
        bench.fail(f"state {state.name} not reached within {limit} cycles {what} "
                   f"(state {bench.seen.state.name})")
    return count


def expect_status(bench, bits, present, what):
    status = bench.seen.status
    for bit, name in ((LOCKED, "LOCKED"), (LOSS_OF_LOCK, "LOSS_OF_LOCK"), (BAND_FAIL, "BAND_FAIL"),
                      (TRIM_SAT, "TRIM_SAT"), (TRIM_DONE, "TRIM_DONE")):
        if bits & bit and bool(status & bit) != present:
            bench.fail(f"{name} {'clear' if present else 'set'} {what}")


def never_band_fail(bench, now):
    if bench.seen.status & BAND_FAIL:
        bench.fail("BAND_FAIL set")


def window_while_locked(corner_params):
    def monitor(bench, now):
        if now["locked"] and not in_window(bench, corner_params):
            bench.fail(f"vctrl {vctrl_share(bench, corner_params):.3f} vdd outside the window while locked")
    return monitor


def holds_locked(bench, now):
    if not now["locked"]:
        bench.fail("LOCKED dropped")


async def lock_and_check(bench, case, note, limit=LOCK_LIMIT):
    """Waits for LOCKED; checks the time and vctrl at lock; returns True when locked."""
    corner_params = params(case.corner)
    # the first edge counted is the one where the write lands
    count = await wait_locked(bench, limit + 1, "of the write")
    if count is None:
        return False
    share = vctrl_share(bench, corner_params)
    note["lock_us"] = round((count - 1) * 4e-3, 3)
    note["vctrl_vdd"] = round(share, 4)
    note["band"] = bench.seen.band
    if not VCTRL_WINDOW[0] <= share <= VCTRL_WINDOW[1]:
        bench.fail(f"vctrl at lock {share:.3f} vdd outside 0.30 to 0.70")
    return True


async def lock_fully(bench, case, note, ctrl=ENABLE):
    await start(bench, case.channel, ctrl)
    if not await lock_and_check(bench, case, note):
        return False
    if await wait_state(bench, State.LOCKED, TRIM_LIMIT, "after lock") is None:
        return False
    note["codes"] = dict(bench.seen.codes)
    return True


# cases
def fb_counter_at_reset(bench, when):
    for name in FB_COUNTER:
        value = getattr(bench.dut.fb_counter, name).value
        if not value.is_resolvable:
            bench.fail(f"fb counter {name} is unknown ({value}) {when}")
        elif int(value) != 0:
            bench.fail(f"fb counter {name} = {int(value)} {when}, reset value 0")


async def time_zero(dut, case, note):
    bench = _bench
    bench.drive_idle(immediate=True)
    await ReadOnly()
    fb_counter_at_reset(bench, "at time zero")
    await Timer(10, unit="ns")
    fb_counter_at_reset(bench, "10 ns from time zero with no edge")

    # the clock runs with rst_n still low, never having had an edge
    bench.plant = Plant(params(case.corner))
    bench.reset_change = 0
    await bench.run(4)
    fb_counter_at_reset(bench, "after four clock cycles in reset")
    bench.reset_change = 1
    await bench.tick()
    bench.previous = None
    await start(bench, case.channel)
    await lock_and_check(bench, case, note)


async def cold_start(dut, case, note):
    bench = await new_case(case)
    bench.monitors.append(never_band_fail)
    if not await lock_fully(bench, case, note):
        return
    end_band = case.options.get("end_band")
    if end_band is not None and bench.seen.band != end_band:
        bench.fail(f"locked on band {bench.seen.band}, not the end band {end_band}")


def band_step_scale(case):
    """Frequency scale that puts the target a share of the way from band b's vmid frequency to b+1's."""
    corner_params = params(case.corner)
    target = case.channel * corner_params.f_ref
    vmid = corner_params.band_vmid
    for band in range(15):
        if vmid[band] >= target > vmid[band + 1]:
            break
    else:
        raise BenchError(f"no band pair brackets {target / 1e9:.3f} GHz at vmid")
    share = case.options["point"] / (case.options["points"] - 1)
    return band, target / (vmid[band] + share * (vmid[band + 1] - vmid[band]))


def kept_bands(bench, case, pair):
    """Bands of the pair that the search may keep on 64-cycle counts at vmid.

    A count is the exact count rounded either way, and the lower band wins a tie, so where the
    two bands are about equally near the target both can come out.
    """
    corner_params = params(case.corner)
    window = 64
    exact = [window * bench.plant.tunings[band].value(corner_params.preset_vmid)
             / (case.channel * corner_params.f_ref) for band in pair]
    kept = set()
    for lower in {math.floor(exact[0]), math.ceil(exact[0])}:
        for upper in {math.floor(exact[1]), math.ceil(exact[1])}:
            kept.add(pair[0] if abs(lower - window) <= abs(upper - window) else pair[1])
    return sorted(kept), [round(count, 2) for count in exact]


def search_result(found):
    def monitor(bench, now):
        if "band" not in found and bench.seen.state == State.ACQUIRE:
            found["band"] = bench.seen.band
    return monitor


async def band_step(dut, case, note):
    band, scale = band_step_scale(case)
    pair = [band, band + 1]
    note["pair"] = pair
    note["scale"] = round(scale, 5)
    bench = await new_case(case, frequency_scale=scale)
    kept, exact = kept_bands(bench, case, pair)
    note["counts_64"] = exact
    found = {}
    bench.monitors += [never_band_fail, search_result(found)]
    await start(bench, case.channel, ENABLE | TRIM_BYPASS)
    await lock_and_check(bench, case, note)
    if "band" not in found:
        bench.fail("the search did not end")
    elif found["band"] not in kept:
        bench.fail(f"search kept band {found['band']}, the band nearer the target is {kept[0]} "
                   f"(64-cycle counts {exact[0]} and {exact[1]})")


def missing_scale(case, side):
    """Frequency scale at which the ring misses the channel by 10% even at the rails.

    At least a factor of 2 either way; the bands' 3:1 coverage still reaches some
    channels at twice the frequency.
    """
    corner_params = params(case.corner)
    target = case.channel * corner_params.f_ref
    if side == "slow":
        return min(0.5, target / (1.1 * corner_params.tuning(0).value(corner_params.vdd)))
    return max(2.0, 1.1 * target / corner_params.tuning(15).value(0.0))


async def calibration_fail(dut, case, note):
    scale = missing_scale(case, case.options["side"])
    note["scale"] = round(scale, 4)
    bench = await new_case(case, frequency_scale=scale)
    await start(bench, case.channel)
    if await wait_state(bench, State.FAIL, FAIL_LIMIT, "with the ring out of range") is None:
        note["band"] = bench.seen.band
        note["vctrl_vdd"] = round(vctrl_share(bench, params(case.corner)), 4)
        return
    expect_status(bench, BAND_FAIL, True, "in FAIL")
    expect_status(bench, LOCKED, False, "in FAIL")

    def pump_off(bench, now):
        if now["pump_en"] or not now["preset"] or not now["en"]:
            bench.fail(f"FAIL with pump_en {now['pump_en']}, preset {now['preset']}, en {now['en']}")
    bench.monitors.append(pump_off)
    await bench.run(100)
    if bench.seen.state != State.FAIL:
        bench.fail(f"left FAIL on its own to {bench.seen.state.name}")
    bench.monitors.remove(pump_off)

    set_scale(bench.plant, 1.0)
    if case.options["restart"] == "channel":
        await bench.write(Address.CHANNEL, case.channel)
    else:
        await bench.write(Address.CTRL, 0)
        await bench.run(2)
        await bench.write(Address.CTRL, ENABLE)
    note["restart"] = case.options["restart"]
    if await lock_and_check(bench, case, note):
        expect_status(bench, BAND_FAIL, False, "after the restart")


def calibration_hooks(case):
    return {name: case.options[name] for name in ("nulls", "sensor_offsets_mv", "comparator_offset_mv")
            if name in case.options}


def saturated_loops(bench):
    return bench.seen.status >> SATURATED_SHIFT & 0x1F


def near_nulls(bench, nulls, words, what):
    codes = bench.seen.codes
    for word in words:
        if abs(codes[word] - nulls[word]) > 1:
            bench.fail(f"{word} = {codes[word]} {what}, null {nulls[word]}")


async def trim_saturates(dut, case, note):
    corner_params = params(case.corner)
    options = case.options
    index = [loop.name for loop in trim.LOOPS].index(options["loop"])
    loop = trim.LOOPS[index]
    bench = await new_case(case, **calibration_hooks(case))
    await start(bench, case.channel)
    if not await lock_and_check(bench, case, note):
        return
    bench.monitors += [holds_locked, window_while_locked(corner_params)]
    if await wait_state(bench, State.LOCKED, TRIM_LIMIT, "in trim") is None:
        return
    codes = bench.seen.codes
    note["codes"] = codes
    expect_status(bench, TRIM_SAT | TRIM_DONE | LOCKED, True, "after a saturating trim")
    if saturated_loops(bench) != 1 << index:
        bench.fail(f"saturated flags {saturated_loops(bench):05b}, only loop {index} expected")
    end = {"high": loop.highest, "low": loop.lowest}.get(options["end"])
    if end is not None and codes[loop.word] != end:
        bench.fail(f"{loop.word} = {codes[loop.word]}, not its end code {end}")
    near_nulls(bench, options["nulls"], [word for word in trim.WORDS if word != loop.word], "after the trim")
    await bench.run(HOLD)


async def trim_offset(dut, case, note):
    bench = await new_case(case, **calibration_hooks(case))
    if not await lock_fully(bench, case, note):
        return
    near_nulls(bench, case.options["nulls"], trim.WORDS, "after the trim")
    expect_status(bench, TRIM_DONE, True, "after trim")
    expect_status(bench, TRIM_SAT, False, "after trim")


async def trim_restart(dut, case, note):
    nulls, restart = case.options["nulls"], case.options["restart"]
    bench = await new_case(case, **calibration_hooks(case))
    if not await lock_fully(bench, case, note, ENABLE | AUTO_RELOCK):
        return
    near_nulls(bench, nulls, trim.WORDS, "after the first trim")
    if restart == "channel":
        await bench.write(Address.CHANNEL, case.channel)
    else:
        pin(bench.plant, 0.03)
        await wait_state(bench, State.PRESET, 100, "after the pin")
        pin(bench.plant, None)
    if await wait_state(bench, State.TRIM, LOCK_LIMIT, f"after the {restart}") is None:
        return
    if await wait_state(bench, State.LOCKED, TRIM_LIMIT, f"in the trim after the {restart}") is None:
        return
    note["codes"] = bench.seen.codes
    near_nulls(bench, nulls, trim.WORDS, f"after the trim that followed the {restart}")
    expect_status(bench, TRIM_DONE, True, "after the restarted trim")
    expect_status(bench, TRIM_SAT, False, "after the restarted trim")


async def trim_rerun(dut, case, note):
    nulls, index = case.options["nulls"], case.options["loop"]
    loop = trim.LOOPS[index]
    bench = await new_case(case, **calibration_hooks(case))
    if not await bench.write(Address.RERUN, index):
        bench.fail("no pslverr on a RERUN write in OFF")
    if not await lock_fully(bench, case, note):
        return
    before = dict(bench.seen.codes)
    if not await bench.write(Address.RERUN, len(trim.LOOPS)):
        bench.fail(f"no pslverr on a RERUN write of loop {len(trim.LOOPS)}")

    # the loop's null drifts, and only that loop runs again
    moved = nulls | {loop.word: nulls[loop.word] + case.options["drift"]}
    bench.plant.nulls[loop.word] = moved[loop.word]
    if await bench.write(Address.RERUN, index):
        bench.fail(f"pslverr on a RERUN write of loop {index} in LOCKED")
        return
    if await wait_state(bench, State.TRIM, 2, "after the RERUN write") is None:
        return
    expect_status(bench, TRIM_DONE, False, "while the rerun runs")
    if not await bench.write(Address.RERUN, index):
        bench.fail("no pslverr on a RERUN write in TRIM")
    if await wait_state(bench, State.LOCKED, TRIM_LIMIT, "in the rerun") is None:
        return
    codes = bench.seen.codes
    note["code"] = codes[loop.word]
    for word in trim.WORDS:
        if word != loop.word and codes[word] != before[word]:
            bench.fail(f"{word} moved from {before[word]} to {codes[word]} in a rerun of loop {index}")
    near_nulls(bench, moved, [loop.word], "after the rerun")
    expect_status(bench, TRIM_DONE | LOCKED, True, "after the rerun")
    expect_status(bench, TRIM_SAT, False, "after the rerun")


async def trim_override(dut, case, note):
    bench = await new_case(case, **calibration_hooks(case))
    wanted = {"t180": -32, "c": -15, "t270": 31, "u180": -7, "k": 15}

    def no_strobe(bench, now):
        if now["dclk"] or now["qs_en"]:
            bench.fail(f"dclk {now['dclk']}, qs_en {now['qs_en']} with the trim overridden")
    bench.monitors.append(no_strobe)

    # the ring's -16 is taken as -15
    await bench.write(Address.OVERRIDE, 0x10 << 8)
    await bench.write(Address.OVERRIDE_CODES, pack_codes(wanted))
    await start(bench, case.channel, ENABLE | TRIM_OVR)
    if await wait_state(bench, State.LOCKED, LOCK_LIMIT, "with TRIM_OVR") is None:
        return
    await bench.run(2)
    if bench.seen.codes != wanted:
        bench.fail(f"TRIM_OVR gave codes {bench.seen.codes}, not {wanted}")
    expect_status(bench, TRIM_DONE, False, "with TRIM_OVR")
    if not await bench.write(Address.RERUN, 0):
        bench.fail("no pslverr on a RERUN write with TRIM_OVR")

    # bypass from the overridden codes: a restart loads every code 0
    await bench.write(Address.CTRL, ENABLE | TRIM_BYPASS)
    await bench.write(Address.CHANNEL, case.channel)
    await wait_state(bench, State.PRESET, CHANNEL_EFFECT, "after the CHANNEL write")
    if await wait_state(bench, State.LOCKED, LOCK_LIMIT, "with TRIM_BYPASS") is None:
        return
    await bench.run(2)
    if any(bench.seen.codes.values()):
        bench.fail(f"TRIM_BYPASS gave codes {bench.seen.codes}")
    expect_status(bench, TRIM_DONE, False, "with TRIM_BYPASS")
    if not await bench.write(Address.RERUN, 0):
        bench.fail("no pslverr on a RERUN write with TRIM_BYPASS")


async def pinned(dut, case, note):
    share, auto = case.options["share"], case.options["auto"]
    bench = await new_case(case)
    ctrl = ENABLE | (AUTO_RELOCK if auto else 0)
    if not await lock_fully(bench, case, note, ctrl):
        return
    codes = dict(bench.seen.codes)
    await bench.run(64)

    # a drift of one cycle drops lock, so the loss comes before the ring has gained or lost one
    pin(bench.plant, share)
    limit = math.ceil(1 / abs(share))
    count = await bench.until(lambda b: b.now["locked"] == 0, limit)
    if count is None:
        bench.fail(f"LOCKED held {limit} cycles after the ring was pinned {share:+.1%} off")
        return
    note["loss_cycles"] = count
    expect_status(bench, LOSS_OF_LOCK, True, "at the loss of lock")
    pin(bench.plant, None)

    if auto:
        if await wait_state(bench, State.PRESET, 2, "after the loss with AUTO_RELOCK") is None:
            return
        if not await lock_and_check(bench, case, note):
            return
        await wait_state(bench, State.LOCKED, TRIM_LIMIT, "after the relock")
    else:
        if bench.seen.state != State.LOST:
            bench.fail(f"state {bench.seen.state.name} after the loss, not LOST")
        if await wait_locked(bench, REQUALIFY_LIMIT, "after the ring came back") is None:
            return
        if bench.seen.state != State.LOCKED or bench.seen.codes != codes:
            bench.fail(f"requalified to {bench.seen.state.name} with codes {bench.seen.codes}, "
                       f"not LOCKED with codes {codes}")

    # LOSS_OF_LOCK is sticky until written 1
    await bench.write(Address.STATUS, 0)
    await bench.run(1)
    expect_status(bench, LOSS_OF_LOCK, True, "after a write of 0")
    await bench.write(Address.STATUS, LOSS_OF_LOCK)
    await bench.run(1)
    expect_status(bench, LOSS_OF_LOCK, False, "after a write of 1")


async def pinned_for(dut, case, note):
    share, cycles = case.options["share"], case.options["cycles"]
    bench = await new_case(case)
    if not await lock_fully(bench, case, note):
        return
    codes = dict(bench.seen.codes)
    await bench.run(64)

    # the ring is held for exactly `cycles` periods and then left to the loop
    pin(bench.plant, share)
    release = bench.plant.cycles + cycles

    def unpin(bench, now):
        if bench.plant.pinned_share is not None and bench.plant.cycles >= release:
            pin(bench.plant, None)
    bench.monitors.append(unpin)
    count = await bench.until(lambda b: b.now["locked"] == 0, math.ceil(1 / abs(share)))
    if count is None:
        bench.fail(f"LOCKED held through a pin of {cycles} cycles {share:+.0%} off")
        return
    note["loss_cycles"] = count
    expect_status(bench, LOSS_OF_LOCK, True, "at the loss of lock")
    if bench.seen.state != State.LOST:
        bench.fail(f"state {bench.seen.state.name} after the loss, not LOST")
    relock = await wait_locked(bench, REQUALIFY_LIMIT, "after the pin")
    if relock is None:
        return
    note["relock_cycles"] = relock
    if bench.seen.state != State.LOCKED or dict(bench.seen.codes) != codes:
        bench.fail(f"requalified to {bench.seen.state.name} with codes {dict(bench.seen.codes)}, "
                   f"not LOCKED with codes {codes}")
    bench.monitors.append(holds_locked)
    await bench.run(HOLD)


def rail_scale(case, short):
    """Frequency scale that leaves band 0 short of the channel by `short` with vctrl at vdd."""
    corner_params = params(case.corner)
    target = case.channel * corner_params.f_ref
    return (1 - short) * target / corner_params.tuning(0).value(corner_params.vdd)


def never_locked(bench, now):
    if now["locked"]:
        bench.fail("LOCKED set in FAIL")


async def rail_short(dut, case, note):
    short, auto = case.options["short"], case.options["auto"]
    scale = rail_scale(case, short)
    note["scale"] = round(scale, 5)
    bench = await new_case(case, frequency_scale=scale)
    tally = {"locked": 0, "losses": 0, "bands": []}

    def watch(bench, now):
        tally["locked"] += bool(now["locked"])
        before = bench.previous
        if before is not None and before["locked"] and not now["locked"]:
            tally["losses"] += 1
        if bench.seen.state == State.ACQUIRE and bench.seen.band not in tally["bands"][-1:]:
            tally["bands"].append(bench.seen.band)
    bench.monitors.append(watch)
    await start(bench, case.channel, ENABLE | (AUTO_RELOCK if auto else 0))
    count = await wait_state(bench, State.FAIL, RAIL_LIMIT, f"with band 0 {short:.1%} short at the rail")
    note.update(fail_cycles=count, locked_cycles=tally["locked"], losses=tally["losses"],
                bands=tally["bands"])
    if count is None:
        return
    expect_status(bench, BAND_FAIL | LOSS_OF_LOCK, True, "in FAIL")
    expect_status(bench, LOCKED, False, "in FAIL")
    bench.monitors.append(never_locked)
    await bench.run(HOLD)


async def three_slips(dut, case, note):
    auto = case.options["auto"]
    bench = await new_case(case)
    if not await lock_fully(bench, case, note, ENABLE | (AUTO_RELOCK if auto else 0)):
        return
    searches = []

    def count_searches(bench, now):
        if bench.seen.state == State.SEARCH and bench.state != State.SEARCH:
            searches.append(bench.cycle)
    bench.monitors.append(count_searches)
    # with AUTO_RELOCK the second slip comes while the relock's trim runs
    limit = math.ceil(1 / 0.03)
    after = (State.PRESET if auto else State.LOST, State.PRESET, State.FAIL)
    bands = []
    for slip, state in enumerate(after, 1):
        if not (auto and slip == 2):
            await bench.run(64)
        elif bench.seen.state != State.TRIM:
            bench.fail(f"state {bench.seen.state.name} at slip 2, not TRIM")
        alternate = bench.logic.search.alternate
        pin(bench.plant, 0.03)
        count = await bench.until(lambda b: b.now["locked"] == 0, limit)
        pin(bench.plant, None)
        if count is None:
            bench.fail(f"LOCKED held {limit} cycles into slip {slip}")
            return
        if bench.seen.state != state:
            bench.fail(f"state {bench.seen.state.name} after slip {slip}, not {state.name}")
            return
        if slip == 2 and bench.seen.band != alternate:
            bench.fail(f"band {bench.seen.band} after slip 2, not the alternate {alternate}")
        if state == State.FAIL:
            break
        if not await lock_and_check(bench, case, {}, REQUALIFY_LIMIT):
            return
        bands.append(bench.seen.band)
        if auto and slip == 1:
            continue
        if await wait_state(bench, State.LOCKED, TRIM_LIMIT, f"after slip {slip}") is None:
            return
    note["bands_after_slips"] = bands
    note["searches_after_lock"] = len(searches)
    if len(searches) != int(auto):
        bench.fail(f"{len(searches)} band searches after the first lock, not {int(auto)}")
    expect_status(bench, BAND_FAIL | LOSS_OF_LOCK, True, "after the third slip")
    expect_status(bench, LOCKED | TRIM_DONE, False, "after the third slip")
    bench.monitors.append(never_locked)
    await bench.run(HOLD)


async def fb_near_ref(dut, case, note):
    bench = await new_case(case, fb_offset_s=case.options["offset_s"])
    await start(bench, case.channel)
    if await wait_state(bench, State.ACQUIRE, LOCK_LIMIT, "with fb forced") is None:
        return
    count = await wait_locked(bench, WINDOW_LIMIT, "of ACQUIRE with fb forced")
    if count is None:
        return
    note["acquire_to_lock_cycles"] = count
    bench.monitors.append(holds_locked)
    await bench.run(HOLD)


async def channel_change(dut, case, note):
    target = case.options["to"]
    bench = await new_case(case)
    if not await lock_fully(bench, case, note):
        return
    await bench.write(Address.CHANNEL, target)
    count = await bench.until(lambda b: b.seen.state == State.PRESET, CHANNEL_EFFECT)
    if count is None:
        bench.fail(f"no restart within {CHANNEL_EFFECT} edges of the CHANNEL write")
        return
    now = bench.now
    note["restart_edges_after_write"] = count - 1
    if now["pump_en"] or now["locked"] or now["ndiv"] != target - 8:
        bench.fail(f"restart cycle with pump_en {now['pump_en']}, locked {now['locked']}, ndiv {now['ndiv']}")
    expect_status(bench, LOCKED | TRIM_DONE, False, "after the CHANNEL write")
    if not await lock_and_check(bench, case, note):
        return
    if await wait_state(bench, State.LOCKED, TRIM_LIMIT, "on the new channel") is not None:
        if bench.now["ndiv"] != target - 8:
            bench.fail(f"locked with ndiv {bench.now['ndiv']} on channel {target}")


async def reach(bench, case, state):
    """Drives the loop into state; False when it did not get there."""
    if state == "off":
        await bench.run(20)
        return True
    if state == "lost":
        await lock_fully(bench, case, {})
        pin(bench.plant, 0.03)
        await wait_state(bench, State.LOST, 100, "with the ring pinned")
        return bench.seen.state == State.LOST
    if state == "fail":
        set_scale(bench.plant, missing_scale(case, "slow"))
        await start(bench, case.channel)
        await wait_state(bench, State.FAIL, FAIL_LIMIT, "with the ring out of range")
        return bench.seen.state == State.FAIL
    target = State[state.upper()]
    await start(bench, case.channel)
    await wait_state(bench, target, LOCK_LIMIT + TRIM_LIMIT, "before the reset")
    await bench.run(20)
    return bench.seen.state == target


async def reset_in_state(dut, case, note):
    state = case.options["state"]
    bench = await new_case(case)
    if not await reach(bench, case, state):
        bench.fail(f"state {bench.seen.state.name} before the reset, not {state}")
        return
    await bench.reset()
    bench.plant = Plant(params(case.corner))
    await start(bench, 10)
    await lock_and_check(bench, case, note)


async def mixed(dut, case, note):
    bench = await new_case(case)
    for address, data in ((0x2C, 5), (0x03, 1), (Address.CHANNEL, 9), (Address.CHANNEL, 14)):
        if not await bench.write(address, data):
            bench.fail(f"no pslverr on the write of {data} to {address:#04x}")
    if not (await bench.transfer(Transfer(0x30))).pslverr:
        bench.fail("no pslverr on the read of 0x30")
    if await bench.read(Address.ID) != 0x534C4951:
        bench.fail("ID is not SLIQ")
    for address in (Address.STATUS, Address.BAND, Address.TRIM, Address.COUNT, Address.ID, Address.CODES):
        await bench.write(address, 0xFFFFFFFF)
    await bench.sweep()

    # lock with auto-relock and trim, then loss of lock
    if not await lock_fully(bench, case, note, ENABLE | AUTO_RELOCK):
        return
    band, code = bench.seen.band, bench.seen.codes["c"]
    pin(bench.plant, 0.03)
    await wait_state(bench, State.PRESET, 100, "after the pin")
    pin(bench.plant, None)
    await wait_state(bench, State.LOCKED, LOCK_LIMIT + TRIM_LIMIT, "after the relock")
    await bench.write(Address.STATUS, LOSS_OF_LOCK)

    # overrides: the band and code of the first lock, the code moved by two
    await bench.write(Address.CTRL, 0)
    await bench.write(Address.OVERRIDE, band | ((code + 2) & 0x1F) << 8)
    await bench.write(Address.CTRL, ENABLE | BAND_OVR | TRIM_OVR)
    await wait_state(bench, State.LOCKED, LOCK_LIMIT, "with both overrides")
    if bench.seen.codes != {word: 0 for word in trim.WORDS} | {"c": code + 2}:
        bench.fail(f"TRIM_OVR gave codes {bench.seen.codes}, not c = {code + 2} and 0 elsewhere")
    await bench.sweep()

    # trim bypass with a channel change, then ENABLE low in the middle of the search
    await bench.write(Address.CTRL, ENABLE | TRIM_BYPASS)
    await bench.write(Address.CHANNEL, 13)
    await wait_state(bench, State.LOCKED, LOCK_LIMIT, "on channel 13 with TRIM_BYPASS")
    await bench.write(Address.CHANNEL, 10)
    await wait_state(bench, State.SEARCH, 200, "after the channel write")
    await bench.run(30)
    await bench.write(Address.CTRL, AUTO_RELOCK)
    await bench.run(4)
    if bench.seen.state != State.OFF:
        bench.fail(f"ENABLE low left state {bench.seen.state.name}")
    await bench.write(Address.CTRL, ENABLE)
    await wait_locked(bench, LOCK_LIMIT, "after the last enable")


PROCEDURES = {
    "time_zero": time_zero, "cold_start": cold_start, "band_step": band_step,
    "calibration_fail": calibration_fail, "trim_saturates": trim_saturates,
    "trim_offset": trim_offset, "trim_restart": trim_restart, "trim_rerun": trim_rerun,
    "trim_override": trim_override, "pinned": pinned, "pinned_for": pinned_for, "rail_short": rail_short,
    "three_slips": three_slips, "fb_near_ref": fb_near_ref,
    "channel_change": channel_change, "reset_in_state": reset_in_state, "mixed": mixed,
}


def _register(case):
    async def run(dut):
        global _bench
        if _bench is None:
            _bench = Bench(dut, _record["unknown"])
            # a run filtered to later cases still starts from known inputs under reset
            if case.kind != "time_zero":
                _bench.drive_idle()
        # a case that stopped in the read-only phase leaves it here
        if case.kind != "time_zero":
            await Timer(1, unit="ps")
        note = {}
        _record["cases"][case.name] = {"passed": False, "errors": ["did not finish"], "note": note}
        save()
        start_cycle = _bench.cycle
        try:
            await PROCEDURES[case.kind](dut, case, note)
            await _bench.sweep()
        except BenchError as error:
            _bench.fail(f"bench: {error}")
        except Exception as error:
            _bench.fail(f"stopped by {type(error).__name__}: {error}")
        errors, count = _bench.take_errors()
        note["cycles"] = _bench.cycle - start_cycle
        _record["cycles"] = _bench.cycle
        _record["cases"][case.name] = {"passed": count == 0, "errors": errors, "error_count": count,
                                       "note": note}
        save()
        assert count == 0, f"{count} failed checks, first: {errors[0]}"

    run.__name__ = run.__qualname__ = case.name
    return cocotb.test(run)


for _case in CASES:
    globals()[_case.name] = _register(_case)
