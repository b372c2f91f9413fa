import numpy as np
import pytest

from pulsemeas import logic
from pulsemeas.waveform import MeasureError

LADDER = 2800e6 * 1.005 ** np.arange(64)


def counts(window):
    return logic.ideal_counts(LADDER, window)


def test_counts_of_a_window():
    # 125 cycles of 16 ns at 3494.4 MHz hold 3494.4 divide-by-two edges
    assert logic.ideal_counts(np.array([3494.4e6]), 125)[0] == pytest.approx(3494.4)
    assert logic.ideal_counts(np.array([3494.4e6]), 0)[0] == pytest.approx(3494.4 / 125)


@pytest.mark.parametrize("share, nearer", [(0.2, 0), (0.8, 1)])
def test_nearer_of_the_bracketing_codes(share, nearer):
    ladder = counts(125)
    target = ladder[30] + share * (ladder[31] - ladder[30])
    codes, range_err = logic.expected(LADDER, 125, target)
    assert codes == {30 + nearer}
    assert range_err == {0}


def test_tolerance_near_the_midpoint_accepts_both():
    ladder = counts(125)
    codes, _ = logic.expected(LADDER, 125, (ladder[30] + ladder[31]) / 2)
    assert codes == {30, 31}


@pytest.mark.parametrize("target, code", [(100, 0), (20000, 63)])
def test_out_of_reach_keeps_the_end_code(target, code):
    codes, range_err = logic.expected(LADDER, 125, target)
    assert codes == {code}
    assert range_err == {1}


def test_short_window_accepts_every_code_within_a_count():
    codes, _ = logic.expected(LADDER, 2, 50)
    assert len(codes) > 3


@pytest.mark.parametrize("ladder", [LADDER[:63], LADDER[::-1], np.where(np.arange(64) == 20, LADDER[19], LADDER)])
def test_ladder_that_can_not_be_searched_fails(ladder):
    with pytest.raises(MeasureError):
        logic.expected(ladder, 125, 3494)


def test_search_length():
    # 2 cycles of reset synchroniser, 63 + W for the first step, 31 + W for six more, 28 to READY
    assert logic.search_cycles(2) == 2 + 65 + 6 * 33 + 28
    assert logic.search_cycles(0) == logic.search_cycles(1)


def test_cases_fill_the_bench():
    cases = logic.search_cases(LADDER)
    assert len(cases) >= 64
    windows = {case.window for case in cases}
    assert {0, 1, 2, 125, 255} <= windows
    assert any(case.target < counts(case.window)[0] for case in cases)
    assert any(case.target > counts(case.window)[-1] for case in cases)


def test_slots_do_not_overlap():
    cases = logic.search_cases(LADDER)
    end = logic.schedule(cases)
    for before, after in zip(cases, cases[1:]):
        assert before.end_ns == after.start_ns
        assert after.release_ns > after.start_ns
    assert end == cases[-1].end_ns
    assert cases[0].end_ns - cases[0].release_ns > logic.search_cycles(125) * logic.PERIOD_NS


def rows(text):
    return [line.split() for line in text.splitlines() if not line.startswith("*")]


def test_stimulus_starts_out_of_reset_and_holds_a_stopped_clock():
    case = logic.Case("stopped high", 16, 400, resample_at=[300], clock_stop=(290, 40, 1))
    end = logic.schedule([case])
    lines = rows(logic.stimulus([case], end))
    assert lines[0][0] == "0.000ns" and lines[0][2] == "1s"
    stop_start = case.release_ns + 290 * 16 + 8
    clock = [(float(line[0][:-2]), line[1]) for line in lines]
    during = [level for moment, level in clock if stop_start <= moment < stop_start + 40 * 16]
    assert set(during) == {"1s"}
    # WINDOW and TARGET bits, most significant first
    window = int("".join(field[0] for field in lines[-1][4:12]), 2)
    target = int("".join(field[0] for field in lines[-1][12:26]), 2)
    assert (window, target) == (16, 400)


def digital(*changes):
    return [(moment * 1e-9, value) for moment, value in changes]


def record(code, ready, sample=(), range_err="0"):
    changes = {f"d_code{bit}": digital((0, str((code >> bit) & 1))) for bit in range(6)}
    changes["d_ready"] = digital(*ready)
    changes["d_range_err"] = digital((0, range_err))
    changes["d_sample"] = digital((0, "0"), *sample)
    return changes


def searched_case():
    ladder = counts(125)
    case = logic.Case("test", 125, int(ladder[40] + 0.2 * (ladder[41] - ladder[40])))
    logic.schedule([case])
    return case


def test_a_correct_search_passes():
    case = searched_case()
    ready = ((0, "0"), (case.release_ns + 5000, "1"))
    assert logic.check_case(case, record(40, ready), LADDER) == []


@pytest.mark.parametrize("code", [39, 41])
def test_a_wrong_code_fails(code):
    case = searched_case()
    ready = ((0, "0"), (case.release_ns + 5000, "1"))
    assert logic.check_case(case, record(code, ready), LADDER)


def test_ready_twice_or_never_fails():
    case = searched_case()
    twice = ((0, "0"), (case.release_ns + 5000, "1"), (case.release_ns + 6000, "0"), (case.release_ns + 7000, "1"))
    assert logic.check_case(case, record(40, twice), LADDER)
    assert logic.check_case(case, record(40, ((0, "0"),)), LADDER)


def test_range_error_is_checked():
    case = searched_case()
    ready = ((0, "0"), (case.release_ns + 5000, "1"))
    assert logic.check_case(case, record(40, ready, range_err="1"), LADDER)


def resampled_case(fall_after_ns):
    ladder = counts(16)
    case = logic.Case("resample", 16, int(ladder[40] + 0.2 * (ladder[41] - ladder[40])), resample_at=[400])
    logic.schedule([case])
    request = case.release_ns + 400 * 16 + 2
    ready = ((0, "0"), (case.release_ns + 3000, "1"), (request + fall_after_ns, "0"), (request + 1000, "1"))
    sample = ((request + 200, "1"), (request + 200 + 48 * 16, "0"))
    return case, record(40, ready, sample)


def test_resample_served_passes():
    case, changes = resampled_case(0.5)
    assert logic.check_case(case, changes, LADDER) == []


def test_ready_falling_late_fails():
    case, changes = resampled_case(20.0)
    assert logic.check_case(case, changes, LADDER)


def test_resample_without_a_long_sample_fails():
    case, changes = resampled_case(0.5)
    changes["d_sample"] = digital((0, "0"))
    assert logic.check_case(case, changes, LADDER)


RESET_LOG = "reset_checks = 659\nreset_unknowns = 0\nreset_outputs_on = 0\ntests/rtl/reset_tb.sv:114: $finish called\n"


def test_reset_results_of_a_clean_log():
    assert logic.reset_results(RESET_LOG) == {"reset_unknowns": 0, "reset_outputs_on": 0}


def test_reset_results_keep_each_count():
    log = RESET_LOG.replace("reset_unknowns = 0", "reset_unknowns = 3").replace("reset_outputs_on = 0", "reset_outputs_on = 2")
    assert logic.reset_results(log) == {"reset_unknowns": 3, "reset_outputs_on": 2}


@pytest.mark.parametrize("log", ["", RESET_LOG.replace("reset_outputs_on = 0\n", ""),
                                 RESET_LOG + "reset_unknowns = 0\n", RESET_LOG.replace("= 0\nreset_outputs", "= x\nreset_outputs")])
def test_garbled_reset_log_fails(log):
    with pytest.raises(MeasureError):
        logic.reset_results(log)
