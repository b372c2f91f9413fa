"""Routed search and RESAMPLE phase sweep: a gate-level run of the routed logic with SDF timing at
the kit's slow and fast corners (benches/resample_phase.sv), judged here. The product's search must
end on the code that the stand-in ring's counts call for, with READY high and no unknown output.
Every flop's clock pulses must be at least the Liberty minimum width at that pin's slew, the clock
gate must pass no pulse narrower than the widest of those minimums, and each resample must be
served from the idle state."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pulsemeas.flow import CORNERS, RUN, SDC
from pulsemeas.waveform import MeasureError, command

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
STEP_PS = 250
PHASES = 16000 // STEP_PS
PERIOD_NS = 16.0
NARROW_NS = 2.0
# READY must fall within the SDC's bound on the RESAMPLE path (half a period, less the 30% output budget).
READY_FALL_NS = 0.5 * PERIOD_NS - 0.3 * PERIOD_NS
SAMPLE_NS = 48 * PERIOD_NS
READY_RISE_NS = 70 * PERIOD_NS

# the product's search, against a stand-in ring of 2900 + 21 x CODE MHz
WINDOW = 125
TARGET = 3494
RING_MHZ = (2900.0, 21.0)
COUNT_TOLERANCE = 1.0

NUMBER = r"-?\d+(?:\.\d+)?"
PHASE_LINE = re.compile(
    rf"^phase (\d+) ({NUMBER}) request ({NUMBER}) gate_closed ([01xz]) ready_falls (\d+) ({NUMBER}) "
    rf"ready_rises (\d+) ({NUMBER}) sample_rises (\d+) ({NUMBER}) sample_falls (\d+) ({NUMBER}) "
    rf"code (\d+) range_err ([01xz])$")
SEARCH_LINE = re.compile(rf"^search code (\d+) range_err ([01xz]) ready ([01xz]) at ({NUMBER})$")
NARROW_LINE = re.compile(rf"^narrow (\d+) (high|low) ({NUMBER}) ({NUMBER})$")
EDGES_LINE = re.compile(r"^edges (\d+) (\d+)$")
UNKNOWN_LINE = re.compile(rf"^unknown (\d+|outputs) ({NUMBER})$")
DONE_LINE = re.compile(r"^done (\d+)$")
EXPECTED_LINES = [
    re.compile(r"^SDF WARNING: \S+:\d+: TIMINGCHECK not supported\.$"),
    re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$"),
]


def search_codes(window=WINDOW, target=TARGET, ring_mhz=RING_MHZ, tolerance=COUNT_TOLERANCE):
    """Codes a search may keep: those whose count of /2 edges in the window is within the
    tolerance of the nearest one, since each count is an integer read once."""
    if window < 1 or target < 0:
        raise MeasureError(f"no search with WINDOW {window} and TARGET {target}")
    counts = [(ring_mhz[0] + ring_mhz[1] * code) * window * PERIOD_NS * 1e-3 / 2 for code in range(64)]
    if not counts[0] <= target <= counts[-1]:
        raise MeasureError(f"TARGET {target} lies outside the stand-in's counts {counts[0]:.0f} to {counts[-1]:.0f}")
    best = min(abs(count - target) for count in counts)
    return {code for code, count in enumerate(counts) if abs(count - target) <= best + tolerance}


def group_body(text, start):
    """Text between the first brace at or after start and its matching brace."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise MeasureError("unbalanced braces in the Liberty file")


def numbers(text, name):
    found = re.search(rf'{name}\s*\(\s*"([^"]*)"', text)
    if found is None:
        raise MeasureError(f"no {name} in a pulse-width table")
    return [float(value) for value in found.group(1).split(",")]


def pulse_width_tables(liberty, cell, pin):
    """Minimum high and low pulse width tables of a cell's clock pin, against its slew (ns)."""
    found = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', liberty)
    if found is None:
        raise MeasureError(f"{cell} is not in the Liberty file")
    body = group_body(liberty, found.end())
    found = re.search(rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)', body)
    if found is None:
        raise MeasureError(f"{cell} has no pin {pin}")
    body = group_body(body, found.end())
    for timing in re.finditer(r"\btiming\s*\(\s*\)", body):
        group = group_body(body, timing.end())
        if re.search(r'timing_type\s*:\s*"?min_pulse_width"?', group) is None:
            continue
        tables = {}
        for level, constraint in (("high", "rise_constraint"), ("low", "fall_constraint")):
            table = re.search(rf"\b{constraint}\s*\([^)]*\)", group)
            if table is None:
                raise MeasureError(f"{cell}/{pin} has no {constraint} for its pulse width")
            table_body = group_body(group, table.end())
            index, values = numbers(table_body, "index_1"), numbers(table_body, "values")
            if len(index) != len(values) or len(index) < 2:
                raise MeasureError(f"{cell}/{pin}: a {constraint} table of {len(index)} slews and {len(values)} values")
            tables[level] = (index, values)
        return tables
    raise MeasureError(f"{cell}/{pin} has no minimum pulse width")


