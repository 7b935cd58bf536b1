#------------------------------------------------------------------------------
# clock_gate.py  clk_out pulses and runts around the gate
#------------------------------------------------------------------------------
"""Counts clk_out pulses and runts against locked, and judges the clock gate
bench's run folder.

clk_out is timed at half the instantaneous supply, as the fabric's gates see
it, and locked at half the supply. A pulse is a clk_out level, high or low,
bounded by two crossings. Its local period is the median of the nearest
NEIGHBOURS rising-edge periods of the run, leaving out the gaps where the
gate was closed (periods over GAP_SHARE of the run's median period). A runt
is a pulse narrower than RUNT_SHARE of its local period; a run with a single
rising edge has no period, so its one pulse counts as a runt.

Pulses before lock are clk_out rising edges before locked first rises. After
each fall of locked the gate may pass LATENCY_PERIODS more periods (the
synchroniser's two flip-flops and the latch); a rising edge later than that,
before locked rises again, counts as a pulse after unlock. The gate's delays
are the worst over the run's events: from each rise of locked to the first
clk_out rising edge after it, and from each fall of locked to the last
clk_out falling edge before the next rise. A rise of locked that no clk_out
rising edge follows before locked falls again is an opening without a pulse.

clock_gate.dat is the clock gate bench's run: two buffers (VREG at DAC
taps 5 and 9) on the same 990 MHz clean clock, locked toggled
at a phase that steps by 1/48 of the clock period, then enable taken low.
Inside each buffer the gate's margin is the least time between an edge of
gate_open and the edges of osc_buffered around it, negative where gate_open
moves while osc_buffered is high (ML1 on), and the capture slack is the least
time from an edge of the first synchroniser stage to the next clock edge of
the second, which must exceed the kit flip-flop's setup time.
"""
import pathlib
import sys

import numpy as np

from measure.waves import MeasureError, checked_run, crossings, read_wrdata, run

RUNT_SHARE = 0.4
GAP_SHARE = 1.5
NEIGHBOURS = 8
LATENCY_PERIODS = 4

DATA = "clock_gate.dat"
BUFFERS = ("low", "high")
TOGGLES = 48


def clock_crossings(time, clock, supply):
    """Rising and falling crossings of a clock at half the instantaneous supply."""
    level = np.asarray(clock, dtype=float) - 0.5 * np.asarray(supply, dtype=float)
    return crossings(time, level, 0.0, "rise"), crossings(time, level, 0.0, "fall")


def levels(rises, falls):
    """Bounded levels as (high, start, stop), high True for a high level, in time order."""
    marks = sorted([(float(edge), True) for edge in rises] + [(float(edge), False) for edge in falls])
    for (_, first), (_, second) in zip(marks, marks[1:]):
        if first == second:
            raise MeasureError("clk_out crossings do not alternate")
    return [(rising, start, stop) for (start, rising), (stop, _) in zip(marks, marks[1:])]


