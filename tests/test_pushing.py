#------------------------------------------------------------------------------
# test_pushing.py  vco supply pushing through paths other than VREG
#------------------------------------------------------------------------------
import numpy as np
import pytest

from measure import pushing, waves

SUPPLY = 1.8
SUPPLY_STEP = 0.025
CONTROL_STEP = 0.020
VREG = 1.15
# edges of the bench's supply steps, 1 ns each, and its stop
STEP_UP = 25e-9
STEP_DOWN = 37e-9
STOP = 49e-9
VREG_GAIN = 1.8e9
COLUMNS = ["time", "v(xstep.clk_out)", "v(xreference.clk_out)", "v(vdd_step)", "v(vdd_reference)",
           "v(xstep.vreg)", "v(xreference.vreg)"]


def ramp(time, low, high):
    """Low before the step up, high between the steps, low after, 1 ns edges."""
    up = np.clip((time - STEP_UP) / 1e-9, 0, 1)
    down = np.clip((time - STEP_DOWN) / 1e-9, 0, 1)
    return low + (high - low) * (up - down)


def clock(time, frequency, supply):
    """Square-ish clock at the given instantaneous frequency, edges at half the supply."""
    phase = np.concatenate(([0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))))
    return 0.5 * supply * (1 + np.tanh(8 * np.sin(2 * np.pi * phase)))


def bench_run(direct=-40e6, vreg_step=0.6e-3, creep=0.0, low_mhz=None, step=5e-12):
    """Columns of a pushing run: the step copy's frequency moves by direct per volt
    of supply and by VREG_GAIN per volt of VREG, and both copies creep alike
    (creep in Hz/s)."""
    time = np.arange(0.0, STOP, step)
    supply_step = ramp(time, SUPPLY - SUPPLY_STEP, SUPPLY + SUPPLY_STEP)
    vreg_step_copy = ramp(time, VREG, VREG + vreg_step)
    change = direct * 2 * SUPPLY_STEP + VREG_GAIN * vreg_step
    low = (900e6 - change / 2) if low_mhz is None else low_mhz * 1e6
    frequency_step = (low + creep * time + direct * (supply_step - supply_step[0])
                      + VREG_GAIN * (vreg_step_copy - VREG))
    frequency_reference = low + creep * time + VREG_GAIN * CONTROL_STEP
    supply_reference = np.full_like(time, SUPPLY - SUPPLY_STEP)
    return {
        "time": time,
        "v(xstep.clk_out)": clock(time, frequency_step, supply_step),
        "v(xreference.clk_out)": clock(time, frequency_reference, supply_reference),
        "v(vdd_step)": supply_step,
        "v(vdd_reference)": supply_reference,
        "v(xstep.vreg)": vreg_step_copy,
        "v(xreference.vreg)": np.full_like(time, VREG + CONTROL_STEP),
    }


