"""Waveform measurements on ngspice transient data."""

import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import integrate


class MeasureError(Exception):
    """A figure that can't be taken from the data given."""


def read_table(path, scale="time"):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: the header does not start with '{scale}': {lines[0][:60]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, *names):
    """The first of the names that the table holds."""
    for name in names:
        if name.lower() in table:
            return table[name.lower()]
    raise MeasureError(f"none of {', '.join(names)} in the data (it has {', '.join(sorted(table))})")


def crossings(time, value, level=0.0, direction=0):
    """Interpolated times at which value crosses level; direction +1 rising, -1 falling, 0 both."""
    shifted = np.asarray(value, dtype=float) - level
    sign = np.sign(shifted)
    # a sample exactly on the level belongs to the side it came from
    last_signed = np.maximum.accumulate(np.where(sign != 0, np.arange(len(sign)), 0))
    sign = sign[last_signed]
    change = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    if direction > 0:
        change = change[sign[change + 1] > 0]
    elif direction < 0:
        change = change[sign[change + 1] < 0]
    before, after = shifted[change], shifted[change + 1]
    return time[change] + (time[change + 1] - time[change]) * before / (before - after)


def edge_time(time, value, level, direction, after=0.0):
    """The first crossing of level in the given direction at or after a time."""
    found = [moment for moment in crossings(time, value, level, direction) if moment >= after]
    if not found:
        kind = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {kind} crossing of {level:g} after {after * 1e9:.3f} ns")
    return found[0]


def frequency(time, value, start, stop, minimum_cycles=3):
    """Frequency from the zero crossings between two times, in Hz."""
    inside = (time >= start) & (time <= stop)
    found = crossings(time[inside], value[inside])
    if len(found) < 2 * minimum_cycles + 1:
        raise MeasureError(f"{len(found)} zero crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           f"fewer than {2 * minimum_cycles + 1}")
    return (len(found) - 1) / (2.0 * (found[-1] - found[0]))


def fitted_frequency(time, value, start, stop, minimum_cycles=2):
    """Frequency from a least-squares line through the zero crossings between two times, in Hz.

    Every crossing counts, so the figure is less sensitive to the step of the record than one
    taken from the first and the last crossing alone.
    """
    inside = (time >= start) & (time <= stop)
    found = crossings(time[inside], value[inside])
    if len(found) < 2 * minimum_cycles + 1:
        raise MeasureError(f"{len(found)} zero crossings between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           f"fewer than {2 * minimum_cycles + 1}")
    half_period = np.polyfit(np.arange(len(found)), found, 1)[0]
    return 1.0 / (2.0 * half_period)


def drift_in_pulse(time, value, on_edge, off_edge, settle=1e-9, window=1e-9):
    """Frequency of the last window of a pulse against the window that starts settle after ON, in percent.

    A pulse that speeds up as it runs reads positive.
    """
    early = fitted_frequency(time, value, on_edge + settle, on_edge + settle + window)
    late = fitted_frequency(time, value, off_edge - window, off_edge)
    return (late / early - 1) * 100


def half_cycle_peaks(time, value, start, stop):
    """Time and value of the largest excursion in each whole half-cycle between two times.

    A half-cycle runs from one zero crossing to the next, so a level that never crosses zero
    (a static step) gives no peak at all.
    """
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    found = crossings(t, v)
    peaks = []
    for left, right in zip(found[:-1], found[1:]):
        part = (t > left) & (t < right)
        if not np.any(part):
            continue
        index = np.argmax(np.abs(v[part]))
        peaks.append((t[part][index], v[part][index]))
    return peaks


def final_amplitude(peaks, on_edge, off_edge, settle=1.5e-9):
    """Median peak magnitude of the half-cycles that end the pulse, from settle after ON to release."""
    late = [abs(value) for moment, value in peaks if on_edge + settle <= moment <= off_edge]
    if len(late) < 4:
        raise MeasureError(f"{len(late)} half-cycle peaks in the settled part of the pulse, fewer than 4")
    return float(np.median(late))


def start_time(peaks, on_edge, amplitude, share=0.8):
    """From the ON edge to the first half-cycle peak at share of the final amplitude."""
    for moment, value in peaks:
        if moment >= on_edge and abs(value) >= share * amplitude:
            return moment - on_edge
    raise MeasureError(f"no half-cycle peak reached {share:.0%} of the amplitude")


def stop_time(time, value, off_edge, amplitude, share=0.1):
    """From release to the last time that |value|, static level included, exceeds share of the amplitude.

    The record must go on at least 1 ns past that time, so an output that is still high at the
    end of the data can't pass.
    """
    after = time >= off_edge
    t, v = time[after], np.abs(value[after])
    if len(t) < 2:
        raise MeasureError("no data after release")
    above = np.nonzero(v > share * amplitude)[0]
    if len(above) == 0:
        return 0.0
    last = above[-1]
    if last == len(t) - 1 or t[-1] - t[last] < 1e-9:
        raise MeasureError(f"the output is still above {share:.0%} of the amplitude within 1 ns of the end of the data")
    # interpolate the crossing below the threshold
    level = share * amplitude
    moment = t[last] + (t[last + 1] - t[last]) * (v[last] - level) / (v[last] - v[last + 1])
    return moment - off_edge


def correlation(time_a, value_a, time_b, value_b, span, points=4000):
    """Normalised correlation of two pulses, each given from its own ON edge, over span seconds."""
    grid = np.linspace(0.0, span, points)
    if time_a[-1] < span or time_b[-1] < span:
        raise MeasureError("a pulse record is shorter than the correlation span")
    a = np.interp(grid, time_a, value_a)
    b = np.interp(grid, time_b, value_b)
    norm = math.sqrt(float(np.dot(a, a)) * float(np.dot(b, b)))
    if norm == 0.0:
        raise MeasureError("a pulse is zero everywhere")
    return float(np.dot(a, b)) / norm


def energy(time, power, start, stop):
    """Integral of power between two times, in joules."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(integrate.trapezoid(np.interp(grid, time, power), grid))


def average(time, value, start, stop):
    """Time average of a value between two times."""
    return energy(time, value, start, stop) / (stop - start)


def figure_line(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return f"{name} = {value:.6g}"




def logic_level(time, value, moment, vdd, name):
    """Logic level of a node at a time; a node between 20% and 80% of the supply is an error."""
    volts = float(np.interp(moment, time, value))
    if 0.2 * vdd < volts < 0.8 * vdd:
        raise MeasureError(f"{name} sits at {volts:.3f} V at {moment * 1e9:.3f} ns")
    return int(volts > vdd / 2)


def post(bench, data_file, figures):
    """A bench's post: read the data the deck wrote in SIGNOFF_DIR and print its figures; 1 on any failure."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        lines = [figure_line(name, value) for name, value in figures(read_table(folder / data_file), vdd).items()]
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def command(bench, measure):
    """A command bench's main: measure(folder, vdd) returns the figures, printed one a line; 1 on any failure."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        lines = [figure_line(name, value) for name, value in measure(folder, vdd).items()]
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
