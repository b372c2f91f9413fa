import numpy as np
import pytest

from pulsemeas.pulse import host_figures, pulse_figures
from pulsemeas.waveform import MeasureError

VDD = 1.8


def envelope(time, on_edge, off_edge, rise, tail):
    shape = np.where(time < on_edge, 0.0, 1 - np.exp(-(time - on_edge) / rise))
    return np.where(time > off_edge, shape * np.exp(-(time - off_edge) / tail), shape)


def record(amplitudes=(0.6, 0.6), signs=(1, -1), rises=(0.15e-9, 0.15e-9), currents=(5e-3, 5e-3), kick=(2e-3, -1e-3),
           hertz=3.5e9):
    """Two 3 ns pulses at 1 and 9 ns, with the supply current and held nodes of a known answer."""
    time = np.linspace(0.0, 16e-9, 64001)
    on = np.zeros_like(time)
    differential = np.zeros_like(time)
    supply = np.full_like(time, -1e-6)
    vbn = np.full_like(time, 0.9)
    vbp = np.full_like(time, 1.0)
    for on_edge, amplitude, sign, rise, current in zip((1e-9, 9e-9), amplitudes, signs, rises, currents):
        off_edge = on_edge + 3e-9
        on += np.clip((time - on_edge) / 50e-12 + 0.5, 0, 1) - np.clip((time - off_edge) / 50e-12 + 0.5, 0, 1)
        shape = envelope(time, on_edge, off_edge, rise, 0.08e-9)
        differential += sign * amplitude * shape * np.sin(2 * np.pi * hertz * (time - on_edge))
        inside = (time >= on_edge) & (time <= off_edge)
        supply -= np.where(inside, current, 0.0)
        vbn += np.where(inside, kick[0], 0.0)
        vbp += np.where(inside, kick[1], 0.0)
    return {"time": time, "v(on)": on * VDD, "v(outp,outn)": differential, "i(vdd)": supply,
            "v(vbn_h)": vbn, "v(vbp_h)": vbp}


def test_known_pulses():
    figures = pulse_figures(record(), VDD)
    assert figures["swing_vpp"] == pytest.approx(1.2, rel=0.03)
    assert figures["correlation"] == pytest.approx(-1.0, abs=0.01)
    # 5 mA from 1.8 V for 3 ns, and 1 uA for 4 ns
    assert figures["energy_pj"] == pytest.approx(27.0 + 0.0072, rel=0.01)
    # 80% comes at 0.24 ns, and the next half-cycle peak after it at 0.357 ns
    assert figures["start_ns"] == pytest.approx(0.357, abs=0.01)
    assert 0.0 < figures["stop_ns"] < 0.3
    assert figures["vbn_step_mv"] == pytest.approx(2.0, rel=0.05)
    assert figures["vbp_step_mv"] == pytest.approx(-1.0, rel=0.05)


