import numpy as np
import pytest

from pulsemeas import pushing
from pulsemeas.pushing import pushing_figures
from pulsemeas.waveform import MeasureError

VDD = 1.8
EDGES = (800e-9, 820e-9, 880e-9, 960e-9, 1020e-9)


def record(shifts=(0.0, 0.0, -0.006, 0.012, 0.0), supplies=(0.0, 0.0, 0.05, -0.05, 0.0), follow=0.93,
           frequency=3.3e9, edges=EDGES):
    """Pulses on a supply stepped between them, each with a known frequency shift."""
    pieces = [np.linspace(0.0, edges[0] - 6e-9, 200)]
    for index, edge in enumerate(edges):
        pieces.append(np.linspace(edge - 6e-9, edge + 4e-9, 20001)[1:])
        end = edges[index + 1] - 6e-9 if index + 1 < len(edges) else edge + 10e-9
        pieces.append(np.linspace(edge + 4e-9, end, 50)[1:])
    time = np.concatenate(pieces)
    on = np.zeros_like(time)
    output = np.zeros_like(time)
    supply = np.full_like(time, VDD)
    for edge, shift, step in zip(edges, shifts, supplies):
        inside = (time >= edge) & (time <= edge + 3e-9)
        on += VDD * np.clip((time - edge) / 50e-12 + 0.5, 0, 1) * np.clip((edge + 3e-9 - time) / 50e-12 + 0.5, 0, 1)
        output = np.where(inside, 0.7 * np.sin(2 * np.pi * frequency * (1 + shift) * (time - edge)), output)
        supply = np.where((time > edge - 20e-9) & (time < edge + 10e-9), VDD + step, supply)
    held = 0.7 + follow * (supply - VDD)
    return {"time": time, "v(on)": on, "v(outp,outn)": output, "v(vdd)": supply, "v(xtop.vbp_h)": held}


def test_known_shifts():
    figures = pushing_figures(record(), VDD)
    assert figures["f_nominal_mhz"] == pytest.approx(3300.0, rel=1e-4)
    assert figures["shift_up_pct"] == pytest.approx(-0.6, abs=0.01)
    assert figures["shift_down_pct"] == pytest.approx(1.2, abs=0.01)
    assert figures["step_up_mv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["step_down_mv"] == pytest.approx(-50.0, rel=1e-3)
    # 1.2% for 50 mV
    assert figures["pushing_pct_per_v"] == pytest.approx(24.0, rel=0.01)
    assert figures["vbp_follow_up_pct"] == pytest.approx(93.0, rel=1e-3)
    assert figures["return_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("up, down", [(-0.004, 0.009), (-0.009, 0.004), (0.009, -0.004), (0.004, -0.009)])
def test_worse_direction_is_taken_in_either_order(up, down):
    figures = pushing_figures(record(shifts=(0.0, 0.0, up, down, 0.0)), VDD)
    assert figures["pushing_pct_per_v"] == pytest.approx(18.0, rel=0.01)
    assert np.sign(figures["shift_up_pct"]) == np.sign(up)


def test_wake_pulse_is_not_the_reference():
    figures = pushing_figures(record(shifts=(0.02, 0.0, 0.0, 0.0, 0.0)), VDD)
    assert figures["pushing_pct_per_v"] == pytest.approx(0.0, abs=0.2)


def test_drift_shows_in_the_return():
    figures = pushing_figures(record(shifts=(0.0, 0.0, 0.0, 0.0, -0.003)), VDD)
    assert figures["return_pct"] == pytest.approx(-0.3, abs=0.01)


def test_missing_supply_column_fails():
    table = record()
    del table["v(vdd)"]
    with pytest.raises(MeasureError):
        pushing_figures(table, VDD)


def test_missing_pulse_fails():
    with pytest.raises(MeasureError):
        pushing_figures(record(edges=EDGES[:4], shifts=(0.0,) * 4, supplies=(0.0, 0.0, 0.05, -0.05)), VDD)


@pytest.mark.parametrize("supplies", [(0.0,) * 5, (0.0, 0.0, -0.05, 0.05, 0.0), (0.0, 0.0, 0.05, -0.05, 0.03)])
def test_supply_that_did_not_step_as_planned_fails(supplies):
    with pytest.raises(MeasureError):
        pushing_figures(record(supplies=supplies), VDD)


def test_garbled_data_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "pushing.txt").write_text("time v(on) v(outp,outn)\n0 0 0\n1e-9 0 x\n2e-9 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pushing.main() == 1
    assert "not a number" in capsys.readouterr().err
