import numpy as np
import pytest

from pulsemeas import spectrum
from pulsemeas.waveform import MeasureError, read_table

VDD = 1.8
# sinc(x)^2 falls to -10 dB at x = 0.7380, so a rectangular burst of T seconds is 1.476 / T wide
SINC_10DB = 0.7380


def burst(duration=3e-9, frequency=3.5e9, end=10e-9, start=1e-9):
    time = np.linspace(0.0, end, int(end / 0.5e-12) + 1)
    inside = (time >= start) & (time < start + duration)
    value = np.where(inside, 0.7 * np.sin(2 * np.pi * frequency * (time - start)), 0.0)
    return time, value


def test_rectangular_burst_of_3_ns():
    time, value = burst()
    width, peak = spectrum.bandwidth(time, value, 1e-9)
    assert width == pytest.approx(2 * SINC_10DB / 3e-9, rel=0.01)
    assert peak == pytest.approx(3.5e9, rel=2e-3)


def test_longer_burst_is_narrower():
    time, value = burst(duration=6e-9, end=12e-9)
    assert spectrum.bandwidth(time, value, 1e-9)[0] == pytest.approx(2 * SINC_10DB / 6e-9, rel=0.01)


def test_record_cut_before_the_decay_fails():
    time, value = burst(end=3.5e-9)
    with pytest.raises(MeasureError):
        spectrum.bandwidth(time, value, 1e-9)


def test_empty_pulse_fails():
    time, value = burst()
    with pytest.raises(MeasureError):
        spectrum.bandwidth(time, np.zeros_like(value), 1e-9)


def test_no_record_after_the_start_fails():
    time, value = burst()
    with pytest.raises(MeasureError):
        spectrum.bandwidth(time, value, 11e-9)


def test_figures_from_a_record():
    time, value = burst(start=10e-9, end=20e-9)
    on = VDD * ((time >= 10e-9) & (time < 13e-9))
    figures = spectrum.spectrum_figures({"time": time, "v(on)": on, "v(outp,outn)": value}, VDD)
    assert figures["bw10_mhz"] == pytest.approx(2 * SINC_10DB / 3e-9 / 1e6, rel=0.01)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" time v(on) v(outp,outn)\n 0 0 0\n 1e-12 0 0.1\n 2e-12 1.8 garbled\n")
    with pytest.raises(MeasureError):
        spectrum.spectrum_figures(read_table(path), VDD)


def test_channel_code_is_the_nearest():
    parameters = {"dac_offset": 90.0, **{f"dac_bit{bit}": 0.7 * 2 ** bit for bit in range(6)}, "current_center": 110.0,
                  "current_low": 90.0, "current_high": 134.1, "frequency_center": 3.3e9, "frequency_slope": 0.8,
                  "frequency_curvature": 0.0}
    currents = 90.0 + 0.7 * np.arange(64)
    frequencies = 3.3e9 * (currents / 110.0) ** 0.8
    assert spectrum.channel_code(parameters) == int(np.argmin(np.abs(frequencies - 3494.4e6)))