def minimum_width(table, slew):
    index, values = table
    return float(np.interp(slew, index, values))


def read_pins(text):
    """Flop clock pins (instance, pin, cell, slew) and the clock gate's instance and input pins."""
    clocks, gate_pins, gate = [], [], None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "clock":
            try:
                clocks.append((fields[1], fields[2], fields[3], float(fields[4])))
            except ValueError:
                raise MeasureError(f"the slew of {fields[1]} is not a number: {fields[4]}") from None
        elif len(fields) == 3 and fields[0] == "gate" and gate in (None, fields[1]):
            gate = fields[1]
            gate_pins.append(fields[2])
        elif line.strip():
            raise MeasureError(f"unparsed line in the pin list: {line[:60]}")
    if not clocks or len(gate_pins) != 2:
        raise MeasureError("the pin list lacks the flops' clock pins or the clock gate's two inputs")
    return clocks, gate, gate_pins


def clock_minimums(liberty, clocks):
    """Each monitor's minimum high and low width; the gate's is the widest of the flops'."""
    minimums = {}
    for instance, pin, cell, slew in clocks:
        tables = pulse_width_tables(liberty, cell, pin)
        minimums[instance] = {level: minimum_width(tables[level], slew) for level in ("high", "low")}
    minimums["gate"] = {level: max(widths[level] for widths in minimums.values()) for level in ("high", "low")}
    for name, widths in minimums.items():
        if max(widths.values()) >= NARROW_NS:
            raise MeasureError(f"{name} needs {max(widths.values()):.3f} ns, which the monitors do not report")
    return minimums


def monitor_names(clocks):
    """Monitor numbers as the testbench reports them: one for each flop, then the clock gate."""
    return [instance for instance, _, _, _ in clocks] + ["gate"]


def monitor_include(clocks, gate, gate_pins):
    lines = [f"clock_monitor #(.ID({number})) monitor_{number} (.clock(dut.{instance}.{pin}));"
             for number, (instance, pin, _, _) in enumerate(clocks)]
    lines.append(f"clock_monitor #(.ID({len(clocks)})) monitor_gate "
                 f"(.clock(dut.{gate}.{gate_pins[0]} & dut.{gate}.{gate_pins[1]}));")
    return "\n".join(lines) + "\n"


def judge(log, names, minimums, codes):
    """Failed cases (the search and each phase) with their reasons, from one corner's run."""
    requests, reasons, edges = [], {}, {}
    search, search_ready, done = None, None, None
    reports = []

    def monitor(number):
        if number == "outputs":
            return number
        if int(number) >= len(names):
            raise MeasureError(f"a report from monitor {number}, of which there are {len(names)}")
        return names[int(number)]

    for line in log.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := PHASE_LINE.match(line):
            phase = int(match[1])
            requests.append((float(match[3]), phase))
            reasons[phase] = phase_reasons(match, search)
        elif match := NARROW_LINE.match(line):
            reports.append((monitor(match[1]), match[2], float(match[3]), float(match[4])))
        elif match := EDGES_LINE.match(line):
            edges[monitor(match[1])] = int(match[2])
        elif match := UNKNOWN_LINE.match(line):
            reports.append((monitor(match[1]), "unknown", 0.0, float(match[2])))
        elif match := SEARCH_LINE.match(line):
            search = (int(match[1]), match[2])
            search_ready = match[3]
        elif match := DONE_LINE.match(line):
            done = int(match[1])
        elif not any(pattern.match(line) for pattern in EXPECTED_LINES):
            raise MeasureError(f"unparsed line: {line[:80]}")
    if search is None:
        raise MeasureError("the power-up search did not finish")
    if done != PHASES or sorted(reasons) != list(range(PHASES)):
        raise MeasureError(f"{len(reasons)} phases where the sweep has {PHASES}")
    missing = [name for name in names if name not in edges]
    if missing:
        raise MeasureError(f"no edge count from {', '.join(missing[:3])}")
    idle = [name for name in names if edges[name] == 0]
    if idle:
        raise MeasureError(f"the clock of {', '.join(idle[:3])} never moved")
    reasons["search"] = []
    if search[0] not in codes:
        reasons["search"].append(f"code {search[0]} where {sorted(codes)} were due")
    if search[1] != "0":
        reasons["search"].append(f"RANGE_ERR {search[1]} after the search")
    if search_ready != "1":
        reasons["search"].append(f"READY {search_ready} after the search")
    for name, level, width, moment in reports:
        earlier = [phase for request, phase in requests if request <= moment]
        case = earlier[-1] if earlier else "search"
        if level == "unknown":
            reasons[case].append(f"{name} unknown at {moment:.3f} ns")
        elif width < minimums[name][level]:
            reasons[case].append(f"{name} {level} for {width:.3f} ns, at least {minimums[name][level]:.3f} ns")
    return {case: found for case, found in reasons.items() if found}


