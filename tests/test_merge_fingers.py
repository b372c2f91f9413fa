import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parent.parent / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    found = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            values = {key: float(value) for key, value in (item.split("=") for item in fields[6:])}
            found.append((fields[1], fields[3], values))
    return found


def merged_case():
    return merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines(keepends=True))


def test_like_fingers_become_one_device():
    pairs = [values for drain, source, values in devices(merged_case()) if values["w"] == 2.0 and values["m"] == 2]
    assert len(pairs) == 1
    assert pairs[0]["mult"] == 2 and pairs[0]["l"] == 0.15


def test_a_finger_drawn_the_other_way_keeps_its_junctions_on_its_nets():
    for drain, source, values in devices(merged_case()):
        if values["w"] == 2.0 and values["m"] == 2:
            on_out = values["ad"] if drain == "OUT" else values["as"]
            on_tail = values["as"] if drain == "OUT" else values["ad"]
            assert (on_out, on_tail) == (pytest.approx(0.6), pytest.approx(0.3))


def test_junction_totals_on_every_net_are_kept():
    def totals(lines, multiplied):
        area = {}
        for line in lines:
            fields = line.split()
            if not fields or not fields[0].startswith("X") or "fet" not in line:
                continue
            values = {key: float(value) for key, value in (item.split("=") for item in fields[6:] if "=" in item)}
            count = values.get("m", 1) if multiplied else 1
            area[fields[1]] = area.get(fields[1], 0) + count * values["ad"]
            area[fields[3]] = area.get(fields[3], 0) + count * values["as"]
        return area
    before = totals(merge_fingers.unfold((CASES / "fingers.spice").read_text().splitlines(keepends=True)), False)
    after = totals(merged_case(), True)
    assert after == pytest.approx(before)


def test_unlike_fingers_dummies_and_capacitors_stay_apart():
    lines = merged_case()
    found = devices(lines)
    assert sorted(values["m"] for drain, source, values in found) == [1, 1, 1, 2]
    assert any(line.startswith("X5 OUT VSS sky130_fd_pr__cap_mim_m3_1") for line in lines)
    assert "C0 OUT VSS 1.5f" in lines
    assert lines.index(".ends pair") > max(index for index, line in enumerate(lines) if line.startswith("XM"))


@pytest.mark.parametrize("broken, message", [
    (".subckt pair A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=2 l=0.15\n", "no .ends"),
    (".subckt pair A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=2x l=0.15\n.ends\n", "not a number"),
    (".subckt pair A B\nX0 A B A B sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2\n.ends\n", "already has m"),
    (".subckt pair A B\nX0 A B A B sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n", "has no w"),
    ("* nothing here\n", "no subcircuit"),
])
def test_garbled_netlists_fail(broken, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(broken.splitlines(keepends=True))
