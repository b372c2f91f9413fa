from pathlib import Path

import pytest

from pulsemeas.resample_phase import (PHASES, clock_minimums, judge, minimum_width, monitor_names,
                                      pulse_width_tables, read_pins, search_codes)
from pulsemeas.waveform import MeasureError

LIBERTY = (Path(__file__).parent / "cases" / "pulse_width.lib").read_text()
PINS = "clock flop_a CLK sky130_fd_sc_hd__dfrtp_1 0.01\nclock flop_b CLK sky130_fd_sc_hd__dfrtp_1 0.3\ngate _0692_ A\ngate _0692_ B\n"
CLOCKS, GATE, GATE_PINS = read_pins(PINS)
NAMES = monitor_names(CLOCKS)
SEARCH_END = 4186.4
CODES = {30}
SLOT = 1264.0


def request(phase):
    return SEARCH_END + 60 + phase * SLOT + phase * 0.25


def phase_line(phase, ready_fall=1.621, sample_high=768.3, ready_rise=962.4, code=30, falls=1):
    return (f"phase {phase} {phase * 0.25:.4f} request {request(phase):.4f} gate_closed 1 ready_falls {falls} {ready_fall:.4f} "
            f"ready_rises 1 {ready_rise:.4f} sample_rises 1 163.2050 sample_falls 1 {163.205 + sample_high:.4f} "
            f"code {code} range_err 0")


def sweep_log(extra=(), changes=None):
    lines = [f"search code 30 range_err 0 ready 1 at {SEARCH_END:.4f}"]
    for phase in range(PHASES):
        lines.append(phase_line(phase, **(changes or {}).get(phase, {})))
    lines += list(extra)
    lines += ["done 64", "../../benches/resample_phase.sv:98: $finish called at 85000000 (1ps)",
              "SDF WARNING: pulser_logic.sdf:4021: TIMINGCHECK not supported."]
    lines += [f"edges {number} 8315" for number in range(len(NAMES))]
    return "\n".join(lines) + "\n"


def test_liberty_table_high_and_low():
    tables = pulse_width_tables(LIBERTY, "sky130_fd_sc_hd__dfrtp_1", "CLK")
    assert minimum_width(tables["high"], 0.01) == pytest.approx(0.3258, abs=1e-4)
    assert minimum_width(tables["low"], 0.01) == pytest.approx(0.4642, abs=1e-4)


def test_liberty_table_follows_the_slew():
    tables = pulse_width_tables(LIBERTY, "sky130_fd_sc_hd__dfrtp_1", "CLK")
    assert minimum_width(tables["high"], 1.255) == pytest.approx((0.3258 + 4.1667) / 2, abs=1e-3)


@pytest.mark.parametrize("cell, pin", [("sky130_fd_sc_hd__dfxtp_1", "CLK"), ("sky130_fd_sc_hd__dfrtp_1", "CLK_N"),
                                       ("nokit_dff", "CLK")])
def test_missing_pulse_width_fails(cell, pin):
    with pytest.raises(MeasureError):
        pulse_width_tables(LIBERTY, cell, pin)


def test_minimum_beyond_the_reporting_limit_fails():
    # 4.2 ns at a 2.5 ns slew, where the monitors report only pulses under 2 ns
    with pytest.raises(MeasureError):
        clock_minimums(LIBERTY, read_pins("clock flop_a CLK sky130_fd_sc_hd__dfrtp_1 2.5\ngate g A\ngate g B\n")[0])


def test_gate_minimum_of_two_flops():
    pins = "clock flop_a CLK sky130_fd_sc_hd__dfrtp_1 0.01\nclock flop_b CLK sky130_fd_sc_hd__dfrtp_1 0.3\ngate g A\ngate g B\n"
    for text in (pins, "\n".join([pins.splitlines()[1], pins.splitlines()[0], *pins.splitlines()[2:]])):
        found = clock_minimums(LIBERTY, read_pins(text)[0])
        assert found["gate"]["high"] == pytest.approx(found["flop_b"]["high"])
        assert found["gate"]["low"] == pytest.approx(found["flop_b"]["low"])
        assert found["flop_b"]["high"] > found["flop_a"]["high"]


