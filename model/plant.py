#------------------------------------------------------------------------------
# plant.py  the analog blocks as the control logic sees them
#------------------------------------------------------------------------------
"""Behavioural stand-in for the analog blocks around pll_control.

One call of Plant.step advances the loop by one reference period with the
codes and controls that the logic drives during it. The ring follows
f = f_band · speed · (VREG / V_tap5)^S, where f_band steps by a constant
ratio from band to band and VREG follows VCTRL up to the regulator's dropout
limit. The pump drives the series-RC filter for the width of the phase error,
which is held within one reference period as the tri-state detector holds
it. The window taps are ratiometric to VDD behind the ladder's RC filter, and
a supply tone can ride on them at strobe times. With the reference stopped
the detector holds its down output, so the pump drains VCTRL for the whole
period while the ring runs on.

Every number comes from PlantParameters, which is built from the measured
figures of release 0.1 (PLANT_CORNERS) or from a model.parameters.Corner.
"""
from dataclasses import dataclass, field

import numpy as np

#------------------------------------------------------------------------------
# Ladder taps, as fractions of VDD
#------------------------------------------------------------------------------
TAP_BOTTOM = 0.47
TAP_STEP = 0.02
TAP_LOW = 5
TAP_ACCEPT = 9
TAP_HIGH = 12


def tap_fraction(code):
    if not 0 <= code <= 15:
        raise ValueError(f"tap {code} is outside 0 to 15")
    return TAP_BOTTOM + TAP_STEP * code


# Loop filter settings (R, C1, C2), architecture section 3
FILTERS = {
    0: (24e3, 19.0e-12, 0.95e-12),
    1: (20e3, 22.8e-12, 1.14e-12),
    2: (17e3, 26.8e-12, 1.34e-12),
    3: (15e3, 30.4e-12, 1.52e-12),
}

# Ring slowing from -40 C and 1.89 V to 125 C and 1.71 V at the same VREG,
# the worst of 15 to 22% (bench oscillator at tt, schematic)
DRIFT_SLOWING = 0.22

# The ladder filter's slowest time constant: 333 squares of res_high_po
# (RTOP beside the rest of the ladder) at 317 ohm, +12.5% high R and +6% at
# 125 C, so 126 kohm, against CF's 2200 um2 of gate at Cox with 10% margin,
# 20 pF. The typical figure is about 1.9 us.
LADDER_TIME_CONSTANT = 2.5e-6


@dataclass(frozen=True)
class PlantParameters:
    """Named figures of one corner that the plant reads."""

    name: str
    vdd_v: float                  # supply at which the tuning curves were measured
    low_hz: float                 # band 0 with VCTRL at tap 5
    high_hz: float                # band 7 with VCTRL at tap 12
    band_step: float              # frequency ratio of adjacent bands
    reference_hz: float = 50e6
    dropout_v: float = 0.30       # VREG stays below VDD less this
    pump_unit_a: float = 0.9e-6   # pump current per unit of N
    filters: dict = field(default_factory=lambda: dict(FILTERS))
    wide_pulse_s: float = 1.0e-9  # pfd pulse that clears in_window
    regulator_wake_s: float = 0.3e-6
    precharge_s: float = 50e-9    # time constant of the precharge buffer
    ladder_time_constant_s: float = LADDER_TIME_CONSTANT
    comparator_noise_v: float = 1e-3
    band_gains: tuple = (1.0,) * 8

    def exponent(self):
        """S from band 0 at tap 5 and band 7 at tap 12, through seven band steps."""
        voltage_ratio = tap_fraction(TAP_HIGH) / tap_fraction(TAP_LOW)
        return np.log(self.high_hz / (self.low_hz * self.band_step ** 7)) / np.log(voltage_ratio)

    def band_hz(self, band):
        """Band frequency with VREG at the curve's tap 5."""
        return self.low_hz * self.band_step ** band * self.band_gains[band]

    def curve_v(self):
        return tap_fraction(TAP_LOW) * self.vdd_v


# Oscillator bench of release 0.1 (schematic, CI run of commit d79e925)
PLANT_CORNERS = {
    "tt": PlantParameters("tt", vdd_v=1.80, low_hz=264.3e6, high_hz=1553e6, band_step=1.205),
    "ss_hot": PlantParameters("ss_hot", vdd_v=1.71, low_hz=177.9e6, high_hz=1103e6, band_step=1.218),
    "ff_cold": PlantParameters("ff_cold", vdd_v=1.89, low_hz=410.1e6, high_hz=2168e6, band_step=1.188),
}


def from_corner(corner):
    """PlantParameters from a model.parameters.Corner and its measured bands."""
    if len(corner.bands) != 8:
        raise ValueError(f"corner {corner.name} has {len(corner.bands)} bands, not 8")
    low_v, high_v = corner.window_v
    low = [float(np.interp(low_v, band.vctrl_v, band.frequency_hz)) for band in corner.bands]
    high_hz = float(np.interp(high_v, corner.bands[7].vctrl_v, corner.bands[7].frequency_hz))
    step = (low[7] / low[0]) ** (1 / 7)
    gains = tuple(low[band] / (low[0] * step ** band) for band in range(8))
    units = [current / ratio for ratio, current in corner.pump_up_a.items()]
    filters = {setting: (item.resistance_ohm, item.c1_f, item.c2_f) for setting, item in corner.filters.items()}
    return PlantParameters(corner.name, vdd_v=corner.vdd_v, low_hz=low[0], high_hz=high_hz,
                           band_step=step, reference_hz=corner.reference_hz, pump_unit_a=float(np.mean(units)),
                           filters=filters, regulator_wake_s=corner.regulator_wake_s,
                           precharge_s=corner.precharge_s, band_gains=gains)


