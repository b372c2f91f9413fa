"""Ring frequency and output swing against tail current for a candidate load bias, with ideal bias sources.

Usage: python3 sweeps/bias_candidates.py CORNER ratio R   (load saturation current R times the tail current)
       python3 sweeps/bias_candidates.py CORNER swing S   (replica loop holding the load drop at S times VDD)
Writes build/sweeps/candidate_KIND_VALUE_CORNER.txt.
"""

import subprocess
import sys
from pathlib import Path

from corner_header import header

ROOT = Path(__file__).resolve().parent.parent
CURRENTS_MA = [0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0]
LOAD = "sky130_fd_pr__pfet_01v8 w=33 l=0.15 nf=11 ad=4.785 as=5.655 pd=36.19 ps=42.77"
TAIL = "sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=60 ad=8.7 as=8.99 pd=77.4 ps=79.98"

# The exploration bias is ideal on purpose: it shows what each way of biasing the loads can do
# before any bias circuit is drawn.
RATIO = """Xload_diode vbp vbp vdd vdd {load}
Fload vbp 0 Vtail_sense {value}
"""
SWING = """Xreplica_load replica vbp vdd vdd {load}
Xreplica_pair replica vdd replica_source 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
Xreplica_steer replica_source vdd replica_switch 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xreplica_switch replica_switch vdd replica_tail 0 sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
Xreplica_tail replica_tail vbn 0 0 {tail}
Vswing reference 0 {{vdd*(1-{value})}}
Bloop loop 0 V = 0.9 + 0.9*tanh(300*(v(replica)-v(reference))/0.9)
Rloop loop vbp 100k
Cloop vbp 0 10p
"""

DECK = """* bias candidate sweep
.include header.spice
.include {root}/spice/cml_stage.spice
.include {root}/spice/cml_xor.spice
.include {root}/spice/osc_core.spice
VDD vdd 0 {{vdd}}
Itail vdd vbn_in 1.2m
Vtail_sense vbn_in vbn 0
Xtail_diode vbn vbn 0 0 {tail}
Ibuffer vdd vbx 20u
Xbuffer_diode vbx vbx 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
{bias}
Vgate gate 0 pwl(0 0 0.5n 0 0.55n {{vdd}})
Vgateb gateb 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.55n 0)
Vtail tail_en 0 pwl(0 0 0.2n 0 0.25n {{vdd}})
Voutput out_en 0 {{vdd}}
Vdata data 0 {{vdd}}
Xcore outp outn tapp tapn data gate gateb gate tail_en out_en vbn vbp vbx vdd 0 osc_core
Cloadp outp 0 100f
Cloadn outn 0 100f
Ctapp tapp 0 20f
Ctapn tapn 0 20f
.option trtol=1
.control
set num_threads=1
foreach current {currents}
  alter Itail dc = $current
  tran 2p 6n 0 2p
  let ring = v(xcore.ring1p) - v(xcore.ring1n)
  let out = v(outp) - v(outn)
  meas tran first when ring=0 td=2n rise=1
  meas tran last when ring=0 td=2n rise=9
  meas tran swing pp out from=4n to=6n
  let mhz = 8 / (last - first) / 1e6
  echo "ROW $current $&mhz $&swing"
end
.endc
.end
"""


def main(corner, kind, value):
    folder = ROOT / "build" / "sweeps" / f"candidate_{kind}_{value}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    bias = (RATIO if kind == "ratio" else SWING).format(load=LOAD, tail=TAIL, value=value)
    currents = " ".join(f"{current}m" for current in CURRENTS_MA)
    (folder / "sweep.sp").write_text(DECK.format(root=ROOT, tail=TAIL, bias=bias, currents=currents))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("ROW")]
    if done.returncode != 0 or len(rows) != len(CURRENTS_MA):
        sys.exit(f"candidate {kind} {value} at {corner}: ngspice failed; see {folder}")
    lines = [f"# {corner}, {kind} {value}: tail mA, ring MHz, output Vpp"] + [" ".join(row) for row in rows]
    (ROOT / "build" / "sweeps" / f"candidate_{kind}_{value}_{corner}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
