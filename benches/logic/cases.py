#------------------------------------------------------------------------------
# cases.py  self-checking cases of pll_control around the plant
#------------------------------------------------------------------------------
from dataclasses import replace

import cocotb
from cocotb.triggers import First, RisingEdge, Timer

from harness import (ACQUIRE_CYCLES, BAND, CAPTURE, CONTROL, DAC, PERIOD_NS, RATIO, SETTLE_CYCLES, STATES, STATUS,
                     Harness)
from model.plant import DRIFT_SLOWING, PLANT_CORNERS, TAP_ACCEPT, TAP_HIGH, TAP_LOW

TIMEOUT_US = 2000
LOCK_LIMIT = 6000             # cycles from reset to lock, searches included
FREQUENCY_TOLERANCE = 0.002
EDGE_MARGIN_V = 0.020         # comparator noise and tone beside a tap
CAPTURE_MARGIN_V = 0.003


def r_select_for(ratio):
    return 0 if ratio < 12 else 1 if ratio < 14 else 2 if ratio < 16 else 3


async def wait_locked(h, limit=LOCK_LIMIT):
    return await h.until(lambda h: h.state == STATES["LOCKED"] and h.last.locked, limit) is not None


# Lock, frequency, acceptance and capture after a search at one ratio
async def check_lock(h, ratio, label=""):
    mark = h.cycle
    locked = await wait_locked(h)
    record = h.last
    h.check(f"{label}locks", locked, f"band {record.band}, VCTRL {h.plant.vctrl:.3f} V, "
            f"{(h.cycle - mark) * PERIOD_NS * 1e-3:.2f} us, state {h.state}")
    h.check(f"{label}frequency at N x 50 MHz", abs(h.plant.frequency_error(ratio)) < FREQUENCY_TOLERANCE,
            f"{h.plant.frequency / 1e6:.2f} MHz")
    h.check(f"{label}r_select follows N", record.r_select == r_select_for(ratio), record.r_select)
    accepted = h.entered("ACQUIRE", mark)
    if accepted:
        vctrl = h.records[accepted[-1]].vctrl
        h.check(f"{label}band accepted with VCTRL from tap 5 to tap 9",
                h.tap_v(TAP_LOW) - EDGE_MARGIN_V <= vctrl <= h.tap_v(TAP_ACCEPT) + EDGE_MARGIN_V, f"{vctrl:.4f} V")
    capture = await h.capture()
    vctrl = h.plant.vctrl
    h.check(f"{label}capture valid with the band in use", capture["valid"] and capture["band"] == record.band,
            capture)
    h.check(f"{label}captured code is the tap below VCTRL",
            h.tap_v(capture["code"]) <= vctrl + CAPTURE_MARGIN_V
            and (capture["code"] == 15 or h.tap_v(capture["code"] + 1) >= vctrl - CAPTURE_MARGIN_V),
            f"code {capture['code']} at {vctrl:.4f} V")
    status = await h.status()
    h.check(f"{label}status locked, no cal_fail", status["locked"] and not status["cal_fail"], status)


async def hold(h, cycles, label=""):
    await h.cycles(cycles)
    h.check(f"{label}lock held", h.state == STATES["LOCKED"] and h.last.locked, h.state)


# Outputs with the ring, regulator, pump and precharge off
def safe(record):
    return not (record.enable or record.precharge or record.strobe or record.reset_b or record.locked)


#------------------------------------------------------------------------------
# Lock over the ratio range
#------------------------------------------------------------------------------
async def lock_at(dut, ratio):
    h = Harness(dut, f"lock_n{ratio}")
    await h.start()
    if ratio != 18:
        await h.write(RATIO, ratio)
    await check_lock(h, ratio)
    h.check("search started at band 4", h.bands_searched()[0] == 4, h.bands_searched())
    await hold(h, 400)
    h.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def lock_n10(dut):
    await lock_at(dut, 10)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def lock_n14(dut):
    await lock_at(dut, 14)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def lock_n18(dut):
    await lock_at(dut, 18)


async def lock_range(dut, corner):
    h = Harness(dut, f"lock_range_{corner}", PLANT_CORNERS[corner])
    await h.start()
    for ratio in (10, 18):
        await h.reset()
        await h.write(RATIO, ratio)
        await check_lock(h, ratio, f"N = {ratio}: ")
    h.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def lock_range_ss_hot(dut):
    await lock_range(dut, "ss_hot")


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def lock_range_ff_cold(dut):
    await lock_range(dut, "ff_cold")


#------------------------------------------------------------------------------
# R2: the target on a band edge
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def band_edge(dut):
    h = Harness(dut, "band_edge")
    await h.start()
    ratio = 14
    for tap in (TAP_LOW, TAP_ACCEPT, TAP_HIGH):
        # the start band's lock voltage exactly on the tap
        h.plant.speed = h.plant.speed_for(4, ratio, h.tap_v(tap))
        await h.reset()
        await h.write(RATIO, ratio)
        start = h.cycle
        await check_lock(h, ratio, f"tap {tap}: ")
        h.check(f"tap {tap}: no more than one band step", len(h.bands_searched(start)) <= 2,
                h.bands_searched(start))
    h.finish()