@dataclass
class Controls:
    """Codes and controls from the logic for one reference period."""

    ratio: int = 18
    band: int = 4
    r_select: int = 3
    dac: int = 7
    enable: bool = False
    precharge: bool = False
    strobe: bool = False
    reset_b: bool = False


class Plant:
    """Loop, ladder and comparators, one reference period a step."""

    SUBSTEPS = 20

    def __init__(self, parameters, seed=1):
        self.parameters = parameters
        self.vdd = parameters.vdd_v
        self.speed = 1.0
        self.time = 0.0
        self.power_up_time = -1.0
        self.vctrl = 0.0
        self.capacitor_v = 0.0
        self.phase_error = 0.0
        self.enabled_for = 0.0
        self.in_window = False
        self.forced_wide = 0
        self.reference_running = True
        self.frequency = 0.0
        self.above_high = False
        self.above_dac = False
        self.tone_v = 0.0
        self.tone_hz = 20e6
        self.random = np.random.default_rng(seed)

    #--------------------------------------------------------------------------
    # Ladder and ring
    #--------------------------------------------------------------------------
    def tap_v(self, code, time=None, tone=True):
        time = self.time if time is None else time
        settled = 1.0 - np.exp(-max(time - self.power_up_time, 0.0) / self.parameters.ladder_time_constant_s)
        ripple = self.tone_v * np.sin(2 * np.pi * self.tone_hz * time) if tone else 0.0
        return tap_fraction(code) * (self.vdd * settled + ripple)

    def vreg(self, vctrl=None):
        vctrl = self.vctrl if vctrl is None else vctrl
        if self.enabled_for < self.parameters.regulator_wake_s:
            return 0.0
        return min(max(vctrl, 0.0), self.vdd - self.parameters.dropout_v)

    def frequency_hz(self, band, vreg):
        parameters = self.parameters
        return (parameters.band_hz(band) * self.speed
                * (max(vreg, 0.0) / parameters.curve_v()) ** parameters.exponent())

    def lock_voltage(self, band, ratio):
        """VCTRL at which the band gives ratio times the reference, ignoring the dropout limit."""
        parameters = self.parameters
        target = ratio * parameters.reference_hz
        return parameters.curve_v() * (target / (parameters.band_hz(band) * self.speed)) ** (1 / parameters.exponent())

    def speed_for(self, band, ratio, vctrl):
        """Speed factor that puts the band's lock voltage at vctrl."""
        parameters = self.parameters
        target = ratio * parameters.reference_hz
        return target / (parameters.band_hz(band) * (vctrl / parameters.curve_v()) ** parameters.exponent())

    #--------------------------------------------------------------------------
    # Comparators, on the strobe's rising edge
    #--------------------------------------------------------------------------
    def compare(self, controls):
        if controls.enable:
            noise = self.parameters.comparator_noise_v
            self.above_high = bool(self.vctrl + noise * self.random.standard_normal() > self.tap_v(TAP_HIGH))
            self.above_dac = bool(self.vctrl + noise * self.random.standard_normal() > self.tap_v(controls.dac))
        return self.above_high, self.above_dac

    def force_wide(self, cycles):
        """The next cycles report a wide pfd pulse, as a reference glitch would."""
        self.forced_wide = cycles

    #--------------------------------------------------------------------------
    # One reference period
    #--------------------------------------------------------------------------
    def step(self, controls):
        parameters = self.parameters
        period = 1.0 / parameters.reference_hz
        self.in_window = False

        if not controls.enable:
            self.enabled_for = 0.0
            self.phase_error = 0.0
            self.frequency = 0.0
        elif controls.precharge:
            self.enabled_for += period
            target = self.tap_v(controls.dac, tone=False)
            self.vctrl += (target - self.vctrl) * (1.0 - np.exp(-period / parameters.precharge_s))
            self.capacitor_v = self.vctrl
            self.phase_error = 0.0
            self.frequency = self.frequency_hz(controls.band, self.vreg())
        else:
            self.enabled_for += period
            # divider held: the up state stays set for the whole period
            width = np.clip(self.phase_error, -period, period) if controls.reset_b else period
            stopped = controls.reset_b and not self.reference_running
            if stopped:
                width = -period
            current = np.sign(width) * controls.ratio * parameters.pump_unit_a
            frequencies = self.filter(controls, current, abs(width), period)
            self.frequency = float(np.mean(frequencies))
            if stopped:
                self.phase_error = 0.0
            elif controls.reset_b:
                self.in_window = abs(width) < parameters.wide_pulse_s and self.forced_wide == 0
                if self.frequency > 0.0:
                    error = self.phase_error + controls.ratio / self.frequency - period
                else:
                    error = period
                self.phase_error = float(np.clip(error, -period, period))
            else:
                self.phase_error = 0.0

        if self.forced_wide:
            self.forced_wide -= 1
        self.time += period
        return self.in_window

    def filter(self, controls, current, width, period):
        """Series R and C1 with shunt C2, pump on for width; ring frequency at each substep."""
        resistance, c1, c2 = self.parameters.filters[controls.r_select]
        substep = period / self.SUBSTEPS
        frequencies = np.empty(self.SUBSTEPS)
        for index in range(self.SUBSTEPS):
            start = index * substep
            share = np.clip((width - start) / substep, 0.0, 1.0)
            through = (self.vctrl - self.capacitor_v) / resistance
            self.vctrl += substep * (current * share - through) / c2
            self.capacitor_v += substep * through / c1
            self.vctrl = min(max(self.vctrl, 0.0), self.vdd)
            frequencies[index] = self.frequency_hz(controls.band, self.vreg())
        return frequencies

    def frequency_error(self, ratio):
        return self.frequency / (ratio * self.parameters.reference_hz) - 1.0
