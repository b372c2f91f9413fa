"""Frequency at codes 0 and 63 against a threshold shift on each device group of the ring's bias, at tt.

Usage: python3 sweeps/mismatch_sensitivity.py; writes build/sweeps/mismatch_sensitivity.txt.
Each group's gate gets a series source of plus and minus its Pelgrom sigma (the kit's sw_mm_vth0 over
the root of the group's whole gate area), so half the difference is that group's one-sigma share.
The ring's own loads and tails are shifted together through their held bias.
"""

import math
import os
import re
import sys
from pathlib import Path

from corner_header import header

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pulsemeas import crossing, model  # noqa: E402
from pulsemeas.circuit import held_bias_pulser  # noqa: E402
from pulsemeas.waveform import column, read_table  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from bias_dac_netlist import COPY_GROUPS, GATE_DIODE_UNITS, SCALE  # noqa: E402

# name: instances in bias_dac (a pattern) or a held node of the core, device, W, L, devices
GROUPS = [
    ("replica", r"XMreplica", "pfet_01v8", 3, 0.15, SCALE),
    ("tail_copies", r"XMtail_copy\d+", "pfet_01v8", 3, 0.15, 4 * COPY_GROUPS),
    ("tail_diode", r"XMtail_diode\d+", "nfet_01v8", 15, 0.5, COPY_GROUPS),
    ("reference", r"XMref\d+", "nfet_01v8", 2, 4, 4),
    ("offset", r"XMoffset\d+", "nfet_01v8", 2, 4, 19 * SCALE),
    ("gate_copy", r"XMcopy_gate\d+", "nfet_01v8", 2, 4, 4),
    ("gate_mirror", r"XMmirror\d", "pfet_01v8", 8, 2, 2),
    ("gate_source", r"XMsource", "pfet_01v8", 8, 2, SCALE),
    ("gate_diode", r"XMdiode\d+", "nfet_01v8", 0.5, 8, GATE_DIODE_UNITS * SCALE),
    ("bit_sinks", r"XMbit\d_\d+", "nfet_01v8", 0.5, 8, 63 * SCALE),
    ("buffer_diode", r"XMunit", "nfet_01v8", 5, 0.5, 1),
    ("ring_loads", "vbp_h", "pfet_01v8", 3, 0.15, 60),
    ("ring_tails", "vbn_h", "nfet_01v8", 5, 0.5, 36),
    # the testbench's IREF mirror, two devices, so half a device's area
    ("bench_iref", r"XPM", "pfet_01v8", 16, 4, 0.5),
]
BENCH_GROUPS = ("bench_iref",)


