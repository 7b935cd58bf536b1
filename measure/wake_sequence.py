#------------------------------------------------------------------------------
# wake_sequence.py  reset to relock: search, captures, standby and wake
#------------------------------------------------------------------------------
"""Judges the whole sequence run (benches/wake_sequence.sp) in a run folder.

The logic's outputs and status register are read once a reference cycle, at
each falling reference edge, half a period after the rising edge that
changes them. A state's entry is the rising edge before its first sample.
Control lines are timed at half the supply, clk_out at half the
instantaneous supply, and its pulses and runts are counted as
measure/clock_gate.py does.

The search runs from the reset release to the first lock detect (locked
rising). The bands searched are the band codes of the dwell, window and
acceptance states in order, and the accepted band is the band of the first
acquire. A capture is the band and DAC code of the first sample in the
locked state after a rise of locked, which the logic enters only once its
4-step search has found the code. Over the capture, from the rise of locked
to that state, VCTRL is averaged and clk_out's frequency is taken from its
first to its last rising edge.

The system asks for standby once, after the first capture, and releases it
once. The logic's standby and wake are the entries of those states after the
request and after the release. The relock time runs from the release (the
fall of the standby pin) to the next rise of locked, and the reloaded codes
are those of the first sample in the wake state after the release. The
standby entry, the release and the relock are also given from the reset
release (standby_entered_us, release_us, relock_at_us), as the search, lock
and first capture are. A run without that lock gives
relock_detected = 0 and the time simulated after the release, and must have
run for at least LEAST_RELOCK_S after it.
"""
import pathlib
import sys

import numpy as np

from measure.clock_gate import LATENCY_PERIODS, clock_crossings, gate_figures
from measure.waves import MeasureError, checked_run, crossings, read_wrdata, run

DATA = "wake_sequence.dat"
LEAST_RELOCK_S = 5e-6
TAP_SETTLE = 4

COLUMNS = {
    "ref": "v(ref)", "clk_out": "v(clk_out)", "vctrl": "v(xpll.vctrl)", "vreg": "v(vreg)",
    "v_dac": "v(xpll.v_dac)", "reset_n": "v(reset_n)", "standby": "v(standby)", "enable": "v(enable)",
    "precharge": "v(precharge)", "reset_b": "v(reset_b)", "locked": "v(locked)",
    "band2": "v(band2)", "band1": "v(band1)", "band0": "v(band0)",
    "dac3": "v(dac3)", "dac2": "v(dac2)", "dac1": "v(dac1)", "dac0": "v(dac0)",
    "state3": "v(state3)", "state2": "v(state2)", "state1": "v(state1)", "state0": "v(state0)",
    "cal_fail": "v(cal_fail)", "lost_lock": "v(lost_lock)", "vdd": "v(vdd)",
}

CAPTURED = ("band", "code", "vctrl_v", "vctrl_over_tap_mv", "frequency_mhz", "lock_rises")

# states of pll_control's status register
STANDBY = 0
WAKE = 2
SEARCH = (3, 4, 5)          # dwell, window check, acceptance check
ACQUIRE = 6
LOCKED = 9
FAIL = 11


def code(samples, bits):
    """Unsigned code of sampled bits, most significant first."""
    value = np.zeros(len(samples[bits[0]]), dtype=int)
    for bit in bits:
        value = 2 * value + samples[bit]
    return value


def sampled(time, wave, half_supply):
    """Falling reference edges, the rising edge before each, and every logic line read there."""
    rises = crossings(time, wave["ref"], half_supply, "rise")
    falls = crossings(time, wave["ref"], half_supply, "fall")
    falls = falls[falls > rises[0]] if len(rises) else falls
    if len(falls) < 2:
        raise MeasureError(f"{DATA}: {len(falls)} reference cycles")
    before = np.array([rises[rises < fall][-1] for fall in falls])
    lines = ("enable", "precharge", "reset_b", "locked", "band2", "band1", "band0", "dac3", "dac2", "dac1",
             "dac0", "state3", "state2", "state1", "state0", "cal_fail", "lost_lock")
    samples = {name: (np.interp(falls, time, wave[name]) > half_supply).astype(int) for name in lines}
    samples["state"] = code(samples, ("state3", "state2", "state1", "state0"))
    samples["band"] = code(samples, ("band2", "band1", "band0"))
    samples["dac"] = code(samples, ("dac3", "dac2", "dac1", "dac0"))
    return falls, before, samples


def single(time, wave, threshold, edge, name):
    """The one crossing of a line that must cross exactly once that way."""
    found = crossings(time, wave, threshold, edge)
    if len(found) != 1:
        raise MeasureError(f"{DATA}: {name} crosses half the supply {len(found)} times going {edge}, not once")
    return float(found[0])


