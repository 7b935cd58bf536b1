#------------------------------------------------------------------------------
# test_pump.py  pump current's ratio against N
#------------------------------------------------------------------------------
import pytest

from measure import pump
from measure.waves import MeasureError

UNIT = 0.47e-6


def write_log(folder, up=None, down=None, drop=None, text=None):
    """pump.log with currents N times the unit on each side, less any changed or dropped."""
    up = {**{ratio: ratio * UNIT for ratio in pump.RATIOS}, **(up or {})}
    down = {**{ratio: ratio * UNIT * 1.01 for ratio in pump.RATIOS}, **(down or {})}
    lines = ["Circuit: * pump bench"]
    for ratio in pump.RATIOS:
        for side, table in (("up", up), ("down", down)):
            name = f"pump_{side}_n{ratio}"
            if name != drop:
                lines.append(f"{name} = {table[ratio]:.6e}")
    (folder / pump.LOG).write_text(text if text is not None else "\n".join(lines) + "\n")
    return folder


def test_currents_in_proportion_to_n_give_no_error(tmp_path):
    figures = pump.measure(write_log(tmp_path))
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["pump_up_n10_ua"] == pytest.approx(4.7, rel=1e-5)
    assert figures["pump_down_n18_ua"] == pytest.approx(18 * 0.4747, rel=1e-5)


def test_known_gap_at_one_ratio(tmp_path):
    figures = pump.measure(write_log(tmp_path, up={12: 12 * UNIT * 1.03}))
    assert figures["ratio_error_pct"] == pytest.approx(3.0, rel=1e-4)
    assert figures["ratio_error_n"] == 12
    assert figures["ratio_error_up"] == 1


def test_worst_side_in_both_orders(tmp_path):
    one = pump.measure(write_log(tmp_path, up={11: 11 * UNIT * 1.02}, down={15: 15 * UNIT * 1.01 * 0.95}))
    assert one["ratio_error_pct"] == pytest.approx(5.0, rel=1e-4)
    assert (one["ratio_error_n"], one["ratio_error_up"]) == (15, 0)
    other = pump.measure(write_log(tmp_path, up={15: 15 * UNIT * 0.95}, down={11: 11 * UNIT * 1.01 * 1.02}))
    assert other["ratio_error_pct"] == pytest.approx(5.0, rel=1e-4)
    assert (other["ratio_error_n"], other["ratio_error_up"]) == (15, 1)


def test_swapped_bits_fail_clearly(tmp_path):
    # bits 3 and 4 weigh 16 and 8 units: N = 16 to 18 get N - 8, N = 10 to 15 get N + 8
    units = {ratio: ratio - 8 if ratio >= 16 else ratio + 8 for ratio in pump.RATIOS}
    swapped = {ratio: count * UNIT for ratio, count in units.items()}
    figures = pump.measure(write_log(tmp_path, up=swapped, down={ratio: value * 1.01 for ratio, value in swapped.items()}))
    assert figures["ratio_error_pct"] > 100


def test_factor_of_two_at_n18_moves_every_ratio(tmp_path):
    figures = pump.measure(write_log(tmp_path, down={18: 2 * 18 * UNIT * 1.01}))
    assert figures["ratio_error_pct"] == pytest.approx(50, rel=1e-4)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="pump_down_n14"):
        pump.measure(write_log(tmp_path, drop="pump_down_n14"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing log"):
        pump.measure(tmp_path)


def test_garbled_value_fails(tmp_path):
    write_log(tmp_path)
    text = (tmp_path / pump.LOG).read_text().replace("pump_up_n13 = ", "pump_up_n13 = x")
    with pytest.raises(MeasureError, match="pump_up_n13"):
        pump.measure(write_log(tmp_path, text=text))


def test_current_of_wrong_sign_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a positive current"):
        pump.measure(write_log(tmp_path, up={16: -16 * UNIT}))