def pelgrom():
    """Threshold mismatch coefficients (V um) of the kit's devices by name."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    return {name: float(value) for name, value in re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", text)}


def sigma(coefficients, device, width, length, count):
    spread = coefficients[device] / math.sqrt(width * length * count)
    # the kit scales a narrow or short nfet_01v8's shift up by its geometry
    if device == "nfet_01v8":
        spread *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return spread


def shifted(text, groups, end_line):
    """A netlist with a series gate source, set by the parameter shift_NAME, on every group of its own."""
    lines = text.splitlines()
    sources = []
    for name, pattern, *_ in groups:
        gates = set()
        for index, line in enumerate(lines):
            fields = line.split()
            if fields and re.fullmatch(pattern, fields[0]):
                gates.add(fields[2])
                fields[2] = f"{fields[2]}_{name}"
                lines[index] = " ".join(fields)
        if len(gates) != 1:
            sys.exit(f"group {name}: {len(gates)} gate nets")
        gate = gates.pop()
        sources.append(f"Vshift_{name} {gate}_{name} {gate} {{shift_{name}}}")
    end = lines.index(end_line)
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def deck(cells, bench, groups, shifts):
    sources = ["Vcode code_set 0 0", *(model.code_bit_source(bit) for bit in range(model.BITS))]
    base = crossing.deck("header.spice", cells).splitlines()
    start = next(index for index, line in enumerate(base) if line.startswith("Vbias "))
    sources += base[start:start + 3]
    lines = held_bias_pulser("header.spice", cells, sources)
    core = next(index for index, line in enumerate(lines) if line.startswith("xcore "))
    lines[core] = lines[core].replace(" vbn_h vbp_h ", " vbn_core vbp_core ")
    lines = [f".include {bench}" if line.endswith("benches/bench_lib.spice") else line for line in lines]
    lines += ["Vshift_ring_tails vbn_core vbn_h {shift_ring_tails}", "Vshift_ring_loads vbp_core vbp_h {shift_ring_loads}"]
    lines += [f".param shift_{name}=0" for name, *_ in groups]
    control = [".option trtol=1", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9", "save v(on) v(outp) v(outn) v(vbp_core) v(vbn_core)"]
    for run, (name, value) in enumerate(shifts):
        if name:
            control += [f"alterparam shift_{name} = {value:.6g}", "reset"]
        for code in crossing.CODES:
            control += [f"alter vcode dc = {code}", f"tran 10p {crossing.STOP_NS:g}n 0 20n",
                        f"wrdata run{run}_{code}.txt v(on) v(outp,outn) v(vbp_core) v(vbn_core)"]
        if name:
            control += [f"alterparam shift_{name} = 0", "reset"]
    control += [".endc", ".end", ""]
    return "\n".join(["* threshold shift of each bias group, codes 0 and 63", *lines, *control])


def held(table, node):
    """A held bias just before the ON edge."""
    time = column(table, "time")
    return float(column(table, node)[time <= crossing.ON_START_NS * 1e-9][-1])


def main():
    folder = ROOT / "build" / "sweeps" / "mismatch_sensitivity"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header("tt"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    own = [group for group in GROUPS if not group[1].startswith("vb") and group[0] not in BENCH_GROUPS]
    dac = shifted((ROOT / "spice" / "bias_dac.spice").read_text(), own, ".ends bias_dac")
    (folder / "bias_dac.spice").write_text(dac)
    bench = folder / "bench_lib.spice"
    lines = (ROOT / "benches" / "bench_lib.spice").read_text().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith(".ends"))
    lines[last] = ".ends bench_iref"
    bench.write_text(shifted("\n".join(lines), [group for group in GROUPS if group[0] in BENCH_GROUPS], ".ends bench_iref"))
    core = ROOT / "build" / "layout" / "osc_core_merged.spice"
    if not core.is_file():
        sys.exit(f"{core}: no extracted core; run make layout")
    cells = folder / "cells.spice"
    paths = [folder / "bias_dac.spice", core] + [ROOT / "spice" / f"{cell}.spice" for cell in ("bias_hold", "pulse_seq", "cml_div2")]
    cells.write_text("".join(f".include {path}\n" for path in paths))

    coefficients = pelgrom()
    spreads = {name: sigma(coefficients, device, width, length, count) for name, _, device, width, length, count in GROUPS}
    shifts = [(None, 0.0)] + [(name, sign * spreads[name]) for name, *_ in GROUPS for sign in (+1, -1)]
    model.simulate(folder, "sensitivity", deck(cells, bench, GROUPS, shifts))

    results = []
    for run in range(len(shifts)):
        row = {}
        for code in crossing.CODES:
            table = read_table(folder / f"run{run}_{code}.txt")
            row[code] = (crossing.pulse_frequency(table, 1.8) / 1e6, held(table, "v(vbp_core)"), held(table, "v(vbn_core)"))
        results.append(row)
    nominal = results[0]
    lines = ["# group, sigma mV, then for codes 0 and 63: one-sigma share of VBP_H mV, VBN_H mV, frequency MHz and %",
             "# nominal: " + ", ".join(f"code {code} {nominal[code][0]:.1f} MHz, VBP_H {nominal[code][1]:.4f} V, "
                                       f"VBN_H {nominal[code][2]:.4f} V" for code in crossing.CODES)]
    totals = {code: 0.0 for code in crossing.CODES}
    for index, (name, *_rest) in enumerate(GROUPS):
        plus, minus = results[1 + 2 * index], results[2 + 2 * index]
        cells_text = [name, f"{spreads[name] * 1e3:.2f}"]
        for code in crossing.CODES:
            share = [(plus[code][part] - minus[code][part]) / 2 for part in range(3)]
            percent = share[0] / nominal[code][0] * 100
            totals[code] += percent ** 2
            cells_text += [f"{share[1] * 1e3:+.2f}", f"{share[2] * 1e3:+.2f}", f"{share[0]:+.1f}", f"{percent:+.2f}"]
        lines.append(" ".join(cells_text))
    lines.append("# root sum of squares, %: " + ", ".join(f"code {code} {math.sqrt(totals[code]):.2f}" for code in crossing.CODES))
    (ROOT / "build" / "sweeps" / "mismatch_sensitivity.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