#------------------------------------------------------------------------------
# R5: a 20 MHz supply tone on the taps, target in an overlap
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def supply_tone_overlap(dut):
    h = Harness(dut, "supply_tone_overlap")
    # 50 mVpp on the supply reaching the taps unfiltered, the review's failing case
    h.plant.tone_v = 0.025
    await h.start()
    ratio = 14
    for tap in (TAP_LOW, TAP_ACCEPT):
        h.plant.speed = h.plant.speed_for(4, ratio, h.tap_v(tap) + 0.002)
        await h.reset()
        await h.write(RATIO, ratio)
        start = h.cycle
        await check_lock(h, ratio, f"tap {tap}: ")
        strobed = [result for result in h.results if result[0] >= start and result[1] in (4, 5) and result[2] == tap]
        h.check(f"tap {tap}: the tone splits the strobes", len({result[4] for result in strobed}) == 2,
                f"{len(strobed)} strobes")
        status = await h.status()
        h.check(f"tap {tap}: no cal_fail", not status["cal_fail"], status)
    h.finish()


#------------------------------------------------------------------------------
# Calibration that can't succeed
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def calibration_fails_end_band(dut):
    h = Harness(dut, "calibration_fails_end_band")
    # a ring far too slow for 900 MHz in any band
    h.plant.speed = 0.3
    await h.start()
    failed = await h.until(lambda h: h.state == STATES["FAIL"], LOCK_LIMIT)
    h.check("search ends in cal_fail", failed is not None, h.state)
    h.check("bands stepped faster to the end", h.bands_searched() == [4, 5, 6, 7], h.bands_searched())
    status = await h.status()
    h.check("status cal_fail, not locked", status["cal_fail"] and not status["locked"], status)
    mark = h.cycle
    await h.cycles(300)
    h.check("outputs safe after cal_fail", all(safe(record) for record in h.since(mark)))
    capture = await h.capture()
    h.check("no valid capture", not capture["valid"], capture)

    # a calibrate command retries once the ring is back
    h.plant.speed = 1.0
    await h.write(CONTROL, 0b0011)
    await check_lock(h, 18, "after calibrate: ")
    status = await h.status()
    h.check("cal_fail cleared by the new search", not status["cal_fail"], status)
    h.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def calibration_fails_reversal(dut):
    # bands 5 to 7 made 60% faster, a gap that puts 900 MHz between bands 4 and 5
    base = PLANT_CORNERS["tt"]
    gapped = replace(base, name="gap", band_gains=(1.0,) * 5 + (1.6,) * 3)
    h = Harness(dut, "calibration_fails_reversal", gapped)
    h.plant.speed = 0.9
    await h.start()
    failed = await h.until(lambda h: h.state == STATES["FAIL"], LOCK_LIMIT)
    h.check("reversal ends in cal_fail", failed is not None, h.state)
    h.check("one step up, then the reversal", h.bands_searched() == [4, 5], h.bands_searched())
    status = await h.status()
    h.check("status cal_fail", status["cal_fail"] and not status["locked"], status)
    mark = h.cycle
    await h.cycles(300)
    h.check("outputs safe after cal_fail", all(safe(record) for record in h.since(mark)))
    h.finish()


