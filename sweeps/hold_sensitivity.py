"""Frequency against a small offset on each held node, and the ring tail's gm/Id, on the pushing bench's circuit.

Usage: python3 sweeps/hold_sensitivity.py CORNER; writes build/sweeps/hold_sensitivity_CORNER.txt.
"""

import re
import subprocess
import sys
from pathlib import Path

from corner_header import header, swapped

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pulsemeas.waveform import MeasureError, average, crossings, edge_time, frequency, read_table  # noqa: E402

CELLS = ["bias_dac", "bias_hold", "pulse_seq", "cml_div2", "static_div"]
CORE = ROOT / "build" / "layout" / "osc_core_merged.spice"

# the supply stays put; VBP_H moves for the third pulse and VBN_H for the fourth, through small capacitors
INJECTION = """Cinject_p vbp_h inject_p 50f
Vinject_p inject_p 0 pwl(0 0 840n 0 850n 0.2 900n 0.2 910n 0)
Cinject_n vbn_h inject_n 100f
Vinject_n inject_n 0 pwl(0 0 920n 0 930n 0.4 980n 0.4 990n 0)
"""

TAIL = """* one ring tail at the pulse's operating point
.include header.spice
Vgate gate 0 {gate}
Vdrain drain 0 {drain}
XTI drain gate 0 0 sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
.control
dc Vgate {low} {high} 1m
let current = -i(Vdrain)
meas dc below find current at={low}
meas dc above find current at={high}
let gm_id = (above - below) / ({high} - {low}) / ((above + below) / 2)
echo "GMID $&gm_id"
.endc
.end
"""


def transient_deck(folder):
    analog = (ROOT / "spice" / "pulser_analog.spice").read_text()
    analog, count = re.subn(r"^\.ends", INJECTION + ".ends", analog, flags=re.M)
    if count != 1:
        sys.exit("spice/pulser_analog.spice: no single .ends")
    (folder / "pulser_analog.spice").write_text(analog)
    text = (ROOT / "benches" / "pushing.sp").read_text()
    cells = [f".include {ROOT}/spice/{cell}.spice" for cell in CELLS] + [f".include {CORE}"]
    swaps = [
        (r"\.include \$ROOT/spice/pulser_analog\.spice",
         ".include header.spice\n" + "\n".join(cells) + "\n.include pulser_analog.spice"),
        (r"\$ROOT", str(ROOT)),
        (r"\.param vdd=1\.8 code=32 step=0\.05", ".param code=32 step=0"),
        (r"\.save v\(on\)", ".save v(xtop.xcore.x1_tail) v(on)"),
        (r"wrdata pushing\.txt", "wrdata pushing.txt v(xtop.xcore.x1_tail)"),
    ]
    return swapped(text, swaps, "benches/pushing.sp")


def run(folder, deck):
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"hold sensitivity: ngspice failed; see {folder}/run.log")
    return done.stdout


def main(corner):
    folder = ROOT / "build" / "sweeps" / f"hold_sensitivity_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    vdd = float(re.search(r"\.param vdd=([0-9.]+)", header(corner)).group(1))
    run(folder, transient_deck(folder))
    try:
        table = read_table(folder / "pushing.txt")
        time, on, output = table["time"], table["v(on)"], table["v(outp,outn)"]
        rising = crossings(time, on, vdd / 2, +1)
        if len(rising) != 5:
            raise MeasureError(f"{len(rising)} pulses where the deck gives 5")
        pulses = []
        for rise in rising[1:4]:
            fall = edge_time(time, on, vdd / 2, -1, rise)
            held = [average(time, table[node], rise - 5e-9, rise - 1e-9) for node in ("v(xtop.vbp_h)", "v(xtop.vbn_h)")]
            pulses.append((frequency(time, output, rise + 1e-9, fall), *held, rise, fall))
    except (MeasureError, KeyError) as error:
        sys.exit(f"hold sensitivity at {corner}: {error}")
    (f_nominal, vbp, vbn, rise, fall), (f_vbp, vbp_moved, _, _, _), (f_vbn, _, vbn_moved, _, _) = pulses
    gate = average(time, table["v(xtop.vbn_h)"], rise + 1e-9, fall)
    drain = average(time, table["v(xtop.xcore.x1_tail)"], rise + 1e-9, fall)
    tail = folder / "tail"
    tail.mkdir(exist_ok=True)
    (tail / "header.spice").write_text(header(corner))
    printed = run(tail, TAIL.format(gate=gate, drain=drain, low=gate - 0.005, high=gate + 0.005))
    found = re.search(r"GMID\s+(\S+)", printed)
    if not found:
        sys.exit(f"hold sensitivity at {corner}: no gm/Id in {tail}/run.log")

    vbp_step = (vbp_moved - vbp) * 1e3
    vbn_step = (vbn_moved - vbn) * 1e3
    vbp_pct = (f_vbp / f_nominal - 1) * 100
    vbn_pct = (f_vbn / f_nominal - 1) * 100
    lines = [f"# hold sensitivity at {corner}, code 32: VBP_H step mV, frequency %, %/mV; VBN_H step mV, frequency %, "
             "%/mV; tail gate and drain in the pulse V, tail gm/Id 1/V",
             f"{vbp_step:.3f} {vbp_pct:.3f} {vbp_pct / vbp_step:.4f} {vbn_step:.3f} {vbn_pct:.3f} {vbn_pct / vbn_step:.4f} "
             f"{gate:.4f} {drain:.4f} {float(found.group(1)):.3f}"]
    (ROOT / "build" / "sweeps" / f"hold_sensitivity_{corner}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1])
