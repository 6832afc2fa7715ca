"""Cycle loop of the logic bench: clock, APB master, fb edges, plant and model in lockstep."""

from collections import deque, namedtuple
from dataclasses import dataclass

from cocotb.handle import Immediate
from cocotb.triggers import ReadOnly, Timer

from sliq import trim
from sliq.logic import Address, Controls, Logic, State

PERIOD_PS = 4000
FALL_PS = 2000
DRIVE_PS = 500
PERIOD_S = PERIOD_PS * 1e-12

# the model's registers at the edge last sampled, one edge behind the stepped model
Seen = namedtuple("Seen", "state status band codes")

# offset-binary widths of the calibration words on the ports; the ring's c goes out as qa and qb
WORD_WIDTHS = {"t180": 6, "t270": 6, "u180": 6, "k": 5}
SELECTOR = ("qs_en", "qs_mode", "qs_swap", "det_sel", "chop")

OUTPUTS = (
    "prdata", "pready", "pslverr", "en", "pump_en", "preset", "band", "ndiv",
    "qa", "qb", *WORD_WIDTHS, *SELECTOR, "dclk", "locked",
)
RESET_VALUES = {
    "pready": 1, "en": 0, "pump_en": 0, "preset": 0, "band": 0, "ndiv": 2, "qa": 15, "qb": 15,
    **{word: 1 << (width - 1) for word, width in WORD_WIDTHS.items()}, **{name: 0 for name in SELECTOR},
    "dclk": 0, "locked": 0,
}


def port_words(codes):
    """{port: level} of the calibration words at {word: code}."""
    words = {word: codes[word] + (1 << (width - 1)) for word, width in WORD_WIDTHS.items()}
    return words | {"qa": 15 + codes["c"], "qb": 15 - codes["c"]}

# errors kept a case, past which only the count grows
KEPT_ERRORS = 12
# the averagers' wait before a strobe, in cycles after a code or selector change
SETTLE_CYCLES = 8


class BenchError(RuntimeError):
    pass


@dataclass
class Transfer:
    address: int
    data: int = 0
    write: bool = False
    done: bool = False
    prdata: int = 0
    pslverr: int = 0
    expected: tuple = (0, 0)
    last_of_sweep: bool = False


