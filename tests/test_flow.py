from pathlib import Path

import pytest

from pulsemeas.flow import corner_slacks, read, route_violations, unflopped_outputs, worst_slacks
from pulsemeas.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()
METRICS = (CASES / "flow_route_metrics.json").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
FLOPPED = (CASES / "flow_outputs_flopped.v").read_text()
DECODED = (CASES / "flow_outputs_decoded.v").read_text()


def test_slack_of_a_saved_report():
    assert corner_slacks(SLOW) == {"setup": 0.9657, "hold": 0.3065}
    assert corner_slacks(FAST) == {"setup": 2.3951, "hold": 0.1368}


def test_negative_slack_keeps_its_sign():
    report = SLOW.replace("worst slack max 0.9657", "worst slack max -0.4120")
    assert corner_slacks(report)["setup"] == -0.4120


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_slow_and_fast_in_either_order(order):
    timed = {"slow": corner_slacks(SLOW), "fast": corner_slacks(FAST)}
    worst = worst_slacks({name: timed[name] for name in order})
    assert worst["setup"] == (0.9657, "slow")
    assert worst["hold"] == (0.1368, "fast")


def test_no_corner_fails():
    with pytest.raises(MeasureError):
        worst_slacks({})


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(tmp_path / "sta_slow.log")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack min 0.3065\n", ""),
    lambda text: text.replace("worst slack max 0.9657", "worst slack max INF"),
    lambda text: text.replace("== end\n", ""),
    lambda text: text.replace("== end", "Warning: There are 8 input ports missing set_input_delay.\n== end"),
    lambda text: text + "Error: sta_slow.tcl, 4 cannot open 'constraints.sdc'.\n",
    lambda text: text + "worst slack max 0.1000\n",
    lambda text: text[:200],
])
def test_garbled_report_fails(garble):
    with pytest.raises(MeasureError):
        corner_slacks(garble(SLOW))


def test_route_markers_and_antenna_nets():
    assert route_violations(METRICS, DRC) == 3


def test_clean_route():
    clean = METRICS.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    clean = clean.replace('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": 0')
    assert route_violations(clean, "") == 0


def test_report_and_metrics_that_disagree_fail():
    with pytest.raises(MeasureError):
        route_violations(METRICS, "")


@pytest.mark.parametrize("metrics", [METRICS[:80], METRICS.replace("antenna__violating__nets", "antenna_nets")])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(MeasureError):
        route_violations(metrics, DRC)


def test_outputs_from_flops_through_buffers_inverters_and_an_alias():
    assert unflopped_outputs(FLOPPED) == []


def test_decoded_and_constant_outputs_are_counted():
    assert unflopped_outputs(DECODED) == ["run", "code[1]"]


def test_chain_longer_than_the_depth_is_counted():
    assert unflopped_outputs(FLOPPED, depth=1) == ["sample"]


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("endmodule", ""),
    lambda text: text.replace("module pulser_logic", "module other_logic"),
    lambda text: text.replace(" output run;\n output sample;\n output [1:0] code;\n", ""),
    lambda text: text.replace(".X(sample));", ".X(sample)"),
    lambda text: text.replace("sky130_fd_sc_hd__inv_1 _12_", "nokit_inv _12_"),
    lambda text: text.replace(".Y(net3));", ".Y(net1));"),
    lambda text: text.replace(" wire net1;", " wire net1 net2;"),
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(MeasureError):
        unflopped_outputs(garble(FLOPPED))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        unflopped_outputs(read(tmp_path / "6_final.v"))
