"""Logic bench: the search logic in Icarus around the fitted model, search by search, and the reset test."""

import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pulsemeas import model, tuning
from pulsemeas.vcd import edges, read_vcd, value_at
from pulsemeas.waveform import MeasureError, command, read_table

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 16.0
CODES = 64
COUNT_TOLERANCE = 3.0
READY_DELAY_NS = 2.0
LONG_SAMPLE_CYCLES = 48
RESET_CYCLES = 3
SLOT_MARGIN_CYCLES = 20
SEED = 7


@dataclass
class Case:
    label: str
    window: int
    target: int
    reset_again: float = 0.0          # cycles after release at which RESET_N is pulsed once more
    resample_at: list = field(default_factory=list)   # cycles after release
    clock_stop: tuple = ()            # (cycles after release, cycles, level)
    start_ns: float = 0.0
    release_ns: float = 0.0
    end_ns: float = 0.0


def window_cycles(window):
    return max(int(window), 1)


def search_cycles(window):
    """Most REFCLK cycles from the release of RESET_N to READY: six steps, a pass at code 0 and the last sample."""
    cycles = window_cycles(window)
    first_step = 8 + LONG_SAMPLE_CYCLES + 1 + 1 + cycles + 4 + 1
    later_step = 8 + 16 + 1 + 1 + cycles + 4 + 1
    return 2 + first_step + 6 * later_step + 1 + 8 + 16 + 1 + 1 + 1


def ideal_counts(frequencies, window):
    """Divide-by-two edges in the window at each code."""
    return np.asarray(frequencies, dtype=float) * window_cycles(window) * PERIOD_NS * 1e-9 / 2


def expected(frequencies, window, target, tolerance=COUNT_TOLERANCE):
    """Codes the search may keep, and the RANGE_ERR values it may raise.

    The nearer of the two codes that bracket TARGET is kept. A code whose count lies within
    the tolerance of the best one is accepted too, since each count is an integer read once.
    """
    counts = ideal_counts(frequencies, window)
    if len(counts) != CODES:
        raise MeasureError(f"{len(counts)} frequencies where there are {CODES} codes")
    if np.any(np.diff(counts) <= 0):
        raise MeasureError("the model's frequency does not rise at every code")
    distance = np.abs(counts - target)
    best = float(np.min(distance))
    codes = {int(code) for code in np.nonzero(distance <= best + tolerance)[0]}
    range_err = set()
    if target < counts[0] + tolerance or target > counts[-1] - tolerance:
        range_err.add(1)
    if counts[0] - tolerance <= target <= counts[-1] + tolerance:
        range_err.add(0)
    return codes, range_err


def between(counts, code, share):
    """A target a share of the way from a code's count to the next code's."""
    return int(round(counts[code] + share * (counts[code + 1] - counts[code])))


