#------------------------------------------------------------------------------
# wake.py  relock time, wake sequence and first cycles of the wake runs
#------------------------------------------------------------------------------
"""Judges the wake bench's runs in a run folder.

wake_settle.dat is the settling run (behavioural oscillator and divider,
fitted to the kept band, which must not change after the wake),
wake.dat the transistor run from standby exit through ten reference cycles
after the divider start, and wake_full.dat, where present instead, the whole
run on transistors to lock detect, which gives the same figures as the
settling run. Every edge is taken at half the supply.

The relock time runs from the fall of standby to the rise of locked. A run
whose locked never rises gives lock_detected = 0 and the time simulated after
the release as relock_us, and must have run for at least LEAST_RUN_S after
it. The phase error of a reference cycle is the nearest feedback rising edge
less the reference rising edge, positive when the feedback lags.

In the transistor run each whole feedback period must hold RATIO clk_out
cycles, and the correction has the right sign when VCTRL, averaged over a
reference cycle, and the clk_out frequency both move towards RATIO times the
reference from the cycle after the first reference edge past the divider
start to the cycle that ends on the tenth. The divider's count is taken on
its input, clk_div, whose rising edges follow clk_out's when the gate is open
and are the ring's cycles; clk_out itself stays low there, since locked does.

wake_gate.dat is the gate run, with the oscillator and divider behavioural
as in the settling run and the output buffer on transistors: standby exit,
lock, standby again two reference edges after locked, and the ring's stop;
wake_gate_full.dat, where present instead, is the same run with the whole
macro on transistors. In it and in
the transistor run clk_out's pulses before lock, after unlock and its runts
are counted as measure/clock_gate.py does; the gate run must see locked rise
once, clk_out pass pulses while locked, locked fall once and enable fall
after locked.
"""
import pathlib
import sys

import numpy as np

from measure.clock_gate import gate_figures
from measure.loop import phase_errors
from measure.waves import MeasureError, checked_run, crossings, read_figures, read_wrdata, run

SETTLE = "wake_settle.dat"
CYCLES = "wake.dat"
GATE = "wake_gate.dat"
GATE_FULL = "wake_gate_full.dat"
FULL = "wake_full.dat"
FIT = "wake_fit.log"
FIT_NAMES = [f"fit_{name}{level}" for level in range(1, 6) for name in ("vctrl", "frequency")] + [
    "fit_vreg_lag", "fit_first_cycles"]
RATIO = 18
LOCK_CYCLES = 16
FIRST_CYCLES = 10
LEAST_RUN_S = 5.2e-6
SEQUENCE = {"standby": "v(standby)", "enable": "v(enable)", "precharge": "v(precharge)",
            "reset_b": "v(reset_b)", "locked": "v(locked)", "vdd": "v(vdd)", "ref": "v(ref)"}
TRANSISTOR = {**SEQUENCE, "feedback": "v(feedback)", "clk_out": "v(clk_out)",
              "vctrl": "v(xpll.vctrl)", "vreg": "v(vreg)"}
CYCLE_COLUMNS = {**TRANSISTOR, "clk_div": "v(xpll.clk_div)"}
GATED = {"clk_out": "v(clk_out)", "locked": "v(locked)", "enable": "v(enable)", "reset_b": "v(reset_b)",
         "standby": "v(standby_release)", "vdd": "v(vdd)"}
BEHAVIOURAL = {**SEQUENCE, "feedback": "v(feedback)", "vctrl": "v(vctrl)",
               "frequency": "v(xclock.frequency)", "band2": "v(band2)", "band1": "v(band1)",
               "band0": "v(band0)"}
BAND_BITS = ("band2", "band1", "band0")


def single_edge(time, wave, threshold, edge, name):
    """The one crossing of a control line, which must cross exactly once."""
    found = crossings(time, wave, threshold, edge)
    if len(found) != 1:
        raise MeasureError(f"{name} crosses half the supply {len(found)} times going {edge}, not once")
    return float(found[0])


def waves(data, columns, name):
    """Checked waves of a run under short names, with the time and half the supply."""
    data, half_supply = checked_run(data, columns.values(), name, columns["vdd"])
    return data["time"], {short: data[column] for short, column in columns.items()}, half_supply


def sequence(time, wave, half_supply):
    """Standby release, enable, precharge and divider start, in order."""
    found = {
        "release": single_edge(time, wave["standby"], half_supply, "fall", "standby"),
        "enable": single_edge(time, wave["enable"], half_supply, "rise", "enable"),
        "precharge_start": single_edge(time, wave["precharge"], half_supply, "rise", "precharge"),
        "precharge_end": single_edge(time, wave["precharge"], half_supply, "fall", "precharge"),
        "divider_start": single_edge(time, wave["reset_b"], half_supply, "rise", "reset_b"),
    }
    if not found["release"] < found["enable"] < found["divider_start"]:
        raise MeasureError("enable and reset_b do not rise in turn after the standby release")
    if np.any(wave["locked"][time <= found["release"]] > half_supply):
        raise MeasureError("locked is high before the standby release")
    return found


