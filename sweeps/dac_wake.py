"""Start-up of bias_dac into the hold capacitors from BIAS_EN, and the energy of a 56-cycle sample.

Usage: python3 sweeps/dac_wake.py CORNER [CODE ...]; writes build/sweeps/dac_wake_CORNER.txt.
Errors are taken against the value 1 us after BIAS_EN, 8 cycles (128 ns) and 24 cycles (384 ns) after it,
where the first and the later samples of a search close.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import integrate

from corner_header import CORNERS, header

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pulsemeas.waveform import read_table  # noqa: E402

ENABLE_NS = 10.0
CHECKS_NS = (128.0, 384.0)
SAMPLE_NS = 56 * 16.0
NODES = ["v(vbp)", "v(vbn)", "v(xdac.dac_gate)", "v(xdac.vbr)"]

DECK = """* bias_dac start-up at code {code}
.include header.spice
.include {root}/spice/bias_dac.spice
.include {root}/benches/bench_lib.spice
VDD vdd 0 {{vdd}}
VREF vref 0 {{vdd}}
xiref iref vdd vref 0 bench_iref
{bits}
Vbias bias_en 0 pwl(0 0 {enable}n 0 {edge}n {{vdd}})
xdac iref bias_en code0 code1 code2 code3 code4 code5 vbp vbn vbx vdd 0 bias_dac
* hold capacitors as in bias_hold, VBP's against VDD
Cvbp vbp vdd 4.1p
Cvbn vbn 0 8.1p
Cvbx vbx 0 8.1p
.control
set num_threads=1
tran 0.2n {stop}n 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake{code}.txt {nodes} i(VDD)
.endc
.end
"""


def main(corner, codes):
    folder = ROOT / "build" / "sweeps" / f"dac_wake_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    vdd = CORNERS[corner][1]
    lines = [f"# dac_wake_{corner}: code, supply uA at the end, sample energy nJ, "
             "then final V and error mV at 128 and 384 ns for " + ", ".join(NODES)]
    for code in codes:
        bits = "\n".join(f"Vc{bit} code{bit} 0 {{{'vdd' if (code >> bit) & 1 else 0}}}" for bit in range(6))
        deck = DECK.format(code=code, root=ROOT, bits=bits, enable=ENABLE_NS, edge=ENABLE_NS + 0.1,
                           stop=ENABLE_NS + 1000, nodes=" ".join(NODES))
        (folder / f"wake{code}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"wake{code}.sp", "-o", f"wake{code}.log"], cwd=folder,
                              capture_output=True, text=True)
        data = folder / f"wake{code}.txt"
        if done.returncode != 0 or not data.is_file():
            sys.exit(f"dac wake at {corner} code {code}: ngspice failed; see {folder}")
        table = read_table(data)
        time = table["time"]
        supply = -table["i(vdd)"]
        window = (time >= ENABLE_NS * 1e-9) & (time <= (ENABLE_NS + SAMPLE_NS) * 1e-9)
        energy = integrate.trapezoid(supply[window], time[window]) * vdd
        row = [str(code), f"{supply[-1] * 1e6:.0f}", f"{energy * 1e9:.2f}"]
        for node in NODES:
            value = table[node]
            row.append(f"{value[-1]:.4f}")
            row += [f"{(np.interp((ENABLE_NS + check) * 1e-9, time, value) - value[-1]) * 1e3:+.3f}" for check in CHECKS_NS]
        lines.append(" ".join(row))
    (ROOT / "build" / "sweeps" / f"dac_wake_{corner}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], [int(code) for code in sys.argv[2:]] or [0, 32, 63])
