"""Tuning bench: frequency at every code, each on bias held for 1 us, in one transient run."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from pulsemeas.waveform import MeasureError, column, edge_time, figure_line, frequency, read_table

CODES = 64
SLOT_NS = 1800.0
SAMPLE_START_NS = 10.0
SAMPLE_END_NS = 778.0
BIAS_END_NS = 794.0
ON_START_NS = 1778.0
ON_NS = 3.0
SETTLE_NS = 1.0
EDGE_NS = 0.05

ROOT = Path(__file__).resolve().parent.parent


def slot_start(code):
    return code * SLOT_NS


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


def code_edges(bit):
    # staggered, since coincident PWL breakpoints can stall the time step
    return [(slot_start(code) + 2.0 + 0.3 * bit, (code >> bit) & 1) for code in range(CODES)]


def control_edges(start_ns, end_ns):
    edges = []
    for code in range(CODES):
        edges += [(slot_start(code) + start_ns, 1), (slot_start(code) + end_ns, 0)]
    return edges


def deck(header, netlist):
    sources = [f"Vc{bit} c{bit}_src 0 {pwl(pulse_points(code_edges(bit)))}" for bit in range(6)]
    sources += [
        f"Vbias bias_src 0 {pwl(pulse_points(control_edges(SAMPLE_START_NS, BIAS_END_NS)))}",
        f"Vsample sample_src 0 {pwl(pulse_points(control_edges(SAMPLE_START_NS, SAMPLE_END_NS)))}",
        f"Von on_src 0 {pwl(pulse_points(control_edges(ON_START_NS, ON_START_NS + ON_NS)))}",
    ]
    drivers = []
    for name, pin in [*((f"c{bit}", f"code{bit}") for bit in range(6)), ("bias", "bias_en"), ("sample", "sample"), ("on", "on")]:
        drivers += [f"R{name} {name}_src {name}_in 50", f"xd{name} {name}_in {pin} vdrv 0 bench_drive"]
    stop = CODES * SLOT_NS
    return "\n".join([
        "* tuning: frequency at every code on held bias",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/bench_lib.spice",
        "VDD vdd 0 {vdd}",
        "VREF vref 0 {vdd}",
        "VDRV vdrv 0 {vdd}",
        "xiref iref vdd vref 0 bench_iref",
        *sources,
        "Vzero zero_src 0 0",
        "Vone one_src 0 {vdd}",
        "Rzero zero_src zero_in 50",
        "Rone one_src one_in 50",
        "xdzero zero_in low vdrv 0 bench_drive",
        "xdone one_in high vdrv 0 bench_drive",
        *drivers,
        # the pulser without its static counter, which is off here and cost most of the run; the
        # divide-by-two stays as the tap's load
        "xdac iref bias_en code0 code1 code2 code3 code4 code5 vbp vbn vbx vdd 0 bias_dac",
        "xhold vbp vbn vbx sample tail_enb vbp_h vbn_h vbx_h vdd 0 bias_hold",
        "xseq on low tail_en tail_enb gate gateb xor_en out_en vdd 0 pulse_seq",
        "xcore outp outn tapp tapn low gate gateb xor_en tail_en out_en vbn_h vbp_h vbx_h vdd 0 osc_core",
        "xdiv tapp tapn low div_out vdd 0 cml_div2",
        "Cdiv_out div_out 0 8f",
        "Cloadp outp 0 100f",
        "Cloadn outn 0 100f",
        ".option trtol=1",
        f".tran 10p {stop:.0f}n 0 20n",
        ".save v(on) v(outp) v(outn)",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata tuning.txt v(on) v(outp,outn)",
        ".endc",
        ".end",
        "",
    ])


def code_frequencies(table, vdd):
    """Frequency of each code's pulse, from the zero crossings between 1 ns after ON and release."""
    time = column(table, "time")
    on = column(table, "v(on)")
    differential = column(table, "v(outp,outn)")
    found = []
    for code in range(CODES):
        begin = slot_start(code) * 1e-9
        on_edge = edge_time(time, on, vdd / 2, +1, begin)
        off_edge = edge_time(time, on, vdd / 2, -1, on_edge)
        if on_edge > begin + SLOT_NS * 1e-9:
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / "tuning.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    with open(folder / "ngspice.out", "w") as screen:
        done = subprocess.run(["ngspice", "-b", "tuning.sp", "-o", "ngspice.log"], cwd=folder, stdout=screen, stderr=subprocess.STDOUT)
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    if done.returncode != 0 or "Error" in log or "error:" in log.lower():
        print(f"tuning: ngspice failed (exit {done.returncode}); see {folder}/ngspice.log", file=sys.stderr)
        return 1
    try:
        frequencies = code_frequencies(read_table(folder / "tuning.txt"), vdd)
        with open(folder / "tuning.csv", "w") as table:
            table.write("code,frequency_mhz\n")
            for code, value in enumerate(frequencies):
                table.write(f"{code},{value / 1e6:.3f}\n")
        for name, value in tuning_figures(frequencies).items():
            print(figure_line(name, value))
    except MeasureError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
