"""Crossing bench: the ring at codes 0 and 63 on held bias, one short pulse each."""

import os
import sys

from pulsemeas import model
from pulsemeas.circuit import held_bias_pulser
from pulsemeas.waveform import MeasureError, column, command, edge_time, frequency, read_table

CODES = (0, 63)


def deck(header, netlist):
    # The bias is sampled from the operating point, so a long sample phase is not simulated.
    sources = model.held_pulse_sources()
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "save v(on) v(outp) v(outn)"]
    for code in CODES:
        control += [f"alter vcode dc = {code}", f"tran 10p {model.STOP_NS:g}n 0 20n", f"wrdata crossing{code}.txt v(on) v(outp,outn)"]
    control += [".endc", ".end", ""]
    return "\n".join([
        "* crossing: codes 0 and 63 on held bias",
        *held_bias_pulser(header, netlist, sources),
        ".option trtol=1",
        *control,
    ])


def pulse_frequency(table, vdd):
    """Frequency from 1 ns after the ON edge to release, in Hz."""
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    on_edge = edge_time(time, on, vdd / 2, +1)
    off_edge = edge_time(time, on, vdd / 2, -1, on_edge)
    return frequency(time, differential, on_edge + model.SETTLE, off_edge)


def crossing_figures(low, high):
    """Figures from the code 0 and code 63 frequencies (Hz); the span must rise with the code."""
    if not high > low:
        raise MeasureError(f"code 63 runs at {high / 1e6:.1f} MHz, not above code 0 at {low / 1e6:.1f} MHz")
    return {"f_low_mhz": low / 1e6, "f_high_mhz": high / 1e6}


def measure(folder, vdd):
    model.simulate(folder, "crossing", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    low, high = (pulse_frequency(read_table(folder / f"crossing{code}.txt"), vdd) for code in CODES)
    return crossing_figures(low, high)


def main():
    return command("crossing", measure)


if __name__ == "__main__":
    sys.exit(main())