def search_cases(frequencies):
    cases = []
    generator = random.Random(SEED)

    # the product's own search
    cases.append(Case("channel", 125, 3494))

    # long windows across the range, nearer code below and above
    counts = ideal_counts(frequencies, 125)
    for number, code in enumerate([2, 17, 31, 46, 60]):
        cases.append(Case(f"window 125 near code {code}", 125, between(counts, code, 0.25 if number % 2 else 0.75)))
    counts = ideal_counts(frequencies, 255)
    cases.append(Case("window 255 low", 255, between(counts, 9, 0.3)))
    cases.append(Case("window 255 high", 255, between(counts, 53, 0.7)))

    # short windows, where one count spans several codes
    for window in (0, 1, 2):
        counts = ideal_counts(frequencies, window)
        for share in (0.1, 0.5, 0.9):
            cases.append(Case(f"window {window}", window, int(round(counts[0] + share * (counts[-1] - counts[0])))))

    # targets out of reach
    for window in (2, 40):
        counts = ideal_counts(frequencies, window)
        cases.append(Case(f"below code 0, window {window}", window, int(counts[0] * 0.9)))
        cases.append(Case(f"above code 63, window {window}", window, int(counts[-1] * 1.1)))

    # counts whose residue after the last wrap of Q6 lies below 64, above 64, and across a wrap
    for window in (40, 72, 100):
        counts = ideal_counts(frequencies, window)
        residues = np.mod(counts, 128)
        low = [code for code in range(CODES - 1) if residues[code] < 56 and residues[code + 1] < 60]
        high = [code for code in range(CODES - 1) if 68 < residues[code] < 120 and 72 < residues[code + 1] < 124]
        wrap = [code for code in range(CODES - 1) if residues[code] > 100 and residues[code + 1] < 28]
        for kind, found in (("below 64", low), ("above 64", high), ("across a wrap", wrap)):
            if found:
                code = found[len(found) // 2]
                share = 0.2 if len(cases) % 2 else 0.8
                cases.append(Case(f"residue {kind}, window {window}", window, between(counts, code, share)))

    # resets, resamples and stopped clocks
    counts = ideal_counts(frequencies, 16)
    cases.append(Case("RESET_N pulsed mid-search", 16, between(counts, 40, 0.3), reset_again=150))
    cases.append(Case("RESAMPLE during a search", 16, between(counts, 22, 0.7), resample_at=[120]))
    late = search_cycles(16) + 10
    cases.append(Case("RESAMPLE during a resample", 16, between(counts, 35, 0.3), resample_at=[late, late + 30]))
    cases.append(Case("RESAMPLE with REFCLK stopped low", 16, between(counts, 12, 0.6), resample_at=[late + 10],
                      clock_stop=(late, 40, 0)))
    cases.append(Case("RESAMPLE with REFCLK stopped high", 16, between(counts, 50, 0.4), resample_at=[late + 10],
                      clock_stop=(late, 40, 1)))
    cases.append(Case("RESAMPLE after READY", 16, between(counts, 27, 0.5), resample_at=[late]))

    # the rest across the range with windows of 8 to 48 cycles
    while len(cases) < CODES + 8:
        window = generator.choice([8, 12, 16, 24, 32, 48])
        counts = ideal_counts(frequencies, window)
        code = generator.randrange(CODES - 1)
        cases.append(Case(f"window {window} near code {code}", window, between(counts, code, generator.choice([0.2, 0.8]))))
    return cases


def served_cycles():
    """REFCLK cycles from a request to READY when the logic is idle: synchroniser, warm-up, long sample, release."""
    return 3 + 8 + LONG_SAMPLE_CYCLES + 3


def slot_cycles(case):
    """Cycles from the release of RESET_N to the end of a case's slot."""
    if case.reset_again:
        busy = case.reset_again + RESET_CYCLES + search_cycles(case.window)
    elif case.resample_at and min(case.resample_at) < search_cycles(case.window):
        busy = search_cycles(case.window) + served_cycles()
    elif case.resample_at:
        busy = max(case.resample_at) + len(case.resample_at) * served_cycles()
        if case.clock_stop:
            busy += case.clock_stop[1]
    else:
        busy = search_cycles(case.window)
    return busy + SLOT_MARGIN_CYCLES


def schedule(cases):
    """Places each case in a time slot of its own, in ns, and returns the end of the last."""
    moment = 20.0
    for case in cases:
        case.start_ns = moment
        case.release_ns = moment + RESET_CYCLES * PERIOD_NS
        case.end_ns = case.release_ns + slot_cycles(case) * PERIOD_NS
        moment = case.end_ns
    return moment


def stimulus(cases, stop_ns):
    """Rows of the d_source file: REFCLK, RESET_N, RESAMPLE, WINDOW[7:0] and TARGET[13:0]."""
    rows = {}

    def put(moment, name, value):
        rows.setdefault(round(moment, 3), {})[name] = value

    # REFCLK rises at 16k + 4 ns, so that no case event shares an edge
    stops = []
    for case in cases:
        if case.clock_stop:
            begin, length, level = case.clock_stop
            # a stop high starts after a rising edge, a stop low after a falling one
            start = case.release_ns + begin * PERIOD_NS + (PERIOD_NS / 2 if level else 0.0)
            stops.append((start, start + length * PERIOD_NS, level))
    level, moment = 0, 4.0
    put(0.0, "refclk", 0)
    while moment < stop_ns:
        held = [stop for stop in stops if stop[0] <= moment < stop[1]]
        if held:
            if level != held[0][2]:
                raise MeasureError("a clock stop does not start on its own level")
        else:
            level ^= 1
            put(moment, "refclk", level)
        moment += PERIOD_NS / 2

    for case in cases:
        put(case.start_ns, "reset_n", 0)
        put(case.start_ns, "window", case.window)
        put(case.start_ns, "target", case.target)
        put(case.release_ns, "reset_n", 1)
        if case.reset_again:
            moment = case.release_ns + case.reset_again * PERIOD_NS + 5
            put(moment, "reset_n", 0)
            put(moment + RESET_CYCLES * PERIOD_NS, "reset_n", 1)
        for cycles in case.resample_at:
            moment = case.release_ns + cycles * PERIOD_NS + 2
            put(moment, "resample", 1)
            put(moment + 3 * PERIOD_NS, "resample", 0)

    # RESET_N starts high, so that the first case's reset is an edge the logic sees
    put(0.0, "reset_n", 1)
    state = {"refclk": 0, "reset_n": 1, "resample": 0, "window": 0, "target": 0}
    lines = ["* time refclk reset_n resample window[7:0] target[13:0]"]
    for moment in sorted(rows):
        state.update(rows[moment])
        bits = [state["refclk"], state["reset_n"], state["resample"]]
        bits += [(state["window"] >> bit) & 1 for bit in range(7, -1, -1)]
        bits += [(state["target"] >> bit) & 1 for bit in range(13, -1, -1)]
        lines.append(f"{moment:.3f}ns " + " ".join(f"{bit}s" for bit in bits))
    return "\n".join(lines) + "\n"


LOGIC_INPUTS = ["d_refclk", "d_reset_n", "d_resample", *(f"d_w{bit}" for bit in range(7, -1, -1)),
                *(f"d_t{bit}" for bit in range(13, -1, -1)), *(f"d_q{bit}" for bit in range(6, -1, -1))]
LOGIC_OUTPUTS = [*(f"d_code{bit}" for bit in range(5, -1, -1)), "d_bias_en", "d_sample", "d_run", "d_div_en",
                 "d_div_rst", "d_cnt_en", "d_ready", "d_range_err"]
MODEL_NODES = ["vdd", "0", "iref", "on", "data", "bias_en", "sample", "run", "div_en", "div_rst", "cnt_en",
               *(f"code{bit}" for bit in range(6)), "outp", "outn", *(f"q{bit}" for bit in range(7))]
DUMPED = ["d_ready", "d_range_err", "d_sample", *(f"d_code{bit}" for bit in range(6))]


def deck(header, parameters, stop_ns):
    analog_outputs = [name[2:] for name in LOGIC_OUTPUTS[:-2]] + ["ready", "range_err"]
    return "\n".join([
        "* logic: search logic in Icarus around the fitted model",
        f".include {header}",
        "VDD vdd 0 {vdd}",
        "Von on 0 0",
        "Vdata data 0 0",
        "Riref iref 0 100k",
        "",
        "* pins from the host",
        "astimulus [" + " ".join(LOGIC_INPUTS[:25]) + "] host",
        '.model host d_source input_file="stimulus.txt"',
        "",
        "* search logic",
        "alogic [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(LOGIC_OUTPUTS) + "] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{ROOT}/build/pulser_logic.vvp"]',
        "aout [" + " ".join(LOGIC_OUTPUTS) + "] [" + " ".join(analog_outputs) + "] to_model",
        ".model to_model dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p",
        "aq [" + " ".join(f"q{bit}" for bit in range(6, -1, -1)) + "] [" + " ".join(LOGIC_INPUTS[25:]) + "] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p",
        "",
        "* ring, DAC and divider",
        model.instance("xmodel", MODEL_NODES, parameters),
        "",
        # the Q outputs are algebraic in the count, so only the step limit keeps a Q6 edge from being skipped
        f".tran 1n {stop_ns:.0f}n 0 2n",
        ".control",
        "set num_threads=1",
        "run",
        "eprvcd " + " ".join(DUMPED) + " > logic.vcd",
        ".endc",
        ".end",
        "",
    ])


