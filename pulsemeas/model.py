"""Fit of the pulser model (model/pulser.va) to block simulations, and the lines that instantiate it.

One ngspice run on the tuning bench's circuit takes the DAC current at all 64 codes from a DC
sweep, then pulses on held bias at a few codes and at small steps of supply and temperature. The
parameters come back under their Verilog-A names.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from pulsemeas.circuit import held_bias_pulser
from pulsemeas.waveform import (MeasureError, column, edge_time, final_amplitude, frequency, half_cycle_peaks,
                                read_table, start_time, stop_time)

PORTS = ["VDD", "VSS", "IREF", "ON", "DATA", "BIAS_EN", "SAMPLE", "RUN", "DIV_EN", "DIV_RST", "CNT_EN",
         *(f"CODE{bit}" for bit in range(6)), "OUTP", "OUTN", *(f"Q{bit}" for bit in range(7))]

CODES = 64
BITS = 6
FIT_CODES = (0, 10, 21, 32, 42, 53, 63)
SLOPE_CODE = 32
SUPPLY_STEP = 0.05
TEMPERATURE_STEP = 10.0

# pulse on held bias: sampled from the operating point, held, then ON for 3 ns
SAMPLE_END_NS = 2.0
BIAS_END_NS = 18.0
ON_START_NS = 30.0
ON_NS = 3.0
STOP_NS = 36.0
EDGE_NS = 0.05
SETTLE = 1e-9
TAIL = 1e-9

# the DAC's diode-connected replica of a ring load carries the whole DAC current
REPLICA = "@m.xdac.xmreplica.msky130_fd_pr__pfet_01v8[id]"

# two equal lags reach 80% at 2.994 time constants and fall to 10% at 3.890
RISE_LAGS = 2.994
FALL_LAGS = 3.890


class SimulationError(MeasureError):
    """An ngspice run that failed, so that nothing can be fitted."""


def code_bit_source(bit):
    """Code bit from the code node, which the DC sweep and the pulses set."""
    code = "(v(code_set) + 0.5)"
    return f"Bc{bit} c{bit}_src 0 V = v(vdrv) * (floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)}))"


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {value}" for time, value in points) + ")"


def runs(vdd, temp):
    """(code, supply, temperature) of each pulse: the fit codes, then the supply and temperature steps."""
    found = [(code, vdd, temp) for code in FIT_CODES]
    found += [(SLOPE_CODE, vdd - SUPPLY_STEP, temp), (SLOPE_CODE, vdd + SUPPLY_STEP, temp)]
    found += [(SLOPE_CODE, vdd, temp - TEMPERATURE_STEP), (SLOPE_CODE, vdd, temp + TEMPERATURE_STEP)]
    return found


def held_pulse_sources():
    """The code, bias enable, sample and ON sources of one pulse on held bias, with the code on Vcode."""
    sources = ["Vcode code_set 0 0", *(code_bit_source(bit) for bit in range(BITS))]
    sources += [
        f"Vbias bias_src 0 {pwl([(0, '{vdd}'), (BIAS_END_NS, '{vdd}'), (BIAS_END_NS + EDGE_NS, 0)])}",
        f"Vsample sample_src 0 {pwl([(0, '{vdd}'), (SAMPLE_END_NS, '{vdd}'), (SAMPLE_END_NS + EDGE_NS, 0)])}",
        f"Von on_src 0 {pwl([(0, 0), (ON_START_NS, 0), (ON_START_NS + EDGE_NS, '{vdd}'), (ON_START_NS + ON_NS, '{vdd}'), (ON_START_NS + ON_NS + EDGE_NS, 0)])}",
    ]
    return sources


def fit_deck(header, netlist, vdd, temp):
    sources = held_pulse_sources()
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {REPLICA} v(on) v(outp) v(outn)",
        f"dc Vcode 0 {CODES - 1} 1",
        f"wrdata fit_dac.txt {REPLICA}",
    ]
    for index, (code, supply, temperature) in enumerate(runs(vdd, temp)):
        control += [f"alter vcode dc = {code}"]
        control += [f"alter {source} dc = {supply:g}" for source in ("vdd", "vref", "vdrv")]
        control += [f"option temp = {temperature:g}", f"tran 10p {STOP_NS:g}n 0 20n", f"wrdata fit_pulse{index}.txt v(on) v(outp,outn)"]
    control += [".endc", ".end", ""]
    return "\n".join([
        "* model fit: DAC current at every code, then pulses on held bias",
        *held_bias_pulser(header, netlist, sources),
        ".option trtol=1",
        *control,
    ])


def log_failures(log):
    """Lines of an ngspice log that make its results worthless."""
    # an operating point that fails becomes a transient one, which is no pass either
    return [line.strip() for line in log.splitlines()
            if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"error:|timestep too small|transient op|aborted", line, re.I)]


def simulate(folder, name, text):
    """Run a deck in the folder; any failure raises SimulationError."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.out", "w") as screen:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder, stdout=screen,
                              stderr=subprocess.STDOUT)
    log_path = folder / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    failed = log_failures(log)
    if done.returncode != 0 or not log or failed:
        reason = failed[0] if failed else f"exit {done.returncode}"
        raise SimulationError(f"ngspice failed on {name}.sp ({reason}); see {folder}/{name}.log")


def dac_currents(table):
    """Replica current in uA at codes 0 to 63 from the DC sweep (device current of a pfet reads positive)."""
    codes = column(table, "v-sweep")
    if len(codes) != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise MeasureError(f"the DAC sweep holds {len(codes)} points, not codes 0 to {CODES - 1}")
    currents = np.abs(column(table, REPLICA)) * 1e6
    if np.any(currents <= 0):
        raise MeasureError("the DAC sweep has a zero current")
    return currents