def test_same_polarity_correlates_positive():
    assert pulse_figures(record(signs=(1, 1)), VDD)["correlation"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("amplitudes", [(0.6, 0.35), (0.35, 0.6)])
def test_smaller_swing_is_taken_in_either_order(amplitudes):
    assert pulse_figures(record(amplitudes=amplitudes), VDD)["swing_vpp"] == pytest.approx(0.7, rel=0.03)


@pytest.mark.parametrize("rises", [(0.15e-9, 0.4e-9), (0.4e-9, 0.15e-9)])
def test_slower_start_is_taken_in_either_order(rises):
    assert pulse_figures(record(rises=rises), VDD)["start_ns"] > 0.55


@pytest.mark.parametrize("currents", [(5e-3, 8e-3), (8e-3, 5e-3)])
def test_larger_energy_is_taken_in_either_order(currents):
    assert pulse_figures(record(currents=currents), VDD)["energy_pj"] == pytest.approx(43.2, rel=0.01)


def test_static_output_fails():
    table = record()
    table["v(outp,outn)"] = np.where(table["v(on)"] > VDD / 2, 0.6, 0.0)
    with pytest.raises(MeasureError):
        pulse_figures(table, VDD)


def test_missing_column_fails():
    table = record()
    del table["v(vbp_h)"]
    with pytest.raises(MeasureError):
        pulse_figures(table, VDD)


def test_single_pulse_fails():
    table = record()
    table["v(on)"] = np.where(table["time"] < 6e-9, table["v(on)"], 0.0)
    with pytest.raises(MeasureError):
        pulse_figures(table, VDD)


def host_record(frequencies=(3.5e9, 3.5e9), sample_current=500e-6):
    """Bias enabled from 1 to 9 ns with a known supply current, then pulses at 12 and 20 ns."""
    time = np.linspace(0.0, 26e-9, 104001)
    bias_en = np.clip((time - 1e-9) / 50e-12 + 0.5, 0, 1) - np.clip((time - 9e-9) / 50e-12 + 0.5, 0, 1)
    supply = -sample_current * bias_en
    on = np.zeros_like(time)
    differential = np.zeros_like(time)
    for on_edge, hertz in zip((12e-9, 20e-9), frequencies):
        off_edge = on_edge + 3e-9
        on += np.clip((time - on_edge) / 50e-12 + 0.5, 0, 1) - np.clip((time - off_edge) / 50e-12 + 0.5, 0, 1)
        inside = (time >= on_edge) & (time <= off_edge)
        differential += np.where(inside, 0.6 * np.sin(2 * np.pi * hertz * (time - on_edge) + 0.3), 0.0)
    return {"time": time, "v(on)": on * VDD, "v(outp,outn)": differential, "i(vdd)": supply,
            "v(bias_en)": bias_en * VDD}


def test_resample_energy_scales_the_sample_power():
    # 900 uW for 56 cycles of 16 ns
    assert host_figures(host_record(), VDD)["resample_nj"] == pytest.approx(0.8064, rel=0.01)


@pytest.mark.parametrize("frequencies, shift", [((3.5e9, 3.493e9), -0.2), ((3.493e9, 3.5e9), 0.2004)])
def test_data_shift_has_the_sign_of_the_second_pulse(frequencies, shift):
    assert host_figures(host_record(frequencies), VDD)["data_shift_pct"] == pytest.approx(shift, abs=0.03)


def test_missing_bias_enable_fails():
    table = host_record()
    del table["v(bias_en)"]
    with pytest.raises(MeasureError):
        host_figures(table, VDD)


def chirped_record(steps=(0.004, 0.0)):
    """Two 3 ns pulses at 1 and 9 ns whose frequency steps by a known fraction 2 ns after ON, with continuous phase."""
    table = record()
    time = table["time"]
    differential = np.zeros_like(time)
    for on_edge, sign, step in zip((1e-9, 9e-9), (1, -1), steps):
        off_edge = on_edge + 3e-9
        local = time - on_edge
        hertz = np.where(local < 2e-9, 3.5e9, 3.5e9 * (1 + step))
        phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(hertz[1:] * np.diff(time))))
        phase -= np.interp(on_edge, time, phase)
        differential += sign * 0.6 * envelope(time, on_edge, off_edge, 0.15e-9, 0.08e-9) * np.sin(phase)
    table["v(outp,outn)"] = differential
    return table


def test_steady_pulses_have_no_chirp():
    assert pulse_figures(record(), VDD)["chirp_pct"] == pytest.approx(0.0, abs=0.01)


def test_known_chirp():
    # the last nanosecond runs 0.4% faster than the second
    figures = pulse_figures(chirped_record((0.004, 0.0)), VDD)
    assert figures["chirp_pct"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("steps", [(0.004, -0.008), (-0.008, 0.004)])
def test_larger_chirp_is_taken_in_either_order_and_sign(steps):
    # a fall of 0.8% in one pulse reads 0.8 as a magnitude, whichever pulse it is in
    assert pulse_figures(chirped_record(steps), VDD)["chirp_pct"] == pytest.approx(0.8, abs=0.02)


def test_chirp_needs_two_cycles_in_each_window():
    # at 1.9 GHz a nanosecond holds at most four zero crossings
    with pytest.raises(MeasureError, match="zero crossings"):
        pulse_figures(record(hertz=1.9e9), VDD)
