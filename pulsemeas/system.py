"""Figures of the system bench: the pulse that follows READY after a search on transistors."""

import os
import sys
from pathlib import Path

import numpy as np

from pulsemeas.waveform import MeasureError, column, edge_time, figure_line, frequency, read_table

CHANNEL_HZ = 3494.4e6
SETTLE = 1e-9


def level(time, value, moment, vdd):
    """Logic level of a node at a time; a node between 20% and 80% of the supply is an error."""
    volts = float(np.interp(moment, time, value))
    if 0.2 * vdd < volts < 0.8 * vdd:
        raise MeasureError(f"a logic node sits at {volts:.3f} V at {moment * 1e9:.3f} ns")
    return int(volts > vdd / 2)


def system_figures(table, vdd):
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    on_edge = edge_time(time, on, vdd / 2, +1)
    off_edge = edge_time(time, on, vdd / 2, -1, on_edge)
    if not level(time, column(table, "v(ready)"), on_edge, vdd):
        raise MeasureError("READY is low when the pulse starts")
    code = sum(level(time, column(table, f"v(code{bit})"), on_edge, vdd) << bit for bit in range(6))
    measured = frequency(time, differential, on_edge + SETTLE, off_edge)
    search = time < on_edge - 0.05e-9
    return {
        "error_pct": abs(measured / CHANNEL_HZ - 1) * 100,
        "frequency_mhz": measured / 1e6,
        "code": code,
        "range_err": level(time, column(table, "v(range_err)"), on_edge, vdd),
        "quiet_mv": float(np.max(np.abs(differential[search]))) * 1e3,
        "ready_ns": on_edge * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        for name, value in system_figures(read_table(folder / "system.txt"), vdd).items():
            print(figure_line(name, value))
    except MeasureError as error:
        print(f"system: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
