import numpy as np
import pytest

from pulsemeas import crossing, model
from pulsemeas.waveform import MeasureError

VDD = 1.9


def pulse(frequency, on=True, points=20001):
    time = np.linspace(0.0, model.STOP_NS * 1e-9, points)
    on_edge = model.ON_START_NS * 1e-9
    off_edge = on_edge + model.ON_NS * 1e-9
    level = VDD * ((time > on_edge) & (time < off_edge)) * on
    ring = np.where(level > 0, 0.6 * np.sin(2 * np.pi * frequency * (time - on_edge) + 0.4), 0.0)
    return {"time": time, "v(on)": level, "v(outp,outn)": ring}


def test_frequency_of_a_known_pulse():
    found = crossing.pulse_frequency(pulse(3.8e9), VDD)
    assert found == pytest.approx(3.8e9, rel=2e-3)


def test_frequency_is_not_doubled_or_halved():
    found = crossing.pulse_frequency(pulse(2.6e9), VDD)
    assert abs(found / 2.6e9 - 1) < 0.01


def test_codes_are_reported_in_MHz_in_order():
    figures = crossing.crossing_figures(2.7e9, 3.9e9)
    assert figures == {"f_low_mhz": pytest.approx(2700), "f_high_mhz": pytest.approx(3900)}


def test_swapped_codes_fail():
    with pytest.raises(MeasureError):
        crossing.crossing_figures(3.9e9, 2.7e9)


def test_equal_codes_fail():
    with pytest.raises(MeasureError):
        crossing.crossing_figures(3.3e9, 3.3e9)


def test_missing_pulse_fails():
    with pytest.raises(MeasureError):
        crossing.pulse_frequency(pulse(3.8e9, on=False), VDD)


def test_missing_column_fails():
    table = pulse(3.8e9)
    del table["v(outp,outn)"]
    with pytest.raises(MeasureError):
        crossing.pulse_frequency(table, VDD)


def test_missing_and_garbled_data_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    monkeypatch.setattr(crossing.model, "simulate", lambda folder, name, text: None)
    with pytest.raises(MeasureError):
        crossing.measure(tmp_path, VDD)
    (tmp_path / "crossing0.txt").write_text("time v(on) v(outp,outn)\n0 0 0\n1e-9 0 nan?\n")
    (tmp_path / "crossing63.txt").write_text("time v(on) v(outp,outn)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(MeasureError):
        crossing.measure(tmp_path, VDD)


def test_deck_runs_both_codes_on_the_given_cells():
    text = crossing.deck("/header.spice", "/cells.spice")
    assert ".include /header.spice" in text and ".include /cells.spice" in text
    assert "alter vcode dc = 0" in text and "alter vcode dc = 63" in text
    assert text.index("crossing0.txt") < text.index("crossing63.txt")
    assert text.count("tran ") == 2