def reference_cycles(time, wave, half_supply, after):
    """Reference rising edges after a time, each with half a period of run behind it, and the period."""
    edges = crossings(time, wave["ref"], half_supply, "rise")
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} reference edges")
    period = float(np.median(np.diff(edges)))
    return edges[(edges > after) & (edges <= time[-1] - period / 2)], period


def settle(data, name=SETTLE):
    """Relock time and the state at the end of a run taken to lock detect."""
    time, wave, half_supply = waves(data, BEHAVIOURAL if name == SETTLE else TRANSISTOR, name)
    found = sequence(time, wave, half_supply)
    release = found["release"]
    # the behavioural oscillator holds for the kept band only
    for bit in BAND_BITS:
        if bit in wave:
            after = time > found["enable"]
            if len(crossings(time[after], wave[bit][after], half_supply, "rise")) \
                    or len(crossings(time[after], wave[bit][after], half_supply, "fall")):
                raise MeasureError(f"{name}: {bit} changes after the wake, and the oscillator is fitted "
                                   "to the kept band only")

    rises = crossings(time, wave["locked"], half_supply, "rise")
    falls = crossings(time, wave["locked"], half_supply, "fall")
    lock_detected = len(rises) > 0
    if lock_detected:
        locked_at = float(rises[0])
        if len(falls):
            raise MeasureError(f"{name}: locked falls again at {falls[0] * 1e6:.4f} us")
    else:
        if time[-1] - release < LEAST_RUN_S * (1 - 1e-6):
            raise MeasureError(f"{name}: no lock detect and the run stopped {(time[-1] - release) * 1e6:.3f} us "
                               f"after the release, short of {LEAST_RUN_S * 1e6:g} us")
        locked_at = time[-1]

    edges, period = reference_cycles(time, wave, half_supply, found["divider_start"])
    if len(edges) < LOCK_CYCLES:
        raise MeasureError(f"{name}: {len(edges)} reference edges after the divider start, fewer than {LOCK_CYCLES}")
    final = phase_errors(edges, crossings(time, wave["feedback"], half_supply, "rise"), period)[-LOCK_CYCLES:]
    span = (time >= edges[-LOCK_CYCLES]) & (time <= edges[-1])
    if "frequency" in wave:
        frequency = float(np.mean(wave["frequency"][span])) * 1e9
    else:
        output = crossings(time[span], wave["clk_out"][span], half_supply, "rise")
        if len(output) < 2:
            raise MeasureError(f"{name}: {len(output)} clk_out edges over the last {LOCK_CYCLES} reference cycles")
        frequency = (len(output) - 1) / (output[-1] - output[0])

    return {
        "relock_us": (locked_at - release) * 1e6,
        "lock_detected": int(lock_detected),
        "locked_cycles_after": int(np.sum(edges > locked_at)) if lock_detected else 0,
        "divider_start_us": (found["divider_start"] - release) * 1e6,
        "vctrl_end_v": float(np.mean(wave["vctrl"][span])),
        "phase_error_ps": float(np.mean(final)) * 1e12 if np.all(np.isfinite(final)) else period * 1e12,
        "frequency_mhz": frequency / 1e6,
        "run_after_release_us": (time[-1] - release) * 1e6,
    }


