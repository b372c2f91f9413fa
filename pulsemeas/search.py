"""Search bench: the fitted model with the logic in Icarus runs the whole 2 us search, then one pulse after READY."""

import os
import sys

from pulsemeas import model
from pulsemeas.circuit import ROOT, record
from pulsemeas.system import searched_pulse
from pulsemeas.waveform import command, column, logic_level, read_table

WINDOW = 125
TARGET = 3494
CHANNEL_HZ = 3494.4e6
CYCLE_NS = 16.0
RESET_END_NS = 40.5
SETTLE = 1e-9

# reset synchroniser, the first step with its 48-cycle sample, five more steps and a pass at code 0, the choice
# and the final sample
SEARCH_CYCLES = 3 + (8 + 48 + 2 + WINDOW + 5) + 6 * (8 + 16 + 2 + WINDOW + 5) + 1 + (8 + 16 + 2)
# READY to ON, the pulse and its decay
PULSE_NS = 40.0

LOGIC_OUTPUTS = [*(f"code{bit}" for bit in reversed(range(6))), "bias_en", "sample", "run", "div_en", "div_rst", "cnt_en",
                 "ready", "range_err"]


def stop_ns():
    return RESET_END_NS + SEARCH_CYCLES * CYCLE_NS + PULSE_NS


def levels(value, width):
    """Analog nodes for a constant bus, MSB first."""
    return ["vhi" if (value >> bit) & 1 else "0" for bit in reversed(range(width))]


def deck(header, parameters):
    window = [f"w{bit}" for bit in reversed(range(8))]
    target = [f"t{bit}" for bit in reversed(range(14))]
    nodes = ["vdd", "0", "iref", "on", "0", "bias_en", "sample", "run", "div_en", "div_rst", "cnt_en",
             *(f"code{bit}" for bit in range(6)), "outp", "outn", *(f"q{bit}" for bit in range(7))]
    return "\n".join([
        "* search: the model with the logic in Icarus, a 2 us search, then a pulse",
        f".include {header}",
        "VDD vdd 0 {vdd}",
        "VHI vhi 0 {vdd}",
        "Rref vdd iref 50k",
        "",
        "* REFCLK, and RESET_N from high so that every asynchronous reset sees an edge",
        "Vrefclk refclk 0 pulse(0 {vdd} 5n 0.5n 0.5n 7.5n 16n)",
        f"Vreset reset_n 0 pwl(0 {{vdd}} 2n {{vdd}} 2.5n 0 40n 0 {RESET_END_NS}n {{vdd}})",
        "Vresample resample 0 0",
        "",
        "* into the logic",
        "aclk [refclk reset_n resample] [d_refclk d_reset_n d_resample] to_logic",
        ".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p",
        f"awindow [{' '.join(levels(WINDOW, 8))}] [{' '.join(window)}] to_logic",
        f"atarget [{' '.join(levels(TARGET, 14))}] [{' '.join(target)}] to_logic",
        "aq [q6 q5 q4 q3 q2 q1 q0] [d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] to_logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{ROOT}/build/pulser_logic.vvp"]',
        f"alogic [d_refclk d_reset_n d_resample {' '.join(window)} {' '.join(target)} d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]",
        f"+ [{' '.join(f'd_{name}' for name in LOGIC_OUTPUTS)}] logic",
        "",
        "* a 3 ns pulse 20 ns after READY rises",
        "aready_late d_ready d_ready_late late",
        ".model late d_buffer rise_delay=20n fall_delay=20n input_load=1f",
        "aready_later d_ready_late d_ready_later_b later",
        ".model later d_inverter rise_delay=3n fall_delay=3n input_load=1f",
        "aon_pulse [d_ready_late d_ready_later_b] d_on one_shot",
        ".model one_shot d_and rise_delay=10p fall_delay=10p input_load=1f",
        "",
        "* out of the logic onto the model's pins",
        f"aout [{' '.join(f'd_{name}' for name in LOGIC_OUTPUTS)} d_on] [{' '.join(LOGIC_OUTPUTS)} on] from_logic",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=50p t_fall=50p",
        "",
        model.instance("pulser", nodes, parameters),
        f".tran 20p {stop_ns():.0f}n 0 10n",
        *record("search.txt", ["v(on)", "v(outp,outn)", "v(ready)", "v(range_err)", *(f"v(code{bit})" for bit in range(6))]),
    ])


def search_figures(table, vdd):
    """Code, frequency and error of the pulse that follows READY."""
    on_edge, _, code, measured = searched_pulse(table, vdd)
    return {
        "error_pct": abs(measured / CHANNEL_HZ - 1) * 100,
        "frequency_mhz": measured / 1e6,
        "code": code,
        "range_err": logic_level(column(table, "time"), column(table, "v(range_err)"), on_edge, vdd, "RANGE_ERR"),
        "ready_ns": on_edge * 1e9,
    }


def drift_figures(parameters):
    """Frequency drift at a held code, with the bias sampled again at the new condition, from the fit's
    supply and temperature steps at code 32."""
    return {"drift_pct_per_c": parameters["frequency_temperature"] * 100,
            "drift_pct_per_mv": parameters["frequency_supply"] * 100 / 1000}


def measure(folder, vdd):
    parameters = model.fit(folder)
    model.simulate(folder, "search", deck(os.environ["SIGNOFF_HEADER"], parameters))
    return {**search_figures(read_table(folder / "search.txt"), vdd), **drift_figures(parameters)}


def main():
    return command("search", measure)


if __name__ == "__main__":
    sys.exit(main())