#------------------------------------------------------------------------------
# S2: wake with and without a valid capture
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def wake_stale_band(dut):
    h = Harness(dut, "wake_stale_band")
    await h.start()
    await h.write(RATIO, 10)
    await check_lock(h, 10, "N = 10: ")
    band_10 = h.last.band
    h.dut.standby.value = 1
    await h.cycles(50)
    h.check("standby turns the ring off", safe(h.last), h.state)
    await h.write(RATIO, 18)
    capture = await h.capture()
    h.check("a ratio write clears valid", not capture["valid"], capture)
    await h.cycles(50)
    mark = h.cycle
    h.dut.standby.value = 0
    await h.until(lambda h: h.state == STATES["WAKE"], 20)
    h.check("wake precharges from the mid band, not the stale one", h.last.band == 4 and h.last.dac == 7,
            (h.last.band, h.last.dac))
    await check_lock(h, 18, "N = 18: ")
    h.check("wake searched", bool(h.entered("DWELL", mark)), h.bands_searched(mark))
    h.check("a new band", h.last.band != band_10, (band_10, h.last.band))
    h.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def standby_before_first_lock(dut):
    h = Harness(dut, "standby_before_first_lock")
    await h.start()
    searching = await h.until(lambda h: h.state == STATES["WINDOW_CHECK"], SETTLE_CYCLES + 400)
    h.check("search under way", searching is not None, h.state)
    h.dut.standby.value = 1
    await h.cycles(5)
    h.check("standby from the search is safe", safe(h.last), h.state)
    await h.cycles(100)
    mark = h.cycle
    h.dut.standby.value = 0
    await h.until(lambda h: h.state == STATES["WAKE"], 20)
    h.check("wake without a capture precharges to tap 7 in band 4", (h.last.band, h.last.dac) == (4, 7),
            (h.last.band, h.last.dac))
    await check_lock(h, 18)
    h.check("wake searched", bool(h.entered("DWELL", mark)))
    h.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def wake_reload(dut):
    h = Harness(dut, "wake_reload")
    await h.start()
    await h.write(RATIO, 14)
    await check_lock(h, 14)
    capture = await h.capture()
    h.dut.standby.value = 1
    await h.cycles(200)
    h.check("standby turns the ring off", safe(h.last))
    mark = h.cycle
    h.dut.standby.value = 0
    await h.until(lambda h: h.state == STATES["WAKE"], 20)
    h.check("wake reloads band and code", (h.last.band, h.last.dac) == (capture["band"], capture["code"]),
            ((h.last.band, h.last.dac), capture))
    waited = await h.until(lambda h: h.last.locked, 1000)
    h.check("relocks", waited is not None)
    h.check("no search on wake", not h.entered("DWELL", mark))
    relock_us = (h.last.cycle - mark) * 20e-3
    h.check("relock within 5 us of standby exit", relock_us <= 5.0, f"{relock_us:.2f} us")
    await h.until(lambda h: h.state == STATES["LOCKED"], 100)
    await hold(h, 300)
    h.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def acquire_timeout(dut):
    h = Harness(dut, "acquire_timeout")
    await h.start()
    await h.write(RATIO, 10)
    await check_lock(h, 10, "first: ")
    band = h.last.band
    h.dut.standby.value = 1
    await h.cycles(50)
    # the ring 55% slower than at capture, so the kept band can't reach the
    # target below the regulator's dropout limit
    h.plant.speed = 0.45
    h.dut.standby.value = 0
    acquiring = await h.until(lambda h: h.state == STATES["ACQUIRE"], 100)
    h.check("wake goes to acquire", acquiring is not None)
    mark = h.cycle
    searching = await h.until(lambda h: h.state == STATES["DWELL"], 4 * ACQUIRE_CYCLES)
    h.check("a search follows the time-out", searching is not None and searching >= ACQUIRE_CYCLES, searching)
    quiet = [record for record in h.since(mark) if record.state == STATES["ACQUIRE"] and record.strobe]
    h.check("no strobe in acquire before the time-out", not quiet)
    checked = [record for record in h.since(mark) if record.state == STATES["ACQUIRE_CHECK"] and record.strobe]
    h.check("strobes at the time-out", bool(checked))
    await check_lock(h, 10, "after search: ")
    h.check("a faster band", h.last.band > band, (band, h.last.band))
    h.finish()


#------------------------------------------------------------------------------
# S1: cold start with the ladder settling
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def cold_start(dut):
    h = Harness(dut, "cold_start")
    h.plant.power_up_time = 0.0
    await h.start()
    await check_lock(h, 18)
    tau = h.parameters.ladder_time_constant_s
    first_on = next(record for record in h.records if record.enable)
    first_precharge = next(record for record in h.records if record.precharge)
    first_strobe = next(record for record in h.records if record.strobe)
    h.check("nothing on before 3.5 ladder time constants", first_on.time >= 3.5 * tau,
            f"{first_on.time * 1e6:.2f} us")
    for name, record in (("precharge", first_precharge), ("first strobe", first_strobe)):
        error = max(abs(h.plant.tap_v(code, record.time, tone=False) - h.tap_v(code)) for code in (5, 9, 12, 15))
        h.check(f"taps settled within 2 mV at the {name}", error <= 0.002, f"{error * 1e3:.2f} mV")
    h.finish()


