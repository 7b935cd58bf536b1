#------------------------------------------------------------------------------
# test_band_ratio.py  band frequencies read from an oscillator run
#------------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "tools" / "band_ratio.py"
spec = importlib.util.spec_from_file_location("band_ratio", SCRIPT)
band_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(band_ratio)


def log(scale=1.0, drop=None):
    lines = []
    for band in range(8):
        for index, tap in enumerate(("low", "high")):
            if (band, tap) != drop:
                lines.append(f"band{band}_{tap}_mhz = {scale * (100 * (band + 1) + 50 * index):g}")
    return "\n".join(lines) + "\n"


def test_known_ratio_and_order():
    extracted = band_ratio.band_frequencies(log(0.8))
    schematic = band_ratio.band_frequencies(log(1.0))
    ratio = band_ratio.ratios(extracted, schematic)
    assert ratio[(3, "high")] == pytest.approx(0.8)
    assert band_ratio.ratios(schematic, extracted)[(0, "low")] == pytest.approx(1.25)
    assert schematic[(2, "high")] == pytest.approx(350)


def test_missing_or_garbled_band_fails():
    with pytest.raises(band_ratio.RatioError):
        band_ratio.band_frequencies(log(drop=(7, "high")))
    with pytest.raises(band_ratio.RatioError):
        band_ratio.band_frequencies(log().replace("band4_low_mhz = 500", "band4_low_mhz = -500"))
    with pytest.raises(band_ratio.RatioError):
        band_ratio.band_frequencies("")