def runs(values):
    """Values with consecutive repeats dropped."""
    values = list(values)
    return [value for index, value in enumerate(values) if index == 0 or value != values[index - 1]]


def capture(time, wave, falls, samples, after, half_supply):
    """Codes, VCTRL and clk_out's frequency of the first capture after a time.

    The capture runs from the last rise of locked before the locked state to
    that state's first sample; the tap of the captured code is read at its
    last sample, at most TAP_SETTLE cycles later, as the ladder's filter
    settles."""
    entered = np.nonzero((falls > after) & (samples["state"] == LOCKED))[0]
    if not len(entered):
        raise MeasureError(f"{DATA}: no locked state after {after * 1e6:.4f} us, so no capture ended")
    first = entered[0]
    stop = falls[first]
    rises = crossings(time, wave["locked"], half_supply, "rise")
    rises = rises[(rises > after) & (rises < stop)]
    if not len(rises):
        raise MeasureError(f"{DATA}: the locked state at {stop * 1e6:.4f} us has no rise of locked before it")
    start = float(rises[-1])
    span = (time >= start) & (time <= stop)
    output, _ = clock_crossings(time[span], wave["clk_out"][span], wave["vdd"][span])
    if len(output) < 2:
        raise MeasureError(f"{DATA}: {len(output)} clk_out edges in the capture ending at {stop * 1e6:.4f} us")
    last = first
    while last + 1 < len(falls) and last - first < TAP_SETTLE and samples["state"][last + 1] == LOCKED:
        last += 1
    vctrl = float(np.mean(wave["vctrl"][span]))
    return {
        "band": int(samples["band"][first]),
        "code": int(samples["dac"][first]),
        "vctrl_v": vctrl,
        "vctrl_over_tap_mv": (vctrl - float(np.interp(falls[last], time, wave["v_dac"]))) * 1e3,
        "frequency_mhz": (len(output) - 1) / (output[-1] - output[0]) / 1e6,
        "lock_rises": len(rises),
        "start": start,
        "stop": stop,
    }


