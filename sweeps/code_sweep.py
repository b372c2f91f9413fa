"""Ring frequency in a pulse and in a count, and the output swing, against code on live bias.

Usage: python3 sweeps/code_sweep.py CORNER [--extracted] [CODE ...]; writes build/sweeps/code_CORNER.txt
(code_CORNER_extracted.txt with the core from `signoff extract signoff/osc_core.toml osc_core`).
"""

import subprocess
import sys
from pathlib import Path

from corner_header import header

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias_dac", "bias_hold", "pulse_seq", "cml_div2", "static_div", "cml_stage", "cml_xor", "osc_core", "pulser_analog"]

DECK = """* code sweep on live bias: a pulse from 900 ns, then a count from 920 ns
.include header.spice
{cells}
.include {root}/benches/bench_lib.spice
.param code=0
VDD vdd 0 {{vdd}}
VREF vref 0 {{vdd}}
xiref iref vdd vref 0 bench_iref
Vc0 code0 0 {{vdd * (floor(code / 1) - 2 * floor(code / 2))}}
Vc1 code1 0 {{vdd * (floor(code / 2) - 2 * floor(code / 4))}}
Vc2 code2 0 {{vdd * (floor(code / 4) - 2 * floor(code / 8))}}
Vc3 code3 0 {{vdd * (floor(code / 8) - 2 * floor(code / 16))}}
Vc4 code4 0 {{vdd * (floor(code / 16) - 2 * floor(code / 32))}}
Vc5 code5 0 {{vdd * (floor(code / 32) - 2 * floor(code / 64))}}
Vbias bias_en 0 pwl(0 0 5n 0 5.1n {{vdd}})
Von on 0 pwl(0 0 900n 0 900.05n {{vdd}} 910n {{vdd}} 910.05n 0)
Vrun run 0 pwl(0 0 920n 0 920.05n {{vdd}})
Vdata data 0 {{vdd}}
Vlow low 0 0
Vhigh high 0 {{vdd}}
xtop vdd 0 iref on data bias_en high run low high low
+ code0 code1 code2 code3 code4 code5 outp outn q0 q1 q2 q3 q4 q5 q6 pulser_analog
Cloadp outp 0 100f
Cloadn outn 0 100f
.option trtol=1
.control
set num_threads=1
foreach value {codes}
  alterparam code = $value
  reset
  tran 10p 927n 0 1n
  let ring = v(xtop.xcore.ring1p) - v(xtop.xcore.ring1n)
  let out = v(outp) - v(outn)
  meas tran pulse_a when ring=0 td=902n rise=2
  meas tran pulse_b when ring=0 td=902n rise=10
  meas tran count_a when ring=0 td=922n rise=2
  meas tran count_b when ring=0 td=922n rise=10
  meas tran swing pp out from=906n to=909n
  meas tran quiet pp out from=922n to=927n
  let pulse_mhz = 8 / (pulse_b - pulse_a) / 1e6
  let count_mhz = 8 / (count_b - count_a) / 1e6
  let shift_pct = (count_mhz / pulse_mhz - 1) * 100
  echo "ROW $value $&pulse_mhz $&count_mhz $&shift_pct $&swing $&quiet"
end
.endc
.end
"""


def main(corner, codes, extracted=False):
    name = f"code_{corner}_extracted" if extracted else f"code_{corner}"
    folder = ROOT / "build" / "sweeps" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    paths = [ROOT / "spice" / f"{cell}.spice" for cell in CELLS]
    if extracted:
        core = ROOT / "build" / "extracted" / "osc_core.spice"
        if not core.is_file():
            sys.exit(f"{core}: no extracted core; run signoff extract signoff/osc_core.toml osc_core")
        paths = [core if path.stem == "osc_core" else path for path in paths if path.stem not in ("cml_stage", "cml_xor")]
    cells = "\n".join(f".include {path}" for path in paths)
    (folder / "sweep.sp").write_text(DECK.format(cells=cells, root=ROOT, codes=" ".join(codes)))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("ROW")]
    if done.returncode != 0 or len(rows) != len(codes):
        sys.exit(f"code sweep at {corner}: ngspice failed or gave {len(rows)} of {len(codes)} rows; see {folder}")
    lines = [f"# {name}: code, pulse MHz, count MHz, count against pulse %, output Vpp, output during count Vpp"]
    lines += [" ".join(row) for row in rows]
    (ROOT / "build" / "sweeps" / f"{name}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    arguments = sys.argv[2:]
    extracted = "--extracted" in arguments
    codes = [argument for argument in arguments if argument != "--extracted"]
    main(sys.argv[1], codes or ["0", "1", "31", "32", "62", "63"], extracted)
