import numpy as np
import pytest

from pulsemeas import tuning
from pulsemeas.waveform import MeasureError

VDD = 1.8


def geometric(low=2900e6, high=4200e6):
    return low * (high / low) ** (np.arange(64) / 63)


def test_figures_of_an_even_ladder():
    figures = tuning.tuning_figures(geometric())
    step = ((4200 / 2900) ** (1 / 63) - 1) * 100
    assert figures["step_max_pct"] == pytest.approx(step, rel=1e-6)
    assert figures["step_min_pct"] == pytest.approx(step, rel=1e-6)
    assert figures["f_low_mhz"] == pytest.approx(2900)
    assert figures["f_high_mhz"] == pytest.approx(4200)


@pytest.mark.parametrize("where", [5, 50])
def test_largest_and_smallest_step_are_found_anywhere(where):
    ladder = geometric()
    ladder[where:] *= 1.02
    ladder[where + 3:] *= 0.99
    figures = tuning.tuning_figures(ladder)
    base = ((4200 / 2900) ** (1 / 63) - 1) * 100
    assert figures["step_max_pct"] == pytest.approx((1.02 * (1 + base / 100) - 1) * 100, rel=1e-6)
    assert figures["step_min_pct"] == pytest.approx((0.99 * (1 + base / 100) - 1) * 100, rel=1e-6)


def test_falling_ladder_reads_negative():
    figures = tuning.tuning_figures(geometric()[::-1])
    assert figures["step_min_pct"] < 0
    assert figures["f_low_mhz"] == pytest.approx(4200)


def test_short_ladder_fails():
    with pytest.raises(MeasureError):
        tuning.tuning_figures(geometric()[:63])


def slots(frequencies, missing=None):
    times, on, differential = [], [], []
    for code, value in enumerate(frequencies):
        start = tuning.slot_start(code) * 1e-9
        t = start + np.linspace(1776e-9, 1783e-9, 7001)
        on_edge = start + tuning.ON_START_NS * 1e-9
        off_edge = on_edge + tuning.ON_NS * 1e-9
        level = VDD * ((t > on_edge) & (t < off_edge)) * (code != missing)
        times.append(t)
        on.append(level)
        differential.append(np.where(level > 0, 0.5 * np.sin(2 * np.pi * value * (t - on_edge)), 0.0))
    return {"time": np.concatenate(times), "v(on)": np.concatenate(on), "v(outp,outn)": np.concatenate(differential)}


def test_code_frequencies_of_known_slots():
    ladder = geometric()
    found = tuning.code_frequencies(slots(ladder), VDD)
    assert found == pytest.approx(ladder, rel=2e-3)


def test_missing_pulse_fails():
    with pytest.raises(MeasureError):
        tuning.code_frequencies(slots(geometric(), missing=63), VDD)


def test_deck_sequences_every_code():
    text = tuning.deck("/header.spice", "/cells.spice")
    assert ".include /header.spice" in text and ".include /cells.spice" in text
    # bit 5 rises once, in the slot of code 32, and falls never
    line = next(line for line in text.splitlines() if line.startswith("Vc5 "))
    rise = float(line.split()[5].rstrip("n"))
    assert line.count("{vdd}") == 1 and tuning.slot_start(32) < rise < tuning.slot_start(32) + tuning.SAMPLE_START_NS
