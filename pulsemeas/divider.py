"""Figures of the divider bench: the count of one window against the ring's own period."""

import sys

from pulsemeas.waveform import MeasureError, column, edge_time, frequency, logic_level, post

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
    count = sum(logic_level(time, column(table, f"v(q{bit})"), read, vdd, f"Q{bit}") << bit for bit in range(BITS))
    ring_hz = frequency(time, ring, opened, closed)
    expected = ring_hz * (closed - opened) / 2
    return {"count": count, "expected": expected, "count_error": abs(count - expected), "ring_mhz": ring_hz / 1e6}


def main():
    return post("divider", "divider.txt", divider_figures)


if __name__ == "__main__":
    sys.exit(main())
