#------------------------------------------------------------------------------
# loop_blocks.py  block figures for the loop bench's phase-step model
#------------------------------------------------------------------------------
import numpy as np

from measure.model_blocks import band_curve, mean_between, pulse_width
from measure.waves import MeasureError, crossings
from model.parameters import Band

BAND_LEVELS = 5
CHARGE_SKEWS = 5
CHARGE_REPEATS = 2
SKEW_TOLERANCE = 20e-12
# the largest gap between the measured charges and the two slopes through
# the zero-skew charge, against the charge of a 1 ns pulse
CHARGE_LINEARITY = 0.05
# rising edges of clk_out that the loop bench times its preset frequency over
PRESET_EDGES = (3, 11)


#------------------------------------------------------------------------------
# Tuning curve of the loop's band
#------------------------------------------------------------------------------
def band_levels(number, data, dwells):
    """Band of the band deck, whose levels last the given dwell times in turn, and VREG at each level."""
    band, vreg = band_curve(number, data, dwells, BAND_LEVELS)
    return band, vreg, np.cumsum(dwells)


#------------------------------------------------------------------------------
# Pump charge against skew
#------------------------------------------------------------------------------
def cycle_period(references):
    """Reference period: the median spacing, which the repeated skews make exact."""
    spacing = np.diff(references)
    if not len(spacing) or not np.all(spacing > 0):
        raise MeasureError("reference edges are too few or out of order")
    return float(np.median(spacing))


def charge_cycles(data, skews, period=None):
    """Skew and pump charge of the last cycle of each skew of the charge deck.

    The deck holds each of the given skews for CHARGE_REPEATS cycles. A
    cycle's charge is the pump's current into the filter integrated from a
    quarter period before its reference edge to three quarters after, so the
    cycles tile the run; the slow recovery current after a pulse is counted
    in whichever cycle it falls. The period is the reference edges' median
    spacing unless given.
    """
    for name in ("time", "v(ref)", "v(feedback)", "i(vmeter)", "v(vdd)"):
        if name not in data:
            raise MeasureError(f"no column {name}")
    skews = np.asarray(skews, dtype=float)
    if skews.shape != (CHARGE_SKEWS,) or not np.all(np.isfinite(skews)):
        raise MeasureError(f"{CHARGE_SKEWS} skews are needed")
    time = data["time"]
    threshold = 0.5 * float(np.mean(data["v(vdd)"]))
    references = crossings(time, data["v(ref)"], threshold, "rise")
    feedbacks = crossings(time, data["v(feedback)"], threshold, "rise")
    count = CHARGE_SKEWS * CHARGE_REPEATS
    if len(references) != count or len(feedbacks) != count:
        raise MeasureError(f"{len(references)} reference and {len(feedbacks)} feedback edges, not {count} each")
    period = cycle_period(references) if period is None else period
    if time[-1] < references[-1] + 0.75 * period:
        raise MeasureError("the run ends before the last cycle does")
    measured = feedbacks - references
    expected = np.repeat(skews, CHARGE_REPEATS)
    if np.max(np.abs(measured - expected)) > SKEW_TOLERANCE:
        raise MeasureError("feedback edges do not follow the skews of the deck")

    current = data["i(vmeter)"]
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    last = references[CHARGE_REPEATS - 1::CHARGE_REPEATS]
    charges = np.interp(last + 0.75 * period, time, charge) - np.interp(last - 0.25 * period, time, charge)
    return measured[CHARGE_REPEATS - 1::CHARGE_REPEATS], charges