def write_run(folder, data, band=5, band_clamped=0, log=None, drop=None):
    names = [name for name in COLUMNS if name != drop]
    table = np.column_stack([data[name] for name in names])
    with open(folder / pushing.DATA, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    if log is None:
        log = f"probe_mhz = 7.98e8\nband_wanted = {band}\nband = {band}\nband_clamped = {band_clamped}\n"
    (folder / pushing.LOG).write_text(log)
    return folder


@pytest.mark.parametrize("direct", [-40e6, 40e6, -80e6])
def test_direct_path_known_answer(tmp_path, direct):
    figures = pushing.measure(write_run(tmp_path, bench_run(direct=direct)))
    assert figures["direct_mhz_per_v"] == pytest.approx(direct / 1e6, abs=0.3)
    assert figures["supply_step_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["vreg_step_mv"] == pytest.approx(0.6, rel=1e-3)
    assert figures["vreg_gain_mhz_per_v"] == pytest.approx(1800, rel=2e-3)
    assert figures["vreg_path_mhz_per_v"] == pytest.approx(1800 * 0.6e-3 / 0.05, rel=2e-3)
    assert figures["clk_out_mhz"] == pytest.approx(900, rel=1e-4)
    # the tone's sideband from the direct path alone: direct * 25 mV / (2 * 20 MHz)
    assert figures["direct_sideband_dbc"] == pytest.approx(20 * np.log10(abs(direct) * 0.025 / 40e6), abs=0.1)


def test_vreg_path_alone_leaves_no_direct_path(tmp_path):
    figures = pushing.measure(write_run(tmp_path, bench_run(direct=0.0, vreg_step=1e-3)))
    assert figures["direct_mhz_per_v"] == pytest.approx(0, abs=0.3)
    assert figures["total_mhz_per_v"] == pytest.approx(36, abs=0.3)


def test_linear_creep_cancels(tmp_path):
    # 0.5 MHz in 100 ns, as the bank creeps after the start, and ten times that
    for creep in (5e12, 5e13):
        figures = pushing.measure(write_run(tmp_path, bench_run(direct=-10e6, creep=creep)))
        assert figures["direct_mhz_per_v"] == pytest.approx(-10, abs=0.3)


def test_stated_at_900_mhz(tmp_path):
    # 10% above 900 MHz the same fraction per volt is stated at 900 MHz
    figures = pushing.measure(write_run(tmp_path, bench_run(direct=-44e6, vreg_step=0.0, low_mhz=991.1)))
    assert figures["clk_out_mhz"] == pytest.approx(990, abs=0.2)
    assert figures["direct_mhz_per_v"] == pytest.approx(-40, abs=0.3)


def test_carrier_far_from_900_mhz_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="from 900 MHz"):
        pushing.measure(write_run(tmp_path, bench_run(low_mhz=1100)))


def test_clamped_band_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="band 8 wanted"):
        pushing.measure(write_run(tmp_path, bench_run(), band=7, band_clamped=1,
                                  log="band_wanted = 8\nband = 7\nband_clamped = 1\n"))


def test_supply_without_step_fails(tmp_path):
    data = bench_run()
    data["v(vdd_step)"] = np.full_like(data["time"], SUPPLY)
    with pytest.raises(waves.MeasureError, match="not one up and then one down"):
        pushing.measure(write_run(tmp_path, data))


def test_supply_stepping_down_first_fails(tmp_path):
    data = bench_run()
    data["v(vdd_step)"] = 2 * SUPPLY - data["v(vdd_step)"]
    with pytest.raises(waves.MeasureError, match="not one up and then one down"):
        pushing.measure(write_run(tmp_path, data))


def test_reference_vreg_not_above_fails(tmp_path):
    data = bench_run()
    data["v(xreference.vreg)"] = np.full_like(data["time"], VREG)
    with pytest.raises(waves.MeasureError, match="reference copy's VREG"):
        pushing.measure(write_run(tmp_path, data))


def test_stopped_clock_fails(tmp_path):
    data = bench_run()
    data["v(xstep.clk_out)"] = np.where(data["time"] > 40e-9, 0.0, data["v(xstep.clk_out)"])
    with pytest.raises(waves.MeasureError, match="clk_out edges of the step copy"):
        pushing.measure(write_run(tmp_path, data))


def test_missing_column_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match=r"v\(xreference.vreg\)"):
        pushing.measure(write_run(tmp_path, bench_run(), drop="v(xreference.vreg)"))


def test_missing_log_figure_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="band_clamped"):
        pushing.measure(write_run(tmp_path, bench_run(), log="band_wanted = 5\nband = 5\n"))


def test_missing_files_fail(tmp_path):
    with pytest.raises(waves.MeasureError, match="missing log"):
        pushing.measure(tmp_path)
    (tmp_path / pushing.LOG).write_text("band_wanted = 5\nband = 5\nband_clamped = 0\n")
    with pytest.raises(waves.MeasureError, match="missing data file"):
        pushing.measure(tmp_path)


def test_garbled_data_fails(tmp_path):
    write_run(tmp_path, bench_run())
    path = tmp_path / pushing.DATA
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError, match="unparsed line"):
        pushing.measure(tmp_path)


def test_command_line_fails_on_an_empty_folder(tmp_path, capsys):
    assert pushing.main(["pushing.py", str(tmp_path)]) == 1
    assert "missing log" in capsys.readouterr().err
