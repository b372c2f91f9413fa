"""The pulser on held bias, as the tuning bench and the model fit both simulate it.

Both decks list the same instances in the same order, so that a mismatch sample draws the same
devices in each and the model is fitted to the very circuit that the tuning bench sweeps.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# driven pins, each from a source node {name}_src through 50 ohm and a bench driver
DRIVEN = [*((f"c{bit}", f"code{bit}") for bit in range(6)), ("bias", "bias_en"), ("sample", "sample"), ("on", "on")]


def held_bias_pulser(header, netlist, sources):
    """Deck lines of the pulser without its static counter, driven from the given source lines."""
    drivers = []
    for name, pin in DRIVEN:
        drivers += [f"R{name} {name}_src {name}_in 50", f"xd{name} {name}_in {pin} vdrv 0 bench_drive"]
    return [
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
        # the static counter is off here and cost most of the run; the divide-by-two stays as the tap's load
        "xdac iref bias_en code0 code1 code2 code3 code4 code5 vbp vbn vbx vdd 0 bias_dac",
        "xhold vbp vbn vbx sample tail_enb vbp_h vbn_h vbx_h vdd 0 bias_hold",
        "xseq on low tail_en tail_enb gate gateb xor_en out_en vdd 0 pulse_seq",
        "xcore outp outn tapp tapn low gate gateb xor_en tail_en out_en vbn_h vbp_h vbx_h vdd 0 osc_core",
        "xdiv tapp tapn low div_out vdd 0 cml_div2",
        "Cdiv_out div_out 0 8f",
        "Cloadp outp 0 100f",
        "Cloadn outn 0 100f",
    ]


def record(data, vectors):
    """Deck lines that run the analysis on one thread and write the vectors to a data file."""
    # .save takes single nodes, so a difference v(a,b) saves v(a) and v(b)
    saved = []
    for vector in vectors:
        nodes = vector[2:-1].split(",") if vector.startswith("v(") else [vector]
        saved += [f"v({node})" if vector.startswith("v(") else node for node in nodes]
    return [
        f".save {' '.join(saved)}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"wrdata {data} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]
