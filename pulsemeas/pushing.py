"""Figures of the pushing bench: pulses on held bias at nominal VDD, after a step up, after a step down, and back."""

import sys

from pulsemeas.waveform import MeasureError, average, column, crossings, edge_time, frequency, post

PULSES = ("wake", "nominal", "up", "down", "back")
SETTLE = 1e-9
BEFORE = (5e-9, 1e-9)
LEAST_STEP = 0.01


def pulse_levels(time, on, output, supply, held_p, vdd):
    """Frequency, mean supply and held VBP before ON for each pulse, in the bench's order."""
    rising = crossings(time, on, vdd / 2, +1)
    if len(rising) != len(PULSES):
        raise MeasureError(f"{len(rising)} pulses where the bench gives {len(PULSES)} ({', '.join(PULSES)})")
    levels = []
    for rise in rising:
        fall = edge_time(time, on, vdd / 2, -1, rise)
        start = rise + SETTLE
        if fall - start < 1e-9:
            raise MeasureError(f"the pulse at {rise * 1e9:.1f} ns is shorter than {(SETTLE + 1e-9) * 1e9:.0f} ns")
        held = average(time, held_p, rise - BEFORE[0], rise - BEFORE[1])
        levels.append((frequency(time, output, start, fall), average(time, supply, start, fall), held))
    return dict(zip(PULSES, levels))


def pushing_figures(table, vdd):
    time = column(table, "time")
    levels = pulse_levels(time, column(table, "v(on)"), column(table, "v(outp,outn)"), column(table, "v(vdd)"),
                          column(table, "v(xtop.vbp_h)", "v(vbp_h)"), vdd)
    f_nominal, v_nominal, held_nominal = levels["nominal"]

    figures = {"f_nominal_mhz": f_nominal / 1e6}
    worst = 0.0
    for name, sign in (("up", +1), ("down", -1)):
        f_step, v_step, held_step = levels[name]
        step = v_step - v_nominal
        if sign * step < LEAST_STEP:
            raise MeasureError(f"the supply moved by {step * 1e3:+.1f} mV for the {name} pulse")
        change = (f_step - f_nominal) / f_nominal
        figures[f"shift_{name}_pct"] = change * 100
        figures[f"step_{name}_mv"] = step * 1e3
        figures[f"vbp_follow_{name}_pct"] = (held_step - held_nominal) / step * 100
        worst = max(worst, abs(change / step) * 100)
    figures["pushing_pct_per_v"] = worst

    f_back, v_back, _ = levels["back"]
    if abs(v_back - v_nominal) > LEAST_STEP:
        raise MeasureError(f"the supply is {(v_back - v_nominal) * 1e3:+.1f} mV off nominal for the last pulse")
    figures["return_pct"] = (f_back - f_nominal) / f_nominal * 100
    return figures


def main():
    return post("pushing", "pushing.txt", pushing_figures)


if __name__ == "__main__":
    sys.exit(main())
