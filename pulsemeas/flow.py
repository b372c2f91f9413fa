"""Flow bench: the routed logic timed by OpenSTA at the kit's slow and fast corners, one at a time,
the detailed router's result, and the outputs that do not come straight from a flop. It reads what
`make flow` built in build/flow."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from pulsemeas.waveform import MeasureError, command

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
SDC = ROOT / "scripts/flow/constraints.sdc"
RUN = "sky130hd/pulser_logic/base"

SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)

# Cells of the routed netlist that hold state, and those that only pass a signal on (port and
# repair buffers, inverters, delay cells)
KIT = "sky130_fd_sc_hd__"
FLOP = re.compile(rf"^{KIT}(df|edf|sdf)\w*_\d+$")
PASSING = re.compile(rf"^{KIT}(buf|clkbuf|bufbuf|inv|clkinv|clkinvlp|dlygate\w*|dlymetal\w*|clkdlybuf\w*)_\d+$")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "HI", "LO", "COUT", "COUT_N", "SUM", "GCLK"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)(?:\s*\[\d+\])?"
DECLARATION = re.compile(rf"^\s*(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({IDENTIFIER})\s*;$")
INSTANCE = re.compile(rf"^\s*(\w+)\s+({IDENTIFIER})\s*\((.*)\)\s*;$", re.S)
CONNECTION = re.compile(rf"\.(\w+)\(\s*({IDENTIFIER})?\s*\)")
ASSIGN = re.compile(rf"^\s*assign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER})\s*;$")
CHECKS = re.compile(r"^== check_setup\n(.*?)^== end$", re.M | re.S)


def sta_script(liberty, netlist, parasitics):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design pulser_logic",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {parasitics}",
        'puts "== check_setup"',
        "check_setup -verbose",
        'puts "== end"',
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "report_checks -path_delay min_max -group_path_count 3 -digits 3",
        "",
    ])


def corner_slacks(report):
    """Worst setup and hold slack (ns) from one corner's OpenSTA report; anything unclean is an error."""
    checks = CHECKS.search(report)
    if checks is None:
        raise MeasureError("the report has no check_setup section")
    if checks.group(1).strip():
        raise MeasureError(f"check_setup found problems: {checks.group(1).strip().splitlines()[0]}")
    if re.search(r"^Error", report, re.M):
        raise MeasureError("OpenSTA reported an error")
    found = {}
    for kind, value in SLACK.findall(report):
        if kind in found:
            raise MeasureError(f"two worst {kind} slacks in one report")
        try:
            found[kind] = float(value)
        except ValueError:
            raise MeasureError(f"worst {kind} slack is not a number: {value}") from None
        if not math.isfinite(found[kind]):
            raise MeasureError(f"worst {kind} slack is {value}, so nothing was timed")
    if set(found) != {"max", "min"}:
        raise MeasureError("the report lacks a worst setup or hold slack")
    return {"setup": found["max"], "hold": found["min"]}


def worst_slacks(by_corner):
    """The smallest setup and hold slack over the corners, and the corner of each."""
    if not by_corner:
        raise MeasureError("no corner was timed")
    worst = {}
    for kind in ("setup", "hold"):
        corner = min(by_corner, key=lambda name: by_corner[name][kind])
        worst[kind] = (by_corner[corner][kind], corner)
    return worst


