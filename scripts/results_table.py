"""Writes doc/results.md, the table of every row's figures, from a sign-off run's values.csv."""

import csv
import datetime
import sys
import tomllib
from pathlib import Path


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
    if not values:
        return None
    if "min" in row and "max" not in row:
        return min(values, key=lambda item: item[1])
    if "max" in row and "min" not in row:
        return max(values, key=lambda item: item[1])
    return max(values, key=lambda item: abs(item[1] - (row["min"] + row["max"]) / 2))


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/pulser")
    measured = {}
    with open(run / "spec" / "values.csv") as table:
        for line in csv.DictReader(table):
            measured.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["netlist"]))
    stamp = datetime.datetime.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    lines = [
        "# Results",
        "",
        f"Written by scripts/results_table.py from the values of `signoff run signoff/pulser.toml` of {stamp}.",
        "Every bench runs on the extracted osc_core (Magic, capacitance only, with identical fingers merged into multiplied devices) and the other blocks on their schematics. The drawn osc_core is also signed off on its own (signoff/osc_core.toml). Rows without a value have no bench yet.",
        "",
        "| Row | Figure | Limit | Worst | Where | Typical |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows():
        values = [(where, value) for where, value, _ in measured.get(row["name"], [])]
        bad = worst(row, values)
        typical = ", ".join(f"{value:.4g} ({where.replace('tt ', '').replace('tt', 'tt')})" for where, value in values
                            if where.startswith("tt") and "sample" not in where)
        lines.append(f"| {row['name']} | {row.get('about', '')} | {limit(row)}"
                     f"{' (stretch)' if row.get('stretch') else ''} | {f'{bad[1]:.4g}' if bad else ''} | "
                     f"{bad[0] if bad else ''} | {typical} |")
    Path("doc/results.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
