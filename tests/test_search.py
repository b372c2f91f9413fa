import numpy as np
import pytest

from pulsemeas import search
from pulsemeas.waveform import MeasureError

VDD = 1.8


def record(frequency=3.5e9, code=0b101011, ready=True, range_err=False, middle_bit=None):
    on_edge = 16e-6
    time = np.concatenate([np.linspace(0.0, on_edge - 1e-9, 500), np.linspace(on_edge - 1e-9, on_edge + 6e-9, 14001)[1:]])
    on = VDD * np.clip((time - on_edge) / 50e-12 + 0.5, 0, 1) * np.clip((on_edge + 3e-9 - time) / 50e-12 + 0.5, 0, 1)
    pulse = (time >= on_edge) & (time <= on_edge + 3e-9)
    table = {"time": time, "v(on)": on,
             "v(outp,outn)": np.where(pulse, 0.8 * np.sin(2 * np.pi * frequency * (time - on_edge)), 0.0),
             "v(ready)": np.full_like(time, VDD if ready else 0.0),
             "v(range_err)": np.full_like(time, VDD if range_err else 0.0)}
    for bit in range(6):
        table[f"v(code{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    if middle_bit is not None:
        table[f"v(code{middle_bit})"][:] = VDD / 2
    return table


def test_error_code_and_frequency():
    figures = search.search_figures(record(frequency=3.5e9), VDD)
    assert figures["error_pct"] == pytest.approx((3.5e9 / 3494.4e6 - 1) * 100, abs=0.01)
    assert figures["frequency_mhz"] == pytest.approx(3500, rel=1e-3)
    assert figures["code"] == 0b101011
    assert figures["range_err"] == 0


@pytest.mark.parametrize("frequency", [3.45e9, 3.54e9])
def test_error_is_absolute_either_side(frequency):
    assert search.search_figures(record(frequency=frequency), VDD)["error_pct"] == pytest.approx(
        abs(frequency / 3494.4e6 - 1) * 100, abs=0.01)


def test_code_bits_are_not_reversed():
    assert search.search_figures(record(code=0b000001), VDD)["code"] == 1
    assert search.search_figures(record(code=0b100000), VDD)["code"] == 32


def test_range_error_is_read():
    assert search.search_figures(record(range_err=True), VDD)["range_err"] == 1


def test_pulse_before_ready_fails():
    with pytest.raises(MeasureError):
        search.search_figures(record(ready=False), VDD)


def test_code_bit_between_levels_fails():
    with pytest.raises(MeasureError):
        search.search_figures(record(middle_bit=3), VDD)


def test_record_without_a_pulse_fails():
    table = record()
    table["v(on)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        search.search_figures(table, VDD)


def test_window_and_target_bits():
    assert search.levels(125, 8) == ["0", "vhi", "vhi", "vhi", "vhi", "vhi", "0", "vhi"]
    target = search.levels(3494, 14)
    assert sum(1 << (13 - index) for index, node in enumerate(target) if node == "vhi") == 3494


def test_run_lasts_the_whole_search():
    # six steps and a pass at code 0 of 2 us windows each, and the samples around them
    assert search.stop_ns() > search.RESET_END_NS + 7 * search.WINDOW * search.CYCLE_NS + 20 + 3
    text = search.deck("/header.spice", {"dac_offset": 95.0})
    assert f".tran 20p {search.stop_ns():.0f}n" in text
    assert "pulser_logic.vvp" in text and "Npulser vdd 0 iref on 0 bias_en sample run div_en div_rst cnt_en" in text


@pytest.mark.parametrize("supply, temperature", [(0.2, -0.001), (-0.2, 0.001)])
def test_drift_keeps_sign_and_scale(supply, temperature):
    # relative slopes per volt and per degree, printed in percent per millivolt and per degree
    figures = search.drift_figures({"frequency_supply": supply, "frequency_temperature": temperature})
    assert figures["drift_pct_per_mv"] == pytest.approx(supply / 10)
    assert figures["drift_pct_per_c"] == pytest.approx(temperature * 100)


def test_drift_needs_the_fitted_slopes():
    with pytest.raises(KeyError):
        search.drift_figures({"frequency_supply": 0.2})
