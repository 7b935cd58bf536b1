#------------------------------------------------------------------------------
# test_spur.py  reference spur from ripple and ring gain
#------------------------------------------------------------------------------
import pathlib
import shutil

import numpy as np
import pytest

from measure import spur, waves

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SUPPLY = 1.8
GAIN = 1.2e9
CURRENT = 8e-6
SKEW = 50e-12


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.12e")


# Ring of every band linear in VCTRL with one gain, bands 12% apart
def gain_sweep(step=5e-12, slowest=None):
    time = np.arange(0.0, 8 * spur.BAND_TIME, step)
    band = np.minimum((time // spur.BAND_TIME).astype(int), 7)
    into = (time - band * spur.BAND_TIME) / spur.BAND_TIME
    ramp = np.where(band % 2 == 0, into, 1 - into)
    control = SUPPLY * (0.55 + 0.18 * ramp)
    centre = 400e6 * 1.12 ** band
    frequency = centre + GAIN * (control - 0.64 * SUPPLY)
    if slowest is not None:
        frequency[band == 0] = slowest
    phase = 2 * np.pi * np.cumsum(frequency) * step
    ring = 0.5 * SUPPLY * (1 + np.tanh(6 * np.sin(phase)))
    return {"time": time, "v(osc)": ring, "v(vctrl)": control, "v(vdd)": np.full_like(time, SUPPLY)}


# VCTRL ripple at the reference on a drift, with a net charge a cycle
def pump_record(amplitude, net_charge, step=20e-12):
    time = np.arange(0.0, 30e-9 + step / 2, step)
    angle = 2 * np.pi * spur.REFERENCE * time
    control = 1.15 + amplitude * np.cos(angle + 0.4) + 3e3 * time
    current = net_charge * spur.REFERENCE + 2e-6 * np.sin(angle)
    return {"time": time, "v(vctrl)": control, "i(vmeter)": current, "v(vdd)": np.full_like(time, SUPPLY)}


# A run folder with the given ripple amplitude and net charge for each N
def run_folder(folder, amplitudes, net_charge=0.02e-15, current=CURRENT, skew=SKEW):
    write(folder / "spur_gain.dat", gain_sweep())
    lines = []
    for ratio in spur.RATIOS:
        write(folder / f"spur_n{ratio}.dat", pump_record(amplitudes[ratio], net_charge))
        lines += [f"skew_n{ratio} = {skew:.6e}", f"current_n{ratio} = {current:.6e}", f"runs_n{ratio} = 1"]
    (folder / "spur.log").write_text("\n".join(lines) + "\n")
    return folder


def expected_dbc(amplitude):
    return 20 * np.log10(GAIN * amplitude / (2 * spur.REFERENCE))


@pytest.mark.parametrize("amplitude", [50e-6, 100e-6])
def test_sinusoidal_ripple_gives_its_amplitude(amplitude):
    record = pump_record(amplitude, 0.0)
    phasor = spur.fundamental(record["time"], record["v(vctrl)"], *spur.RECORD)
    assert abs(phasor) == pytest.approx(amplitude, rel=0.01)


# Pump-like ripple, a narrow pulse each cycle decaying in 2 ns, whose
# fundamental is known in closed form; a drift fitted by least squares reads
# it about a third low
def pulse_train(step=5e-12, height=400e-6, decay=2e-9):
    time = np.arange(0.0, 30e-9 + step / 2, step)
    since = (time - 11e-9) % (1 / spur.REFERENCE)
    omega = 2 * np.pi * spur.REFERENCE
    expected = 2 * spur.REFERENCE * height / (1 / decay + 1j * omega)
    return time, height * np.exp(-since / decay), abs(expected)


@pytest.mark.parametrize("slope", [0.0, 2e4, -2e4])
def test_pulse_ripple_on_a_drift(slope):
    time, pulses, expected = pulse_train()
    phasor = spur.fundamental(time, 1.15 + pulses + slope * time, *spur.RECORD)
    assert abs(phasor) == pytest.approx(expected, rel=0.01)


# The ring's start-up leaves a slow settling of a few tens of uV
def test_pulse_ripple_on_a_slow_settling():
    time, pulses, expected = pulse_train()
    phasor = spur.fundamental(time, 1.15 + pulses + 50e-6 * np.exp(-time / 20e-9), *spur.RECORD)
    assert abs(phasor) == pytest.approx(expected, rel=0.05)


def test_drift_alone_gives_no_ripple():
    time, _, _ = pulse_train()
    phasor = spur.fundamental(time, 1.15 + 3e4 * time, *spur.RECORD)
    assert abs(phasor) < 1e-8


def test_twice_the_ripple_is_six_db():
    low = spur.sideband_dbc(GAIN, 50e-6)
    high = spur.sideband_dbc(GAIN, 100e-6)
    assert low == pytest.approx(expected_dbc(50e-6), abs=1e-9)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_net_charge_and_excursion():
    record = pump_record(0.0, 0.3e-15)
    net, excursion = spur.charge(record["time"], record["i(vmeter)"], *spur.RECORD)
    assert net == pytest.approx(0.3e-15, rel=0.01)
    assert excursion == pytest.approx(2 * 2e-6 / (np.pi * spur.REFERENCE), rel=0.02)


# 0.4 fC uncompensated, cancelled by 50 ps at 8 uA
def test_balanced_run_gives_its_uncompensated_charge():
    record = pump_record(50e-6, 0.02e-15)
    _, net, _, uncompensated = spur.pump_run(record, SKEW, CURRENT)
    assert net == pytest.approx(0.02e-15, rel=0.02)
    assert uncompensated == pytest.approx(0.02e-15 - 0.4e-15, rel=0.02)


# A skew from half the pump current leaves half the uncompensated charge
def test_skew_from_twice_the_current_fails():
    record = pump_record(50e-6, -0.2e-15)
    with pytest.raises(waves.MeasureError, match="balanced"):
        spur.pump_run(record, SKEW / 2, CURRENT)


@pytest.mark.parametrize("net, balanced", [(0.04e-15, True), (-0.04e-15, True), (0.06e-15, False), (-0.06e-15, False)])
def test_small_uncompensated_charge_is_held_to_the_floor(net, balanced):
    record = pump_record(50e-6, net)
    if balanced:
        spur.pump_run(record, 10e-12, 4e-6)
    else:
        with pytest.raises(waves.MeasureError):
            spur.pump_run(record, 10e-12, 4e-6)


def test_negative_current_fails():
    with pytest.raises(waves.MeasureError):
        spur.pump_run(pump_record(50e-6, 0.0), SKEW, -CURRENT)


def test_gain_of_every_band_is_found():
    curves, supply = spur.band_curves(gain_sweep())
    for ratio in spur.RATIOS:
        band, control, gain = spur.gain_at(curves, supply, ratio * spur.REFERENCE)
        assert gain == pytest.approx(GAIN, rel=0.02)
        assert 0.57 * supply < control < 0.71 * supply


def test_band_too_slow_for_a_curve_is_left_out():
    curves, supply = spur.band_curves(gain_sweep(slowest=100e6))
    assert 0 not in curves
    band, _, gain = spur.gain_at(curves, supply, 500e6)
    assert band > 0 and gain == pytest.approx(GAIN, rel=0.02)


def test_frequency_out_of_every_band_fails():
    curves, supply = spur.band_curves(gain_sweep())
    with pytest.raises(waves.MeasureError):
        spur.gain_at(curves, supply, 3e9)


@pytest.mark.parametrize("worst_ratio", [10, 18])
def test_whole_folder_picks_the_worst_ratio(tmp_path, worst_ratio):
    amplitudes = {ratio: 20e-6 + 2e-6 * ratio for ratio in spur.RATIOS}
    amplitudes[worst_ratio] = 300e-6
    result = spur.figures(run_folder(tmp_path, amplitudes))
    assert result["worst_n"] == worst_ratio
    assert result["spur_dbc"] == pytest.approx(expected_dbc(300e-6), abs=0.2)
    assert result["uncompensated_n14_fc"] == pytest.approx(-0.38, abs=0.01)


@pytest.mark.parametrize("values, key", [({10: -40.0, 11: -35.0}, 11), ({10: -35.0, 11: -40.0}, 10)])
def test_worst_in_both_orders(values, key):
    assert spur.worst(values) == (key, -35.0)


def test_whole_folder_with_an_unbalanced_run_fails(tmp_path):
    run_folder(tmp_path, {ratio: 50e-6 for ratio in spur.RATIOS}, net_charge=0.3e-15)
    assert spur.main(["spur", str(tmp_path)]) == 1


def test_deck_that_gave_up_balancing_fails(tmp_path):
    run_folder(tmp_path, {ratio: 50e-6 for ratio in spur.RATIOS})
    log = tmp_path / "spur.log"
    log.write_text(log.read_text() + "unbalanced_n16 = 1.2e-16\n")
    with pytest.raises(waves.MeasureError, match="unbalanced_n16"):
        spur.figures(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert spur.main(["spur", str(tmp_path / "none")]) == 1


@pytest.mark.parametrize("name", ["skew_n13", "current_n13"])
def test_missing_skew_or_current_fails(tmp_path, name):
    run_folder(tmp_path, {ratio: 50e-6 for ratio in spur.RATIOS})
    log = tmp_path / "spur.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(name)))
    with pytest.raises(waves.MeasureError):
        spur.figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    run_folder(tmp_path, {ratio: 50e-6 for ratio in spur.RATIOS})
    shutil.copy(CASES / "spur_garbled.dat", tmp_path / "spur_n14.dat")
    assert spur.main(["spur", str(tmp_path)]) == 1


def test_garbled_skew_fails(tmp_path):
    run_folder(tmp_path, {ratio: 50e-6 for ratio in spur.RATIOS})
    log = tmp_path / "spur.log"
    log.write_text(log.read_text().replace("skew_n12 = 5.000000e-11", "skew_n12 = 5.0e-1x"))
    with pytest.raises(waves.MeasureError):
        spur.figures(tmp_path)


def test_short_record_fails():
    record = pump_record(50e-6, 0.0)
    with pytest.raises(waves.MeasureError):
        spur.fundamental(record["time"], record["v(vctrl)"], 20e-9, 60e-9)