#------------------------------------------------------------------------------
# S4: band drift from one supply and temperature extreme to the other
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def band_drift(dut):
    h = Harness(dut, "band_drift")
    plant = h.plant
    ratio = 14
    # -40 C and 1.89 V: band 4 would lock at tap 11, inside the window but above tap 9
    plant.vdd = 1.89
    cold = plant.speed_for(4, ratio, (0.47 + 0.02 * 11) * 1.89)
    hot = cold * (1.0 - DRIFT_SLOWING)
    plant.speed = cold
    await h.start()
    await h.write(RATIO, ratio)
    await check_lock(h, ratio, "cold: ")
    band = h.last.band
    h.check("tap 9 rule takes the faster band", band == 5, band)
    limit = 1.71 - h.parameters.dropout_v
    plant.speed = hot
    h.check("band 4 could not hold at the hot extreme", plant.lock_voltage(4, ratio) > limit,
            f"{plant.lock_voltage(4, ratio):.3f} V")
    plant.speed = cold

    # to 125 C and 1.71 V in 40 us, far faster than the loop's own settling
    steps = 2000
    start = h.cycle

    def drift(h):
        share = min(max((h.cycle - start) / steps, 0.0), 1.0)
        h.plant.vdd = 1.89 + (1.71 - 1.89) * share
        h.plant.speed = cold + (hot - cold) * share

    h.hooks.append(drift)
    await h.cycles(steps + 200)
    during = h.since(start)
    h.check("lock held through the drift", all(record.locked for record in during))
    status = await h.status()
    h.check("no lost_lock", not status["lost_lock"], status)
    h.check("band kept", h.last.band == band, h.last.band)
    h.check("frequency at the hot extreme", abs(plant.frequency_error(ratio)) < FREQUENCY_TOLERANCE,
            f"{plant.frequency / 1e6:.2f} MHz")
    h.check("VREG inside its limit", plant.vctrl < limit, f"{plant.vctrl:.3f} V against {limit:.2f} V")
    h.finish()


#------------------------------------------------------------------------------
# Loss of lock and recovery
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def loss_of_lock(dut):
    h = Harness(dut, "loss_of_lock")
    await h.start()
    await h.write(RATIO, 14)
    await check_lock(h, 14, "first: ")
    band = h.last.band

    # a 3% step of the ring: lost, then relocked in place
    mark = h.cycle
    h.plant.speed *= 0.97
    lost = await h.until(lambda h: h.state == STATES["RECOVER"], 200)
    h.check("a 3% step loses lock", lost is not None)
    h.check("locked drops", not h.last.locked)
    back = await h.until(lambda h: h.state == STATES["LOCKED"], 2000)
    h.check("relocks in place", back is not None and not h.entered("DWELL", mark), h.bands_searched(mark))
    h.check("same band", h.last.band == band)
    status = await h.status()
    h.check("lost_lock sticky after relock", status["lost_lock"] and status["locked"], status)
    await h.write(STATUS, 0b0010)
    status = await h.status()
    h.check("lost_lock cleared by writing 1", not status["lost_lock"], status)

    # a 30% step: VCTRL leaves the window, so a search runs
    mark = h.cycle
    h.plant.speed *= 0.7
    searching = await h.until(lambda h: h.state == STATES["DWELL"], 2000)
    h.check("out of window for 8 strobes starts a search", searching is not None)
    recover = [result for result in h.results if result[0] >= mark and result[1] == STATES["RECOVER"]]
    h.check("at least 8 strobes before the search", len(recover) >= 8, len(recover))
    await check_lock(h, 14, "second: ")
    h.check("a faster band", h.last.band > band, (band, h.last.band))
    h.finish()


#------------------------------------------------------------------------------
# Refused register writes
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def refused_writes(dut):
    h = Harness(dut, "refused_writes")
    await h.start()
    for value in (9, 19, 0, 31, 0x4E):
        await h.write(RATIO, value)
        ratio = await h.read(RATIO)
        status = await h.status()
        h.check(f"ratio {value:#x} refused", ratio == 18 and status["bad_write"], (ratio, status))
        await h.write(STATUS, 0b1000)
        status = await h.status()
        h.check(f"bad_write cleared after {value:#x}", not status["bad_write"], status)
    for value in (10, 18):
        await h.write(RATIO, value)
        ratio = await h.read(RATIO)
        status = await h.status()
        h.check(f"ratio {value} taken", ratio == value and not status["bad_write"], (ratio, status))
        await h.cycles(2)
        h.check(f"ratio {value} at the port with its r_select",
                (h.last.ratio, h.last.r_select) == (value, r_select_for(value)), (h.last.ratio, h.last.r_select))
    for address in (CAPTURE, 6, 7):
        await h.write(address, 0xFF)
        status = await h.status()
        h.check(f"write to address {address} flagged", status["bad_write"], status)
        await h.write(STATUS, 0b1000)
    capture = await h.capture()
    h.check("capture unchanged by writes", capture == {"code": 7, "band": 4, "valid": 0}, capture)

    # a ratio write clears valid and restarts the search
    await check_lock(h, 18)
    await h.write(RATIO, 17)
    capture = await h.capture()
    h.check("ratio write clears valid", not capture["valid"], capture)
    await h.cycles(2)
    h.check("ratio write starts a search", h.state == STATES["DWELL"] and h.last.band == 4, h.state)
    await check_lock(h, 17, "N = 17: ")

    # a refused write leaves the lock alone
    mark = h.cycle
    await h.write(RATIO, 20)
    await h.cycles(100)
    h.check("refused write keeps the lock", all(record.locked for record in h.since(mark + 1)))
    h.finish()


