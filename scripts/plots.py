"""Draws the datasheet's plots from a sign-off run's bench outputs (default build/signoff/pulser)."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.waveform import edge_time, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def tuning(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        table = run / "spec" / "tuning" / corner / "tuning.csv"
        if table.exists():
            code, frequency = np.loadtxt(table, delimiter=",", skiprows=1, unpack=True)
            axes.plot(code, frequency, label=corner)
    axes.axhspan(3320, 3670, color="0.9", label="span limits")
    axes.axhline(3494.4, color="k", linewidth=0.8, linestyle="--", label="3494.4 MHz")
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency against code on bias held 1 us (extracted core)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "tuning.png")


def pulse(run, out, point="tt_code_0", vdd=1.8):
    table = read_table(run / "spec" / "pulse" / point / "pulse.txt")
    time, on, differential = table["time"], table["v(on)"], table["v(outp,outn)"]
    first = edge_time(time, on, vdd / 2, +1)
    second = edge_time(time, on, vdd / 2, +1, edge_time(time, on, vdd / 2, -1, first))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for edge, label in ((first, "DATA 0"), (second, "DATA 1")):
        window = (time > edge - 0.5e-9) & (time < edge + 4.5e-9)
        axes.plot((time[window] - edge) * 1e9, differential[window], label=label)
    axes.set_xlabel("time from the ON edge (ns)")
    axes.set_ylabel("OUTP - OUTN (V)")
    axes.set_title(f"3 ns pulses on held bias, {point.replace('_', ' ')} (extracted core)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "pulse.png")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/pulser")
    out = Path("doc/img")
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out)
    pulse(run, out)


if __name__ == "__main__":
    main()