def pump_gain(skews, charges, linearity=CHARGE_LINEARITY):
    """Up and down charge per second of skew and the zero-skew charge.

    Q(e) = Q0 + I_up·e for late feedback (e > 0) and Q0 + I_down·e for early
    feedback, each slope a least-squares fit through the zero-skew point.
    A curve that leaves the two lines by more than linearity of the charge
    of the largest skew (a dead zone, say) fails, since the model's pump
    is two straight lines.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("pump charges are garbled")
    zero = np.abs(skews) < SKEW_TOLERANCE
    late, early = skews >= SKEW_TOLERANCE, skews <= -SKEW_TOLERANCE
    if zero.sum() != 1 or late.sum() < 2 or early.sum() < 2:
        raise MeasureError("the skews need one zero and at least two of each sign")
    offset = float(charges[zero][0])

    def slope(side):
        e, q = skews[side], charges[side] - offset
        return float(e @ q / (e @ e))

    up, down = slope(late), slope(early)
    if up <= 0 or down <= 0:
        raise MeasureError("pump charge does not follow the skew with the right sign")
    line = offset + np.where(skews > 0, up, down) * skews
    scale = max(up, down) * float(np.max(np.abs(skews)))
    residual = float(np.max(np.abs(charges - line)))
    if residual > linearity * scale:
        raise MeasureError(f"pump charge leaves two straight lines by {residual * 1e15:.2f} fC")
    return {"up_a": up, "down_a": down, "offset_charge_c": offset, "residual_c": residual}


def pump_timing(data, skews, period=None):
    """Onset of the up current after the reference edge, from the 1 ns late
    cycle, and the time both sides are on at zero skew."""
    for name in ("time", "v(ref)", "v(up)", "v(down)", "i(vmeter)", "v(vdd)"):
        if name not in data:
            raise MeasureError(f"no column {name}")
    skews = np.asarray(skews, dtype=float)
    time = data["time"]
    threshold = 0.5 * float(np.mean(data["v(vdd)"]))
    references = crossings(time, data["v(ref)"], threshold, "rise")
    if len(references) != CHARGE_SKEWS * CHARGE_REPEATS:
        raise MeasureError(f"{len(references)} reference edges, not {CHARGE_SKEWS * CHARGE_REPEATS}")
    period = cycle_period(references) if period is None else period
    last = references[CHARGE_REPEATS - 1::CHARGE_REPEATS]
    zero = np.nonzero(np.abs(skews) < SKEW_TOLERANCE)[0]
    late = np.nonzero(skews > 0.5e-9)[0]
    if not len(zero) or not len(late):
        raise MeasureError("the skews need a zero and one over 0.5 ns")

    edge = last[zero[0]]
    window = (edge - 1e-9, edge + period / 2)
    up_on, up_off = pulse_width(time, data["v(up)"], threshold, *window)
    down_on, down_off = pulse_width(time, data["v(down)"], threshold, *window)
    overlap = min(up_off, down_off) - max(up_on, down_on)
    if overlap <= 0:
        raise MeasureError("up and down are not on together at zero skew")

    edge = last[late[0]]
    current = data["i(vmeter)"]
    plateau = mean_between(time, current, edge + 0.6e-9, edge + 0.9e-9)
    if plateau <= 0:
        raise MeasureError("no up current after the reference edge")
    onsets = crossings(time, current, 0.5 * plateau, "rise")
    onsets = onsets[(onsets > edge) & (onsets < edge + 0.6e-9)]
    if not len(onsets):
        raise MeasureError("up current does not reach half its plateau within 0.6 ns")
    return {"onset_s": float(onsets[0] - edge), "overlap_s": float(overlap)}


#------------------------------------------------------------------------------
# Ring frequency after its start
#------------------------------------------------------------------------------
def ring_drift(data, carrier, stop, cycles=8, stride=4, tolerance=0.05):
    """Times from the ring's start and clk_out frequency less the carrier,
    over windows of the given cycles every stride cycles, and that of the
    loop bench's preset window alone.

    The windows start at the 3rd rising edge, as the loop bench's preset
    frequency is timed from its 3rd to its 11th rising edge after the same
    start, so the first window is the preset's own.
    """
    for name in ("time", "v(clk_out)", "v(vdd)"):
        if name not in data:
            raise MeasureError(f"no column {name}")
    time = data["time"]
    # ngspice writes the run length with six digits
    if time[-1] < stop * (1 - 1e-5):
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    edges = crossings(time, data["v(clk_out)"], 0.5 * float(np.mean(data["v(vdd)"])), "rise")[PRESET_EDGES[0] - 1:]
    if len(edges) < 4 * cycles or edges[-1] < stop - 4 / carrier:
        raise MeasureError("clk_out does not run to the end")
    first = np.arange(0, len(edges) - cycles, stride)
    middle = 0.5 * (edges[first] + edges[first + cycles])
    frequency = cycles / (edges[first + cycles] - edges[first])
    if np.max(np.abs(frequency / carrier - 1)) > tolerance:
        raise MeasureError(f"clk_out runs more than {100 * tolerance:g}% from {carrier / 1e6:g} MHz")
    span = PRESET_EDGES[1] - PRESET_EDGES[0]
    preset = span / (edges[span] - edges[0])
    return middle, frequency - carrier, preset - carrier
