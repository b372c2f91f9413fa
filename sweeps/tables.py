"""Markdown tables of the sweep results, for the design notes."""

import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def rows(path):
    return [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]


def candidate_table(folder, kind, value):
    results = {corner: {row[0]: row[1:] for row in rows(folder / f"candidate_{kind}_{value}_{corner}.txt")} for corner in CORNERS}
    currents = list(results["tt"])
    lines = [f"Candidate {kind} {value}: ring MHz / output Vpp", "", "| Tail current | " + " | ".join(CORNERS) + " |",
             "|---" * (len(CORNERS) + 1) + "|"]
    for current in currents:
        cells = []
        for corner in CORNERS:
            values = results[corner].get(current, [])
            cells.append(f"{float(values[0]):.0f} / {float(values[1]):.2f}" if len(values) == 2 else "none")
        lines.append(f"| {current} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def code_table(folder):
    lines = ["Code sweep, extracted core: pulse MHz / count against pulse % / output Vpp", "", "| Code | " + " | ".join(CORNERS) + " |",
             "|---" * (len(CORNERS) + 1) + "|"]
    results = {corner: {row[0]: row[1:] for row in rows(folder / f"code_{corner}_extracted.txt")} for corner in CORNERS}
    for code in results["tt"]:
        cells = [f"{float(v[0]):.0f} / {float(v[2]):+.2f} / {float(v[3]):.2f}" for v in (results[corner][code] for corner in CORNERS)]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(folder):
    folder = Path(folder)
    parts = [candidate_table(folder, kind, value) for kind, value in
             (("ratio", "0.6"), ("ratio", "0.75"), ("ratio", "0.9"), ("swing", "0.33"))]
    parts.append(code_table(folder))
    text = "\n\n".join(parts) + "\n"
    (folder / "tables.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main(sys.argv[1])
