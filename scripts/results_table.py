"""Writes doc/results.md and the results table of doc/datasheet.md from a sign-off run's values.csv.

Usage: python3 scripts/results_table.py RUN_FOLDER "name of the run"
"""

import csv
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"

# what each bench simulates
SOURCES = {
    "tuning": "extracted core",
    "pulse": "extracted core",
    "system": "whole circuit, extracted core",
    "divider": "extracted core and divider",
    "standby": "transistors, logic as routed cells",
    "search": "model fitted to the extracted core",
    "spectrum": "model fitted to the extracted core",
    "logic": "RTL around the model",
    "flow": "routed logic",
}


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
                     f"{status} | {typical} | {SOURCES.get(bench, '')} |")
    return lines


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
    text = datasheet.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("doc/datasheet.md has no results table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    datasheet.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    main()
