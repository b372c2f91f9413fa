import numpy as np
import pytest

from pulsemeas.droop import droop_figures
from pulsemeas.waveform import MeasureError

VDD = 1.8
EDGES = (10e-9, 18e-9)


def record(drifts=(0.004, 0.004), dips=(0.02, 0.02), sags=(0.01, 0.01), length=3e-9, frequency=3.3e9):
    """Two pulses whose frequency steps by a known share after their second nanosecond, on a drooping supply."""
    time = np.linspace(0.0, 26e-9, 104001)
    on = np.zeros_like(time)
    output = np.zeros_like(time)
    supply = np.full_like(time, VDD)
    for edge, drift, dip, sag in zip(EDGES, drifts, dips, sags):
        on += VDD * np.clip((time - edge) / 50e-12 + 0.5, 0, 1) * np.clip((edge + length - time) / 50e-12 + 0.5, 0, 1)
        since = time - edge
        inside = (since >= 0) & (since <= length)
        late = np.clip(since - 2e-9, 0, None)
        phase = 2 * np.pi * frequency * (since + drift * late)
        output = np.where(inside, 0.7 * np.sin(phase), output)
        # a dip in the first nanosecond, then a flat sag
        shape = np.where(since < 1e-9, dip * np.sin(np.pi * np.clip(since, 0, None) / 1e-9), sag)
        supply = np.where(inside, VDD - shape, supply)
    return {"time": time, "v(on)": on, "v(outp,outn)": output, "v(vdd)": supply}


def test_known_drift_and_droop():
    figures = droop_figures(record(), VDD)
    assert figures["drift_pct"] == pytest.approx(0.4, abs=0.02)
    assert figures["droop_mv"] == pytest.approx(20.0, rel=0.02)
    assert figures["sag_mv"] == pytest.approx(10.0, rel=0.02)


def test_falling_frequency_reads_negative():
    assert droop_figures(record(drifts=(-0.004, -0.004)), VDD)["drift_pct"] == pytest.approx(-0.4, abs=0.02)


@pytest.mark.parametrize("drifts", [(0.002, -0.005), (-0.005, 0.002)])
def test_larger_drift_is_taken_in_either_order(drifts):
    assert droop_figures(record(drifts=drifts), VDD)["drift_pct"] == pytest.approx(-0.5, abs=0.02)


@pytest.mark.parametrize("dips", [(0.02, 0.04), (0.04, 0.02)])
def test_deeper_droop_is_taken_in_either_order(dips):
    assert droop_figures(record(dips=dips), VDD)["droop_mv"] == pytest.approx(40.0, rel=0.02)


def test_missing_supply_fails():
    table = record()
    del table["v(vdd)"]
    with pytest.raises(MeasureError):
        droop_figures(table, VDD)


def test_short_pulse_fails():
    with pytest.raises(MeasureError):
        droop_figures(record(length=2e-9), VDD)


def test_no_pulse_fails():
    table = record()
    table["v(on)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        droop_figures(table, VDD)