def phase_reasons(match, search):
    reasons = []
    gate_closed, falls, fell, rises, rose = match[4], int(match[5]), float(match[6]), int(match[7]), float(match[8])
    sample_rises, sample_rose, sample_falls, sample_fell = int(match[9]), float(match[10]), int(match[11]), float(match[12])
    if gate_closed != "1":
        reasons.append("the clock gate was open before the request")
    if falls != 1 or not 0 < fell <= READY_FALL_NS:
        reasons.append(f"READY fell {falls} times, the last {fell:.3f} ns after the request")
    if sample_rises != 1 or sample_falls != 1 or abs(sample_fell - sample_rose - SAMPLE_NS) > 1.0:
        reasons.append(f"SAMPLE rose {sample_rises} and fell {sample_falls} times, high for {sample_fell - sample_rose:.1f} ns")
    if rises != 1 or not sample_fell < rose <= READY_RISE_NS:
        reasons.append(f"READY rose {rises} times, the last {rose:.1f} ns after the request")
    if search is not None and (int(match[13]), match[14]) != search:
        reasons.append(f"code {match[13]} and range error {match[14]} after it, {search[0]} and {search[1]} before")
    return reasons


def run_corner(name, liberty_path, results, folder, codes):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SWEEP_LIBERTY=str(liberty_path), SWEEP_ODB=str(results / "6_final.odb"),
                       SWEEP_SDC=str(SDC), SWEEP_SPEF=str(results / "6_final.spef"),
                       SWEEP_NETLIST=str(folder / "pulser_logic.v"), SWEEP_SDF=str(folder / "written.sdf"),
                       SWEEP_PINS=str(folder / "pins.txt"))
    run(["openroad", "-no_init", "-exit", str(ROOT / "benches/resample_phase.tcl")], folder, "openroad.log", environment)

    # Icarus reads no empty typical value, and OpenSTA writes one for the voltage and temperature.
    sdf = [line for line in (folder / "written.sdf").read_text().splitlines()
           if not line.strip().startswith(("(VOLTAGE", "(TEMPERATURE"))]
    (folder / "pulser_logic.sdf").write_text("\n".join(sdf) + "\n")

    clocks, gate, gate_pins = read_pins((folder / "pins.txt").read_text())
    minimums = clock_minimums(liberty_path.read_text(), clocks)
    names = monitor_names(clocks)
    (folder / "resample_monitors.vh").write_text(monitor_include(clocks, gate, gate_pins))
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-s", "resample_phase", "-o", "sweep.vvp",
         f"-DSTEP_PS={STEP_PS}", f"-DWINDOW={WINDOW}", f"-DTARGET={TARGET}", '-DSDF_FILE="pulser_logic.sdf"', "-I", ".",
         str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"), "pulser_logic.v",
         str(ROOT / "benches/resample_phase.sv")], folder, "iverilog.log")
    run(["vvp", "-n", "sweep.vvp"], folder, "sweep.log")
    return judge((folder / "sweep.log").read_text(errors="replace"), names, minimums, codes)


def run(command, folder, log_name, environment=None):
    with open(folder / log_name, "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise MeasureError(f"{command[0]} can't be started: {error}") from None
    if done.returncode != 0:
        raise MeasureError(f"{command[0]} failed (exit {done.returncode}); see {folder / log_name}")


def measure(folder, vdd, flow_folder=ROOT / "build/flow"):
    results = flow_folder / "results" / RUN
    for needed in (results / "6_final.odb", results / "6_final.spef", *CORNERS.values()):
        if not needed.is_file():
            raise MeasureError(f"{needed}: no such file")
    codes = search_codes()
    failures, search_failures = 0, 0
    with open(folder / "resample_phase.txt", "w") as record:
        for name, liberty in CORNERS.items():
            failed = run_corner(name, liberty, results, folder / name, codes)
            search_failures += "search" in failed
            failures += len(failed) - ("search" in failed)
            for case, reasons in failed.items():
                record.write(f"{name} {case}: {'; '.join(reasons)}\n")
    return {"failures": failures, "phases": PHASES * len(CORNERS), "step_ns": STEP_PS / 1000,
            "search_failures": search_failures, "searches": len(CORNERS)}


def main():
    return command("resample_phase", measure)


if __name__ == "__main__":
    sys.exit(main())
