import numpy as np
import pytest

from pulsemeas.divider import divider_figures
from pulsemeas.waveform import MeasureError

VDD = 1.8


def record(ring_hz=3.5e9, count=56, window=32e-9):
    time = np.linspace(0.0, 90e-9, 180001)
    gate = VDD * ((time > 10e-9) & (time < 10e-9 + window))
    table = {"time": time, "v(run)": gate,
             "v(xtop.tapp,xtop.tapn)": np.where(gate > 0, 0.4 * np.sin(2 * np.pi * ring_hz * (time - 10e-9)), 0.0)}
    for bit in range(7):
        table[f"v(q{bit})"] = np.full_like(time, VDD * ((count >> bit) & 1))
    return table


def test_exact_count():
    figures = divider_figures(record(), VDD)
    assert figures["expected"] == pytest.approx(56.0, abs=0.05)
    assert figures["count"] == 56
    assert figures["count_error"] < 0.05


@pytest.mark.parametrize("count", [28, 112])
def test_half_or_double_count_is_an_error(count):
    assert divider_figures(record(count=count), VDD)["count_error"] > 25


def test_bit_order():
    assert divider_figures(record(count=1), VDD)["count"] == 1
    assert divider_figures(record(count=64), VDD)["count"] == 64


def test_half_level_bit_fails():
    table = record()
    table["v(q2)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(MeasureError):
        divider_figures(table, VDD)


def test_no_window_fails():
    table = record()
    table["v(run)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        divider_figures(table, VDD)
