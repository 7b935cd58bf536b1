#------------------------------------------------------------------------------
# bench.py  block figures at the corner, then the loop model
#------------------------------------------------------------------------------
"""Model and loop benches: python3 -m model.bench model | loop

model runs the block decks of benches/model in $SIGNOFF_DIR, one ngspice at
a time, fills a model.parameters.Corner from them and runs the phase-domain
model on it. loop runs the whole transistor loop (benches/loop.sp, judged by
measure.loop), then the block decks that the model of its phase step needs
at the loop's band, and compares the model's phase error per reference cycle
with the transistors'. Every figure prints as 'name = number' when it is
measured, so a run that fails part way still shows what it had. Any failed
simulation, measure or model step ends the run with exit status 1.
"""
import os

# One BLAS thread, set before NumPy loads, because signoff runs benches side by side
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

from measure import loop as loop_figures
from measure import loop_blocks as step_blocks
from measure import model_blocks as blocks
from measure import model_noise as ring
from measure.waves import MeasureError, crossings, drawn_vco, flat_probes, read_figures, read_wrdata
from model import cycles, loop, noise, relock, sideband
from model.parameters import Corner, LoopBlocks, NoiseSource

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
LOOP_DECKS = ROOT / "benches"
MODES = ("model", "loop")
DRIFT_SHOWN_S = (20e-9, 100e-9, 500e-9)
SIDEBAND_TONES_HZ = np.array([2e6, 5e6, 7e6, 20e6, 50e6])

REFERENCE_HZ = 50e6
CARRIER_HZ = 900e6
CARRIER_RATIO = 18
OFFSETS_HZ = np.logspace(3, 8, 101)
# the pump's average noise holds below half the reference
PUMP_OFFSETS_HZ = np.logspace(3, np.log10(REFERENCE_HZ / 2), 81)
WAKE_TOLERANCE = 5e-3

# ngspice can exit 0 after a failed analysis or measure
FAILURE_PATTERNS = [re.compile(pattern, re.IGNORECASE | re.MULTILINE) for pattern in (
    r"^\s*error\b", r"\berror:", r"timestep too small", r"singular matrix",
    r"simulation(?:s|\(s\))? aborted", r"^\s*meas\S*\s.*failed", r"is not available")]


# A small-signal deck needs a true DC solution: a transient operating point
# that stands in after gmin and source stepping fail can leave slow nodes
# (VCTRL on the filter) anywhere
SMALL_SIGNAL_DECKS = {"ladder", "pump", "filter", "regulator", "ring_noise"}
TRANSIENT_OPERATING_POINT = re.compile(r"transient op started", re.IGNORECASE)


class BenchError(RuntimeError):
    """A deck, a measurement or the model could not give its figures."""


#------------------------------------------------------------------------------
# Running decks
#------------------------------------------------------------------------------
def log_failure(text, small_signal=False):
    """The first line of an ngspice log that reports a failure, or None."""
    patterns = FAILURE_PATTERNS + ([TRANSIENT_OPERATING_POINT] if small_signal else [])
    for pattern in patterns:
        match = pattern.search(text)
        if match:
            start = text.rfind("\n", 0, match.start()) + 1
            stop = text.find("\n", match.end())
            return text[start:stop if stop >= 0 else None].strip()
    return None


