"""Frequency drift within a pulse and the droop of the pulser's own VDD behind a supply network."""

import numpy as np

from pulsemeas.waveform import MeasureError, average, column, crossings, drift_in_pulse, edge_time

BEFORE = 1e-9
LEAST_PULSE = 2.5e-9


def pulse_droop(time, on, output, supply, vdd):
    """For each pulse: the change from its second nanosecond to its last (%), the lowest VDD against VDD just
    before ON (mV), and the mean VDD of the last nanosecond against the same level (mV)."""
    rising = crossings(time, on, vdd / 2, +1)
    if len(rising) == 0:
        raise MeasureError("no pulse in the data")
    pulses = []
    for rise in rising:
        fall = edge_time(time, on, vdd / 2, -1, rise)
        if fall - rise < LEAST_PULSE:
            raise MeasureError(f"the pulse at {rise * 1e9:.1f} ns is shorter than {LEAST_PULSE * 1e9:.1f} ns")
        drift = drift_in_pulse(time, output, rise, fall)
        level = average(time, supply, rise - BEFORE, rise)
        inside = (time >= rise) & (time <= fall)
        lowest = float(np.min(supply[inside]))
        pulses.append((drift, (level - lowest) * 1e3,
                       (level - average(time, supply, fall - 1e-9, fall)) * 1e3))
    return pulses


def droop_figures(table, vdd):
    """The worst of every pulse in the data: drift (signed, largest magnitude), droop and last-nanosecond sag."""
    pulses = pulse_droop(column(table, "time"), column(table, "v(on)"), column(table, "v(outp,outn)"),
                         column(table, "v(vdd)"), vdd)
    return {
        "drift_pct": max((drift for drift, _, _ in pulses), key=abs),
        "droop_mv": max(droop for _, droop, _ in pulses),
        "sag_mv": max((sag for _, _, sag in pulses), key=abs),
    }
