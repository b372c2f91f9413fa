import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "sweeps" / "mismatch_summary.py"
spec = importlib.util.spec_from_file_location("mismatch_summary", SCRIPT)
summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summary)


def samples(folder, rows):
    for index, (low, high) in enumerate(rows, start=1):
        sample = folder / f"tt_vdd_1.8_sample_{index}"
        sample.mkdir()
        (sample / "command.log").write_text(f"f_low_mhz = {low}\nf_high_mhz = {high}\n")


def test_mean_sigma_and_range_of_known_samples(tmp_path, capsys):
    samples(tmp_path, [(2700, 3900), (2800, 4100), (2900, 4000)])
    summary.main(tmp_path)
    lines = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines() if line.startswith("f_")}
    assert [float(value) for value in lines["f_low_mhz"]] == pytest.approx([2800, 100, 3.57, 2700, 2900], abs=0.01)
    assert [float(value) for value in lines["f_high_mhz"]] == pytest.approx([4000, 100, 2.5, 3900, 4100], abs=0.01)


def test_samples_are_read_in_numeric_order(tmp_path, capsys):
    samples(tmp_path, [(2700 + index, 3900 + index) for index in range(11)])
    summary.main(tmp_path)
    rows = [line.split() for line in capsys.readouterr().out.splitlines() if line[:1].isdigit()]
    assert [row[0] for row in rows] == [str(index) for index in range(1, 12)]
    assert rows[-1][1] == "2710.0"


def test_garbled_log_fails(tmp_path):
    samples(tmp_path, [(2700, 3900), (2800, 4100)])
    (tmp_path / "tt_vdd_1.8_sample_2" / "command.log").write_text("f_low_mhz = 2800\nngspice aborted\n")
    with pytest.raises(SystemExit):
        summary.main(tmp_path)


def test_missing_samples_fail(tmp_path):
    samples(tmp_path, [(2700, 3900)])
    with pytest.raises(SystemExit):
        summary.main(tmp_path)