#------------------------------------------------------------------------------
# Reset in mid-search
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def reset_mid_search(dut):
    h = Harness(dut, "reset_mid_search")
    await h.start()
    searching = await h.until(lambda h: h.state == STATES["WINDOW_CHECK"] and h.last.band == 5,
                              SETTLE_CYCLES + 1000)
    h.check("search reached band 5", searching is not None, h.bands_searched())
    await h.cycles(3)
    h.dut.reset_n.value = 0
    await h.cycles(3)
    h.check("reset makes the outputs safe", safe(h.last), h.state)
    h.check("reset restores the codes", (h.last.band, h.last.dac, h.last.ratio) == (4, 7, 18),
            (h.last.band, h.last.dac, h.last.ratio))
    h.dut.reset_n.value = 1
    mark = h.cycle
    await h.cycles(SETTLE_CYCLES - 20)
    h.check("ladder wait again after reset", all(safe(record) for record in h.since(mark)))
    await check_lock(h, 18)
    h.finish()


#------------------------------------------------------------------------------
# S3: a wide-pulse cycle never counts as in-window
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def wide_pulse(dut):
    h = Harness(dut, "wide_pulse")
    h.last_wide = None
    window = {"start": None}
    injected = 100

    # one wide pfd pulse every 12 cycles over the first 100 cycles of acquire
    def glitch(h):
        if h.state == STATES["ACQUIRE"] and window["start"] is None:
            window["start"] = h.cycle
        if window["start"] is not None and h.cycle - window["start"] < injected and h.cycle % 12 == 0:
            h.plant.force_wide(1)
            h.last_wide = h.cycle

    h.hooks.append(glitch)
    await h.start()
    acquiring = await h.until(lambda h: h.state == STATES["ACQUIRE"], LOCK_LIMIT)
    h.check("search ends in acquire", acquiring is not None)
    await h.cycles(injected)
    h.check("no lock with a wide pulse every 12 cycles", not any(record.locked for record in h.since(window["start"])))
    waited = await h.until(lambda h: h.last.locked, 100)
    h.check("locks once the pulses stop", waited is not None)
    # the flag of cycle c is sampled at edge c+1 and counted at c+2, so the
    # sixteenth clean cycle after a wide one at c shows locked at c+18
    latency = h.last.cycle - h.last_wide
    h.check("lock exactly 16 clean cycles after the last wide one", latency == 18, latency)
    await h.until(lambda h: h.state == STATES["LOCKED"], 100)

    # three wide cycles keep the lock, four lose it
    await h.cycles(20)
    h.plant.force_wide(3)
    await h.cycles(20)
    h.check("three wide cycles keep the lock", h.state == STATES["LOCKED"], h.state)
    h.plant.force_wide(4)
    await h.cycles(20)
    status = await h.status()
    h.check("four wide cycles lose it", status["lost_lock"], status)
    h.finish()


#------------------------------------------------------------------------------
# Control register: enable, calibrate and the manual codes
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def control_register(dut):
    h = Harness(dut, "control_register")
    await h.start()
    await h.write(RATIO, 14)
    await check_lock(h, 14, "first: ")
    band = h.last.band

    # enable cleared acts as standby, and setting it again reloads
    await h.write(CONTROL, 0b0000)
    await h.cycles(20)
    h.check("enable cleared turns the ring off", safe(h.last) and h.state == STATES["STANDBY"], h.state)
    mark = h.cycle
    await h.write(CONTROL, 0b0001)
    h.check("enable set relocks without a search",
            await wait_locked(h, 1000) and not h.entered("DWELL", mark), h.bands_searched(mark))

    # calibrate while locked runs a search from the mid band
    mark = h.cycle
    await h.write(CONTROL, 0b0011)
    await h.cycles(2)
    h.check("calibrate starts a search at band 4", h.state == STATES["DWELL"] and h.last.band == 4,
            (h.state, h.last.band))
    await check_lock(h, 14, "after calibrate: ")
    control = await h.read(CONTROL)
    h.check("calibrate reads back as 0", control == 0b0001, bin(control))

    # manual band and precharge code: wake goes to acquire in that band
    manual_band = band + 1
    manual_code = 6
    await h.write(BAND, manual_band)
    await h.write(DAC, manual_code)
    await h.write(CONTROL, 0b1100)
    await h.cycles(20)
    mark = h.cycle
    await h.write(CONTROL, 0b1101)
    await h.until(lambda h: h.state == STATES["WAKE"], 20)
    h.check("manual codes at wake", (h.last.band, h.last.dac) == (manual_band, manual_code),
            (h.last.band, h.last.dac))
    h.check("manual band locks without a search", await wait_locked(h, 2000) and not h.entered("DWELL", mark),
            h.bands_searched(mark))
    h.check("locked in the manual band", h.last.band == manual_band, h.last.band)
    h.check("frequency at N x 50 MHz", abs(h.plant.frequency_error(14)) < FREQUENCY_TOLERANCE,
            f"{h.plant.frequency / 1e6:.2f} MHz")
    h.finish()


