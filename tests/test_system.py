import numpy as np
import pytest

from pulsemeas.system import system_figures
from pulsemeas.waveform import MeasureError

VDD = 1.8


def record(frequency=3.5e9, code=0b010110, ready=True, quiet=0.01, on_edge=100e-9, second=3.5e9, second_amplitude=0.45,
           leaked=True):
    gap = 50e-9
    pieces = [np.linspace(0.0, on_edge - 1e-9, 2000)]
    for edge in (on_edge, on_edge + gap):
        pieces.append(np.linspace(edge - 1e-9, edge + 6e-9, 14001)[1:])
        pieces.append(np.linspace(edge + 6e-9, edge + gap - 1e-9, 200)[1:])
    time = np.concatenate(pieces)

    def window(edge):
        return np.clip((time - edge) / 50e-12 + 0.5, 0, 1) * np.clip((edge + 3e-9 - time) / 50e-12 + 0.5, 0, 1)

    on = VDD * (window(on_edge) + window(on_edge + gap))
    first = (time >= on_edge) & (time <= on_edge + 3e-9)
    later = (time >= on_edge + gap) & (time <= on_edge + gap + 3e-9)
    differential = np.where(first, 0.6 * np.sin(2 * np.pi * frequency * (time - on_edge)), quiet * np.sin(time * 1e9))
    differential = np.where(later, second_amplitude * np.sin(2 * np.pi * second * (time - on_edge - gap)), differential)
    held = np.where((time > on_edge + 10e-9) & (time < on_edge + 20e-9), 0.0 if leaked else 0.9, 0.9)
    table = {"time": time, "v(on)": on, "v(outp,outn)": differential, "v(xtop.vbn_h)": held,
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


def test_leaked_hold_figures():
    figures = system_figures(record(frequency=3.5e9, second=3.535e9, second_amplitude=0.45), VDD)
    assert figures["leak_shift_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["leak_swing_vpp"] == pytest.approx(0.9, rel=0.02)


@pytest.mark.parametrize("second", [3.4e9, 3.6e9])
def test_leak_shift_is_absolute_either_side(second):
    assert system_figures(record(second=second), VDD)["leak_shift_pct"] == pytest.approx(abs(second / 3.5e9 - 1) * 100, abs=0.02)


def test_missing_second_pulse_fails():
    table = record()
    late = table["time"] > 120e-9
    table["v(on)"] = np.where(late, 0.0, table["v(on)"])
    with pytest.raises(MeasureError):
        system_figures(table, VDD)


def test_hold_that_never_leaked_fails():
    with pytest.raises(MeasureError):
        system_figures(record(leaked=False), VDD)


def test_missing_held_node_fails():
    table = record()
    del table["v(xtop.vbn_h)"]
    with pytest.raises(MeasureError):
        system_figures(table, VDD)
