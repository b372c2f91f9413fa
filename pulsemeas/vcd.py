"""Value-change dumps of single-bit nets, as ngspice's eprvcd writes them."""

from pathlib import Path

from pulsemeas.waveform import MeasureError

UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}


def read_vcd(path):
    """Changes of each net as a list of (time in s, value), value one of '0', '1', 'x' or 'z'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    words = path.read_text(errors="replace").split()
    names, changes = {}, {}
    scale = None
    index = 0

    # header
    while index < len(words) and words[index] != "$enddefinitions":
        word = words[index]
        if word == "$timescale":
            end = words.index("$end", index)
            text = "".join(words[index + 1:end])
            number = text.rstrip("afpnumsAFPNUMS")
            unit = text[len(number):].lower()
            if unit not in UNITS or not number.isdigit():
                raise MeasureError(f"{path}: timescale '{text}' not understood")
            scale = int(number) * UNITS[unit]
            index = end
        elif word == "$var":
            end = words.index("$end", index)
            fields = words[index + 1:end]
            if len(fields) < 4 or fields[1] != "1":
                raise MeasureError(f"{path}: only single-bit nets are read: {' '.join(fields)}")
            names[fields[2]] = fields[3].lower()
            changes[fields[3].lower()] = []
            index = end
        index += 1
    if index >= len(words):
        raise MeasureError(f"{path}: no $enddefinitions")
    if scale is None:
        raise MeasureError(f"{path}: no timescale")
    if not names:
        raise MeasureError(f"{path}: no nets")

    # changes
    now = 0.0
    for word in words[index + 2:]:
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            try:
                moment = int(word[1:]) * scale
            except ValueError:
                raise MeasureError(f"{path}: bad time '{word}'") from None
            if moment < now:
                raise MeasureError(f"{path}: time runs backwards at '{word}'")
            now = moment
            continue
        value, code = word[0].lower(), word[1:]
        if value not in "01xz" or code not in names:
            raise MeasureError(f"{path}: change '{word}' not understood")
        changes[names[code]].append((now, value))
    return changes


def value_at(changes, moment):
    """The value a net holds at a time ('x' before its first change)."""
    value = "x"
    for time, new in changes:
        if time > moment:
            break
        value = new
    return value


def edges(changes, rising=True, start=0.0, stop=float("inf")):
    """Times of the rising (or falling) edges in [start, stop); a change from x or z is no edge."""
    before, after = ("0", "1") if rising else ("1", "0")
    found, last = [], "x"
    for time, value in changes:
        if start <= time < stop and last == before and value == after:
            found.append(time)
        last = value
    return found