def code_at(changes, moment):
    value = 0
    for bit in range(6):
        level = value_at(changes[f"d_code{bit}"], moment)
        if level not in "01":
            return None
        value |= int(level) << bit
    return value


def sample_pulses(changes, start, stop):
    """(rise, fall) of each SAMPLE pulse that starts in [start, stop)."""
    rises = edges(changes["d_sample"], True, start, stop)
    falls = edges(changes["d_sample"], False, start, float("inf"))
    pulses = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        pulses.append((rise, after[0] if after else float("inf")))
    return pulses


def check_case(case, changes, frequencies):
    """Failures of one case, as text."""
    failures = []
    start, stop = case.release_ns * 1e-9, case.end_ns * 1e-9
    ready = changes["d_ready"]
    codes, range_errs = expected(frequencies, case.window, case.target)

    if value_at(ready, start) != "0":
        failures.append("READY is not low after reset")
    rises = edges(ready, True, start, stop)
    wanted = 1 + (1 if case.resample_at and min(case.resample_at) >= search_cycles(case.window) else 0)
    if len(rises) != wanted:
        failures.append(f"READY rose {len(rises)} times where {wanted} were due")
        return failures
    searched = rises[0] + 1e-9
    code = code_at(changes, searched)
    if code not in codes:
        failures.append(f"kept code {code} where {sorted(codes)} were due")
    range_err = value_at(changes["d_range_err"], searched)
    if range_err not in "01" or int(range_err) not in range_errs:
        failures.append(f"RANGE_ERR {range_err} where {sorted(range_errs)} were due")
    if value_at(ready, stop - 1e-9) != "1":
        failures.append("READY is not high at the end of the case")

    for cycles in case.resample_at:
        request = (case.release_ns + cycles * PERIOD_NS + 2) * 1e-9
        if request > rises[0] and value_at(ready, request) == "1":
            falls = edges(ready, False, request, stop)
            if not falls or falls[0] - request > READY_DELAY_NS * 1e-9:
                failures.append(f"READY did not fall within {READY_DELAY_NS} ns of RESAMPLE")
    if case.resample_at:
        first = (case.release_ns + min(case.resample_at) * PERIOD_NS) * 1e-9
        long_samples = [pulse for pulse in sample_pulses(changes, first, rises[-1])
                        if pulse[1] - pulse[0] > (LONG_SAMPLE_CYCLES - 1) * PERIOD_NS * 1e-9 and pulse[1] < rises[-1]]
        if len(long_samples) != len(case.resample_at):
            failures.append(f"{len(long_samples)} long samples after RESAMPLE where {len(case.resample_at)} were due")
        if code_at(changes, rises[-1] + 1e-9) != code:
            failures.append("the code changed in a resample")
    if case.clock_stop:
        begin, length, _ = case.clock_stop
        halted = (case.release_ns + begin * PERIOD_NS) * 1e-9
        if sample_pulses(changes, halted, halted + length * PERIOD_NS * 1e-9):
            failures.append("SAMPLE rose while REFCLK was stopped")
    return failures


