import numpy as np
import pytest

from riedge import dco_bands


def log_text(fine0, fine255, divider=8.0, skip=None):
    lines = ["Circuit: riedge oscillator bands", f"dco_divider {divider}"]
    for band, (high, low) in enumerate(zip(fine0, fine255)):
        if band != skip:
            lines.append(f"dco_band {band} {high:.6E} {low:.6E}")
    return "\n".join(lines)


def falling_bands():
    fine0 = 1.3e9 / (1 + 0.05 * np.arange(32))
    return fine0, fine0 * 0.85


def test_parse_known_bands():
    fine0, fine255 = falling_bands()
    high, low, divider = dco_bands.parse(log_text(fine0, fine255, divider=7.99))
    assert high == pytest.approx(fine0, rel=1e-6)
    assert low == pytest.approx(fine255, rel=1e-6)
    assert divider == pytest.approx(7.99)
    assert high[0] > high[31]


def test_columns_not_swapped():
    high, low, _ = dco_bands.parse(log_text([2e9] * 32, [1e9] * 32))
    assert np.all(high == 2e9) and np.all(low == 1e9)


def test_missing_band_fails():
    fine0, fine255 = falling_bands()
    with pytest.raises(ValueError, match="expected bands"):
        dco_bands.parse(log_text(fine0, fine255, skip=17))


def test_failed_measure_fails():
    fine0, fine255 = falling_bands()
    fine255[3] = -1
    with pytest.raises(ValueError, match="no frequency"):
        dco_bands.parse(log_text(fine0, fine255))


def test_garbled_line_fails():
    fine0, fine255 = falling_bands()
    text = log_text(fine0, fine255).replace("dco_band 5 ", "dco_band 5 x ", 1)
    with pytest.raises(ValueError):
        dco_bands.parse(text)


def test_missing_divider_fails():
    fine0, fine255 = falling_bands()
    text = "\n".join(line for line in log_text(fine0, fine255).splitlines() if "divider" not in line)
    with pytest.raises(ValueError, match="divider"):
        dco_bands.parse(text)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        dco_bands.parse("")
