#------------------------------------------------------------------------------
# harness.py  pll_control closed around the plant, with check records
#------------------------------------------------------------------------------
import json
import os
from dataclasses import dataclass

import cocotb
from cocotb.triggers import Event, ReadOnly, RisingEdge, Timer

from model.plant import PLANT_CORNERS, Controls, Plant, tap_fraction

PERIOD_NS = 20

# Sequencer states, as encoded in rtl/pll_control.sv
STATES = {
    "STANDBY": 0, "SETTLE": 1, "WAKE": 2, "DWELL": 3, "WINDOW_CHECK": 4, "ACCEPT_CHECK": 5,
    "ACQUIRE": 6, "ACQUIRE_CHECK": 7, "CAPTURE": 8, "LOCKED": 9, "RECOVER": 10, "FAIL": 11,
}
STROBING = {STATES[name] for name in ("WINDOW_CHECK", "ACCEPT_CHECK", "ACQUIRE_CHECK", "CAPTURE", "RECOVER")}
SEARCHING = {STATES[name] for name in ("DWELL", "WINDOW_CHECK", "ACCEPT_CHECK")}

# Register map
CONTROL, RATIO, BAND, DAC, STATUS, CAPTURE = range(6)

# Timing of the logic that the cases rely on
DWELL_CYCLES = 64
SETTLE_CYCLES = 1024
ACQUIRE_CYCLES = 128
RELEASE_CYCLES = 3            # reset synchroniser, after which writes are taken


@dataclass
class Record:
    """Outputs and analog state of one reference cycle."""

    cycle: int
    time: float
    state: int
    enable: bool
    precharge: bool
    strobe: bool
    reset_b: bool
    locked: bool
    band: int
    dac: int
    ratio: int
    r_select: int
    vctrl: float
    vdd: float
    frequency: float
    above_high: bool
    above_dac: bool
    reset: bool               # reset_n held low
    gated_edges: int          # rising edges of the gated clock so far


def known(signal):
    value = signal.value
    return value.is_resolvable


