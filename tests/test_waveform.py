import numpy as np
import pytest

from pulsemeas import waveform
from pulsemeas.waveform import MeasureError


def sine(frequency, amplitude=0.5, duration=10e-9, points=20000, phase=0.3):
    time = np.linspace(0.0, duration, points)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_of_a_known_sine():
    time, value = sine(3.4944e9)
    assert waveform.frequency(time, value, 1e-9, 9e-9) == pytest.approx(3.4944e9, rel=1e-4)


def test_frequency_is_not_doubled_or_halved():
    time, value = sine(2.0e9)
    found = waveform.frequency(time, value, 0.0, 10e-9)
    assert found == pytest.approx(2.0e9, rel=1e-3)
    assert abs(found - 4.0e9) > 1e9 and abs(found - 1.0e9) > 0.5e9


def test_frequency_needs_cycles():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        waveform.frequency(time, np.full_like(time, 0.4), 0.0, 10e-9)


def test_crossing_directions_are_not_swapped():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where(time < 1e-9, -1.0, np.where(time < 3e-9, 1.0, -1.0))
    assert waveform.edge_time(time, value, 0.0, +1) == pytest.approx(1e-9, abs=2e-12)
    assert waveform.edge_time(time, value, 0.0, -1) == pytest.approx(3e-9, abs=2e-12)


def burst(on_edge=1e-9, off_edge=4e-9, frequency=3.5e9, amplitude=0.6, rise=0.2e-9, tail=0.1e-9,
          static=0.0, static_decay=None, end=8e-9, points=40000):
    """A carrier with an exponential envelope, optionally with a static level after release."""
    time = np.linspace(0.0, end, points)
    envelope = np.where(time < on_edge, 0.0, amplitude * (1 - np.exp(-(time - on_edge) / rise)))
    envelope = np.where(time > off_edge, envelope * np.exp(-(time - off_edge) / tail), envelope)
    value = envelope * np.sin(2 * np.pi * frequency * (time - on_edge))
    if static:
        after = np.clip(time - off_edge, 0.0, None)
        level = static * (np.exp(-after / static_decay) if static_decay else 1.0)
        value = value + np.where(time > off_edge, level, 0.0)
    return time, value


def test_start_of_a_known_envelope():
    # 80% of the amplitude is reached after rise * ln 5 = 0.32 ns; peaks come every 0.14 ns
    time, value = burst(rise=0.2e-9)
    peaks = waveform.half_cycle_peaks(time, value, 1e-9, 4e-9)
    amplitude = waveform.final_amplitude(peaks, 1e-9, 4e-9)
    assert amplitude == pytest.approx(0.6, rel=0.02)
    start = waveform.start_time(peaks, 1e-9, amplitude)
    assert 0.30e-9 < start < 0.50e-9


def test_slow_start_reads_slow():
    time, value = burst(rise=0.5e-9)
    peaks = waveform.half_cycle_peaks(time, value, 1e-9, 4e-9)
    amplitude = waveform.final_amplitude(peaks, 1e-9, 4e-9)
    assert waveform.start_time(peaks, 1e-9, amplitude) > 0.7e-9


def test_static_step_is_no_oscillation():
    time = np.linspace(0.0, 8e-9, 8000)
    value = np.where((time > 1e-9) & (time < 4e-9), 0.6, 0.0)
    peaks = waveform.half_cycle_peaks(time, value, 1e-9, 5e-9)
    assert peaks == []
    with pytest.raises(MeasureError):
        waveform.final_amplitude(peaks, 1e-9, 4e-9)


def test_stop_of_a_clean_release():
    time, value = burst(tail=0.1e-9)
    stop = waveform.stop_time(time, value, 4e-9, 0.6)
    # 10% after tail * ln 10 = 0.23 ns at most
    assert 0.05e-9 < stop < 0.25e-9


def test_stop_counts_a_static_level():
    # the last carrier peak is early, but 150 mV decays without crossing zero
    time, value = burst(tail=0.05e-9, static=0.15, static_decay=1e-9)
    stop = waveform.stop_time(time, value, 4e-9, 0.5)
    # 150 mV falls below 50 mV after ln 3 = 1.1 ns
    assert stop == pytest.approx(1.1e-9, rel=0.05)


def test_stop_fails_on_a_permanent_offset():
    time, value = burst(static=0.2)
    with pytest.raises(MeasureError):
        waveform.stop_time(time, value, 4e-9, 0.6)


def test_correlation_of_inverted_and_equal_pulses():
    time, value = burst()
    assert waveform.correlation(time, value, time, -value, 5e-9) == pytest.approx(-1.0, abs=1e-9)
    assert waveform.correlation(time, value, time, value, 5e-9) == pytest.approx(1.0, abs=1e-9)
    # a quarter period out of step correlates near zero, not -1
    shifted = np.interp(time - 1 / (4 * 3.5e9), time, value)
    assert abs(waveform.correlation(time, value, time, shifted, 5e-9)) < 0.3


def test_energy_of_a_known_power():
    time = np.linspace(0.0, 10e-9, 1001)
    power = np.where(time < 5e-9, 10e-3, 0.0)
    assert waveform.energy(time, power, 1e-9, 4e-9) == pytest.approx(30e-12, rel=1e-6)
    assert waveform.energy(time, power, 1e-9, 9e-9) == pytest.approx(40e-12, rel=1e-2)
    with pytest.raises(MeasureError):
        waveform.energy(time, power, 4e-9, 1e-9)
    with pytest.raises(MeasureError):
        waveform.energy(time, power, 1e-9, 20e-9)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(on) i(vdd)\n 0 0 1e-3\n 1e-9 1.8 2e-3\n 2e-9 1.8 2e-3\n")
    table = waveform.read_table(good)
    assert list(table) == ["time", "v(on)", "i(vdd)"]
    assert table["i(vdd)"][1] == pytest.approx(2e-3)


@pytest.mark.parametrize("text", [
    "",
    " time v(on)\n 0 0\n",
    " time v(on)\n 0 0\n 1e-9 abc\n 2e-9 1\n",
    " time v(on)\n 0 0\n 1e-9\n 2e-9 1\n",
    " v(on) time\n 0 0\n 1e-9 1\n 2e-9 1\n",
    " time v(on)\n 0 0\n 2e-9 nan\n 3e-9 1\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waveform.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_table(tmp_path / "absent.txt")