def measure_run(data):
    data, half_supply = checked_run(data, COLUMNS.values(), DATA, COLUMNS["vdd"])
    time = data["time"]
    wave = {short: data[column] for short, column in COLUMNS.items()}
    falls, before, samples = sampled(time, wave, half_supply)
    state = samples["state"]

    reset = single(time, wave["reset_n"], half_supply, "rise", "reset_n")
    locked_rises = crossings(time, wave["locked"], half_supply, "rise")
    locked_falls = crossings(time, wave["locked"], half_supply, "fall")
    if np.any(wave["locked"][time <= reset] > half_supply):
        raise MeasureError(f"{DATA}: locked is high before the reset release")
    figures = {}

    # search from reset to the first lock
    after_reset = falls > reset
    searched = (state >= SEARCH[0]) & (state <= SEARCH[-1]) & after_reset
    if not np.any(searched):
        raise MeasureError(f"{DATA}: no band search after the reset release")
    first_lock = locked_rises[0] if len(locked_rises) else np.inf
    bands = runs(samples["band"][searched & (falls < first_lock)])
    acquired = np.nonzero((state == ACQUIRE) & after_reset)[0]
    figures["search_start_us"] = (before[np.argmax(searched)] - reset) * 1e6
    figures["bands_searched"] = len(bands)
    figures["search_first_band"] = bands[0]
    figures["search_last_band"] = bands[-1]
    figures["accepted_band"] = int(samples["band"][acquired[0]]) if len(acquired) else -1
    figures["cal_fail"] = int(np.any(samples["cal_fail"][after_reset]))
    figures["fail_state"] = int(np.any(state[after_reset] == FAIL))
    figures["first_lock_detected"] = int(np.isfinite(first_lock))
    if not np.isfinite(first_lock):
        figures["search_to_lock_us"] = (time[-1] - reset) * 1e6
        return figures
    figures["search_to_lock_us"] = (first_lock - reset) * 1e6
    figures["acquire_us"] = (before[acquired[0]] - reset) * 1e6 if len(acquired) else figures["search_to_lock_us"]

    first = capture(time, wave, falls, samples, reset, half_supply)
    figures.update({f"first_{name}": first[name] for name in CAPTURED})
    figures["first_capture_us"] = (first["stop"] - reset) * 1e6

    # standby, asked once after the first capture
    asked = single(time, wave["standby"], half_supply, "rise", "standby")
    release = single(time, wave["standby"], half_supply, "fall", "standby")
    if not first["stop"] < asked < release:
        raise MeasureError(f"{DATA}: standby is not asked after the first capture and released after that")
    unlocked = locked_falls[locked_falls > asked]
    enable_falls = crossings(time, wave["enable"], half_supply, "fall")
    enable_falls = enable_falls[enable_falls > asked]
    if not len(unlocked) or not len(enable_falls) or enable_falls[0] < unlocked[0] or enable_falls[0] > release:
        raise MeasureError(f"{DATA}: locked and then enable do not fall in the standby")
    entered = np.nonzero((state == STANDBY) & (falls > asked) & (falls < release))[0]
    if not len(entered):
        raise MeasureError(f"{DATA}: no standby state between the request and the release")
    figures["standby_asked_us"] = (asked - reset) * 1e6
    figures["standby_entered_us"] = (before[entered[0]] - reset) * 1e6
    figures["release_us"] = (release - reset) * 1e6
    figures["standby_us"] = (release - asked) * 1e6
    figures["enable_after_locked_ns"] = (enable_falls[0] - unlocked[0]) * 1e9
    figures["vctrl_release_v"] = float(np.interp(release, time, wave["vctrl"]))
    figures["vreg_release_v"] = float(np.interp(release, time, wave["vreg"]))
    held = (falls > asked) & (falls < release)
    figures["codes_held_in_standby"] = int(np.all(samples["band"][held] == first["band"])
                                           and np.all(samples["dac"][held] == first["code"]))

    # wake with the kept codes
    woke = np.nonzero((state == WAKE) & (falls > release))[0]
    if not len(woke):
        raise MeasureError(f"{DATA}: no wake state after the standby release")
    figures["wake_entered_after_release_us"] = (before[woke[0]] - release) * 1e6
    figures["reloaded_band"] = int(samples["band"][woke[0]])
    figures["reloaded_code"] = int(samples["dac"][woke[0]])
    figures["wake_search"] = int(np.any(searched & (falls > release)))
    starts = crossings(time, wave["reset_b"], half_supply, "rise")
    starts = starts[starts > release]
    if len(starts):
        figures["wake_divider_start_us"] = (starts[0] - release) * 1e6
        figures["vctrl_divider_start_v"] = float(np.interp(starts[0], time, wave["vctrl"]))

    relocks = locked_rises[locked_rises > release]
    figures["relock_detected"] = int(len(relocks) > 0)
    if not len(relocks):
        if time[-1] - release < LEAST_RELOCK_S * (1 - 1e-6):
            raise MeasureError(f"{DATA}: no relock and the run stopped {(time[-1] - release) * 1e6:.3f} us "
                               f"after the release, short of {LEAST_RELOCK_S * 1e6:g} us")
        figures["relock_us"] = (time[-1] - release) * 1e6
    else:
        figures["relock_us"] = (relocks[0] - release) * 1e6
        figures["relock_at_us"] = (relocks[0] - reset) * 1e6
        second = capture(time, wave, falls, samples, release, half_supply)
        figures.update({f"second_{name}": second[name] for name in CAPTURED})
        figures["second_capture_after_release_us"] = (second["stop"] - release) * 1e6
        figures["band_at_end"] = int(samples["band"][-1])
        figures["state_at_end"] = int(state[-1])
        figures["lost_lock"] = int(np.any(samples["lost_lock"][after_reset]))

    # clk_out before each lock and runts over the run
    gate = gate_figures(time, wave["clk_out"], wave["locked"], wave["vdd"])
    rises, _ = clock_crossings(time, wave["clk_out"], wave["vdd"])
    latency = LATENCY_PERIODS * gate["period_ns"] * 1e-9
    relock_at = relocks[0] if len(relocks) else np.inf
    figures["pulses_before_first_lock"] = gate["pulses_before_lock"]
    figures["pulses_before_relock"] = int(np.count_nonzero((rises > unlocked[0] + latency) & (rises < relock_at)))
    figures["pulses_after_unlock"] = gate["pulses_after_unlock"]
    figures["pulses_locked"] = gate["pulses_locked"]
    figures["runts"] = gate["runts"]
    figures["narrowest_pct"] = gate["narrowest_pct"]
    figures["open_delay_ns"] = gate["open_delay_ns"]
    figures["close_delay_ns"] = gate["close_delay_ns"]
    figures["run_us"] = (time[-1] - reset) * 1e6
    return figures


def measure(folder):
    return measure_run(read_wrdata(pathlib.Path(folder) / DATA))


def main(argv):
    return run(argv, "measure.wake_sequence", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
