"""Writes doc/results.md and the results table of doc/datasheet.md from a sign-off run's values.csv.

Usage: python3 scripts/results_table.py RUN_FOLDER "name of the run"
"""

import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"
CORNER_BEGIN = "<!-- corner table: written by scripts/results_table.py -->"
CORNER_END = "<!-- end of corner table -->"
HOST_BEGIN = "<!-- host table: written by scripts/results_table.py -->"
HOST_END = "<!-- end of host table -->"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# the channel's tolerance, in percent
TOLERANCE = 1.0

# datasheet lines by corner: label, row, format
BY_CORNER = [
    ("Frequency error after a 2 us search, model (%)", "search_error", "{:.2f}"),
    ("Frequency error after a 32 ns search, transistors (%)", "system", "{:.2f}"),
    ("Frequency at code 0 (MHz)", "span_low", "{:.0f}"),
    ("Frequency at code 63 (MHz)", "span_high", "{:.0f}"),
    ("Largest step per code (%)", "step_max", "{:.2f}"),
    ("Smallest step per code (%)", "step_min", "{:.2f}"),
    ("Model against extracted core, worst code (%)", "model_agreement", "{:.2f}"),
    ("ON to 80% amplitude, code 0 / 63 (ns)", "start", "{:.2f}"),
    ("Release to below 10%, code 0 / 63 (ns)", "stop", "{:.2f}"),
    ("Swing into 100 fF per side, code 0 / 63 (Vpp)", "swing", "{:.2f}"),
    ("Correlation of DATA 0 and 1, code 0 / 63", "correlation", "{:.3f}"),
    ("Chirp within a pulse, code 0 / 32 / 63 (%)", "chirp", "{:.2f}"),
    ("Divider count error, code 0 / 63 (counts)", "divider_count", "{:.2f}"),
    ("Output during the search (mV)", "system_quiet", "{:.1f}"),
    ("Pulse after a resample from leaked hold (Vpp)", "leaked_hold_swing", "{:.2f}"),
    ("-10 dB bandwidth of a 3 ns pulse, model (MHz)", "bandwidth", "{:.0f}"),
    ("Code 0 at the crossing supply, 1.9 V slow and 1.7 V fast (MHz)", ("crossing_low_ss", "crossing_low_ff"), "{:.0f}"),
    ("Code 63 at the crossing supply, 1.9 V slow and 1.7 V fast (MHz)", ("crossing_high_ss", "crossing_high_ff"), "{:.0f}"),
    ("Standby, idle / between pulses / RESET_N held low / held reset after power-up (uW)",
     ("standby", "standby_burst", "standby_reset", "standby_powerup"), "{:.2f}"),
]

# what each bench simulates
SOURCES = {
    "tuning": "extracted core",
    "pulse": "extracted core",
    "system": "whole circuit, extracted core",
    "divider": "extracted core and divider",
    "standby": "transistors, logic as routed cells",
    "burst": "transistors, logic as routed cells",
    "powerup": "transistors, logic as routed cells",
    "search": "model fitted to the extracted core",
    "spectrum": "model fitted to the extracted core",
    "logic": "RTL around the model",
    "flow": "routed logic",
    "resample_phase": "routed logic with slow and fast SDF",
    "pushing": "extracted core",
    "crossing": "extracted core",
}
ROW_SOURCES = {"logic_reset": "RTL and routed cells in Icarus", "logic_reset_off": "RTL and routed cells in Icarus"}