@pytest.mark.parametrize("text", ["clock flop_a CLK sky130_fd_sc_hd__dfrtp_1 fast\ngate g A\ngate g B\n",
                                  "clock flop_a CLK sky130_fd_sc_hd__dfrtp_1 0.05\ngate g A\n",
                                  "clock flop_a CLK sky130_fd_sc_hd__dfrtp_1 0.05\ngate g A\ngate g B\nslew 0.05\n"])
def test_garbled_pin_list_fails(text):
    with pytest.raises(MeasureError):
        read_pins(text)


LOW_SLEW = {"flop_a": {"high": 0.33, "low": 0.46}, "flop_b": {"high": 0.33, "low": 0.46}, "gate": {"high": 0.33, "low": 0.46}}


def test_clean_sweep():
    assert judge(sweep_log(), NAMES, LOW_SLEW, CODES) == {}


def test_runt_below_the_minimum_fails_its_phase():
    runt = f"narrow 2 high 0.0070 {request(27) + 1.8:.4f}"
    assert list(judge(sweep_log([runt]), NAMES, LOW_SLEW, CODES)) == [27]


def test_pulse_above_the_minimum_passes():
    assert judge(sweep_log([f"narrow 0 high 0.9600 {request(24) + 2.5:.4f}"]), NAMES, LOW_SLEW, CODES) == {}


def test_low_and_high_minimums_are_not_swapped():
    # 0.40 ns clears the high minimum (0.33) but not the low one (0.46)
    assert judge(sweep_log([f"narrow 0 high 0.4000 {request(5) + 2:.4f}"]), NAMES, LOW_SLEW, CODES) == {}
    assert list(judge(sweep_log([f"narrow 0 low 0.4000 {request(5) + 2:.4f}"]), NAMES, LOW_SLEW, CODES)) == [5]


def test_runt_during_the_search_fails():
    assert list(judge(sweep_log(["narrow 1 low 0.1000 2000.0000"]), NAMES, LOW_SLEW, CODES)) == ["search"]


@pytest.mark.parametrize("change", [{"ready_fall": 6.4}, {"ready_fall": -1.0}, {"falls": 0}, {"sample_high": 384.2},
                                    {"sample_high": 1536.6}, {"ready_rise": 1300.0}, {"code": 31}])
def test_resample_not_served_fails(change):
    assert list(judge(sweep_log(changes={12: change}), NAMES, LOW_SLEW, CODES)) == [12]


def test_unknown_output_fails():
    assert list(judge(sweep_log([f"unknown outputs {request(40) + 3:.4f}"]), NAMES, LOW_SLEW, CODES)) == [40]


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("done 64\n", ""),
    lambda log: log.replace(phase_line(63) + "\n", ""),
    lambda log: log.replace("search code 30", "search code"),
    lambda log: log.replace(" ready 1 at", " at"),
    lambda log: log.replace("edges 1 8315", "edges 1 0"),
    lambda log: log.replace("edges 2 8315\n", ""),
    lambda log: log + "narrow 7 high 0.1000 9000.0000\n",
    lambda log: log + "SDF ERROR: pulser_logic.sdf:7: Chosen value not defined.\n",
    lambda log: log[:len(log) // 2],
])
def test_garbled_log_fails(garble):
    with pytest.raises(MeasureError):
        judge(garble(sweep_log()), NAMES, LOW_SLEW, CODES)


def test_codes_of_the_product_search():
    # counts of 3488 and 3509 at codes 28 and 29 against 3494
    assert search_codes() == {28}
    assert search_codes(125, 3498) == {28, 29}


@pytest.mark.parametrize("window, target", [(125, 2000), (125, 9000), (0, 3494)])
def test_search_that_the_stand_in_cannot_make_fails(window, target):
    with pytest.raises(MeasureError):
        search_codes(window, target)


@pytest.mark.parametrize("search, reason", [("search code 31 range_err 0 ready 1", "code 31"),
                                            ("search code 30 range_err 1 ready 1", "RANGE_ERR 1"),
                                            ("search code 30 range_err 0 ready x", "READY x")])
def test_wrong_search_fails(search, reason):
    log = sweep_log().replace("search code 30 range_err 0 ready 1", search)
    failed = judge(log, NAMES, LOW_SLEW, CODES)
    assert reason in failed["search"][0]