#------------------------------------------------------------------------------
# W2: the gated clock in standby, writes and wakes
#------------------------------------------------------------------------------
GATE_STOP_CYCLES = 8          # reference cycles from a settled standby request to a stopped gate


async def gated_edges_over(h, cycles):
    start = h.gated_edges
    await h.cycles(cycles)
    return h.gated_edges - start


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def standby_clock_gated(dut):
    h = Harness(dut, "standby_clock_gated")
    # reset into standby: the ladder wait is left for the first wake
    await h.start(standby=True)
    await h.cycles(GATE_STOP_CYCLES)
    h.check("reset into standby reaches standby", h.state == STATES["STANDBY"] and safe(h.last), h.state)
    edges = await gated_edges_over(h, 200)
    h.check("gated clock stopped in standby after reset", edges == 0, edges)

    # writes in standby are taken and the clock stops again
    await h.write(RATIO, 14)
    await h.write(DAC, 9)
    ratio, dac = await h.read(RATIO), await h.read(DAC)
    await h.cycles(2)
    h.check("writes taken in standby", ratio == 14 and h.last.r_select == r_select_for(14), (ratio, h.last.r_select))
    await h.cycles(GATE_STOP_CYCLES)
    edges = await gated_edges_over(h, 200)
    h.check("gated clock stopped again after the writes", edges == 0, edges)

    # the first wake runs the ladder wait
    mark = h.cycle
    dut.standby.value = 0
    enabled = await h.until(lambda h: h.last.enable, SETTLE_CYCLES + 50)
    h.check("first wake waits for the ladder", enabled is not None and enabled >= SETTLE_CYCLES, enabled)
    await check_lock(h, 14, "first wake: ")
    h.check("the wait ran once", len(h.entered("SETTLE", mark)) == 1, h.entered("SETTLE", mark))

    # standby pin from lock: the gate stops a few cycles after the loop is off
    dut.standby.value = 1
    stopped = await h.until(lambda h: h.state == STATES["STANDBY"], 20)
    h.check("standby from lock", stopped is not None and safe(h.last), h.state)
    await h.cycles(GATE_STOP_CYCLES)
    edges = await gated_edges_over(h, 300)
    h.check("gated clock stopped in standby from lock", edges == 0, edges)

    # the control register's enable bit wakes from standby: standby pin low,
    # enable cleared, then set
    await h.write(CONTROL, 0b0000)
    dut.standby.value = 0
    await h.cycles(GATE_STOP_CYCLES + 4)
    edges = await gated_edges_over(h, 200)
    h.check("gated clock stopped with the enable bit cleared", edges == 0 and h.state == STATES["STANDBY"],
            (edges, h.state))
    mark = h.cycle
    await h.write(CONTROL, 0b0001)
    relocked = await h.until(lambda h: h.last.locked, 1000)
    h.check("the enable bit wakes and relocks without the ladder wait",
            relocked is not None and not h.entered("SETTLE", mark), relocked)
    h.finish()


#------------------------------------------------------------------------------
# W1: lock released ahead of the loop, and a write of the ratio in use
#------------------------------------------------------------------------------
@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def lock_release(dut):
    h = Harness(dut, "lock_release")
    await h.start()
    await check_lock(h, 18)
    capture = await h.capture()

    # the ratio in use written again changes nothing
    mark = h.cycle
    await h.write(RATIO, 18)
    await h.cycles(200)
    status = await h.status()
    h.check("a write of the ratio in use keeps the lock",
            all(record.locked and record.state == STATES["LOCKED"] for record in h.since(mark + 1)))
    h.check("no bad_write for the ratio in use", not status["bad_write"], status)
    h.check("valid and capture kept", await h.capture() == capture, capture)

    # standby from lock: locked falls, then enable a cycle later
    for label, off, on in (("standby pin", lambda: setattr(dut.standby, "value", 1),
                            lambda: setattr(dut.standby, "value", 0)),
                           ("enable bit", None, None)):
        await h.until(lambda h: h.state == STATES["LOCKED"], 2000)
        mark = h.cycle
        if off:
            off()
        else:
            await h.write(CONTROL, 0b0000)
        await h.until(lambda h: not h.last.enable, 20)
        records = h.since(mark)
        unlocked = next(record.cycle for record in records if not record.locked)
        disabled = next(record.cycle for record in records if not record.enable)
        h.check(f"{label}: enable falls after locked", disabled - unlocked >= 1, (unlocked, disabled))
        await h.cycles(20)
        if on:
            on()
        else:
            await h.write(CONTROL, 0b0001)
        h.check(f"{label}: relocks", await h.until(lambda h: h.last.locked, 1000) is not None)

    # calibrate from lock: locked falls before the band moves
    await h.until(lambda h: h.state == STATES["LOCKED"], 200)
    mark = h.cycle
    await h.write(CONTROL, 0b0011)
    await h.until(lambda h: h.state == STATES["DWELL"], 20)
    records = h.since(mark)
    unlocked = next(record.cycle for record in records if not record.locked)
    moved = next((record.cycle for record in records if record.band != records[0].band), None)
    h.check("calibrate: locked falls before the search starts",
            h.entered("DWELL", mark) and h.entered("DWELL", mark)[0] > unlocked, (unlocked, moved))
    await check_lock(h, 18, "after calibrate: ")
    h.finish()


