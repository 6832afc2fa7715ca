"""The logic bench's fb edge driver and its reading of cocotb's results."""

from types import SimpleNamespace

import pytest

from benches import logic as bench_module
from verif.cases import CASES
from verif.harness import FALL_PS, OUTPUTS, PERIOD_PS, Bench, BenchError


def bench():
    dut = SimpleNamespace(**{name: None for name in OUTPUTS})
    return Bench(dut, {})


def test_fb_edge_is_a_quarter_period_pulse():
    driver = bench()
    rises, events = driver.fb_events([0.5e-9])
    assert rises == [500]
    assert events == [(500, "fb", 1), (1500, "fb", 0)]


def test_fb_pulse_crosses_into_the_next_cycle():
    driver = bench()
    _, events = driver.fb_events([3.9e-9])
    assert events == [(3900, "fb", 1)]
    # the carried fall comes first; the new pulse is a quarter of the 3.9 ns spacing
    _, events = driver.fb_events([3.8e-9])
    assert events == [(900, "fb", 0), (3800, "fb", 1)]
    _, events = driver.fb_events([])
    assert events == [(3800 + 975 - PERIOD_PS, "fb", 0)]


def test_fast_fb_gets_short_pulses():
    _, events = bench().fb_events([0.1e-9, 0.9e-9, 1.7e-9])
    assert events == [(100, "fb", 1), (500, "fb", 0), (900, "fb", 1), (1100, "fb", 0),
                      (1700, "fb", 1), (1900, "fb", 0)]


def test_fb_edge_on_the_falling_clock_edge_moves_later():
    rises, _ = bench().fb_events([FALL_PS * 1e-12])
    assert rises == [FALL_PS + 1]


@pytest.mark.parametrize("times", [[-1e-12], [4e-9], [1e-9, 1e-9]])
def test_bad_fb_times_stop_the_case(times):
    with pytest.raises(BenchError):
        bench().fb_events(times)


def test_results_missing_or_garbled(tmp_path):
    with pytest.raises(bench_module.BenchFailure):
        bench_module.read_results(tmp_path / "results.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    with pytest.raises(bench_module.BenchFailure):
        bench_module.read_results(garbled)


def test_a_case_without_a_result_fails(tmp_path):
    results = tmp_path / "results.xml"
    first, second = CASES[0].name, CASES[1].name
    results.write_text(f'<testsuites><testsuite><testcase name="{first}"/>'
                       f'<testcase name="{second}"><failure message="x"/></testcase></testsuite></testsuites>')
    outcome = bench_module.read_results(results)
    assert outcome == {first: "pass", second: "fail"}
    record = {"cases": {first: {"passed": True}}, "unknown": {"qa": "cycle 0"}}
    lines, failures, missing = bench_module.summarize(outcome, record)
    assert failures == len(CASES) - 1
    assert missing == [case.name for case in CASES[2:]]
    assert lines[-1] == "unknown output qa, first at cycle 0"

    # a pass in the results that the record does not confirm is a failure
    record["cases"][first]["passed"] = False
    assert bench_module.summarize(outcome, record)[1] == len(CASES)