class Bench:
    def __init__(self, dut, unknown):
        self.dut = dut
        self.handles = [(name, getattr(dut, name)) for name in OUTPUTS]
        self.unknown = unknown
        self.logic = Logic()
        self.plant = None
        self.cycle = 0
        self.errors = []
        self.error_count = 0
        self.monitors = []
        self.now = None
        self.previous = None

        self.queue = deque()
        self.setup = None
        self.access = None
        self.sweep_waiting = False
        self.state = State.OFF
        self.seen = Seen(State.OFF, 0, 0, {word: 0 for word in trim.WORDS})

        self.rst_n = 0
        self.reset_change = None

        self.fb_fall = None
        self.last_rise = None
        self.steady = 0

    # failures of the case
    def fail(self, message):
        self.error_count += 1
        if len(self.errors) < KEPT_ERRORS:
            self.errors.append(f"cycle {self.cycle}: {message}")

    def take_errors(self):
        errors, count = self.errors, self.error_count
        self.errors, self.error_count = [], 0
        return errors, count

    # inputs at time zero, reset low; an immediate write lands before any process of the
    # design has started, so no flop sees an edge on rst_n
    def drive_idle(self, immediate=False):
        dut = self.dut
        for name, value in (("clk", 0), ("rst_n", 0), ("fb", 0), ("dout", 0), ("psel", 0),
                            ("penable", 0), ("pwrite", 0), ("paddr", 0), ("pwdata", 0)):
            handle = getattr(dut, name)
            if immediate:
                handle.set(Immediate(value))
            else:
                handle.value = value

    def sample(self):
        values = {}
        for name, handle in self.handles:
            value = handle.value
            if not value.is_resolvable:
                if name not in self.unknown:
                    self.unknown[name] = f"cycle {self.cycle}"
                self.fail(f"{name} is unknown ({value})")
                values[name] = None
            else:
                values[name] = int(value)
        return values

    def controls(self, now):
        names = ("en", "pump_en", "preset", "band", "ndiv", "qa", *WORD_WIDTHS, *SELECTOR, "dclk")
        if any(now[name] is None for name in names):
            raise BenchError(f"cycle {self.cycle}: unknown outputs leave the plant without controls")
        codes = {word: now[word] - (1 << (width - 1)) for word, width in WORD_WIDTHS.items()}
        return Controls(en=now["en"], pump_en=now["pump_en"], preset=now["preset"], band=now["band"],
                        ndiv=now["ndiv"], c=now["qa"] - 15, **codes,
                        **{name: now[name] for name in SELECTOR}, dclk=now["dclk"])

    def compare(self, now):
        model = self.logic.outputs
        expected = {
            "en": model.en, "pump_en": model.pump_en, "preset": model.preset, "band": model.band,
            "ndiv": model.ndiv, **port_words(model.codes), **{name: getattr(model, name) for name in SELECTOR},
            "dclk": model.dclk, "locked": self.logic.locked, "pready": 1,
        }
        for name, value in expected.items():
            if now[name] is not None and now[name] != value:
                self.fail(f"{name} = {now[name]}, model {value}")

        # every strobe comes SETTLE_CYCLES or more after the codes and the selector last moved
        before = self.previous or now
        settings = ("qa", "qb", *WORD_WIDTHS, *SELECTOR)
        self.steady = self.steady + 1 if all(now[name] == before[name] for name in settings) else 0
        if now["dclk"] and not before["dclk"] and self.steady < SETTLE_CYCLES:
            self.fail(f"comparator strobed {4 * self.steady} ns after a code or selector change")

        # pump off under preset and for a cycle after a band or divider change
        if now["pump_en"] and (now["preset"] or now["band"] != before["band"] or now["ndiv"] != before["ndiv"]):
            self.fail(f"pump_en high with preset {now['preset']}, band {before['band']} to "
                      f"{now['band']}, ndiv {before['ndiv']} to {now['ndiv']}")

    def check_reset_values(self, now, when):
        for name, value in RESET_VALUES.items():
            if now[name] is not None and now[name] != value:
                self.fail(f"{name} = {now[name]} {when}, reset value {value}")

    # fb edges of one cycle: rises at the plant's times, each high for a quarter of the
    # reference period or of the spacing from the previous rise, whichever is shorter
    def fb_events(self, fb_times):
        rises = []
        for time in sorted(fb_times):
            if not 0 <= time < PERIOD_S:
                raise BenchError(f"cycle {self.cycle}: fb edge at {time} s is outside the cycle")
            rise = min(max(round(time * 1e12), 1), PERIOD_PS - 1)
            # the Gray count is sampled on the clock's falling edge; an fb edge in the same
            # time step would race it, so it moves one ps later
            if rise == FALL_PS:
                rise += 1
            if rises and rise <= rises[-1]:
                raise BenchError(f"cycle {self.cycle}: fb edges within 1 ps")
            rises.append(rise)

        events = []
        fall, last = self.fb_fall, self.last_rise
        for rise in rises:
            if fall is not None:
                if fall >= rise:
                    fall = max((last + rise) // 2, rise // 2)
                    if fall >= rise or fall < 0:
                        raise BenchError(f"cycle {self.cycle}: fb edges too close to drive")
                events.append((fall, "fb", 0))
            width = PERIOD_PS // 4 if last is None else min(PERIOD_PS // 4, (rise - last) // 4)
            events.append((rise, "fb", 1))
            fall, last = rise + max(width, 1), rise
        if fall is not None and fall < PERIOD_PS:
            events.append((fall, "fb", 0))
            fall = None
        # nothing is driven in the read-only phase of the rising edge
        events = [(max(time, 1), kind, level) for time, kind, level in events]
        self.fb_fall = None if fall is None else fall - PERIOD_PS
        self.last_rise = None if last is None else max(last - PERIOD_PS, -100 * PERIOD_PS)
        return rises, events

    # APB of this cycle: the access phase of the transfer set up last cycle, else a new setup
    def apb_cycle(self):
        self.access, self.setup = self.setup, None
        if self.access is None and self.queue:
            self.setup = self.queue.popleft()
        transfer = self.access or self.setup
        if transfer is None:
            return {"psel": 0, "penable": 0}
        return {"psel": 1, "penable": int(self.access is not None), "paddr": transfer.address,
                "pwrite": int(transfer.write), "pwdata": transfer.data}

    def apb_model(self):
        transfer = self.access
        if transfer is None:
            return
        if transfer.write:
            transfer.expected = (0, int(bool(self.logic.write(transfer.address, transfer.data))))
        else:
            transfer.expected = (self.logic.read(transfer.address), int(self.logic.pslverr(transfer.address)))

    def apb_response(self):
        transfer = self.access
        prdata, pslverr = self.dut.prdata.value, self.dut.pslverr.value
        if not (prdata.is_resolvable and pslverr.is_resolvable):
            self.fail(f"APB response unknown at {transfer.address:#04x}")
            return
        transfer.prdata, transfer.pslverr, transfer.done = int(prdata), int(pslverr), True
        data, error = transfer.expected
        kind = "write" if transfer.write else "read"
        if transfer.pslverr != error:
            self.fail(f"pslverr {transfer.pslverr} on {kind} of {transfer.address:#04x}, model {error}")
        if not transfer.write and transfer.prdata != data:
            self.fail(f"read {transfer.address:#04x} = {transfer.prdata:#x}, model {data:#x}")

    def queue_sweep(self):
        if self.sweep_waiting:
            return
        self.sweep_waiting = True
        transfers = [Transfer(int(address)) for address in Address]
        transfers[-1].last_of_sweep = True
        self.queue.extend(transfers)

    async def tick(self):
        dut = self.dut
        dut.clk.value = 1
        await ReadOnly()
        now = self.sample()
        if self.rst_n:
            self.compare(now)
        else:
            self.check_reset_values(now, "in reset")
        logic = self.logic
        self.seen = Seen(State(logic.state), logic.status(), logic.search.band, dict(logic.trim.codes))
        for monitor in self.monitors:
            monitor(self, now)

        fb_times, dout = self.plant.cycle(self.controls(now))
        rises, events = self.fb_events(fb_times)
        apb = self.apb_cycle()
        if self.setup is not None and self.setup.last_of_sweep:
            self.sweep_waiting = False
        self.apb_model()

        reset_change = self.reset_change
        self.reset_change = None
        if reset_change is not None:
            self.rst_n = reset_change
        if self.rst_n:
            after = [rise for rise in rises if reset_change is None or rise > DRIVE_PS]
            self.logic.step([rise * 1e-12 for rise in after], int(dout))
        else:
            self.logic.reset()

        events.append((DRIVE_PS, "drive", None))
        events.append((FALL_PS, "fall", None))
        events.sort(key=lambda event: event[0])
        time = 0
        for at, kind, value in events:
            if at > time:
                await Timer(at - time, unit="ps")
                time = at
            if kind == "fb":
                dut.fb.value = value
            elif kind == "drive":
                for name, level in apb.items():
                    getattr(dut, name).value = level
                dut.dout.value = int(dout)
                if reset_change is not None:
                    dut.rst_n.value = reset_change
            else:
                if self.access is not None:
                    self.apb_response()
                if reset_change == 0:
                    late = self.sample()
                    self.check_reset_values(late, "after rst_n fell")
                dut.clk.value = 0
        await Timer(PERIOD_PS - time, unit="ps")

        self.previous = now
        self.now = now
        self.cycle += 1
        if self.seen.state != self.state:
            self.state = self.seen.state
            if self.rst_n:
                self.queue_sweep()

    # script steps
    async def run(self, cycles):
        for _ in range(cycles):
            await self.tick()

    async def until(self, condition, limit):
        """Edges until condition(bench) holds, at most limit; the count, or None."""
        for count in range(limit + 1):
            if condition(self):
                return count
            if count < limit:
                await self.tick()
        return None

    async def transfer(self, transfer, limit=200):
        self.queue.append(transfer)
        for _ in range(limit):
            await self.tick()
            if transfer.done:
                return transfer
        raise BenchError(f"APB transfer to {transfer.address:#04x} not finished in {limit} cycles")

    async def write(self, address, data):
        transfer = await self.transfer(Transfer(address, data, write=True))
        return transfer.pslverr

    async def read(self, address):
        transfer = await self.transfer(Transfer(address))
        return transfer.prdata

    async def settle_apb(self, limit=400):
        for _ in range(limit):
            if not self.queue and self.setup is None and self.access is None:
                return
            await self.tick()
        raise BenchError(f"APB queue not empty after {limit} cycles")

    async def sweep(self):
        self.queue_sweep()
        await self.settle_apb()

    async def reset(self, cycles=3):
        await self.settle_apb()
        self.reset_change = 0
        await self.run(cycles)
        self.reset_change = 1
        await self.tick()
        self.previous = None
