"""Spectrum bench: the -10 dB bandwidth of a 3 ns pulse of the fitted model at the code nearest the channel."""

import os
import sys

import numpy as np

from pulsemeas import model
from pulsemeas.circuit import record
from pulsemeas.waveform import MeasureError, column, command, edge_time, read_table

CHANNEL_HZ = 3494.4e6
SAMPLE_END_NS = 5.0
BIAS_END_NS = 6.0
ON_START_NS = 10.0
ON_NS = 3.0
STOP_NS = 20.0
EDGE_NS = 0.05
STEP = 1e-12
PADDED = 2 ** 20
QUIET = 0.01


def channel_code(parameters):
    return int(np.argmin(np.abs(model.tuning_curve(parameters) - CHANNEL_HZ)))


def deck(header, parameters, code):
    """The model sampled at the code from its operating point, held, then ON for 3 ns with DATA low."""
    nodes = ["vdd", "0", "iref", "on", "0", "bias_en", "sample", "0", "0", "vdd", "0",
             *(f"code{bit}" for bit in range(6)), "outp", "outn", *(f"q{bit}" for bit in range(7))]
    edge = EDGE_NS
    return "\n".join([
        "* spectrum: a 3 ns pulse of the model",
        f".include {header}",
        "VDD vdd 0 {vdd}",
        "Rref vdd iref 50k",
        *(f"Vc{bit} code{bit} 0 {{vdd * {(code >> bit) & 1}}}" for bit in range(6)),
        f"Vbias bias_en 0 pwl(0 {{vdd}} {BIAS_END_NS}n {{vdd}} {BIAS_END_NS + edge}n 0)",
        f"Vsample sample 0 pwl(0 {{vdd}} {SAMPLE_END_NS}n {{vdd}} {SAMPLE_END_NS + edge}n 0)",
        f"Von on 0 pwl(0 0 {ON_START_NS}n 0 {ON_START_NS + edge}n {{vdd}} {ON_START_NS + ON_NS}n {{vdd}} {ON_START_NS + ON_NS + edge}n 0)",
        model.instance("pulser", nodes, parameters),
        f".tran 1p {STOP_NS:g}n 0 1n",
        *record("spectrum.txt", ["v(on)", "v(outp,outn)"]),
    ])


def power_spectrum(time, value, start):
    """Frequencies and power of the record from start to its end, resampled every 1 ps and zero-padded."""
    grid = np.arange(start, time[-1], STEP)
    if len(grid) < 16 or len(grid) > PADDED:
        raise MeasureError(f"{len(grid)} samples from {start * 1e9:.3f} ns to the end of the record")
    spectrum = np.fft.rfft(np.interp(grid, time, value), PADDED)
    return np.fft.rfftfreq(PADDED, STEP), np.abs(spectrum) ** 2


def crossing(frequencies, power, peak, level, direction):
    """Interpolated frequency at which power first falls to level, walking from the peak bin."""
    index = peak
    while 0 < index < len(power) - 1 and power[index] > level:
        index += direction
    if power[index] > level:
        raise MeasureError("the spectrum does not fall 10 dB below its peak on both sides")
    inner = index - direction
    share = (power[inner] - level) / (power[inner] - power[index])
    return frequencies[inner] + share * (frequencies[index] - frequencies[inner])


def bandwidth(time, value, start):
    """-10 dB bandwidth (Hz) and peak frequency of the pulse that starts at start, decay included.

    The record must have died away to 1% of its peak for its last nanosecond, so that a cut-off
    pulse fails rather than widening the spectrum.
    """
    inside = time >= start
    if not np.any(inside):
        raise MeasureError(f"no record after {start * 1e9:.3f} ns")
    magnitude = np.abs(value[inside])
    peak_value = float(np.max(magnitude))
    if peak_value <= 0:
        raise MeasureError("the pulse is zero everywhere")
    tail = time[inside] >= time[-1] - 1e-9
    if time[-1] - start < 2e-9 or np.max(magnitude[tail]) > QUIET * peak_value:
        raise MeasureError("the record ends before the pulse has died away")
    frequencies, power = power_spectrum(time, value, start)
    peak = int(np.argmax(power))
    level = power[peak] / 10
    low = crossing(frequencies, power, peak, level, -1)
    high = crossing(frequencies, power, peak, level, +1)
    return high - low, frequencies[peak]


def spectrum_figures(table, vdd):
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    on_edge = edge_time(time, on, vdd / 2, +1)
    width, peak = bandwidth(time, differential, on_edge)
    return {"bw10_mhz": width / 1e6, "peak_mhz": peak / 1e6}


def measure(folder, vdd):
    parameters = model.fit(folder)
    code = channel_code(parameters)
    model.simulate(folder, "spectrum", deck(os.environ["SIGNOFF_HEADER"], parameters, code))
    return {**spectrum_figures(read_table(folder / "spectrum.txt"), vdd), "code": code}


def main():
    return command("spectrum", measure)


if __name__ == "__main__":
    sys.exit(main())