def run_deck(folder, name, decks=DECKS, simulator="ngspice", small_signal=False):
    """Runs benches/model/NAME.sp in the run folder; returns its CPU seconds."""
    source = pathlib.Path(decks) / f"{name}.sp"
    if not source.is_file():
        raise BenchError(f"missing deck {source}")
    text = source.read_text()
    cells = folder / "cells.spice"
    if cells.is_file() and drawn_vco(cells.read_text()):
        text = flat_probes(text)
    (folder / f"{name}.sp").write_text(text)
    for stale in list(folder.glob(f"{name}*.dat")) + [folder / f"{name}.log"]:
        stale.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run([simulator, "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: {simulator} did not start ({error})") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / f"{name}.log"
    if not log.is_file():
        raise BenchError(f"{name}: ngspice wrote no log ({result.stderr.strip()})")
    failure = log_failure(log.read_text(errors="replace"), small_signal)
    if failure:
        raise BenchError(f"{name}: ngspice reported a failure ({failure}), see {log}")
    if result.returncode:
        raise BenchError(f"{name}: ngspice exited with status {result.returncode}, see {log}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


class Bench:
    """One corner's run: the folder, the figures printed so far and the CPU."""

    def __init__(self, folder, out=sys.stdout):
        self.folder = pathlib.Path(folder)
        self.out = out
        self.cpu = {}
        self.model_cpu = 0.0
        self.point = {}

    def deck(self, name, decks=DECKS):
        seconds = run_deck(self.folder, name, decks=decks, small_signal=name in SMALL_SIGNAL_DECKS)
        self.cpu[name] = self.cpu.get(name, 0.0) + seconds

    def show(self, name, value):
        value = float(value)
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}", file=self.out, flush=True)

    def log_figures(self, deck, names):
        return read_figures(self.folder / f"{deck}.log", names)

    def data(self, name):
        return read_wrdata(self.folder / name)

    def write(self, name, text):
        (self.folder / name).write_text(text)

    def set_point(self, **values):
        """Adds operating-point parameters to point.spice, which later decks include."""
        self.point.update(values)
        self.write("point.spice", "".join(f".param {name} = {value:.8g}\n" for name, value in self.point.items()))


def corner_setting(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set")
    return value


def regulator_deck(bench):
    """The regulator deck, its operating point shown and checked across its analyses."""
    bench.deck("regulator")
    point = blocks.regulator_point(bench.log_figures("regulator", blocks.REGULATOR_POINT_NAMES))
    for name, value in point.items():
        bench.show(name, value)


#------------------------------------------------------------------------------
# Block figures of one corner
#------------------------------------------------------------------------------
def measure_corner(bench):
    """Runs every block deck and returns the corner's model.parameters.Corner."""
    show = bench.show

    # ladder: lock window, acceptance tap, DAC step
    bench.deck("ladder")
    taps = blocks.ladder_taps(bench.log_figures("ladder", [f"ladder_tap{code}" for code in range(16)]))
    window, accept, dac_step = blocks.window_from_taps(taps)
    show("window_low_v", window[0])
    show("window_high_v", window[1])
    show("accept_v", accept)
    show("dac_step_mv", dac_step * 1e3)

    # tuning curves of the eight bands
    bench.deck("tuning")
    dwell_names = [f"tuning_band{band}_dwell{level + 1}" for band in blocks.BANDS for level in range(blocks.LEVELS)]
    dwells = bench.log_figures("tuning", dwell_names)
    bands, band_vregs = [], []
    for number in blocks.BANDS:
        times = [dwells[f"tuning_band{number}_dwell{level + 1}"] for level in range(blocks.LEVELS)]
        band, vreg = blocks.band_curve(number, bench.data(f"tuning_band{number}.dat"), times)
        bands.append(band)
        band_vregs.append(vreg)
        for level in range(blocks.LEVELS):
            show(f"band{number}_vctrl{level + 1}_v", band.vctrl_v[level])
            show(f"band{number}_f{level + 1}_mhz", band.frequency_hz[level] / 1e6)
            show(f"band{number}_vreg{level + 1}_v", vreg[level])

    # operating point at 900 MHz
    centre = 0.5 * (window[0] + window[1])
    band_number, control = blocks.operating_band(bands, CARRIER_HZ, (window[0], accept), centre)
    code = int(np.argmin(np.abs(taps - control)))
    if code < 1:
        raise BenchError("the operating point lies at the bottom DAC code")
    show("operating_band", band_number)
    show("operating_vctrl_v", control)
    show("operating_gain_mhz_per_v", blocks.gain_at(bands[band_number], control) / 1e6)
    levels = blocks.tracking_levels(window)
    bench.set_point(band=band_number, vcontrol=control, ring_period=1 / CARRIER_HZ, dac_code=code,
                    precharge_start=taps[code - 1], filter_vctrl=centre,
                    **{f"track_level{level}": value for level, value in enumerate(levels)})

    # pump current per N at mid-window, against VCTRL, and its noise at N = 18
    bench.deck("pump")
    pump_names = [f"pump_{way}_n{ratio}" for ratio in blocks.RATIOS for way in ("up", "down")]
    pump_up, pump_down = blocks.pump_currents(bench.log_figures("pump", pump_names + ["pump_off"]))
    for ratio in blocks.RATIOS:
        show(f"pump_up_n{ratio}_ua", pump_up[ratio] * 1e6)
        show(f"pump_down_n{ratio}_ua", pump_down[ratio] * 1e6)
    show("pump_off_pa", bench.log_figures("pump", ["pump_off"])["pump_off"] * 1e12)
    track_names = [f"pump_track_{side}_n{ratio}_level{level}" for ratio in blocks.TRACKING_RATIOS
                   for side in ("up", "down") for level in range(blocks.TRACKING_LEVELS)]
    tracking, tracking_gap = blocks.pump_tracking(bench.log_figures("pump", track_names), window)
    for level, (vctrl, relative) in enumerate(zip(tracking.vctrl_v, tracking.relative)):
        show(f"pump_track_level{level}_v", vctrl)
        show(f"pump_track_level{level}_relative", relative)
    show("pump_track_spread_pct", 100 * tracking_gap)
    pump_noise = bench.data("pump_noise.dat")

    # loop filter per setting
    bench.deck("filter")
    filters, alone_filters = {}, {}
    for setting in blocks.SETTINGS:
        data = bench.data(f"filter_admittance{setting}.dat")
        frequency = data["frequency"]
        alone, alone_error = blocks.fit_filter(frequency, data["alone_real"] + 1j * data["alone_imag"])
        in_lock, lock_error = blocks.fit_filter(frequency, data["lock_real"] + 1j * data["lock_imag"])
        filters[setting] = in_lock
        alone_filters[setting] = alone
        show(f"filter{setting}_r_kohm", alone.resistance_ohm / 1e3)
        show(f"filter{setting}_c1_pf", alone.c1_f * 1e12)
        show(f"filter{setting}_c2_pf", alone.c2_f * 1e12)
        show(f"filter{setting}_lock_r_kohm", in_lock.resistance_ohm / 1e3)
        show(f"filter{setting}_lock_c1_pf", in_lock.c1_f * 1e12)
        show(f"filter{setting}_lock_c2_pf", in_lock.c2_f * 1e12)
        show(f"filter{setting}_fit_error_pct", 100 * max(alone_error, lock_error))
    carrier_setting = blocks.SETTING[CARRIER_RATIO]
    resistor = bench.data(f"filter_noise{carrier_setting}.dat")
    resistor_psd = blocks.series_noise(resistor["frequency"], resistor["onoise_spectrum"],
                                       alone_filters[carrier_setting])

    # regulator at the operating point, ring load from two running rings
    bench.deck("ring_load")
    load = bench.log_figures("ring_load", ["ring_running_current", "ring_running_resistance",
                                           "ring_frozen_current"])
    show("ring_current_ma", load["ring_running_current"] * 1e3)
    show("ring_frozen_current_ma", load["ring_frozen_current"] * 1e3)
    show("ring_resistance_ohm", load["ring_running_resistance"])
    bench.set_point(load_makeup=load["ring_running_current"] - load["ring_frozen_current"])
    regulator_deck(bench)
    supply = bench.data("regulator_supply.dat")
    control_to_vreg = blocks.response(bench.data("regulator_control.dat"), "control_real", "control_imag")
    supply_to_vreg = blocks.response(supply, "supply_vreg_real", "supply_vreg_imag")
    supply_to_control = blocks.response(supply, "supply_vctrl_real", "supply_vctrl_imag")
    for name, value in blocks.regulator_summary(control_to_vreg, supply_to_vreg, supply_to_control).items():
        show(name, value)
    regulator_noise = blocks.read_noise_summary(bench.folder / "regulator_noise.dat")
    regulator_psd, devices = blocks.device_noise(regulator_noise, (".xvco.xtwin_regulator.", ".xbias."))
    show("regulator_noise_devices", devices)
    for at, label in ((10e3, "10khz"), (1e6, "1mhz")):
        show(f"regulator_noise_nv_per_rthz_{label}",
             1e9 * np.sqrt(np.interp(at, regulator_noise["frequency"], regulator_psd)))

    # the ring's direct supply path in each band that holds 900 MHz in the window
    ring_supply = ring_supply_gains(bench, bands, band_vregs, window, control_to_vreg)

    # PFD and pump timing
    bench.deck("delay")
    pulses = blocks.pump_pulses(bench.data("delay.dat"))
    for name, value in pulses.items():
        show(name, value)

    # impulse sensitivity of ring node b, then its noise at the cycle's points
    bench.deck("isf")
    kicks = bench.log_figures("isf", ["isf_kick_start", "isf_kick_spacing", "isf_kick_charge", "isf_kicks"])
    kicked = bench.data("isf.dat")
    points, ring_vreg, swing = ring.bias_points(kicked, kicks["isf_kick_start"])
    bench.write("ring_points.spice", ring.points_text(points))
    osc_edge = ring.output_ramp(kicked, kicks["isf_kick_start"])
    bench.set_point(ring_vreg=ring_vreg, osc_edge=osc_edge)
    bench.deck("ring_noise")
    capacitance = np.mean([ring.node_capacitance(admittance["frequency"], admittance["admittance_imag"])
                           for admittance in (bench.data(f"ring_noise_admittance{index}.dat")
                                              for index in range(ring.BIAS_POINTS))])
    currents = [bench.data(f"ring_noise_current{index}.dat") for index in range(ring.BIAS_POINTS)]
    noise_frequency = currents[0]["frequency"]
    noise_psd = np.array([current["onoise_spectrum"] ** 2 for current in currents])
    charge_max = capacitance * swing
    threshold = 0.5 * ring_vreg
    edges = crossings(kicked["time"], kicked["v(xvco.xring.ring_b)"], threshold, "rise")
    kick_times = ring.kick_times(kicks["isf_kick_start"], kicks["isf_kick_spacing"], kicks["isf_kicks"])
    phase, gamma, ring_period, residual = ring.isf(edges, kick_times, kicks["isf_kick_charge"], charge_max)
    show("ring_node_capacitance_ff", capacitance * 1e15)
    show("ring_swing_v", swing)
    show("ring_vreg_v", ring_vreg)
    show("ring_output_edge_ps", osc_edge * 1e12)
    show("ring_charge_max_fc", charge_max * 1e15)
    show("ring_kicked_mhz", 1e-6 / ring_period)
    show("isf_residual_fs", residual * 1e15)
    for name, value in ring.isf_summary(gamma).items():
        show(name, value)
    levels = np.array([ring.noise_levels(noise_frequency, psd, 1 / ring_period) for psd in noise_psd])
    white, flicker = levels[:, 0], levels[:, 0] * levels[:, 1]
    show("ring_white_noise_a2_per_hz", np.mean(white))
    show("ring_flicker_corner_mhz", np.mean(flicker) / np.mean(white) / 1e6)
    at_kicks = ring.cyclic_interpolate(phase, np.column_stack([white, flicker]))
    # nodes a and c take node b's figures, the ring's stages being alike
    ring_nodes = tuple(noise.Node(f"ring_{letter}", gamma, charge_max, at_kicks[:, 0], at_kicks[:, 1] / at_kicks[:, 0])
                       for letter in ring.RING_NODES)

    # loop delay through the output buffer and divider, with the ring's own edges
    bench.deck("clock_path")
    path = blocks.clock_path(bench.data("clock_path.dat"))
    for name, value in path.items():
        show(name, value)
    loop_delay = (pulses["pfd_onset_ns"] + path["buffer_delay_ns"] + path["divider_latency_ns"]) * 1e-9
    show("loop_delay_ns", loop_delay * 1e9)
    bench.deck("buffer")
    buffer_s_per_v = blocks.buffer_sensitivity(bench.data("buffer.dat"))
    show("buffer_ps_per_v", buffer_s_per_v * 1e12)

    # wake from standby and precharge, one DAC step
    bench.deck("wake")
    wake = bench.data("wake.dat")
    enable = crossings(wake["time"], wake["v(enable)"], 0.5 * float(np.max(wake["v(enable)"])), "rise")
    if not len(enable):
        raise BenchError("wake run has no enable edge")
    regulator_wake, vreg_settled = blocks.settling_time(wake["time"], wake["v(vreg)"], enable[0], WAKE_TOLERANCE)
    precharge, vctrl_settled = blocks.settling_time(wake["time"], wake["v(vctrl)"], enable[0], WAKE_TOLERANCE)
    show("regulator_wake_us", regulator_wake * 1e6)
    show("precharge_us", precharge * 1e6)
    show("wake_vreg_v", vreg_settled)
    show("wake_vctrl_v", vctrl_settled)
    show("precharge_error_mv", (vctrl_settled - taps[code]) * 1e3)

    # device noise sources, each as a one-sided PSD at its injection point
    pump_psd = blocks.gated_noise(pump_noise["frequency"], pump_noise["onoise_spectrum"] ** 2,
                                  pulses["pump_on_share"], 1 / REFERENCE_HZ, PUMP_OFFSETS_HZ)
    show("pump_noise_pa_per_rthz_1mhz", 1e12 * np.sqrt(np.interp(1e6, PUMP_OFFSETS_HZ, pump_psd)))
    show("filter_noise_nv_per_rthz_1mhz", 1e9 * np.sqrt(np.interp(1e6, resistor["frequency"], resistor_psd)))
    sources = [
        noise.ring_phase_noise(ring_nodes, OFFSETS_HZ),
        NoiseSource("filter_resistor", "control_voltage", resistor["frequency"], resistor_psd),
        NoiseSource("pump", "pump_current", PUMP_OFFSETS_HZ, pump_psd),
        NoiseSource("regulator", "regulator_voltage", regulator_noise["frequency"], regulator_psd),
        NoiseSource("reference_path", "reference_phase", OFFSETS_HZ,
                    ring.reference_phase_noise(OFFSETS_HZ, REFERENCE_HZ)),
    ]

    corner = Corner(
        name=corner_setting("SIGNOFF_CORNER"),
        vdd_v=float(corner_setting("SIGNOFF_VDD")),
        temp_c=float(corner_setting("SIGNOFF_TEMP")),
        reference_hz=REFERENCE_HZ,
        bands=tuple(bands),
        window_v=window,
        accept_v=accept,
        dac_step_v=dac_step,
        pump_up_a=pump_up,
        pump_down_a=pump_down,
        pump_tracking=tracking,
        filters=filters,
        setting=dict(blocks.SETTING),
        control_to_vreg=control_to_vreg,
        supply_to_vreg=supply_to_vreg,
        loop_delay_s=loop_delay,
        regulator_wake_s=regulator_wake,
        precharge_s=precharge,
        buffer_s_per_v=buffer_s_per_v,
        # supply_to_vreg was measured with VCTRL on the filter and pump as in
        # lock, so it holds the path through VCTRL already; giving
        # supply_to_control as well would count that path twice
        supply_to_control=None,
        ring_supply_hz_per_v=ring_supply,
        noise=tuple(sources),
    )
    return corner


def ring_supply_gains(bench, bands, band_vregs, window, control_to_vreg):
    """K_vdd of each band that reaches 900 MHz inside the window, from ring_supply.sp at its lock VCTRL.

    The VREG path is taken out with df/dVREG of the tuning deck at that VCTRL;
    the model's own K/(VREG/VCTRL at dc) is shown beside it.
    """
    show = bench.show
    fit = loop.fit_regulator(control_to_vreg)
    gains = {}
    for band, vreg in zip(bands, band_vregs):
        tuning = loop.Tuning(band)
        if not tuning.reaches(CARRIER_HZ, window):
            continue
        number = band.number
        control = tuning.vctrl(CARRIER_HZ)
        vreg_gain = blocks.vreg_gain(band, vreg, control)
        bench.set_point(supply_band=number, supply_vcontrol=control)
        bench.deck("ring_supply")
        figures = blocks.ring_supply_gain(bench.data("ring_supply.dat"), vreg_gain)
        show(f"ring_supply_band{number}_vctrl_v", control)
        show(f"ring_supply_band{number}_vreg_gain_mhz_per_v", vreg_gain / 1e6)
        show(f"ring_supply_band{number}_model_vreg_gain_mhz_per_v", float(tuning.gain(control)) / fit.dc_gain / 1e6)
        show(f"ring_supply_band{number}_step_mv", figures["ring_supply_step_v"] * 1e3)
        show(f"ring_supply_band{number}_cycles", figures["ring_supply_cycles"])
        show(f"ring_supply_band{number}_vreg_per_v", figures["ring_supply_vreg_per_v"])
        show(f"ring_supply_band{number}_total_mhz_per_v", figures["ring_supply_total_hz_per_v"] / 1e6)
        show(f"ring_supply_band{number}_error_mhz_per_v", figures["ring_supply_error_hz_per_v"] / 1e6)
        show(f"ring_supply_band{number}_free_vreg_gain_mhz_per_v", figures["ring_supply_free_vreg_hz_per_v"] / 1e6)
        show(f"ring_supply_band{number}_free_mhz_per_v", figures["ring_supply_free_hz_per_v"] / 1e6)
        show(f"ring_supply_band{number}_mhz_per_v", figures["ring_supply_hz_per_v"] / 1e6)
        gains[number] = figures["ring_supply_hz_per_v"]
    if not gains:
        raise BenchError(f"no band reaches {CARRIER_HZ / 1e6:g} MHz inside the window for the ring supply deck")
    return gains


#------------------------------------------------------------------------------
# The loop model
#------------------------------------------------------------------------------
def commit():
    """Commit of the tree that ran, with '+changes' when it differs from it; 'unknown' outside git."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True)
    except OSError:
        return "unknown"
    if head.returncode or status.returncode:
        return "unknown"
    return head.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def table(header, names, rows):
    """CSV text: comment lines, a line of column names, then the rows."""
    lines = [f"# {line}" for line in header] + [",".join(names)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def level_dbc(*parts):
    """Sideband of the summed phasors, dBc; a zero term reads as -inf."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(sum(parts)) / 2)


def run_model(bench, corner):
    """Bandwidth and margin over N, relock, jitter and the supply sideband, printed and tabled."""
    show = bench.show
    run = f"bench model, corner {corner.name}, commit {commit()}"

    # bandwidth and phase margin at every N, band in the window and pump side
    sweep = loop.sweep(corner)
    table_by_ratio = sweep.by_ratio()
    for ratio in loop.RATIOS:
        least, largest, margin = table_by_ratio[ratio]
        show(f"bandwidth_n{ratio}_min_mhz", least / 1e6)
        show(f"bandwidth_n{ratio}_max_mhz", largest / 1e6)
        show(f"phase_margin_n{ratio}_deg", margin)
    show("bandwidth_min_mhz", sweep.least_bandwidth_hz / 1e6)
    show("bandwidth_max_mhz", sweep.largest_bandwidth_hz / 1e6)
    show("phase_margin_deg", sweep.least_phase_margin_deg)
    show("phase_margin_n", sweep.least_phase_margin.ratio)
    show("phase_margin_band", sweep.least_phase_margin.band)
    bench.write("model_loop.csv", table(
        [run, "model: exact sampled loop on the block figures of the corner"],
        ["n", "band", "vctrl_v", "gain_mhz_per_v", "pump_up", "current_ua", "bandwidth_mhz", "phase_margin_deg"],
        [(row.ratio, row.band, row.vctrl_v, row.gain_hz_per_v / 1e6, row.pump == "up", row.current_a * 1e6,
          row.bandwidth_hz / 1e6, row.phase_margin_deg) for row in sweep.rows]))

    # relock with capture and wake at the corner's supply, then the supply-step case
    wake = relock.relock(corner)
    show("relock_us", wake.relock_us)
    show("relock_n", wake.worst.ratio)
    show("relock_wake_us", wake.wake_s * 1e6)
    show("relock_settle_us", wake.worst.settle_s * 1e6)
    step = relock.supply_step_relock(corner)
    show("relock_supply_step_us", step.relock_us)
    show("relock_supply_step_n", step.worst.ratio)
    show("relock_supply_step_error_mv", step.worst.error_v * 1e3)

    # jitter at 900 MHz by source
    print("note: jitter is an estimate from simulated sensitivities (ISF, .ac) and device noise (.noise), "
          "not a random jitter of a transient run", file=bench.out, flush=True)
    jitter = noise.jitter(corner)
    for source, seconds in jitter.by_source.items():
        show(f"jitter_{source.replace(' ', '_')}_ps", seconds * 1e12)
    show("jitter_band", jitter.band)
    show("jitter_ps", jitter.total_ps)
    ring_source = next(source for source in corner.noise if source.kind == "vco_phase")
    names = list(jitter.psd)
    rows = np.column_stack([jitter.frequency_hz]
                           + [noise.phase_noise_dbc(jitter.psd[name]) for name in names]
                           + [noise.phase_noise_dbc(noise.Spectrum(ring_source)(jitter.frequency_hz))])
    bench.write("model_phase_noise.csv", table(
        [run, f"model estimate from simulated sensitivities and device noise, N = {noise.RATIO}, "
              f"band {jitter.band}", "closed-loop L(f) in dBc/Hz by source, and the free-running ring"],
        ["offset_hz"] + [name.replace(" ", "_") for name in names] + ["ring_free_running"],
        rows[::8]))

    # supply tone sideband, narrowband phase modulation
    tone = sideband.sideband(corner)
    show("sideband_model_dbc", tone.judged_dbc)
    show("sideband_worst_model_dbc", tone.worst_dbc)
    show("sideband_worst_tone_mhz", tone.worst_hz / 1e6)
    tones = np.unique(np.concatenate([np.logspace(6, 8, 21), SIDEBAND_TONES_HZ]))
    rows = []
    for number in loop.bands_in_window(corner, CARRIER_RATIO):
        closed = sideband.terms(corner, number, tones)
        opened = sideband.terms(corner, number, tones, closed=False)
        rows += [row for row in np.column_stack([
            np.full(tones.shape, number), tones / 1e6, level_dbc(*closed), level_dbc(*opened),
            level_dbc(opened[0], opened[2]), level_dbc(opened[0]), level_dbc(opened[1]), level_dbc(opened[2])])]
    bench.write("model_sideband.csv", table(
        [run, f"model: {1e3 * sideband.AMPLITUDE_V:g} mV tone on VDD, N = {CARRIER_RATIO}, every band in the window",
         "closed and open loop, open loop without the decoder's term, and each term open loop, in dBc"],
        ["band", "tone_mhz", "closed_dbc", "open_dbc", "open_without_decoder_dbc", "vreg_term_dbc",
         "decoder_term_dbc", "buffer_term_dbc"], rows))

    # tuning curves as measured
    bench.write("model_tuning.csv", table(
        [run, "schematic: clk_out frequency against VCTRL, tuning deck",
         f"lock window {corner.window_v[0]:.4f} to {corner.window_v[1]:.4f} V"],
        ["band", "vctrl_v", "frequency_mhz"],
        [(band.number, vctrl, frequency / 1e6) for band in corner.bands
         for vctrl, frequency in zip(band.vctrl_v, band.frequency_hz)]))


#------------------------------------------------------------------------------
# Loop bench: whole transistor loop, then the model of its phase step
#------------------------------------------------------------------------------
def run_transistor_loop(bench):
    """benches/loop.sp and its figures, printed as measure.loop gives them."""
    bench.deck("loop", decks=LOOP_DECKS)
    figures = loop_figures.measure(bench.folder)
    for name, value in figures.items():
        bench.show(name, value)
    if figures["band_found"] != 1:
        raise BenchError("the loop deck found no band that holds 900 MHz in the window")
    return figures


def measure_step_blocks(bench, band_number, run_stop_s):
    """Block decks at the loop's band and N = 18: the LoopBlocks of the corner.

    The ISF, ring noise, output buffer, ladder, wake and the other bands of
    the model bench bear on no figure of a phase step, so they are not run.
    The ring's drift after its start is followed to run_stop_s, the end of
    the loop bench's run.
    """
    show = bench.show
    ratio = CARRIER_RATIO

    # tuning curve of the loop's band, lock point on it
    bench.set_point(band=band_number, ring_period=1 / CARRIER_HZ)
    bench.deck("band")
    dwells = bench.log_figures("band", [f"band_dwell{level + 1}" for level in range(step_blocks.BAND_LEVELS)])
    data = bench.data("band.dat")
    band, vreg, ends = step_blocks.band_levels(band_number, data, [dwells[f"band_dwell{level + 1}"]
                                                                  for level in range(step_blocks.BAND_LEVELS)])
    for level in range(step_blocks.BAND_LEVELS):
        show(f"band_vctrl{level + 1}_v", band.vctrl_v[level])
        show(f"band_f{level + 1}_mhz", band.frequency_hz[level] / 1e6)
        show(f"band_vreg{level + 1}_v", vreg[level])
    tuning = loop.Tuning(band)
    if not band.frequency_hz[0] <= CARRIER_HZ <= band.frequency_hz[-1]:
        raise BenchError(f"band {band_number} does not hold {CARRIER_HZ / 1e6:g} MHz between its levels")
    lock_v = tuning.vctrl(CARRIER_HZ)
    ring_vreg = float(np.interp(lock_v, band.vctrl_v, vreg))
    nearest = int(np.argmin(np.abs(band.vctrl_v - lock_v)))
    osc_edge = ring.output_ramp(data, ends[nearest])
    show("lock_vctrl_v", lock_v)
    show("lock_gain_mhz_per_v", float(tuning.gain(lock_v)) / 1e6)
    show("ring_vreg_v", ring_vreg)
    show("ring_output_edge_ps", osc_edge * 1e12)
    bench.set_point(vcontrol=lock_v, ring_vreg=ring_vreg, osc_edge=osc_edge, filter_vctrl=lock_v)

    # loop filter of N = 18 with every block on VCTRL, at the lock voltage
    bench.deck("filter")
    setting = blocks.SETTING[ratio]
    admittance = bench.data(f"filter_admittance{setting}.dat")
    filter_, error = blocks.fit_filter(admittance["frequency"],
                                       admittance["lock_real"] + 1j * admittance["lock_imag"])
    show("filter_lock_r_kohm", filter_.resistance_ohm / 1e3)
    show("filter_lock_c1_pf", filter_.c1_f * 1e12)
    show("filter_lock_c2_pf", filter_.c2_f * 1e12)
    show("filter_fit_error_pct", 100 * error)

    # regulator VCTRL to VREG at the lock point, ring load from two running rings
    bench.deck("ring_load")
    load = bench.log_figures("ring_load", ["ring_running_current", "ring_frozen_current"])
    bench.set_point(load_makeup=load["ring_running_current"] - load["ring_frozen_current"])
    regulator_deck(bench)
    control_to_vreg = blocks.response(bench.data("regulator_control.dat"), "control_real", "control_imag")
    fit = loop.fit_regulator(control_to_vreg)
    show("regulator_dc_gain", fit.dc_gain)
    show("regulator_pole_mhz", fit.pole_hz / 1e6)
    show("regulator_delay_ns", fit.delay_s * 1e9)

    # pump charge per cycle against skew, and its timing, every VCTRL block on
    bench.deck("charge")
    skews = list(bench.log_figures("charge", [f"charge_skew{index + 1}"
                                              for index in range(step_blocks.CHARGE_SKEWS)]).values())
    data = bench.data("charge.dat")
    measured, charges = step_blocks.charge_cycles(data, skews)
    for index, (skew, charge) in enumerate(zip(measured, charges)):
        show(f"charge_skew{index + 1}_ps", skew * 1e12)
        show(f"charge{index + 1}_fc", charge * 1e15)
    gain = step_blocks.pump_gain(measured, charges)
    timing = step_blocks.pump_timing(data, skews)
    show("pump_up_ua", gain["up_a"] * 1e6)
    show("pump_down_ua", gain["down_a"] * 1e6)
    show("pump_offset_charge_fc", gain["offset_charge_c"] * 1e15)
    show("pump_charge_residual_fc", gain["residual_c"] * 1e15)
    show("pump_static_error_ps", -gain["offset_charge_c"] / (gain["up_a"] if gain["offset_charge_c"] < 0
                                                             else gain["down_a"]) * 1e12)
    show("pfd_onset_ns", timing["onset_s"] * 1e9)
    show("pump_overlap_ns", timing["overlap_s"] * 1e9)

    # ring frequency from its start at the lock voltage
    bench.set_point(drift_stop=run_stop_s)
    bench.deck("drift")
    drift_time, drift_hz, preset_drift = step_blocks.ring_drift(bench.data("drift.dat"), CARRIER_HZ, run_stop_s)
    show("drift_preset_mhz", preset_drift / 1e6)
    for at in DRIFT_SHOWN_S:
        show(f"drift_{at * 1e9:.0f}ns_mhz", np.interp(at, drift_time, drift_hz) / 1e6)
    show("drift_end_mhz", drift_hz[-1] / 1e6)

    # buffer delay and divider latency, with the ring's own edges
    bench.deck("clock_path")
    path = blocks.clock_path(bench.data("clock_path.dat"))
    for name, value in path.items():
        show(name, value)
    loop_delay = timing["onset_s"] + (path["buffer_delay_ns"] + path["divider_latency_ns"]) * 1e-9
    show("loop_delay_ns", loop_delay * 1e9)

    return LoopBlocks(
        ratio=ratio,
        reference_hz=REFERENCE_HZ,
        band=band,
        filter=filter_,
        up_a=gain["up_a"],
        down_a=gain["down_a"],
        offset_charge_c=gain["offset_charge_c"],
        overlap_s=timing["overlap_s"],
        control_to_vreg=control_to_vreg,
        loop_delay_s=loop_delay,
        drift_time_s=drift_time,
        drift_hz=drift_hz,
        preset_drift_hz=preset_drift,
    )


def compare_step(bench, step, transistors):
    """The model's phase error per cycle from the loop's initial errors, its gaps to the transistors'."""
    show = bench.show
    notes = transistors["notes"]
    first_error = transistors["phase_error_s"][0]
    if abs(first_error * 1e12 - notes["phase_error_initial_ps"]) > 0.01:
        raise BenchError("the phase file's first error is not the loop's initial phase error")
    frequency_error = notes["frequency_error_initial_pct"] / 100 * step.ratio * step.reference_hz
    count = len(transistors["phase_error_s"])
    started = time.process_time()
    model = cycles.phase_step(step, count, first_error, frequency_error, notes["reference_start_ns"] * 1e-9)
    setting, _ = cycles.step_setting(step)
    figures = cycles.agreement(model.time_s, model.phase_error_s, transistors["time_s"],
                               transistors["phase_error_s"])
    bench.model_cpu += time.process_time() - started
    show("model_lock_vctrl_v", setting.lock_v)
    show("model_start_vctrl_v", model.vctrl_v[0])
    show("settling_threshold_ps", cycles.SETTLE_THRESHOLD_S * 1e12)
    for part in ("settling", "peak", "overshoot"):
        unit, scale = ("us", 1e6) if part == "settling" else ("ps", 1e12)
        for name, key in ((f"{part}_model_{unit}", f"{part}_model_s"),
                          (f"{part}_transistors_{unit}", f"{part}_reference_s"), (f"{part}_gap_pct", f"{part}_gap_pct")):
            value = figures[key] * (scale if key.endswith("_s") else 1)
            if np.isfinite(value):
                show(name, value)
    if not np.isfinite(figures["model_error_pct"]):
        raise BenchError("the model's phase error does not settle under the threshold inside the run")
    show("model_error_pct", figures["model_error_pct"])

    rows = np.column_stack([np.arange(count), model.time_s, model.phase_error_s, model.vctrl_v,
                            transistors["time_s"], transistors["phase_error_s"], transistors["vctrl_v"]])
    bench.write("loop_model.csv", table(
        [f"bench loop, corner {corner_setting('SIGNOFF_CORNER')}, commit {commit()}",
         f"band {step.band.number}, N = {step.ratio}; model on block figures of the corner, "
         "transistors from the whole schematic loop"],
        ["cycle", "model_time_s", "model_error_s", "model_vctrl_v", "time_s", "error_s", "vctrl_v"], rows))
    return figures


def run_loop(bench):
    """Whole transistor loop, the step model's block decks, and the comparison."""
    figures = run_transistor_loop(bench)
    transistors = loop_figures.read_phases(bench.folder / loop_figures.PHASES)
    step = measure_step_blocks(bench, int(figures["band"]), transistors["notes"]["run_stop_ns"] * 1e-9)
    compare_step(bench, step, transistors)


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: python3 -m model.bench model|loop", file=sys.stderr)
        return 2
    mode = argv[1]
    try:
        folder = pathlib.Path(corner_setting("SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)
        copies = [("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")]
        for variable, target in copies:
            source = pathlib.Path(corner_setting(variable))
            if not source.is_file():
                raise BenchError(f"missing {source}")
            if source.resolve() != (folder / target).resolve():
                shutil.copy(source, folder / target)
        twin = ROOT / "build" / "xschem" / "vco_schematic.spice"
        if not twin.is_file():
            raise BenchError(f"missing {twin}")
        shutil.copy(twin, folder / "schematic.spice")
        if mode == "loop":
            shutil.copy(ROOT / "spice" / "didfabricpll.spice", folder / "didfabricpll.spice")
        bench = Bench(folder)
        if mode == "model":
            corner = measure_corner(bench)
            started = time.process_time()
            try:
                run_model(bench, corner)
            finally:
                bench.model_cpu += time.process_time() - started
        else:
            run_loop(bench)
    except (BenchError, MeasureError, loop.ModelError, KeyError, ValueError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    finally:
        if "bench" in locals():
            own = resource.getrusage(resource.RUSAGE_SELF)
            decks = sum(bench.cpu.values())
            for name, seconds in bench.cpu.items():
                print(f"cpu_{name}_s = {seconds:.1f}")
            if mode == "loop":
                print(f"cpu_blocks_s = {decks - bench.cpu.get('loop', 0.0):.1f}")
            print(f"cpu_model_s = {bench.model_cpu:.1f}")
            print(f"cpu_s = {decks + own.ru_utime + own.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
