"""Tuning bench: frequency at every code, each on bias held for 1 us, in one transient run, and the fitted model's
frequency at every code against it."""

import os
import sys
from dataclasses import dataclass

import numpy as np

from pulsemeas import model
from pulsemeas.circuit import DRIVEN, held_bias_pulser, record
from pulsemeas.waveform import MeasureError, column, command, edge_time, frequency, read_table

CODES = 64
SETTLE_NS = 1.0
EDGE_NS = 0.05
ON_NS = 3.0


@dataclass(frozen=True)
class Slots:
    """Times (ns) within the slot of each code: sample, hold, then a 3 ns pulse."""

    length: float
    sample_start: float
    sample_end: float
    bias_end: float
    on_start: float

    def start(self, code):
        return code * self.length


# transistors: 48 cycles of 16 ns sampling and 1 us of hold
TRANSISTOR = Slots(1800.0, 10.0, 778.0, 794.0, 1778.0)
# the model's hold settles to 1e-4 within a 190 ns sample and does not leak
MODEL = Slots(250.0, 10.0, 200.0, 216.0, 230.0)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4f}n {value}" for time, value in points) + ")"


def pulse_points(edges):
    """Rising and falling edges (ns) of a digital source, as PWL points."""
    points, level = [(0.0, 0)], 0
    for moment, new in edges:
        if new != level:
            points += [(moment, "{vdd}" if level else 0), (moment + EDGE_NS, "{vdd}" if new else 0)]
            level = new
    return points


def code_edges(bit, slots=TRANSISTOR):
    # staggered, since coincident PWL breakpoints can stall the time step
    return [(slots.start(code) + 2.0 + 0.3 * bit, (code >> bit) & 1) for code in range(CODES)]


def control_edges(start_ns, end_ns, slots=TRANSISTOR):
    edges = []
    for code in range(CODES):
        edges += [(slots.start(code) + start_ns, 1), (slots.start(code) + end_ns, 0)]
    return edges


def sources(slots, nodes):
    """PWL sources of the code bits, BIAS_EN, SAMPLE and ON onto the given nodes."""
    lines = [f"Vc{bit} {nodes[f'c{bit}']} 0 {pwl(pulse_points(code_edges(bit, slots)))}" for bit in range(6)]
    return lines + [
        f"Vbias {nodes['bias']} 0 {pwl(pulse_points(control_edges(slots.sample_start, slots.bias_end, slots)))}",
        f"Vsample {nodes['sample']} 0 {pwl(pulse_points(control_edges(slots.sample_start, slots.sample_end, slots)))}",
        f"Von {nodes['on']} 0 {pwl(pulse_points(control_edges(slots.on_start, slots.on_start + ON_NS, slots)))}",
    ]


def analysis(slots, data):
    stop = CODES * slots.length
    return [
        ".option trtol=1",
        f".tran 10p {stop:.0f}n 0 20n",
        *record(data, ["v(on)", "v(outp,outn)"]),
    ]


def deck(header, netlist):
    driven = sources(TRANSISTOR, {name: f"{name}_src" for name, _ in DRIVEN})
    return "\n".join([
        "* tuning: frequency at every code on held bias",
        *held_bias_pulser(header, netlist, driven),
        *analysis(TRANSISTOR, "tuning.txt"),
    ])


def model_deck(header, parameters):
    """The same codes on the fitted model, its pins driven directly."""
    driven = sources(MODEL, {**{f"c{bit}": f"code{bit}" for bit in range(6)}, "bias": "bias_en", "sample": "sample", "on": "on"})
    nodes = ["vdd", "0", "iref", "on", "0", "bias_en", "sample", "0", "0", "vdd", "0",
             *(f"code{bit}" for bit in range(6)), "outp", "outn", *(f"q{bit}" for bit in range(7))]
    return "\n".join([
        "* tuning on the model: frequency at every code on held bias",
        f".include {header}",
        "VDD vdd 0 {vdd}",
        "Rref vdd iref 50k",
        *driven,
        model.instance("pulser", nodes, parameters),
        *analysis(MODEL, "tuning_model.txt"),
    ])


def code_frequencies(table, vdd, slots=TRANSISTOR):
    """Frequency of each code's pulse, from the zero crossings between 1 ns after ON and release."""
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    found = []
    for code in range(CODES):
        begin = slots.start(code) * 1e-9
        on_edge = edge_time(time, on, vdd / 2, +1, begin)
        off_edge = edge_time(time, on, vdd / 2, -1, on_edge)
        if on_edge > begin + slots.length * 1e-9:
            raise MeasureError(f"no ON pulse in the slot of code {code}")
        found.append(frequency(time, differential, on_edge + SETTLE_NS * 1e-9, off_edge))
    return np.array(found)


def tuning_figures(frequencies):
    if len(frequencies) != CODES:
        raise MeasureError(f"{len(frequencies)} frequencies where there are {CODES} codes")
    steps = (frequencies[1:] / frequencies[:-1] - 1) * 100
    return {
        "step_max_pct": float(np.max(steps)),
        "step_min_pct": float(np.min(steps)),
        "f_low_mhz": float(frequencies[0] / 1e6),
        "f_high_mhz": float(frequencies[-1] / 1e6),
    }


def model_error(modelled, measured):
    """Worst |f_model / f_transistor - 1| over the codes, in percent."""
    if len(modelled) != CODES or len(measured) != CODES:
        raise MeasureError(f"{len(modelled)} model and {len(measured)} transistor frequencies where there are {CODES} codes")
    return float(np.max(np.abs(np.asarray(modelled) / np.asarray(measured) - 1)) * 100)


def measure(folder, vdd):
    header = os.environ["SIGNOFF_HEADER"]
    model.simulate(folder, "tuning", deck(header, os.environ["SIGNOFF_NETLIST"]))
    frequencies = code_frequencies(read_table(folder / "tuning.txt"), vdd)
    figures = tuning_figures(frequencies)

    parameters = model.fit(folder)
    model.simulate(folder, "tuning_model", model_deck(header, parameters))
    modelled = code_frequencies(read_table(folder / "tuning_model.txt"), vdd, MODEL)
    figures["model_error_pct"] = model_error(modelled, frequencies)

    with open(folder / "tuning.csv", "w") as table:
        table.write("code,frequency_mhz,model_mhz\n")
        for code, (value, estimate) in enumerate(zip(frequencies, modelled)):
            table.write(f"{code},{value / 1e6:.3f},{estimate / 1e6:.3f}\n")
    return figures


def main():
    return command("tuning", measure)


if __name__ == "__main__":
    sys.exit(main())
