"""Figures of the pulse bench: two pulses on held bias, DATA 0 then DATA 1."""

import sys

import numpy as np

from pulsemeas.waveform import (MeasureError, average, column, correlation, drift_in_pulse, edge_time, energy,
                                final_amplitude, frequency, half_cycle_peaks, post, start_time, stop_time)

TAIL = 1e-9

# a resample is 8 REFCLK cycles of DAC warm-up and 48 of sampling, at 16 ns
RESAMPLE_S = (8 + 48) * 16e-9
# frequency of each pulse from 1 ns after ON, when the start has settled, to the release
SETTLE = 1e-9


def pulse_figures(table, vdd):
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    supply = column(table, "i(vdd)")
    held_n = column(table, "v(xtop.vbn_h)", "v(vbn_h)")
    held_p = column(table, "v(xtop.vbp_h)", "v(vbp_h)")

    half = vdd / 2
    rising = [edge_time(time, on, half, +1)]
    falling = [edge_time(time, on, half, -1, rising[0])]
    rising.append(edge_time(time, on, half, +1, falling[0]))
    falling.append(edge_time(time, on, half, -1, rising[1]))
    for off_edge, end in zip(falling, (rising[1], time[-1])):
        if end - off_edge < 2.5e-9:
            raise MeasureError("less than 2.5 ns of record after a release")

    figures = {"start_ns": [], "stop_ns": [], "swing_vpp": [], "energy_pj": [], "vbn_step_mv": [], "vbp_step_mv": [],
               "chirp_pct": []}
    records = []
    ends = [rising[1], time[-1]]
    for on_edge, off_edge, end in zip(rising, falling, ends):
        window = (time >= on_edge - 0.1e-9) & (time <= end)
        peaks = half_cycle_peaks(time, differential, on_edge, off_edge + TAIL)
        amplitude = final_amplitude(peaks, on_edge, off_edge)
        figures["start_ns"].append(start_time(peaks, on_edge, amplitude) * 1e9)
        figures["stop_ns"].append(stop_time(time[window], differential[window], off_edge, amplitude) * 1e9)
        figures["swing_vpp"].append(2 * amplitude)
        # chirp: the last nanosecond against the second
        figures["chirp_pct"].append(drift_in_pulse(time, differential, on_edge, off_edge, SETTLE))
        # supply current flows out of the source's plus node, so it reads negative
        figures["energy_pj"].append(energy(time, -supply * vdd, on_edge, off_edge + TAIL) * 1e12)
        before = on_edge - 0.2e-9
        for name, node in (("vbn_step_mv", held_n), ("vbp_step_mv", held_p)):
            step = average(time, node, on_edge, off_edge) - float(np.interp(before, time, node))
            figures[name].append(step * 1e3)
        records.append((time - on_edge, differential))
    span = (falling[0] - rising[0]) + TAIL
    worst = {
        "start_ns": max(figures["start_ns"]),
        "stop_ns": max(figures["stop_ns"]),
        "swing_vpp": min(figures["swing_vpp"]),
        "energy_pj": max(figures["energy_pj"]),
        "vbn_step_mv": max(figures["vbn_step_mv"], key=abs),
        "vbp_step_mv": max(figures["vbp_step_mv"], key=abs),
        # the larger change of frequency within a pulse, either way
        "chirp_pct": max(abs(value) for value in figures["chirp_pct"]),
    }
    shift_a, value_a = records[0]
    shift_b, value_b = records[1]
    keep_a, keep_b = shift_a >= 0, shift_b >= 0
    worst["correlation"] = correlation(shift_a[keep_a], value_a[keep_a], shift_b[keep_b], value_b[keep_b], span)
    return worst


def host_figures(table, vdd):
    """Resample energy from the DAC's power while BIAS_EN is high, and the frequency of the DATA 1 pulse
    against the DATA 0 pulse before it, in percent."""
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    supply = column(table, "i(vdd)")
    bias_en = column(table, "v(bias_en)")

    half = vdd / 2
    bias_on = edge_time(time, bias_en, half, +1)
    bias_off = edge_time(time, bias_en, half, -1, bias_on)
    sample_power = average(time, -supply * vdd, bias_on, bias_off)

    first_on = edge_time(time, on, half, +1)
    first_off = edge_time(time, on, half, -1, first_on)
    second_on = edge_time(time, on, half, +1, first_off)
    second_off = edge_time(time, on, half, -1, second_on)
    data_0 = frequency(time, differential, first_on + SETTLE, first_off)
    data_1 = frequency(time, differential, second_on + SETTLE, second_off)
    return {"resample_nj": sample_power * RESAMPLE_S * 1e9, "data_shift_pct": (data_1 / data_0 - 1) * 100}


def figures(table, vdd):
    return {**pulse_figures(table, vdd), **host_figures(table, vdd)}


def main():
    return post("pulse", "pulse.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
