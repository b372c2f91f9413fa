"""Draws the datasheet's plots from a sign-off run's bench outputs (default build/signoff/pulser)."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.spectrum import power_spectrum  # noqa: E402
from pulsemeas.waveform import edge_time, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def tuning(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        table = run / "spec" / "tuning" / corner / "tuning.csv"
        if table.exists():
            code, frequency, modelled = np.loadtxt(table, delimiter=",", skiprows=1, unpack=True)
            line, = axes.plot(code, frequency, label=corner)
            axes.plot(code, modelled, color=line.get_color(), linestyle=":", linewidth=1.2)
    axes.axhspan(3320, 3670, color="0.9", label="span limits")
    axes.axhline(3494.4, color="k", linewidth=0.8, linestyle="--", label="3494.4 MHz")
    axes.set_xlabel("code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Frequency against code on bias held 1 us (extracted core; dotted: model)", fontsize=10)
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


def normalised_db(time, value, start):
    frequencies, power = power_spectrum(time, value, start)
    return frequencies / 1e9, 10 * np.log10(np.maximum(power / power.max(), 1e-12))


def spectrum(run, out, vdd=1.8):
    """The model's 3 ns pulse at the code nearest the channel, at each corner, against the reference pulse model."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        path = run / "spec" / "spectrum" / corner / "spectrum.txt"
        if not path.exists():
            continue
        table = read_table(path)
        on_edge = edge_time(table["time"], table["v(on)"], vdd / 2, +1)
        frequencies, level = normalised_db(table["time"], table["v(outp,outn)"], on_edge - 0.1e-9)
        axes.plot(frequencies, level, label=f"model, {corner}", linewidth=0.9)

    # A sine gated for 3 ns has |P(f)| of |sinc(pi (f - f_M) 3 ns)|, 500 MHz wide at -10 dB
    reference = np.linspace(2.0, 5.0, 3001)
    axes.plot(reference, 10 * np.log10(np.maximum(np.sinc((reference - 3.4944) * 3.0) ** 2, 1e-12)), "k--",
              linewidth=0.8, label="reference pulse, 3 ns at 3494.4 MHz")
    axes.axhline(-10, color="0.5", linewidth=0.6)
    axes.set_xlim(2.5, 4.5)
    axes.set_ylim(-40, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power (dB, own peak)")
    axes.set_title("Spectrum of a 3 ns pulse (model fitted to the extracted core)")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/pulser")
    out = Path("doc/img")
    out.mkdir(parents=True, exist_ok=True)
    tuning(run, out)
    pulse(run, out)
    spectrum(run, out)


if __name__ == "__main__":
    main()