class Harness:
    """One case: the logic, the plant, the cycle loop and the check log."""

    def __init__(self, dut, case, parameters=None, seed=1):
        self.dut = dut
        self.case = case
        self.parameters = parameters or PLANT_CORNERS["tt"]
        self.plant = Plant(self.parameters, seed=seed)
        self.records = []
        self.results = []          # (cycle, state, dac, above_high, above_dac) of each strobe
        self.hooks = []
        self.cycle = 0
        self.tick = Event()
        self.failures = 0
        self.unknown = 0
        self.reference_running = True
        self.now = None               # controls of the current period
        self.feedback_edges = 0
        self.feedback_hz = None       # a fixed divider output in place of the plant's
        self.edges_at_fall = 0        # feedback edges up to the last falling reference edge
        self.gated_edges = 0
        self.false_trips = 0
        self.log = os.environ.get("LOGIC_CHECKS")

    #--------------------------------------------------------------------------
    # Checks
    #--------------------------------------------------------------------------
    def check(self, name, passed, detail=""):
        passed = bool(passed)
        if not passed:
            self.failures += 1
            self.dut._log.error(f"{self.case}: {name} failed {detail}")
        if self.log:
            with open(self.log, "a") as handle:
                handle.write(json.dumps({"case": self.case, "check": name, "passed": passed,
                                         "detail": str(detail)}) + "\n")

    def finish(self):
        self.audit()
        assert self.failures == 0, f"{self.failures} checks failed"

    # Rules that hold in every case
    def audit(self):
        records = self.records
        self.check("no unknown output", self.unknown == 0, self.unknown)
        self.check("strobes only in search, capture and timeouts",
                   all(record.state in STROBING for record in records if record.strobe))
        self.check("no strobe while locked",
                   not any(record.strobe for record in records if record.state == STATES["LOCKED"]))
        self.check("strobe only with enable", all(record.enable for record in records if record.strobe))
        self.check("precharge only with enable and the divider held",
                   all(record.enable and not record.reset_b for record in records if record.precharge))
        starts = [index for index in range(1, len(records))
                  if records[index].reset_b and not records[index - 1].reset_b]
        self.check("divider starts on the edge that ends precharge",
                   all(records[index - 1].precharge and not records[index].precharge for index in starts))
        entries = [index for index in range(1, len(records))
                   if records[index].state == STATES["DWELL"] and records[index - 1].state != STATES["DWELL"]
                   or records[index].state == STATES["DWELL"] and records[index].band != records[index - 1].band]
        early = [records[index].cycle for index in entries
                 if any(record.strobe for record in records[index:index + DWELL_CYCLES])]
        self.check("no decision within 64 cycles of a band change", not early, early[:5])

        # each step one band, faster above tap 12 or tap 9, slower below tap 5
        wrong = []
        for index in range(1, len(records)):
            before, after = records[index - 1], records[index]
            if before.state not in (STATES["WINDOW_CHECK"], STATES["ACCEPT_CHECK"]) or after.band == before.band:
                continue
            earlier = [result for result in self.results if result[0] < after.cycle]
            _, state, _, above_high, above_dac = earlier[-1]
            faster = above_high or (state == STATES["ACCEPT_CHECK"] and above_dac)
            if after.band - before.band != (1 if faster else -1):
                wrong.append((after.cycle, before.band, after.band))
        self.check("search steps one band towards the target", not wrong, wrong[:5])

        # W7: the watchdog never trips while the reference runs
        fastest = max((record.frequency / record.ratio for record in records if record.reset_b), default=0.0)
        self.check("no watchdog trip with the reference running", self.false_trips == 0,
                   f"{self.false_trips} trips, feedback up to {fastest / 1e6:.1f} MHz")

        # W1: lock is released a cycle before enable falls or the band moves
        early = [after.cycle for before, after in zip(records, records[1:])
                 if before.locked and not after.reset and (not after.enable or after.band != before.band)]
        self.check("locked falls a cycle ahead of enable and band", not early, early[:5])

    #--------------------------------------------------------------------------
    # Cycle loop
    #--------------------------------------------------------------------------
    async def start(self, reset_cycles=4, standby=False):
        dut = self.dut
        for name in ("in_window", "above_high", "above_dac", "write_enable", "feedback"):
            getattr(dut, name).value = 0
        dut.standby.value = int(standby)
        dut.address.value = 0
        dut.write_data.value = 0
        dut.reset_n.value = 0
        dut.reference_clock.value = 0
        cocotb.start_soon(self.loop())
        cocotb.start_soon(self.divider())
        cocotb.start_soon(self.count_gated_edges())
        cocotb.start_soon(self.watch_trips())
        await self.cycles(reset_cycles)
        dut.reset_n.value = 1
        await self.cycles(RELEASE_CYCLES)

    def controls(self):
        dut = self.dut
        outputs = ("ratio", "band", "r_select", "dac", "enable", "precharge", "strobe", "reset_b",
                   "locked", "read_data")
        unknown = [name for name in outputs if not known(getattr(dut, name))]
        if unknown and self.dut.reset_n.value == 1:
            self.unknown += 1
            self.dut._log.error(f"{self.case}: unknown outputs {unknown} at cycle {self.cycle}")
        value = lambda name: int(getattr(dut, name).value) if known(getattr(dut, name)) else 0
        return Controls(ratio=value("ratio"), band=value("band"), r_select=value("r_select"),
                        dac=value("dac"), enable=bool(value("enable")), precharge=bool(value("precharge")),
                        strobe=bool(value("strobe")), reset_b=bool(value("reset_b"))), value

    # One reference period a pass, whether or not the reference runs: the
    # rising edge, the outputs and the plant's step, the comparators 1 ns on,
    # and in_window on the falling edge as the pfd launches it.
    async def loop(self):
        dut, plant = self.dut, self.plant
        previous_strobe = False
        half = PERIOD_NS // 2
        while True:
            running = self.reference_running
            if running:
                dut.reference_clock.value = 1
            await ReadOnly()
            controls, value = self.controls()
            self.now = controls
            rose = controls.strobe and not previous_strobe
            previous_strobe = controls.strobe
            state = value("state_q")
            if rose and running:
                above_high, above_dac = plant.compare(controls)
                self.results.append((self.cycle, state, controls.dac, above_high, above_dac))
            self.records.append(Record(self.cycle, plant.time, state, controls.enable, controls.precharge,
                                       controls.strobe, controls.reset_b, bool(value("locked")), controls.band,
                                       controls.dac, controls.ratio, controls.r_select, plant.vctrl, plant.vdd,
                                       plant.frequency, plant.above_high, plant.above_dac,
                                       not value("reset_n"), self.gated_edges))
            for hook in self.hooks:
                hook(self)
            plant.reference_running = running
            plant.step(controls)
            await Timer(1, unit="ns")
            dut.above_high.value = int(plant.above_high)
            dut.above_dac.value = int(plant.above_dac)
            self.cycle += 1
            tick, self.tick = self.tick, Event()
            tick.set()
            await Timer(half - 1, unit="ns")
            dut.reference_clock.value = 0
            if running:
                self.edges_at_fall = self.feedback_edges
            dut.in_window.value = int(plant.in_window)
            await Timer(half, unit="ns")

    # The divider's output: N ring cycles a period while reset_b is high,
    # low while it is held
    async def divider(self):
        dut, plant = self.dut, self.plant
        while True:
            controls = self.now
            frequency = self.feedback_hz or (plant.frequency / controls.ratio if controls else 0.0)
            if controls is None or not controls.reset_b or frequency <= 0.0:
                dut.feedback.value = 0
                await Timer(1, unit="ns")
                continue
            half_ps = max(int(round(0.5e12 / frequency)), 1)
            dut.feedback.value = 1
            self.feedback_edges += 1
            await Timer(half_ps, unit="ps")
            dut.feedback.value = 0
            await Timer(half_ps, unit="ps")

    async def watch_trips(self):
        while True:
            await RisingEdge(self.dut.reference_stopped)
            if self.reference_running:
                self.false_trips += 1

    async def count_gated_edges(self):
        while True:
            await RisingEdge(self.dut.gated_clock)
            self.gated_edges += 1

    async def cycles(self, count):
        for _ in range(count):
            await self.tick.wait()

    async def until(self, condition, limit):
        """Cycles until condition(self) holds, or None after limit cycles."""
        for waited in range(limit):
            if condition(self):
                return waited
            await self.tick.wait()
        return None

    #--------------------------------------------------------------------------
    # Register port and pins
    #--------------------------------------------------------------------------
    async def write(self, address, data):
        dut = self.dut
        dut.address.value = address
        dut.write_data.value = data
        dut.write_enable.value = 1
        await self.cycles(1)
        dut.write_enable.value = 0

    async def read(self, address):
        self.dut.address.value = address
        await Timer(2, unit="ns")
        return int(self.dut.read_data.value)

    async def status(self):
        value = await self.read(STATUS)
        return {"locked": value & 1, "lost_lock": value >> 1 & 1, "cal_fail": value >> 2 & 1,
                "bad_write": value >> 3 & 1, "state": value >> 4}

    async def capture(self):
        value = await self.read(CAPTURE)
        return {"code": value & 15, "band": value >> 4 & 7, "valid": value >> 7}

    async def reset(self, cycles=4):
        self.dut.reset_n.value = 0
        await self.cycles(cycles)
        self.dut.reset_n.value = 1
        await self.cycles(RELEASE_CYCLES)

    #--------------------------------------------------------------------------
    # Views of the run
    #--------------------------------------------------------------------------
    @property
    def state(self):
        return self.records[-1].state if self.records else None

    @property
    def last(self):
        return self.records[-1]

    def tap_v(self, code):
        return tap_fraction(code) * self.plant.vdd

    def since(self, cycle):
        return [record for record in self.records if record.cycle >= cycle]

    def bands_searched(self, since=0):
        """Bands in the order the search held them."""
        bands = []
        for record in self.since(since):
            if record.state in SEARCHING and (not bands or bands[-1] != record.band):
                bands.append(record.band)
        return bands

    def entered(self, state, since=0):
        return [record.cycle for index, record in enumerate(self.records)
                if record.cycle >= since and record.state == STATES[state]
                and index > 0 and self.records[index - 1].state != STATES[state]]
