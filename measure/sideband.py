#------------------------------------------------------------------------------
# sideband.py  supply-tone sideband and buffer delay sensitivity
#------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

from measure import waves

TONE = 20e6
TONE_VOLTS = 0.025
LEAST_PERIODS = 2
# The sideband row is judged at 900 MHz
CARRIER = 900e6
CARRIER_TOLERANCE = 0.005


# Edges at half the instantaneous supply, as a VDD-powered gate sees them
def edge_times(data, node, edge):
    for name in ("time", node, "v(vdd)"):
        if name not in data:
            raise waves.MeasureError(f"no column {name}")
    return waves.crossings(data["time"], data[node] - 0.5 * data["v(vdd)"], 0.0, edge)


# Edges inside the largest whole number of tone periods
def whole_periods(edges, tone=TONE):
    if len(edges) < 2:
        raise waves.MeasureError("fewer than two edges")
    periods = int(np.floor((edges[-1] - edges[0]) * tone))
    if periods < LEAST_PERIODS:
        raise waves.MeasureError(f"{periods} whole tone periods, fewer than {LEAST_PERIODS}")
    return edges[edges < edges[0] + periods / tone]


# Least-squares fit t_n = a + b n + q n^2 + c cos(wt) + d sin(wt). The
# quadratic term takes out the slow frequency drift of the settling bench,
# which would otherwise leak into the tone terms as a floor near -58 dBc.
def fit_edges(edges, tone=TONE):
    count = np.arange(len(edges))
    angle = 2 * np.pi * tone * edges
    basis = np.column_stack([np.ones_like(edges), count, count ** 2.0, np.cos(angle), np.sin(angle)])
    (offset, slope, drift, cosine, sine), *_ = np.linalg.lstsq(basis, edges, rcond=None)
    ideal = offset + slope * count + drift * count ** 2.0
    period = (ideal[-1] - ideal[0]) / (len(edges) - 1)
    if period <= 0:
        raise waves.MeasureError("edges do not advance")
    return ideal, period, float(np.hypot(cosine, sine))


# Phase-modulation sidebands relative to the carrier, dBc
def sidebands(edges, tone=TONE):
    edges = whole_periods(edges, tone)
    if len(edges) < 8:
        raise waves.MeasureError(f"{len(edges)} edges in the tone periods")
    ideal, period, _ = fit_edges(edges, tone)
    phase = -2 * np.pi * (edges - ideal) / period
    carrier = np.exp(1j * phase)
    angle = 2 * np.pi * tone * edges
    basis = np.column_stack([np.ones_like(edges), np.exp(1j * angle), np.exp(-1j * angle)])
    (centre, upper, lower), *_ = np.linalg.lstsq(basis.astype(complex), carrier, rcond=None)
    if abs(centre) == 0:
        raise waves.MeasureError("no carrier")
    return (20 * np.log10(abs(upper) / abs(centre)), 20 * np.log10(abs(lower) / abs(centre)),
            1 / period)


# Larger sideband over rising and falling edges
def sideband_dbc(data, node="v(clk_out)", tone=TONE):
    worst = -np.inf
    carrier = None
    for edge in ("rise", "fall"):
        upper, lower, frequency = sidebands(edge_times(data, node, edge), tone)
        worst = max(worst, upper, lower)
        carrier = frequency if carrier is None else carrier
    return worst, carrier


# Edge delay moved per volt of supply tone, larger over both edges
def delay_sensitivity(data, node="v(clk_clean)", tone=TONE, volts=TONE_VOLTS):
    worst = 0.0
    for edge in ("rise", "fall"):
        edges = whole_periods(edge_times(data, node, edge), tone)
        if len(edges) < 8:
            raise waves.MeasureError(f"{len(edges)} {edge} edges in the tone periods")
        _, _, amplitude = fit_edges(edges, tone)
        worst = max(worst, amplitude / volts)
    return worst


# Narrowband phase modulation: each sideband is beta/2 of the carrier
def beta_for_dbc(dbc):
    return 2 * 10 ** (dbc / 20)


# Carrier within the tolerance of 900 MHz, or no figure
def check_carrier(frequency, target=CARRIER, tolerance=CARRIER_TOLERANCE):
    error = frequency / target - 1
    if not abs(error) <= tolerance:
        raise waves.MeasureError(f"f0 = {frequency / 1e6:.3f} MHz, {100 * error:+.2f}% from "
                                 f"{target / 1e6:.0f} MHz, outside {100 * tolerance:.1f}%")


# The bench logs the band it chose and whether the band search clamped it
def check_band(log):
    figures = waves.read_figures(log, ["band", "band_wanted", "band_clamped"])
    if figures["band_clamped"] != 0 or figures["band_wanted"] != figures["band"]:
        raise waves.MeasureError(f"band search clamped: band {figures['band_wanted']:g} wanted, "
                                 f"band {figures['band']:g} used")
    return figures["band"]


def measure(folder):
    folder = pathlib.Path(folder)
    band = check_band(folder / "sideband.log")
    data = waves.read_wrdata(folder / "sideband.dat")
    dbc, carrier = sideband_dbc(data)
    check_carrier(carrier)
    return {
        "sideband_dbc": dbc,
        "f0_mhz": carrier / 1e6,
        "beta_mrad": 1e3 * beta_for_dbc(dbc),
        "buffer_ps_per_v": 1e12 * delay_sensitivity(data),
        "band": band,
    }


def main(argv):
    return waves.run(argv, "measure.sideband", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
