"""Current spread of a DAC sink in the kit's mismatch mode: 60 parallel copies at one gate voltage.

Usage: python3 sweeps/sink_mismatch.py; writes build/sweeps/sink_mismatch.txt.
"""

import statistics
import subprocess
import sys
from pathlib import Path

from corner_header import header

ROOT = Path(__file__).resolve().parent.parent
COPIES = 60
SINKS = [(1, 2.5), (0.5, 8), (1, 8)]
GATE_VOLTS = [0.7, 0.8, 0.9]


def deck(width, length):
    lines = [header("tt").replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"), ".option seed=7",
             "Vgate gate 0 0.8", "Vdrain drain 0 0.8"]
    diffusion = f"ad={0.29 * width:.3f} as={0.29 * width:.3f} pd={2 * width + 0.58:.2f} ps={2 * width + 0.58:.2f}"
    for index in range(COPIES):
        lines.append(f"X{index} drain{index} gate 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} {diffusion}")
        lines.append(f"V{index} drain drain{index} 0")
    currents = " ".join(f"$&i(V{index})" for index in range(COPIES))
    lines += [".control", "set num_threads=1", f"foreach volts {' '.join(map(str, GATE_VOLTS))}",
              "alter Vgate dc = $volts", "op", f"echo ROW $volts {currents}", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = ROOT / "build" / "sweeps" / "sink_mismatch"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    lines = ["# sink W L, gate V, mean current uA, spread % (one sigma of 60 copies, tt, seed 7)"]
    for width, length in SINKS:
        (folder / "sinks.sp").write_text(deck(width, length))
        done = subprocess.run(["ngspice", "-b", "sinks.sp"], cwd=folder, capture_output=True, text=True)
        rows = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("ROW")]
        if done.returncode != 0 or len(rows) != len(GATE_VOLTS):
            sys.exit(f"sink mismatch W={width} L={length}: ngspice failed; see {folder}")
        for volts, *values in rows:
            currents = [abs(float(value)) for value in values]
            mean = statistics.mean(currents)
            lines.append(f"{width} {length} {volts} {mean * 1e6:.3f} {statistics.stdev(currents) / mean * 100:.2f}")
    (ROOT / "build" / "sweeps" / "sink_mismatch.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