def rows():
    found = []
    for name in ("signoff/pulser.limits.toml", "signoff/pulser.toml"):
        found += tomllib.loads(Path(name).read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def worst(row, values):
    """The (where, value) nearest its bound, or None."""
    if not values:
        return None
    if "min" in row and "max" not in row:
        return min(values, key=lambda item: item[1])
    if "max" in row and "min" not in row:
        return max(values, key=lambda item: item[1])
    return max(values, key=lambda item: abs(item[1] - (row["min"] + row["max"]) / 2))


def margin(row, value):
    """Distance of a value inside its bound, in percent of the bound, or in the row's unit for a bound of zero."""
    gaps = []
    if "max" in row:
        gaps.append((row["max"] - value, row["max"]))
    if "min" in row:
        gaps.append((value - row["min"], row["min"]))
    gap, bound = min(gaps)
    if bound == 0:
        return f"{gap:.3g}" + (f" {row['unit']}" if row.get("unit") else "")
    return f"{100 * gap / abs(bound):.1f}%"


def measured(run):
    found = {}
    with open(run / "spec" / "values.csv") as table:
        for line in csv.DictReader(table):
            try:
                value = float(line["value"])
            except ValueError:
                continue
            found.setdefault(line["row"], []).append((line["where"], value))
    return found


def table(run):
    values = measured(run)
    lines = [
        "| Row | Figure | Limit | Worst | Where | Margin | Typical (tt) | Source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows():
        found = values.get(row["name"], [])
        bad = worst(row, found)
        typical = ", ".join(f"{value:.4g}" + (f" ({where[3:]})" if where[3:] else "") for where, value in found
                            if where.split()[0] == "tt" and "sample" not in where)
        bench = row["figure"].split(".")[0]
        status = "" if bad is None else margin(row, bad[1])
        lines.append(f"| {row['name']}{' (stretch)' if row.get('stretch') else ''} | {row.get('about', '')} | "
                     f"{limit(row)} | {f'{bad[1]:.4g}' if bad else 'not run'} | {bad[0] if bad else ''} | "
                     f"{status} | {typical} | {ROW_SOURCES.get(row['name'], SOURCES.get(bench, ''))} |")
    return lines


def corner_table(run):
    values = measured(run)
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, row, style in BY_CORNER:
        cells = []
        names = row if isinstance(row, tuple) else (row,)
        for corner in CORNERS:
            found = [value for name in names for where, value in values.get(name, [])
                     if where.split()[0] == corner and "sample" not in where]
            cells.append(" / ".join(style.format(value) for value in found) if found else "")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def printed(run, bench, corner):
    """Every figure that a bench printed at a corner (all its runs there but mismatch samples), by name."""
    found = {}
    for folder in sorted((run / "spec" / bench).glob(f"{corner}*")):
        if folder.name != corner and not folder.name.startswith(corner + "_code_") or "_sample_" in folder.name:
            continue
        for log in ("command.log", "post.log"):
            path = folder / log
            if not path.exists():
                continue
            for line in path.read_text().splitlines():
                name, equals, value = line.partition(" = ")
                if equals:
                    found.setdefault(name.strip(), []).append(float(value))
    return found


def host_table(run):
    """Drift at a held code and what it allows before a new search, the pushing on held bias, and the
    resample and DATA figures, by corner."""
    values = measured(run)
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    cells = {label: [] for label in ("drift_c", "drift_mv", "allow_c", "allow_mv", "pushing", "resample", "data")}
    for corner in CORNERS:
        search = printed(run, "search", corner)
        pulse = printed(run, "pulse", corner)
        pushing = [value for where, value in values.get("pushing", []) if where == corner]
        if not search.get("drift_pct_per_c") or not search.get("error_pct") or not pulse.get("resample_nj"):
            sys.exit(f"the search or pulse bench printed no drift, error or resample figure at {corner}")
        if not pushing:
            sys.exit(f"no pushing figure at {corner}")
        drift_c, drift_mv = search["drift_pct_per_c"][0], search["drift_pct_per_mv"][0]
        room = TOLERANCE - search["error_pct"][0]
        cells["drift_c"].append(f"{drift_c:+.3f}")
        cells["drift_mv"].append(f"{drift_mv:+.3f}")
        cells["allow_c"].append(f"{room / abs(drift_c):.0f}")
        cells["allow_mv"].append(f"{room / abs(drift_mv):.0f}")
        cells["pushing"].append(" / ".join(f"{value:.1f}" for value in pushing))
        cells["resample"].append(" / ".join(f"{value:.2f}" for value in pulse["resample_nj"]))
        cells["data"].append(" / ".join(f"{value:+.2f}" for value in pulse["data_shift_pct"]))
    labels = [
        ("drift_c", "Drift at a held code with temperature, bias sampled again (%/C)"),
        ("drift_mv", "Drift at a held code with supply, bias sampled again (%/mV)"),
        ("allow_c", "Temperature change before a new search is needed (C)"),
        ("allow_mv", "Supply change before a new search is needed (mV)"),
        ("pushing", "Pushing on held bias, supply stepped after the sample (%/V)"),
        ("resample", "Energy of a resample, code 0 / 32 / 63 (nJ)"),
        ("data", "DATA 1 pulse against the DATA 0 pulse before it, code 0 / 32 / 63 (%)"),
    ]
    for key, label in labels:
        lines.append(f"| {label} | " + " | ".join(cells[key]) + " |")
    return lines


def replace_block(text, begin, end, lines):
    if begin not in text or end not in text:
        sys.exit(f"doc/datasheet.md has no '{begin}' marker pair")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, name = Path(sys.argv[1]), sys.argv[2]
    lines = table(run)
    Path("doc/results.md").write_text("\n".join([
        "# Results",
        "",
        f"Written by scripts/results_table.py from the values of {name}. A negative margin is a missed row; "
        "signoff/pending gives its reason. The other blocks run on their schematics wherever the core is extracted.",
        "",
        *lines,
    ]) + "\n")

    datasheet = Path("doc/datasheet.md")
    text = replace_block(datasheet.read_text(), BEGIN, END, lines)
    text = replace_block(text, CORNER_BEGIN, CORNER_END, corner_table(run))
    datasheet.write_text(replace_block(text, HOST_BEGIN, HOST_END, host_table(run)))


if __name__ == "__main__":
    main()
