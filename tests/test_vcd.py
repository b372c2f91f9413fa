import pytest

from pulsemeas.vcd import edges, read_vcd, value_at
from pulsemeas.waveform import MeasureError

DUMP = """$date December 22, 2026 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! ready $end
$var wire 1 " sample $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#10000000
1!
#10010000
0"
#20500000
0!
x"
"""


def write(tmp_path, text):
    path = tmp_path / "dump.vcd"
    path.write_text(text)
    return path


def test_changes_and_times(tmp_path):
    changes = read_vcd(write(tmp_path, DUMP))
    assert changes["ready"] == [(0.0, "0"), (pytest.approx(10e-9), "1"), (pytest.approx(20.5e-9), "0")]
    assert changes["sample"][1] == (pytest.approx(10.01e-9), "0")
    assert changes["sample"][2][1] == "x"


def test_timescale_in_nanoseconds(tmp_path):
    changes = read_vcd(write(tmp_path, DUMP.replace("1 fs", "1 ns").replace("#10000000", "#10")
                             .replace("#10010000", "#11").replace("#20500000", "#20")))
    assert changes["ready"][1][0] == pytest.approx(10e-9)


def test_value_and_edges():
    changes = [(0.0, "0"), (10e-9, "1"), (20e-9, "0"), (30e-9, "1")]
    assert value_at(changes, 15e-9) == "1"
    assert value_at(changes, 25e-9) == "0"
    assert value_at([], 1e-9) == "x"
    assert edges(changes, True) == [10e-9, 30e-9]
    assert edges(changes, False) == [20e-9]
    assert edges(changes, True, 11e-9, 31e-9) == [30e-9]
    assert edges([(0.0, "x"), (5e-9, "1"), (6e-9, "z"), (7e-9, "0")], True) == []
    assert edges([(0.0, "x"), (5e-9, "1"), (6e-9, "z"), (7e-9, "0")], False) == []


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("$enddefinitions $end", ""),
    lambda text: text.replace("$timescale 1 fs $end", ""),
    lambda text: text.replace("$timescale 1 fs $end", "$timescale 1 parsec $end"),
    lambda text: text.replace("#20500000", "#5"),
    lambda text: text.replace("1!\n#10010000", "1?\n#10010000"),
    lambda text: text.replace('$var wire 1 " sample $end', '$var wire 4 " sample $end'),
])
def test_garbled_dump_fails(tmp_path, damage):
    with pytest.raises(MeasureError):
        read_vcd(write(tmp_path, damage(DUMP)))


def test_missing_dump_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_vcd(tmp_path / "none.vcd")
