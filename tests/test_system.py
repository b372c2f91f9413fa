import numpy as np
import pytest

from pulsemeas.system import system_figures
from pulsemeas.waveform import MeasureError

VDD = 1.8


def record(frequency=3.5e9, code=0b010110, ready=True, quiet=0.01, on_edge=100e-9):
    time = np.concatenate((np.linspace(0.0, on_edge - 1e-9, 2000), np.linspace(on_edge - 1e-9, on_edge + 6e-9, 14001)[1:]))
    on = VDD * np.clip((time - on_edge) / 50e-12 + 0.5, 0, 1) * np.clip((on_edge + 3e-9 - time) / 50e-12 + 0.5, 0, 1)
    inside = (time >= on_edge) & (time <= on_edge + 3e-9)
    differential = np.where(inside, 0.6 * np.sin(2 * np.pi * frequency * (time - on_edge)), quiet * np.sin(time * 1e9))
    table = {"time": time, "v(on)": on, "v(outp,outn)": differential,
             "v(ready)": np.full_like(time, VDD if ready else 0.0), "v(range_err)": np.zeros_like(time)}
    for bit in range(6):
        table[f"v(code{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return table


def test_error_and_code():
    figures = system_figures(record(frequency=3.5e9), VDD)
    assert figures["error_pct"] == pytest.approx(0.1603, abs=0.01)
    assert figures["code"] == 0b010110
    assert figures["quiet_mv"] == pytest.approx(10.0, rel=0.02)


@pytest.mark.parametrize("frequency", [3.3e9, 3.7e9])
def test_error_is_absolute_either_side(frequency):
    assert system_figures(record(frequency=frequency), VDD)["error_pct"] == pytest.approx(
        abs(frequency / 3494.4e6 - 1) * 100, abs=0.02)


def test_code_bits_are_not_reversed():
    assert system_figures(record(code=0b000001), VDD)["code"] == 1
    assert system_figures(record(code=0b100000), VDD)["code"] == 32


def test_pulse_before_ready_fails():
    with pytest.raises(MeasureError):
        system_figures(record(ready=False), VDD)


def test_no_pulse_fails():
    table = record()
    table["v(on)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        system_figures(table, VDD)


def test_half_level_code_fails():
    table = record()
    table["v(code3)"] = np.full_like(table["time"], VDD / 2)
    with pytest.raises(MeasureError):
        system_figures(table, VDD)
