import numpy as np
import pytest

from pulsemeas import model
from pulsemeas.waveform import MeasureError

VDD = 1.8
TEMP = 27.0
WEIGHTS = [0.7, 1.4, 2.8, 2.75, 11.2, 22.4]


def ladder(offset=95.0, weights=WEIGHTS):
    return offset + model.code_bits(np.arange(64)) @ np.array(weights)


def sweep(currents):
    return {"v-sweep": np.arange(64.0), model.REPLICA.lower(): np.asarray(currents) * 1e-6}


def test_dac_fit_finds_a_short_bit():
    parameters = model.fit_dac(ladder())
    assert parameters["dac_offset"] == pytest.approx(95.0, rel=1e-9)
    for bit, weight in enumerate(WEIGHTS):
        assert parameters[f"dac_bit{bit}"] == pytest.approx(weight, rel=1e-9)
    assert model.dac_current(parameters, 63) == pytest.approx(95.0 + sum(WEIGHTS))


def test_dac_sweep_is_read_in_uA():
    assert model.dac_currents(sweep(ladder()))[63] == pytest.approx(95.0 + sum(WEIGHTS))


def test_short_dac_sweep_fails():
    table = sweep(ladder())
    table = {name: values[:63] for name, values in table.items()}
    with pytest.raises(MeasureError):
        model.dac_currents(table)


def test_dac_sweep_with_a_dead_code_fails():
    currents = ladder()
    currents[5] = 0.0
    with pytest.raises(MeasureError):
        model.dac_currents(sweep(currents))


def test_code_bit_sources_spell_every_code():
    for code in range(64):
        for shifted in (code - 1e-7, code + 1e-7):
            found = 0
            for bit in range(6):
                expression = model.code_bit_source(bit).split("V = ", 1)[1]
                value = eval(expression.replace("floor", "np.floor").replace("v(vdrv)", "1").replace("v(code_set)", repr(shifted)))
                found |= int(value) << bit
            assert found == code


def test_log_quadratic_fit_recovers_its_shape():
    currents = np.array([90.0, 100.0, 112.0, 125.0, 140.0])
    center = 112.0
    x = np.log(currents / center)
    values = 3.3e9 * np.exp(0.8 * x + 0.3 * x ** 2)
    value, slope, curvature = model.fit_log_quadratic(currents, values, center)
    assert value == pytest.approx(3.3e9, rel=1e-9)
    assert slope == pytest.approx(0.8, rel=1e-6)
    assert curvature == pytest.approx(0.3, rel=1e-6)


def test_log_quadratic_continues_along_its_tangent():
    low, high = -0.2, 0.2
    below = model.log_quadratic(np.array([-0.5]), low, high, 0.8, 0.3)[0]
    assert below == pytest.approx(0.8 * low + 0.3 * low ** 2 + (0.8 + 0.6 * low) * (-0.3))
    inside = model.log_quadratic(np.array([0.1]), low, high, 0.8, 0.3)[0]
    assert inside == pytest.approx(0.08 + 0.003)


@pytest.mark.parametrize("low, high, expected", [(0.99, 1.01, 0.2), (1.01, 0.99, -0.2)])
def test_relative_slope_keeps_its_sign(low, high, expected):
    assert model.relative_slope(low, 1.0, high, 0.05) == pytest.approx(expected)


def figures(frequency=3.3e9, amplitude=0.85, start=0.6e-9, stop=0.39e-9):
    return {"frequency": frequency, "amplitude": amplitude, "start": start, "stop": stop}


def synthetic_pulses(currents, supply_factor=(0.98, 1.02), temperature_factor=(1.01, 0.99)):
    """Pulses of a ring at f = 3.3 GHz (I / 112)^0.8, amplitude 0.85 V (I / 112)^-0.5, in the order of runs()."""
    found = []
    for code, supply, temperature in model.runs(VDD, TEMP):
        ratio = currents[code] / 112.0
        frequency, amplitude = 3.3e9 * ratio ** 0.8, 0.85 * ratio ** -0.5
        if supply != VDD:
            factor = supply_factor[supply > VDD]
            frequency, amplitude = frequency * factor, amplitude / factor
        if temperature != TEMP:
            factor = temperature_factor[temperature > TEMP]
            frequency, amplitude = frequency * factor, amplitude * factor
        found.append(figures(frequency, amplitude))
    return found


