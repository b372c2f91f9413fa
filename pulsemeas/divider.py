"""Figures of the divider bench: the count of one window against the ring's own period."""

import os
import sys
from pathlib import Path

import numpy as np

from pulsemeas.waveform import MeasureError, column, edge_time, figure_line, frequency, read_table

BITS = 7


def divider_figures(table, vdd):
    time = column(table, "time")
    gate = column(table, "v(run)")
    ring = column(table, "v(xtop.tapp,xtop.tapn)")
    opened = edge_time(time, gate, vdd / 2, +1)
    closed = edge_time(time, gate, vdd / 2, -1, opened)
    read = time[-1]
    if read - closed < 20e-9:
        raise MeasureError("the count is read less than 20 ns after the window closes")
    count = 0
    for bit in range(BITS):
        volts = float(np.interp(read, time, column(table, f"v(q{bit})")))
        if 0.2 * vdd < volts < 0.8 * vdd:
            raise MeasureError(f"Q{bit} sits at {volts:.3f} V when it is read")
        count += int(volts > vdd / 2) << bit
    ring_hz = frequency(time, ring, opened, closed)
    expected = ring_hz * (closed - opened) / 2
    return {"count": count, "expected": expected, "count_error": abs(count - expected), "ring_mhz": ring_hz / 1e6}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        for name, value in divider_figures(read_table(folder / "divider.txt"), vdd).items():
            print(figure_line(name, value))
    except MeasureError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
