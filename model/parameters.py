#------------------------------------------------------------------------------
# parameters.py  measured block figures that the loop model reads
#------------------------------------------------------------------------------
"""Named block figures of one corner, as the block benches measure them.

The phase-domain model (model.loop, model.noise) reads only these. Each field
comes from a simulation of one block at the corner, never from the whole
loop whose response the model predicts. SI units throughout; frequencies in
Hz, not rad/s.
"""
from dataclasses import dataclass, field

import numpy as np


@dataclass(frozen=True)
class Band:
    """Tuning curve of one band: clk_out frequency against VCTRL, VCTRL rising."""

    number: int
    vctrl_v: np.ndarray
    frequency_hz: np.ndarray


@dataclass(frozen=True)
class Response:
    """Complex small-signal transfer over frequency (output over input)."""

    frequency_hz: np.ndarray
    gain: np.ndarray


@dataclass(frozen=True)
class PumpTracking:
    """Pump current against VCTRL, relative to its value at reference_v.

    The pump's unit reference follows VCTRL, so every N and both sides scale
    alike: I(N, V) = I(N, reference_v)·relative(V).
    """

    vctrl_v: np.ndarray
    relative: np.ndarray
    reference_v: float

    def at(self, vctrl):
        """relative(V), linear between the measured levels and held at the end ones."""
        return np.interp(vctrl, self.vctrl_v, self.relative)


@dataclass(frozen=True)
class Filter:
    """Series R and C1 with shunt C2, one r_select setting."""

    resistance_ohm: float
    c1_f: float
    c2_f: float


# Injection points of a noise source, and the unit of its one-sided PSD
NOISE_KINDS = {
    "vco_phase": "rad^2/Hz of the free-running clk_out phase",
    "control_voltage": "V^2/Hz in series with the filter resistor",
    "pump_current": "A^2/Hz into the filter node, averaged over a cycle",
    "regulator_voltage": "V^2/Hz at VREG, referred from the regulator's own devices",
    "reference_phase": "rad^2/Hz at the phase detector input, reference side",
}


@dataclass(frozen=True)
class NoiseSource:
    """One device noise source, as a one-sided PSD over offset frequency."""

    name: str
    kind: str
    frequency_hz: np.ndarray
    psd: np.ndarray

    def __post_init__(self):
        if self.kind not in NOISE_KINDS:
            raise ValueError(f"unknown noise kind {self.kind}")


@dataclass(frozen=True)
class Corner:
    """Everything the loop model takes from one corner's block benches."""

    name: str
    vdd_v: float
    temp_c: float
    reference_hz: float
    bands: tuple                      # Band, band 0 to 7
    window_v: tuple                   # VCTRL at taps 5 and 12
    accept_v: float                   # VCTRL at tap 9, the band acceptance limit
    dac_step_v: float                 # one ladder step
    pump_up_a: dict                   # N -> up current, pump into the filter, VCTRL at mid-window
    pump_down_a: dict                 # N -> down current, magnitude, VCTRL at mid-window
    filters: dict                     # r_select setting 0 to 3 -> Filter
    setting: dict                     # N -> r_select setting
    control_to_vreg: Response         # VCTRL -> VREG
    supply_to_vreg: Response          # VDD -> VREG, VCTRL as in lock
    loop_delay_s: float               # reference edge to pump current, plus divider latency
    regulator_wake_s: float           # enable to VREG settled, transistor start-up transient
    precharge_s: float                # DAC code to VCTRL settled through the precharge path
    buffer_s_per_v: float = 0.0       # output buffer delay sensitivity to VDD
    supply_to_control: Response = None  # VDD -> VCTRL through the filter and pump, if measured
    ring_supply_hz_per_v: dict = None  # band -> K_vdd, clk_out Hz per volt of VDD, VREG's share out
    pump_tracking: PumpTracking = None  # pump current against VCTRL; None where it does not depend on it
    noise: tuple = field(default_factory=tuple)  # NoiseSource

    def ratios(self):
        return sorted(self.pump_up_a)


@dataclass(frozen=True)
class LoopBlocks:
    """What the model of the loop bench's phase step takes from block decks
    at the loop's corner, band and N."""

    ratio: int
    reference_hz: float
    band: Band                        # tuning curve of the loop's band
    filter: Filter                    # the loop's setting, with every block on VCTRL
    up_a: float                       # pump charge per second of late feedback
    down_a: float                     # pump charge per second of early feedback, magnitude
    offset_charge_c: float            # pump charge of a cycle at zero skew
    overlap_s: float                  # up and down both on at zero skew
    control_to_vreg: Response         # VCTRL -> VREG, every block on VCTRL
    loop_delay_s: float               # PFD onset, buffer delay and divider latency
    drift_time_s: np.ndarray          # from the ring's start, VCTRL held at lock
    drift_hz: np.ndarray              # clk_out frequency less N·f_ref then
    preset_drift_hz: float            # the same over the loop bench's preset window