def code_bits(codes):
    codes = np.asarray(codes, dtype=int)
    return (codes[:, None] >> np.arange(BITS)) & 1


def fit_dac(currents):
    """Offset and bit currents (uA) by least squares over every code."""
    matrix = np.column_stack([np.ones(CODES), code_bits(np.arange(CODES))])
    solution = np.linalg.lstsq(matrix, currents, rcond=None)[0]
    return {"dac_offset": solution[0], **{f"dac_bit{bit}": solution[bit + 1] for bit in range(BITS)}}


def dac_current(parameters, code):
    bits = code_bits(np.atleast_1d(code))
    weights = np.array([parameters[f"dac_bit{bit}"] for bit in range(BITS)])
    return parameters["dac_offset"] + bits @ weights


def log_quadratic(x, low, high, slope, curvature):
    """slope x + curvature x^2 between low and high, continued along its tangent outside, as in the model."""
    inside = np.clip(x, low, high)
    return slope * inside + curvature * inside ** 2 + (slope + 2 * curvature * inside) * (x - inside)


def tuning_curve(parameters):
    """The model's frequency at every code, at the supply and temperature of its fit."""
    center = parameters["current_center"]
    ratio = np.log(dac_current(parameters, np.arange(CODES)) / center)
    low, high = np.log(parameters["current_low"] / center), np.log(parameters["current_high"] / center)
    return parameters["frequency_center"] * np.exp(log_quadratic(ratio, low, high, parameters["frequency_slope"],
                                                                 parameters["frequency_curvature"]))


def pulse_figures(table, vdd):
    """Frequency, differential peak amplitude, start and stop of one fit pulse."""
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    on_edge = edge_time(time, on, vdd / 2, +1)
    off_edge = edge_time(time, on, vdd / 2, -1, on_edge)
    peaks = half_cycle_peaks(time, differential, on_edge, off_edge + TAIL)
    amplitude = final_amplitude(peaks, on_edge, off_edge)
    after = time >= on_edge - 0.1e-9
    return {
        "frequency": frequency(time, differential, on_edge + SETTLE, off_edge),
        "amplitude": amplitude,
        "start": start_time(peaks, on_edge, amplitude),
        "stop": stop_time(time[after], differential[after], off_edge, amplitude),
    }


def fit_log_quadratic(currents, values, center):
    """Value at the centre current, slope and curvature of ln(value) against ln(current / center)."""
    curvature, slope, constant = np.polyfit(np.log(np.asarray(currents) / center), np.log(values), 2)
    return float(np.exp(constant)), float(slope), float(curvature)


def relative_slope(low, middle, high, step):
    """Relative change per unit from a central difference."""
    return (high - low) / (2 * step * middle)


def fit_parameters(currents, pulses, vdd, temp):
    """Model parameters from the DAC sweep (uA by code) and the figures of each pulse of runs(vdd, temp)."""
    plan = runs(vdd, temp)
    if len(pulses) != len(plan):
        raise MeasureError(f"{len(pulses)} pulses where the fit runs {len(plan)}")
    parameters = fit_dac(currents)
    nominal = [(code, figures) for (code, supply, temperature), figures in zip(plan, pulses) if (supply, temperature) == (vdd, temp)]
    fit_currents = np.array([currents[code] for code, _ in nominal])
    center = float(np.sqrt(currents.min() * currents.max()))
    parameters.update(current_center=center, current_low=float(currents.min()), current_high=float(currents.max()),
                      supply_center=vdd, temperature_center=temp)
    for name in ("frequency", "amplitude"):
        value, slope, curvature = fit_log_quadratic(fit_currents, [figures[name] for _, figures in nominal], center)
        parameters.update({f"{name}_center": value, f"{name}_slope": slope, f"{name}_curvature": curvature})
        middle = dict(nominal)[SLOPE_CODE][name]
        steps = [figures[name] for figures in pulses[len(nominal):]]
        parameters[f"{name}_supply"] = relative_slope(steps[0], middle, steps[1], SUPPLY_STEP)
        parameters[f"{name}_temperature"] = relative_slope(steps[2], middle, steps[3], TEMPERATURE_STEP)
    parameters["envelope_rise"] = float(np.median([figures["start"] for _, figures in nominal])) / RISE_LAGS
    parameters["envelope_fall"] = float(np.median([figures["stop"] for _, figures in nominal])) / FALL_LAGS
    return {name: float(value) for name, value in parameters.items()}


def fit(folder):
    """Run the block simulations in the folder at the corner and sample of the SIGNOFF_* environment, and
    return the model's parameters by their Verilog-A names. A failed simulation or measurement raises."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    simulate(folder, "fit", fit_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temp))
    currents = dac_currents(read_table(folder / "fit_dac.txt", scale="v-sweep"))
    pulses = [pulse_figures(read_table(folder / f"fit_pulse{index}.txt"), vdd) for index in range(len(runs(vdd, temp)))]
    parameters = fit_parameters(currents, pulses, vdd, temp)
    (folder / "fit_parameters.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    return parameters


def instance(name, nodes, parameters):
    """The ngspice instance of pulser_model on the nodes, in the port order of pulser_analog, and its .model line."""
    if len(nodes) != len(PORTS):
        raise ValueError(f"{len(nodes)} nodes for the {len(PORTS)} ports of pulser_model")
    model = f"{name}_model"
    values = [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join([f"N{name} {' '.join(nodes)} {model}", f".model {model} pulser_model", *values, ""])