def test_fit_parameters_of_a_known_ring():
    currents = ladder(offset=92.0, weights=[0.71 * 2 ** bit for bit in range(6)])
    parameters = model.fit_parameters(currents, synthetic_pulses(currents), VDD, TEMP)
    center = parameters["current_center"]
    assert center == pytest.approx(np.sqrt(92.0 * (92.0 + 0.71 * 63)))
    assert parameters["frequency_center"] == pytest.approx(3.3e9 * (center / 112.0) ** 0.8, rel=1e-6)
    assert parameters["frequency_slope"] == pytest.approx(0.8, rel=1e-6)
    assert parameters["frequency_curvature"] == pytest.approx(0.0, abs=1e-6)
    assert parameters["amplitude_slope"] == pytest.approx(-0.5, rel=1e-6)
    # 4% over 0.1 V, and -2% over 20 C
    assert parameters["frequency_supply"] == pytest.approx(0.4, rel=1e-6)
    assert parameters["amplitude_supply"] == pytest.approx(-0.4, rel=0.01)
    assert parameters["frequency_temperature"] == pytest.approx(-0.001, rel=1e-6)
    assert parameters["envelope_rise"] == pytest.approx(0.6e-9 / 2.994)
    assert parameters["envelope_fall"] == pytest.approx(0.39e-9 / 3.890)
    assert model.tuning_curve(parameters) == pytest.approx(3.3e9 * (currents / 112.0) ** 0.8, rel=1e-6)


def test_two_lag_envelope_constants():
    # (1 + u) exp(-u) is 0.2 at the 80% point of the rise and 0.1 at the 10% point of the fall
    assert (1 + model.RISE_LAGS) * np.exp(-model.RISE_LAGS) == pytest.approx(0.2, abs=1e-3)
    assert (1 + model.FALL_LAGS) * np.exp(-model.FALL_LAGS) == pytest.approx(0.1, abs=1e-3)


def test_fit_with_a_missing_pulse_fails():
    currents = ladder()
    with pytest.raises(MeasureError):
        model.fit_parameters(currents, synthetic_pulses(currents)[:-1], VDD, TEMP)


def pulse_record(frequency=3.4e9, amplitude=0.8):
    time = np.linspace(0.0, model.STOP_NS * 1e-9, 36001)
    on_edge, off_edge = model.ON_START_NS * 1e-9, (model.ON_START_NS + model.ON_NS) * 1e-9
    on = VDD * ((time > on_edge) & (time < off_edge))
    shape = np.where(time < on_edge, 0.0, 1 - np.exp(-(time - on_edge) / 0.1e-9))
    shape = np.where(time > off_edge, shape * np.exp(-(time - off_edge) / 0.05e-9), shape)
    return {"time": time, "v(on)": on, "v(outp,outn)": amplitude * shape * np.sin(2 * np.pi * frequency * (time - on_edge))}


def test_pulse_figures_of_a_known_pulse():
    found = model.pulse_figures(pulse_record(), VDD)
    assert found["frequency"] == pytest.approx(3.4e9, rel=1e-3)
    assert found["amplitude"] == pytest.approx(0.8, rel=0.01)
    assert 0.1e-9 < found["start"] < 0.35e-9
    assert 0.0 < found["stop"] < 0.2e-9


def test_pulse_without_on_fails():
    record = pulse_record()
    record["v(on)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError):
        model.pulse_figures(record, VDD)


def test_fit_deck_sweeps_then_pulses():
    text = model.fit_deck("/header.spice", "/cells.spice", VDD, TEMP)
    assert ".include /header.spice" in text and ".include /cells.spice" in text
    assert "dc Vcode 0 63 1" in text
    assert text.count("\ntran ") == len(model.runs(VDD, TEMP))
    assert f"alter vdd dc = {VDD + model.SUPPLY_STEP:g}" in text
    assert f"option temp = {TEMP + model.TEMPERATURE_STEP:g}" in text


def test_instance_follows_the_port_order():
    nodes = [name.lower() for name in model.PORTS]
    text = model.instance("pulser", nodes, {"dac_offset": 95.0, "frequency_slope": 0.8})
    first = text.splitlines()[0].split()
    assert first[0] == "Npulser" and first[1:-1] == nodes and first[-1] == "pulser_model"
    assert ".model pulser_model pulser_model" in text and "+ frequency_slope=0.8" in text
    assert model.PORTS[:3] == ["VDD", "VSS", "IREF"] and model.PORTS[17:19] == ["OUTP", "OUTN"]
    assert model.PORTS[-1] == "Q6" and len(model.PORTS) == 26


def test_instance_with_too_few_nodes_fails():
    with pytest.raises(ValueError):
        model.instance("pulser", ["vdd"] * 25, {})


@pytest.mark.parametrize("line", ["Error: unknown subckt: bias_dac", "Note: Transient op started",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "run simulation(s) aborted"])
def test_log_failures_are_found(line):
    assert model.log_failures(f"Circuit: * fit\n{line}\nNo. of Data Rows : 100\n")


def test_clean_log_has_no_failure():
    assert model.log_failures("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == []


def test_missing_include_fails(tmp_path):
    with pytest.raises(model.SimulationError):
        model.simulate(tmp_path, "broken", "* broken\n.include /nonexistent/nokit.spice\n.op\n.end\n")
