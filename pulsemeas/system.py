"""Figures of the system bench: the pulse after a search on transistors, and the pulse after a resample from leaked hold."""

import sys

import numpy as np

from pulsemeas.waveform import (MeasureError, column, edge_time, final_amplitude, frequency, half_cycle_peaks, logic_level,
                                post)

CHANNEL_HZ = 3494.4e6
SETTLE = 1e-9


def searched_pulse(table, vdd):
    """ON edge, release, kept code and frequency of the first pulse, which must start with READY high."""
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    on_edge = edge_time(time, on, vdd / 2, +1)
    off_edge = edge_time(time, on, vdd / 2, -1, on_edge)
    if not logic_level(time, column(table, "v(ready)"), on_edge, vdd, "READY"):
        raise MeasureError("READY is low when the pulse starts")
    code = sum(logic_level(time, column(table, f"v(code{bit})"), on_edge, vdd, f"CODE{bit}") << bit for bit in range(6))
    return on_edge, off_edge, code, frequency(time, differential, on_edge + SETTLE, off_edge)


def system_figures(table, vdd):
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    on_edge, off_edge, code, measured = searched_pulse(table, vdd)
    search = time < on_edge - 0.05e-9

    # second pulse, after the held bias was pulled to VSS and resampled
    resampled_on = edge_time(time, on, vdd / 2, +1, off_edge)
    resampled_off = edge_time(time, on, vdd / 2, -1, resampled_on)
    if not logic_level(time, column(table, "v(ready)"), resampled_on, vdd, "READY"):
        raise MeasureError("READY is low when the pulse after the resample starts")
    held = column(table, "v(xtop.vbn_h)")
    if float(np.min(held[(time > off_edge) & (time < resampled_on)])) > 0.1:
        raise MeasureError("the held bias was not pulled down between the two pulses")
    resampled = frequency(time, differential, resampled_on + SETTLE, resampled_off)
    peaks = half_cycle_peaks(time, differential, resampled_on, resampled_off)
    return {
        "error_pct": abs(measured / CHANNEL_HZ - 1) * 100,
        "frequency_mhz": measured / 1e6,
        "code": code,
        "range_err": logic_level(time, column(table, "v(range_err)"), on_edge, vdd, "RANGE_ERR"),
        "quiet_mv": float(np.max(np.abs(differential[search]))) * 1e3,
        "ready_ns": on_edge * 1e9,
        "leak_shift_pct": abs(resampled / measured - 1) * 100,
        "leak_swing_vpp": 2 * final_amplitude(peaks, resampled_on, resampled_off),
    }


def main():
    return post("system", "system.txt", system_figures)


if __name__ == "__main__":
    sys.exit(main())