def local_periods(rises, centres):
    """Median of the nearest running periods around each centre, nan where there is none."""
    rises = np.asarray(rises, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if len(rises) < 2:
        return np.full(len(centres), np.nan)
    periods = np.diff(rises)
    middles = rises[:-1] + periods / 2
    running = periods <= GAP_SHARE * np.median(periods)
    periods, middles = periods[running], middles[running]
    found = np.empty(len(centres))
    for index, centre in enumerate(centres):
        nearest = np.argsort(np.abs(middles - centre), kind="stable")[:NEIGHBOURS]
        found[index] = np.median(periods[nearest])
    return found


def runt_figures(rises, falls):
    """Runt count and the narrowest level in percent of its local period (100 with none)."""
    bounded = levels(rises, falls)
    if not bounded:
        return {"runts": 0, "narrowest_pct": 100.0}
    widths = np.array([stop - start for _, start, stop in bounded])
    centres = np.array([(start + stop) / 2 for _, start, stop in bounded])
    shares = widths / local_periods(rises, centres)
    shares = np.where(np.isfinite(shares), shares, 0.0)
    return {"runts": int(np.count_nonzero(shares < RUNT_SHARE)), "narrowest_pct": float(100 * np.min(shares))}


def gate_figures(time, clock, locked, supply):
    """Pulses before lock and after unlock, pulses while locked, runts and the gate's delays."""
    time = np.asarray(time, dtype=float)
    half_supply = 0.5 * float(np.mean(supply))
    rises, falls = clock_crossings(time, clock, supply)
    locked_rises = crossings(time, locked, half_supply, "rise")
    locked_falls = crossings(time, locked, half_supply, "fall")
    if len(rises) >= 2:
        period = float(np.median(np.diff(rises)))
    else:
        period = 0.0
    latency = LATENCY_PERIODS * period

    first_lock = locked_rises[0] if len(locked_rises) else np.inf
    before = int(np.count_nonzero(rises < first_lock))
    after = 0
    locked_pulses = 0
    silent = 0
    open_delay = 0.0
    close_delay = 0.0
    for start in locked_rises:
        stops = locked_falls[locked_falls > start]
        stop = stops[0] if len(stops) else time[-1]
        inside = rises[(rises > start) & (rises <= stop + latency)]
        locked_pulses += len(inside)
        if len(inside):
            open_delay = max(open_delay, float(inside[0] - start))
        else:
            silent += 1
    for stop in locked_falls:
        starts = locked_rises[locked_rises > stop]
        following = starts[0] if len(starts) else np.inf
        after += int(np.count_nonzero((rises > stop + latency) & (rises < following)))
        last = falls[(falls > stop) & (falls < following)]
        if len(last):
            close_delay = max(close_delay, float(last[-1] - stop))
    return {
        "pulses_before_lock": before,
        "pulses_after_unlock": after,
        "pulses_locked": locked_pulses,
        "openings_without_pulse": silent,
        "lock_rises": len(locked_rises),
        "lock_falls": len(locked_falls),
        **runt_figures(rises, falls),
        "open_delay_ns": open_delay * 1e9,
        "close_delay_ns": close_delay * 1e9,
        "period_ns": period * 1e9,
    }


def all_crossings(time, value, threshold):
    """Rising and falling crossings together, in time order."""
    return np.sort(np.concatenate([crossings(time, value, threshold, "rise"),
                                   crossings(time, value, threshold, "fall")]))


def gate_margin(time, gate, gate_threshold, clock, clock_threshold):
    """Least time between an edge of the gate's enable and the clock's edges around it.

    The enable may change only while the clock is low: an edge there has the
    smaller of its distances to the clock's last fall and next rise as its
    margin; an edge while the clock is high has the smaller of its distances
    to the clock's last rise and next fall, negated."""
    edges = all_crossings(time, gate, gate_threshold)
    if not len(edges):
        raise MeasureError("the gate's enable never changes")
    rises = crossings(time, clock, clock_threshold, "rise")
    falls = crossings(time, clock, clock_threshold, "fall")
    margins = []
    for edge in edges:
        last_rise = np.max(rises[rises < edge], initial=-np.inf)
        last_fall = np.max(falls[falls < edge], initial=-np.inf)
        next_rise = np.min(rises[rises > edge], initial=np.inf)
        next_fall = np.min(falls[falls > edge], initial=np.inf)
        if last_fall >= last_rise:
            margins.append(min(edge - last_fall, next_rise - edge))
        else:
            margins.append(-min(edge - last_rise, next_fall - edge))
    return float(np.min(margins))


def capture_slack(time, first, first_threshold, clock, clock_threshold):
    """Least time from an edge of the first synchroniser stage to the next capturing clock edge."""
    edges = all_crossings(time, first, first_threshold)
    if not len(edges):
        raise MeasureError("the first synchroniser stage never changes")
    captures = crossings(time, clock, clock_threshold, "rise")
    following = [np.min(captures[captures > edge], initial=np.inf) - edge for edge in edges]
    return float(np.min(following))


def buffer_figures(data, buffer):
    """Gate figures of one buffer of the clock gate bench, which must open and close every time."""
    columns = {"clock": f"v(clk_{buffer})", "locked": "v(locked)", "vdd": "v(vdd)"}
    data, _ = checked_run(data, columns.values(), DATA, "v(vdd)")
    figures = gate_figures(data["time"], data[columns["clock"]], data[columns["locked"]], data[columns["vdd"]])
    if figures["lock_rises"] + figures["lock_falls"] != TOGGLES:
        raise MeasureError(f"{DATA}: locked toggles {figures['lock_rises'] + figures['lock_falls']} times, "
                           f"not {TOGGLES}")
    if figures["openings_without_pulse"]:
        raise MeasureError(f"{DATA}: clk_{buffer} stays low through {figures['openings_without_pulse']} "
                           f"of {figures['lock_rises']} rises of locked")
    inner = {name: f"v(x{buffer}.{name})" for name in ("gate_open", "osc_buffered", "locked_first", "gate_clock_b")}
    missing = [column for column in inner.values() if column not in data]
    if missing:
        raise MeasureError(f"{DATA} lacks {', '.join(missing)}")
    half_supply = 0.5 * float(np.mean(data["v(vdd)"]))
    half_vreg = 0.5 * float(np.max(data[inner["osc_buffered"]]))
    figures["gate_margin_ps"] = 1e12 * gate_margin(data["time"], data[inner["gate_open"]], half_supply,
                                                   data[inner["osc_buffered"]], half_vreg)
    figures["capture_slack_ps"] = 1e12 * capture_slack(data["time"], data[inner["locked_first"]], half_supply,
                                                       data[inner["gate_clock_b"]], half_supply)
    return figures


def measure(folder):
    data = read_wrdata(pathlib.Path(folder) / DATA)
    figures = {}
    each = {buffer: buffer_figures(data, buffer) for buffer in BUFFERS}
    for buffer, found in each.items():
        for name in ("runts", "narrowest_pct", "pulses_before_lock", "pulses_after_unlock",
                     "open_delay_ns", "close_delay_ns", "gate_margin_ps", "capture_slack_ps"):
            figures[f"{buffer}_{name}"] = found[name]
    figures["runts"] = sum(found["runts"] for found in each.values())
    figures["pulses_unlocked"] = sum(found["pulses_before_lock"] + found["pulses_after_unlock"]
                                     for found in each.values())
    figures["narrowest_pct"] = min(found["narrowest_pct"] for found in each.values())
    figures["open_delay_ns"] = max(found["open_delay_ns"] for found in each.values())
    figures["close_delay_ns"] = max(found["close_delay_ns"] for found in each.values())
    figures["gate_margin_ps"] = min(found["gate_margin_ps"] for found in each.values())
    figures["capture_slack_ps"] = min(found["capture_slack_ps"] for found in each.values())
    figures["clock_mhz"] = 1e3 / each[BUFFERS[0]]["period_ns"]
    return figures


def main(argv):
    return run(argv, "measure.clock_gate", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
