"""Crossing bench: the ring at codes 0 and 63 on held bias, one short pulse each."""

import os
import sys

from pulsemeas import model
from pulsemeas.circuit import held_bias_pulser
from pulsemeas.waveform import MeasureError, column, command, edge_time, frequency, read_table

CODES = (0, 63)
SAMPLE_END_NS = 2.0
BIAS_END_NS = 18.0
ON_START_NS = 30.0
ON_NS = 3.0
STOP_NS = 36.0
EDGE_NS = 0.05
SETTLE = 1e-9


def deck(header, netlist):
    # The bias is sampled from the operating point, so a long sample phase is not simulated.
    sources = ["Vcode code_set 0 0", *(model.code_bit_source(bit) for bit in range(model.BITS))]
    sources += [
        f"Vbias bias_src 0 {model.pwl([(0, '{vdd}'), (BIAS_END_NS, '{vdd}'), (BIAS_END_NS + EDGE_NS, 0)])}",
        f"Vsample sample_src 0 {model.pwl([(0, '{vdd}'), (SAMPLE_END_NS, '{vdd}'), (SAMPLE_END_NS + EDGE_NS, 0)])}",
        f"Von on_src 0 {model.pwl([(0, 0), (ON_START_NS, 0), (ON_START_NS + EDGE_NS, '{vdd}'), (ON_START_NS + ON_NS, '{vdd}'), (ON_START_NS + ON_NS + EDGE_NS, 0)])}",
    ]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "save v(on) v(outp) v(outn)"]
    for code in CODES:
        control += [f"alter vcode dc = {code}", f"tran 10p {STOP_NS:g}n 0 20n", f"wrdata crossing{code}.txt v(on) v(outp,outn)"]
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
    return frequency(time, differential, on_edge + SETTLE, off_edge)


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
