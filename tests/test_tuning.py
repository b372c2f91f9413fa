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


def slots(frequencies, missing=None, timing=tuning.TRANSISTOR):
    times, on, differential = [], [], []
    for code, value in enumerate(frequencies):
        start = timing.start(code) * 1e-9
        on_edge = start + timing.on_start * 1e-9
        off_edge = on_edge + tuning.ON_NS * 1e-9
        t = np.linspace(on_edge - 2e-9, on_edge + 5e-9, 7001)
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
    assert line.count("{vdd}") == 1 and tuning.TRANSISTOR.start(32) < rise < tuning.TRANSISTOR.start(32) + tuning.TRANSISTOR.sample_start


def test_model_slots_are_measured_alike():
    ladder = geometric()
    found = tuning.code_frequencies(slots(ladder, timing=tuning.MODEL), VDD, tuning.MODEL)
    assert found == pytest.approx(ladder, rel=2e-3)


@pytest.mark.parametrize("factor", [1.004, 0.996])
def test_model_error_takes_the_worst_code_either_way(factor):
    measured = geometric()
    modelled = measured * 1.001
    modelled[17] = measured[17] * factor
    assert tuning.model_error(modelled, measured) == pytest.approx(0.4, rel=1e-6)


def test_model_error_of_a_short_model_sweep_fails():
    with pytest.raises(MeasureError):
        tuning.model_error(geometric()[:60], geometric())


def test_model_deck_drives_the_model_pins():
    nodes_line = next(line for line in tuning.model_deck("/header.spice", {"dac_offset": 95.0}).splitlines() if line.startswith("N"))
    nodes = nodes_line.split()[1:-1]
    assert nodes[3] == "on" and nodes[5:7] == ["bias_en", "sample"] and nodes[11:17] == [f"code{bit}" for bit in range(6)]
    assert nodes[9] == "vdd"