#------------------------------------------------------------------------------
# W3: a reloaded band is judged by its capture
#------------------------------------------------------------------------------
async def standby_and_wake(h, between=None):
    h.dut.standby.value = 1
    await h.cycles(50)
    if between:
        between(h)
    mark = h.cycle
    h.dut.standby.value = 0
    await h.until(lambda h: h.state == STATES["WAKE"], 20)
    return mark


def code_inside(capture):
    return TAP_LOW <= capture["code"] < TAP_ACCEPT


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def wake_shifted_tuning(dut):
    # capture on the ff_cold curve, wake on the ss_hot curve
    h = Harness(dut, "wake_shifted_tuning", PLANT_CORNERS["ff_cold"])
    h.plant.vdd = 1.89
    await h.start()
    await h.write(RATIO, 14)
    await check_lock(h, 14, "ff_cold: ")
    kept = h.last.band

    def to_ss_hot(h):
        h.plant.parameters = PLANT_CORNERS["ss_hot"]
        h.plant.vdd = 1.71

    mark = await standby_and_wake(h, to_ss_hot)
    h.check("wake reloads the kept band", h.last.band == kept, (kept, h.last.band))
    await check_lock(h, 14, "ss_hot: ")
    capture = await h.capture()
    h.check("captured code inside taps 5 to 9", code_inside(capture), capture)
    h.check("a faster band than the kept one", h.last.band > kept, (kept, h.last.band, h.bands_searched(mark)))
    h.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def wake_reload_judged(dut):
    h = Harness(dut, "wake_reload_judged")
    ratio = 14
    await h.start()
    await h.write(RATIO, ratio)
    await check_lock(h, ratio, "first: ")

    # the kept band locks above tap 9, then below tap 5, after a shift in standby
    for tap, step in ((10.5, 1), (4.0, -1)):
        kept = h.last.band
        target_v = (0.47 + 0.02 * tap) * h.plant.vdd

        def shift(h, kept=kept, target_v=target_v):
            h.plant.speed = h.plant.speed_for(kept, ratio, target_v)

        mark = await standby_and_wake(h, shift)
        h.check(f"tap {tap}: wake reloads the kept band", h.last.band == kept, (kept, h.last.band))
        relocked = await h.until(lambda h: h.last.locked, 1000)
        h.check(f"tap {tap}: the kept band locks", relocked is not None and h.last.band == kept)
        searching = await h.until(lambda h: h.state == STATES["DWELL"], 200)
        h.check(f"tap {tap}: its capture steps the band", searching is not None and h.last.band == kept + step,
                (kept, h.last.band))
        await check_lock(h, ratio, f"tap {tap}: ")
        capture = await h.capture()
        h.check(f"tap {tap}: captured code inside taps 5 to 9", code_inside(capture), capture)
        lost = [record.cycle for record in h.since(mark) if record.locked and record.band != kept
                and record.cycle < (searching or 0) + mark]
        h.check(f"tap {tap}: locked only in lock", not lost, lost[:3])

    # the top band locking above tap 9 has nowhere to step: cal_fail
    h.plant.speed = h.plant.speed_for(7, ratio, h.tap_v(7))
    await h.write(CONTROL, 0b0011)
    await check_lock(h, ratio, "band 7: ")
    h.check("locked in band 7", h.last.band == 7, h.last.band)

    def slower(h):
        h.plant.speed = h.plant.speed_for(7, ratio, (0.47 + 0.02 * 10.5) * h.plant.vdd)

    await standby_and_wake(h, slower)
    failed = await h.until(lambda h: h.state == STATES["FAIL"], 1000)
    status = await h.status()
    h.check("band 7 above tap 9 ends in cal_fail", failed is not None and status["cal_fail"], status)
    mark = h.cycle
    await h.cycles(100)
    h.check("outputs safe after cal_fail", all(safe(record) for record in h.since(mark)))
    capture = await h.capture()
    h.check("no valid capture after cal_fail", not capture["valid"], capture)
    h.finish()


#------------------------------------------------------------------------------
# W7: a stopped reference, and a band that never locks
#------------------------------------------------------------------------------
SEARCH_STATES = {STATES[name] for name in ("DWELL", "WINDOW_CHECK", "ACCEPT_CHECK")}
WATCHDOG_LOCKED_EDGES = 4 + 3   # quiet cycles in lock, and the two-register synchroniser with its compare
WATCHDOG_EDGES = 16 + 3          # the same out of lock