def model_frequencies(folder, header, parameters, vdd):
    """The fitted model's frequency at every code, measured as the tuning bench measures it."""
    model.simulate(folder, "tuning_model", tuning.model_deck(header, parameters))
    return tuning.code_frequencies(read_table(folder / "tuning_model.txt"), vdd, tuning.MODEL)


def reset_results(log):
    """Unknown outputs after reset, and analog-side outputs seen high while RESET_N was held, from one reset test log."""
    found = {}
    for name in ("reset_unknowns", "reset_outputs_on"):
        values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"the reset test printed {len(values)} values of {name}")
        found[name] = int(values[0])
    return found


def reset_test(folder):
    """The reset test in Icarus, for the RTL and for the routed cells, summed."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    builds = {
        "rtl": [str(ROOT / "rtl/search.sv"), str(ROOT / "rtl/pulser_logic.sv")],
        "cells": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v"),
                  str(ROOT / "build/flow/pulser_logic_gates.v")],
    }
    total = {"reset_unknowns": 0, "reset_outputs_on": 0}
    for name, sources in builds.items():
        binary = folder / f"reset_{name}.vvp"
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources, str(ROOT / "tests/rtl/reset_tb.sv")],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed on the reset test ({name}): {compiled.stderr.strip()[:300]}")
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
        (folder / f"reset_{name}.log").write_text(ran.stdout + ran.stderr)
        if ran.returncode != 0:
            raise MeasureError(f"the reset test ({name}) failed; see {folder}/reset_{name}.log")
        for figure, value in reset_results(ran.stdout).items():
            total[figure] += value
    return total


def measure(folder, vdd):
    header = os.environ["SIGNOFF_HEADER"]
    parameters = model.fit(folder)
    frequencies = model_frequencies(folder, header, parameters, vdd)
    cases = search_cases(frequencies)
    stop_ns = schedule(cases)
    (folder / "stimulus.txt").write_text(stimulus(cases, stop_ns))
    model.simulate(folder, "logic", deck(header, parameters, stop_ns))
    changes = read_vcd(folder / "logic.vcd")
    failures = 0
    with open(folder / "cases.txt", "w") as report:
        for number, case in enumerate(cases):
            found = check_case(case, changes, frequencies)
            failures += bool(found)
            report.write(f"{number:3d} {case.label}: window {case.window}, target {case.target}: "
                         + ("; ".join(found) if found else "pass") + "\n")
    return {"failures": failures, "cases": len(cases), **reset_test(folder)}


def main():
    return command("logic", measure)


if __name__ == "__main__":
    sys.exit(main())
