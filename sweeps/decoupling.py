"""Pulse bench with VDD behind a bond wire, for a few values of on-chip decoupling.

Usage: python3 sweeps/decoupling.py CORNER [CODE]; writes build/decoupling/CORNER_codeCODE.txt and a folder for each run.
"""

import re
import subprocess
import sys
from pathlib import Path

from corner_header import header, swapped

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pulsemeas.droop import droop_figures  # noqa: E402
from pulsemeas.waveform import MeasureError, read_table  # noqa: E402

CELLS = ["bias_dac", "bias_hold", "pulse_seq", "cml_div2", "static_div"]
CORE = ROOT / "build" / "layout" / "osc_core_merged.spice"

# kit MIM of 30 x 30 um, 2 fF/um2 on the drawn size grown by 0.15 um
MIM_SIDE = 30.0
MIM_PF = 2e-3 * (MIM_SIDE + 0.15) ** 2

# on-chip decoupling in MIM units; None is the pulse bench's own ideal supply
NETWORKS = [("ideal", None), ("decap_0", 0), ("decap_100p", 54), ("decap_300p", 161), ("decap_1n", 537),
            ("decap_2n", 1075), ("decap_3n", 1612), ("decap_5n", 2687)]

BOND = """* ideal board supply with its own decoupling, 1 nH and 0.1 ohm of bond wire, 1 pF of pad
Vboard board 0 {{vdd}}
Lbond board bond 1n
Rbond bond vdd 0.1
Cpad vdd 0 1p
{decap}"""


def deck(corner, code, units):
    text = (ROOT / "benches" / "pulse.sp").read_text()
    cells = [f".include {ROOT}/spice/{cell}.spice" for cell in CELLS] + [f".include {CORE}"]
    swaps = [
        (r"\.include \$ROOT/spice/pulser_analog\.spice",
         ".include header.spice\n" + "\n".join(cells) + f"\n.include {ROOT}/spice/pulser_analog.spice"),
        (r"\$ROOT", str(ROOT)),
        (r"\.param vdd=1\.8 code=0", f".param code={code}"),
        (r"\.save .*", ".save v(on) v(outp) v(outn) v(vdd) v(xtop.vbn_h) v(xtop.vbp_h)"),
        (r"wrdata pulse\.txt .*", "wrdata pulse.txt v(on) v(outp,outn) v(vdd) v(xtop.vbn_h) v(xtop.vbp_h)"),
    ]
    if units is not None:
        decap = f"XCdecap vdd 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE:g} l={MIM_SIDE:g} m={units}" if units else ""
        swaps.append((r"VDD vdd 0 \{vdd\}", BOND.format(decap=decap)))
    return swapped(text, swaps, "benches/pulse.sp")


def main(corner, code):
    if not CORE.is_file():
        sys.exit(f"{CORE}: no extracted core; run make layout")
    vdd = float(re.search(r"\.param vdd=([0-9.]+)", header(corner)).group(1))
    lines = [f"# decoupling at {corner}, code {code}: network, decap pF, drift in the pulse %, droop mV, "
             "sag in the last ns mV (worst of the two pulses)"]
    for name, units in NETWORKS:
        folder = ROOT / "build" / "decoupling" / f"{corner}_code{code}_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header(corner))
        (folder / "run.sp").write_text(deck(corner, code, units))
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            sys.exit(f"decoupling {corner} {name}: ngspice failed; see {folder}/run.log")
        try:
            figures = droop_figures(read_table(folder / "pulse.txt"), vdd)
        except MeasureError as error:
            sys.exit(f"decoupling {corner} {name}: {error}")
        decap = "ideal" if units is None else f"{units * MIM_PF:.0f}"
        lines.append(f"{name} {decap} {figures['drift_pct']:.3f} {figures['droop_mv']:.2f} {figures['sag_mv']:.2f}")
        print(lines[-1], flush=True)
    (ROOT / "build" / "decoupling" / f"{corner}_code{code}.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else 32)