async def watchdog_trip(h):
    """Feedback edges from the last falling reference edge to the watchdog's trip, or None."""
    trip = RisingEdge(h.dut.reference_stopped)
    result = await First(trip, Timer(5, unit="us"))
    if result is not trip:
        return None
    return h.feedback_edges - h.edges_at_fall


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def reference_stopped(dut):
    h = Harness(dut, "reference_stopped")
    await h.start()
    await check_lock(h, 18)
    await h.write(STATUS, 0b0010)

    for label, bound in (("locked", WATCHDOG_LOCKED_EDGES), ("searching", WATCHDOG_EDGES)):
        if label == "searching":
            await h.write(CONTROL, 0b0011)
            await h.until(lambda h: h.state == STATES["WINDOW_CHECK"], 200)
        mark = h.cycle
        h.reference_running = False
        counted = await watchdog_trip(h)
        await h.cycles(1)
        status = await h.status()
        h.check(f"{label}: watchdog within {bound} feedback cycles", counted is not None and counted <= bound,
                f"{counted} feedback cycles, {(h.cycle - mark) * PERIOD_NS} ns, feedback "
                f"{h.plant.frequency / 18e6:.1f} MHz at the trip")
        h.check(f"{label}: locked low and lost_lock read with the reference stopped",
                not status["locked"] and status["lost_lock"] and not int(dut.locked.value), status)
        await h.cycles(100)
        h.check(f"{label}: locked stays low", not any(record.locked for record in h.since(h.cycle - 100)))

        # the reference returns: wake again and relock without a reset
        mark = h.cycle
        h.reference_running = True
        woke = await h.until(lambda h: h.state == STATES["WAKE"], 20)
        h.check(f"{label}: wakes again when the reference returns", woke is not None, h.state)
        await check_lock(h, 18, f"{label}: relock: ")
        status = await h.status()
        h.check(f"{label}: lost_lock sticky", status["lost_lock"], status)
        await h.write(STATUS, 0b0010)
    h.finish()


# Feedback frequencies around the toggle's aliases and above the search's
# fastest, with the reference running: no trip in lock or out of it
LOCKED_FEEDBACK_MHZ = (40.0, 50.0, 60.0, 108.0, 140.0)
SEARCH_FEEDBACK_MHZ = (5.0, 12.5, 25.0, 33.3, 50.0, 108.0, 200.0)


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def watchdog_feedback_range(dut):
    h = Harness(dut, "watchdog_feedback_range")
    await h.start()
    await check_lock(h, 18)
    for megahertz in LOCKED_FEEDBACK_MHZ:
        h.feedback_hz = megahertz * 1e6
        await h.cycles(100)
        h.check(f"locked, feedback {megahertz} MHz: no trip",
                h.false_trips == 0 and h.last.locked and h.state == STATES["LOCKED"], (h.false_trips, h.state))
    h.feedback_hz = None
    await h.write(CONTROL, 0b0011)
    await h.until(lambda h: h.state == STATES["DWELL"], 20)
    for megahertz in SEARCH_FEEDBACK_MHZ:
        h.feedback_hz = megahertz * 1e6
        await h.cycles(40)
        h.check(f"searching, feedback {megahertz} MHz: no trip", h.false_trips == 0 and h.state in SEARCH_STATES,
                (h.false_trips, h.state))
    h.feedback_hz = None
    await check_lock(h, 18, "after the sweep: ")
    h.finish()


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def never_in_window(dut):
    h = Harness(dut, "never_in_window")
    await h.start()
    # every pfd pulse wide: bands pass the window, none ever locks
    h.plant.force_wide(10 ** 9)
    started = await h.until(lambda h: h.state == STATES["DWELL"], SETTLE_CYCLES + 100)
    h.check("search starts", started is not None)
    mark = h.cycle
    failed = await h.until(lambda h: h.state == STATES["FAIL"], 20000)
    status = await h.status()
    h.check("cal_fail after failed rounds", failed is not None and status["cal_fail"], status)
    searches = len([cycle for cycle in h.entered("DWELL") if h.records[cycle].band == 4
                    and h.records[cycle - 1].state not in (STATES["WINDOW_CHECK"], STATES["ACCEPT_CHECK"])])
    h.check("three searches before cal_fail", searches == 3, searches)
    h.check("never locked", not any(record.locked for record in h.records))
    h.check("bound of the rounds", failed is not None and failed <= 3 * (900 + 3 * (ACQUIRE_CYCLES + 70)),
            f"{failed} cycles, {failed * PERIOD_NS * 1e-3:.1f} us")
    mark = h.cycle
    await h.cycles(300)
    h.check("outputs safe after cal_fail", all(safe(record) for record in h.since(mark)))
    capture = await h.capture()
    h.check("no valid capture", not capture["valid"], capture)

    # in_window back: calibrate locks
    h.plant.force_wide(0)
    await h.write(CONTROL, 0b0011)
    await check_lock(h, 18, "after calibrate: ")
    h.finish()
