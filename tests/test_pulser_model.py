"""The compiled model (make model) in ngspice: counter outputs, outputs at rest and the sampled DAC current."""

import subprocess

import numpy as np
import pytest

from pulsemeas import model
from pulsemeas.circuit import ROOT
from pulsemeas.waveform import frequency, read_table

OSDI = ROOT / "build" / "model" / "pulser.osdi"
CODE = 40
PARAMETERS = {"dac_offset": 90.0, **{f"dac_bit{bit}": 0.7 * 2 ** bit for bit in range(6)}, "current_center": 110.0,
              "current_low": 90.0, "current_high": 134.1, "frequency_center": 3.3e9, "frequency_slope": 0.8,
              "frequency_curvature": 0.1, "amplitude_center": 0.8, "amplitude_slope": -0.5}
# count window from 100 to 160 ns, read at 200 ns, a pulse from 220 to 223 ns
WINDOW = (100e-9, 160e-9)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pulser_model")
    assert OSDI.is_file(), "build/model/pulser.osdi is missing: make model"
    nodes = ["vdd", "0", "iref", "on", "0", "bias_en", "sample", "run", "run", "div_rst", "run",
             *(f"code{bit}" for bit in range(6)), "outp", "outn", *(f"q{bit}" for bit in range(7))]
    deck = "\n".join([
        "* pulser model check",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        "VDD vdd 0 1.8",
        "Rref vdd iref 50k",
        *(f"Vc{bit} code{bit} 0 {1.8 * ((CODE >> bit) & 1)}" for bit in range(6)),
        "Vbias bias_en 0 pwl(0 1.8 51n 1.8 51.05n 0)",
        "Vsample sample 0 pwl(0 1.8 50n 1.8 50.05n 0)",
        "Vreset div_rst 0 pwl(0 1.8 90n 1.8 90.05n 0)",
        "Vrun run 0 pwl(0 0 99.975n 0 100.025n 1.8 159.975n 1.8 160.025n 0)",
        "Von on 0 pwl(0 0 220n 0 220.05n 1.8 223n 1.8 223.05n 0)",
        model.instance("pulser", nodes, PARAMETERS),
        ".tran 10p 230n 0 0.1n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "wrdata model.txt v(on) v(outp) v(outn) v(outp,outn) " + " ".join(f"v(q{bit})" for bit in range(7)),
        ".endc",
        ".end",
        "",
    ])
    (folder / "model.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "model.sp", "-o", "model.log"], cwd=folder)
    assert done.returncode == 0 and not model.log_failures((folder / "model.log").read_text())
    return read_table(folder / "model.txt")


def counts(table):
    return sum((table[f"v(q{bit})"] > 0.9).astype(int) << bit for bit in range(7))


def expected_frequency():
    return model.tuning_curve(PARAMETERS)[CODE]


def test_counter_reads_low_in_reset(run):
    during = run["time"] < 90e-9
    for bit in range(7):
        assert np.max(run[f"v(q{bit})"][during]) < 0.01


def test_counter_bits_spell_the_count(run):
    time = run["time"]
    count = 0.5 + expected_frequency() / 2 * np.clip(time - WINDOW[0], 0, WINDOW[1] - WINDOW[0])
    clear = np.abs(count - np.round(count)) > 0.1
    assert np.sum(clear & (time > WINDOW[0])) > 100
    assert np.array_equal(counts(run)[clear], np.floor(count[clear]).astype(int))


def test_count_is_held_after_the_window(run):
    read = np.searchsorted(run["time"], 200e-9)
    expected = expected_frequency() / 2 * (WINDOW[1] - WINDOW[0])
    assert abs(counts(run)[read] - expected) <= 0.55


def test_outputs_rest_at_vdd(run):
    quiet = run["time"] < 219e-9
    assert np.max(np.abs(run["v(outp)"][quiet] - 1.8)) < 1e-6
    assert np.max(np.abs(run["v(outp,outn)"][quiet])) < 1e-6


def test_pulse_runs_at_the_sampled_current(run):
    found = frequency(run["time"], run["v(outp,outn)"], 221e-9, 223e-9)
    assert found == pytest.approx(expected_frequency(), rel=1e-3)
    assert np.max(np.abs(run["v(outp,outn)"])) == pytest.approx(
        0.8 * np.exp(-0.5 * np.log(model.dac_current(PARAMETERS, CODE)[0] / 110.0)), rel=0.02)