def first_cycles(data, ratio=RATIO):
    """Wake sequence, divider count and sign of the correction over the first reference cycles."""
    time, wave, half_supply = waves(data, CYCLE_COLUMNS, CYCLES)
    found = sequence(time, wave, half_supply)
    release = found["release"]
    gate = gate_figures(time, wave["clk_out"], wave["locked"], wave["vdd"])
    edges, period = reference_cycles(time, wave, half_supply, found["divider_start"])
    if len(edges) < FIRST_CYCLES:
        raise MeasureError(f"{CYCLES}: {len(edges)} reference edges after the divider start, "
                           f"fewer than {FIRST_CYCLES}")
    edges = edges[:FIRST_CYCLES]
    feedback = crossings(time, wave["feedback"], half_supply, "rise")
    feedback = feedback[feedback > found["divider_start"]]
    output = crossings(time, wave["clk_div"], half_supply, "rise")
    if len(feedback) < 3:
        raise MeasureError(f"{CYCLES}: {len(feedback)} feedback edges after the divider start")
    # ring cycles in each whole feedback period
    counts = np.array([np.sum((output > start) & (output <= stop)) for start, stop in zip(feedback[:-1], feedback[1:])])
    errors = phase_errors(edges, feedback, period)

    # the first cycle runs from the first reference edge, the last up to the tenth
    def cycle_mean(values, start, stop):
        return float(np.mean(values[(time >= start) & (time < stop)]))

    def cycle_frequency(start, stop):
        inside = output[(output >= start) & (output < stop)]
        if len(inside) < 2:
            raise MeasureError(f"{CYCLES}: {len(inside)} clk_div edges in the reference cycle at {start * 1e9:.1f} ns")
        return (len(inside) - 1) / (inside[-1] - inside[0])

    target = ratio / period
    frequency_first, frequency_last = cycle_frequency(*edges[:2]), cycle_frequency(*edges[-2:])
    vctrl_first, vctrl_last = cycle_mean(wave["vctrl"], *edges[:2]), cycle_mean(wave["vctrl"], *edges[-2:])
    wanted = np.sign(target - frequency_first)
    right = wanted != 0 and np.sign(vctrl_last - vctrl_first) == wanted and np.sign(frequency_last - frequency_first) == wanted

    return {
        "enable_us": (found["enable"] - release) * 1e6,
        "precharge_us": (found["precharge_end"] - found["precharge_start"]) * 1e6,
        "divider_start_us": (found["divider_start"] - release) * 1e6,
        "vctrl_precharge_v": float(np.interp(found["precharge_end"], time, wave["vctrl"])),
        "vreg_divider_start_v": float(np.interp(found["divider_start"], time, wave["vreg"])),
        "count_min": int(np.min(counts)),
        "count_max": int(np.max(counts)),
        "count_periods": len(counts),
        "phase_error_first_ns": errors[0] * 1e9 if np.isfinite(errors[0]) else period * 1e9,
        "phase_error_tenth_ns": errors[-1] * 1e9 if np.isfinite(errors[-1]) else period * 1e9,
        "frequency_first_mhz": frequency_first / 1e6,
        "frequency_last_mhz": frequency_last / 1e6,
        "vctrl_first_v": vctrl_first,
        "vctrl_last_v": vctrl_last,
        "correction_right_sign": int(right),
        "clk_out_pulses": gate["pulses_before_lock"] + gate["pulses_locked"],
        "clk_out_runts": gate["runts"],
    }


def gate_run(data, name=GATE):
    """clk_out through a wake, lock, standby after lock and the ring's stop."""
    data, half_supply = checked_run(data, GATED.values(), name, GATED["vdd"])
    time = data["time"]
    wave = {short: data[column] for short, column in GATED.items()}
    gate = gate_figures(time, wave["clk_out"], wave["locked"], wave["vdd"])
    if gate["lock_rises"] != 1 or gate["lock_falls"] != 1:
        raise MeasureError(f"{name}: locked rises {gate['lock_rises']} and falls {gate['lock_falls']} times, "
                           "not once each")
    if gate["openings_without_pulse"]:
        raise MeasureError(f"{name}: clk_out stays low while locked")
    release = single_edge(time, wave["standby"], half_supply, "fall", "standby")
    enable_falls = crossings(time, wave["enable"], half_supply, "fall")
    enable_falls = enable_falls[enable_falls > release]
    if len(enable_falls) != 1:
        raise MeasureError(f"{name}: enable falls {len(enable_falls)} times after the release, not once")
    locked_rise = float(crossings(time, wave["locked"], half_supply, "rise")[0])
    locked_fall = float(crossings(time, wave["locked"], half_supply, "fall")[0])
    return {
        "pulses_before_lock": gate["pulses_before_lock"],
        "pulses_after_unlock": gate["pulses_after_unlock"],
        "pulses_locked": gate["pulses_locked"],
        "runts": gate["runts"],
        "narrowest_pct": gate["narrowest_pct"],
        "open_delay_ns": gate["open_delay_ns"],
        "close_delay_ns": gate["close_delay_ns"],
        "locked_us": (locked_rise - release) * 1e6,
        "enable_after_locked_ns": (float(enable_falls[0]) - locked_fall) * 1e9,
        "period_ns": gate["period_ns"],
    }


def measure(folder):
    folder = pathlib.Path(folder)
    if (folder / FULL).is_file():
        return settle(read_wrdata(folder / FULL), FULL)
    if (folder / GATE_FULL).is_file():
        gate = gate_run(read_wrdata(folder / GATE_FULL), GATE_FULL)
        return {f"gate_{name}": value for name, value in gate.items()}
    figures = {name: value for name, value in read_figures(folder / FIT, FIT_NAMES).items()}
    figures.update(settle(read_wrdata(folder / SETTLE)))
    cycles = first_cycles(read_wrdata(folder / CYCLES))
    figures.update({f"transistor_{name}": value for name, value in cycles.items()})
    gate = gate_run(read_wrdata(folder / GATE))
    figures.update({f"gate_{name}": value for name, value in gate.items()})
    figures["clk_out_pulses_before_lock"] = cycles["clk_out_pulses"] + gate["pulses_before_lock"]
    figures["clk_out_pulses_after_unlock"] = gate["pulses_after_unlock"]
    figures["clk_out_runts"] = cycles["clk_out_runts"] + gate["runts"]
    return figures


def main(argv):
    return run(argv, "measure.wake", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