def route_violations(metrics_text, drc_report_text):
    """Markers left by the detailed router plus nets that break the antenna rule; the router's metrics
    and its DRC report must agree on the count."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"the routing metrics are not JSON: {error}") from None
    names = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    missing = [name for name in names if name not in metrics]
    if missing:
        raise MeasureError(f"the routing metrics lack {', '.join(missing)}")
    markers = sum(1 for line in drc_report_text.splitlines() if line.strip().startswith("violation type:"))
    if markers != metrics[names[0]]:
        raise MeasureError(f"the DRC report lists {markers} violations and the metrics {metrics[names[0]]}")
    return metrics[names[0]] + metrics[names[1]]


def net_name(text):
    return re.sub(r"\s+", "", text)


def read_netlist(text, top="pulser_logic"):
    """Output port bits, the driver (cell, instance, pin) of every net, and each instance's inputs,
    from a flat gate-level Verilog netlist as OpenROAD writes it."""
    found = re.search(rf"\bmodule\s+{top}\b.*?;(.*?)\bendmodule\b", text, re.S)
    if found is None:
        raise MeasureError(f"the netlist has no complete module {top}")
    outputs, drivers, inputs, aliases = [], {}, {}, {}
    for statement in found.group(1).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        statement += ";"
        if match := DECLARATION.match(statement):
            kind, high, low, name = match.groups()
            if kind == "output":
                if high is None:
                    outputs.append(net_name(name))
                else:
                    step = 1 if int(high) >= int(low) else -1
                    outputs += [f"{net_name(name)}[{bit}]" for bit in range(int(low), int(high) + step, step)]
        elif match := ASSIGN.match(statement):
            aliases[net_name(match[1])] = net_name(match[2])
        elif match := INSTANCE.match(statement):
            cell, instance, body = match[1], net_name(match[2]), match[3]
            if not cell.startswith(KIT):
                raise MeasureError(f"{instance} is a {cell}, which is not a kit cell")
            pins = CONNECTION.findall(body)
            if CONNECTION.sub("", body).replace(",", "").strip():
                raise MeasureError(f"unparsed connections of {instance}")
            inputs[instance] = {}
            for pin, net in pins:
                if not net:
                    continue
                if pin in OUTPUT_PINS:
                    if net_name(net) in drivers:
                        raise MeasureError(f"net {net_name(net)} has two drivers")
                    drivers[net_name(net)] = (cell, instance, pin)
                else:
                    inputs[instance][pin] = net_name(net)
        else:
            raise MeasureError(f"unparsed statement in the netlist: {statement[:60]}")
    if not outputs:
        raise MeasureError("the netlist declares no output")
    return outputs, drivers, inputs, aliases


def unflopped_outputs(text, top="pulser_logic", depth=8):
    """Output bits that are not the Q of a flop, through at most depth buffers, inverters and delay cells."""
    outputs, drivers, inputs, aliases = read_netlist(text, top)
    unflopped = []
    for output in outputs:
        net = output
        for _ in range(depth + 1):
            net = aliases.get(net, net)
            driver = drivers.get(net)
            if driver is None or not PASSING.match(driver[0]):
                break
            net = inputs[driver[1]].get("A")
            if net is None:
                break
        if driver is None or not FLOP.match(driver[0]) or driver[2] not in ("Q", "Q_N"):
            unflopped.append(output)
    return unflopped


def time_corner(name, liberty, results, folder):
    script = folder / f"sta_{name}.tcl"
    report = folder / f"sta_{name}.log"
    script.write_text(sta_script(liberty, results / "6_final.v", results / "6_final.spef"))
    with open(report, "w") as log:
        try:
            done = subprocess.run(["sta", "-no_init", "-exit", str(script)], stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise MeasureError(f"OpenSTA can't be started: {error}") from None
    if done.returncode != 0:
        raise MeasureError(f"OpenSTA failed at the {name} corner (exit {done.returncode}); see {report}")
    return corner_slacks(report.read_text(errors="replace"))


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def measure(folder, vdd, flow_folder=ROOT / "build/flow"):
    results = flow_folder / "results" / RUN
    for needed in (results / "6_final.v", results / "6_final.spef", *CORNERS.values()):
        read(needed)
    by_corner = {name: time_corner(name, liberty, results, folder) for name, liberty in CORNERS.items()}
    unflopped = unflopped_outputs(read(results / "6_final.v"))
    (folder / "unflopped_outputs.txt").write_text("".join(f"{name}\n" for name in unflopped))
    worst = worst_slacks(by_corner)
    figures = {"setup_slack_ns": worst["setup"][0], "hold_slack_ns": worst["hold"][0],
               "route_violations": route_violations(read(flow_folder / "logs" / RUN / "5_2_route.json"),
                                                    read(flow_folder / "reports" / RUN / "5_route_drc.rpt")),
               "unflopped_outputs": len(unflopped)}
    for name, slacks in by_corner.items():
        figures[f"setup_slack_{name}_ns"] = slacks["setup"]
        figures[f"hold_slack_{name}_ns"] = slacks["hold"]
    return figures


def main():
    return command("flow", measure)


if __name__ == "__main__":
    sys.exit(main())
