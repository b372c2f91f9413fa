"""Mean, sigma and range of each figure over the mismatch samples of one bench run by signoff sim.

Usage: python3 sweeps/mismatch_summary.py BENCH_FOLDER, where BENCH_FOLDER holds a *_sample_N folder
for each sample with the figures in its command.log.
"""

import re
import statistics
import sys
from pathlib import Path


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            sys.exit(f"{log}: not a figure: {line[:60]}")
        found[match.group(1)] = float(match.group(2))
    if not found:
        sys.exit(f"{log}: no figures")
    return found


def main(folder):
    samples = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(samples) < 2:
        sys.exit(f"{folder}: {len(samples)} mismatch samples")
    rows = [figures(sample / "command.log") for sample in samples]
    names = list(rows[0])
    if any(list(row) != names for row in rows):
        sys.exit(f"{folder}: the samples print different figures")
    lines = [f"# {len(rows)} samples of {folder}", "# figure, mean, sigma, sigma %, min, max"]
    for name in names:
        values = [row[name] for row in rows]
        mean, spread = statistics.mean(values), statistics.stdev(values)
        lines.append(f"{name} {mean:.1f} {spread:.1f} {spread / mean * 100:.2f} {min(values):.1f} {max(values):.1f}")
    if len(names) == 2:
        lines.append(f"# correlation of {names[0]} and {names[1]}: "
                     f"{statistics.correlation([row[names[0]] for row in rows], [row[names[1]] for row in rows]):.3f}")
    lines.append("# sample " + " ".join(names))
    lines += [f"{sample.name.rsplit('_', 1)[1]} " + " ".join(f"{row[name]:.1f}" for name in names) for sample, row in zip(samples, rows)]
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
