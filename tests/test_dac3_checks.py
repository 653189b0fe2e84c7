import math

import numpy
import pytest

from conftest import load_script

checks = load_script("doc/dac3/checks.py")

STEP = {"element": 0, "edge_ns": 100.0, "end_ns": 266.0, "next_ns": 433.0}


def test_figures_are_read_and_a_failed_run_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\nip0_ua = 1.9700000000e+00\np0_before = -2e-15 from= 6e-07 to= 6.6e-07\n")
    assert checks.read_figures(path) == {"ip0_ua": 1.97}
    path.write_text("ip0_ua = 1.97\nError: measure p0_last failed\n")
    with pytest.raises(checks.CheckError, match="Error"):
        checks.read_figures(path)
    path.write_text("ip0_ua = fast\n")
    with pytest.raises(checks.CheckError, match="unreadable"):
        checks.read_figures(path)
    path.write_text("no figures\n")
    with pytest.raises(checks.CheckError, match="no figure"):
        checks.read_figures(path)
    with pytest.raises(checks.CheckError, match="missing"):
        checks.read_figures(tmp_path / "none.log")


def test_a_run_log_must_be_there_once(tmp_path):
    with pytest.raises(checks.CheckError, match="0 runs"):
        checks.run_log(tmp_path, "supply", "tt_temp_27")
    for name in ("tt_temp_27", "tt_temp_27.0"):
        (tmp_path / "spec" / "supply" / name).mkdir(parents=True)
        (tmp_path / "spec" / "supply" / name / "run.log").write_text("x = 1\n")
    with pytest.raises(checks.CheckError, match="2 runs"):
        checks.run_log(tmp_path, "supply", "tt_temp_27")


def test_pooled_sigma_against_numpy():
    sources = [1.97, 1.98, 1.96, 1.975, 1.965, 1.99, 1.95]
    sinks = [1.95, 1.96, 1.94, 1.955, 1.962, 1.93, 1.97]
    deviations = numpy.concatenate([numpy.array(sources) / numpy.mean(sources) - 1,
                                    numpy.array(sinks) / numpy.mean(sinks) - 1])
    expected = 100 * math.sqrt(numpy.sum(deviations ** 2) / (len(deviations) - 2))
    assert checks.pooled_sigma_pct(sources, sinks) == pytest.approx(expected, rel=1e-12)
    # one source unit 5 % low among equal ones: the squares sum to 6 x 0.007194^2 + 0.043165^2 = 2.1738e-3 over
    # 12 degrees of freedom
    assert checks.pooled_sigma_pct([1.0] * 6 + [0.95], [1.0] * 7) == pytest.approx(1.3459, abs=1e-4)


@pytest.mark.parametrize("figure, passed", [(1.2499, True), (1.2501, False), (0.8001, True), (0.7999, False)])
def test_a_ratio_just_inside_and_just_past_each_bound(figure, passed):
    assert checks.ratio_row("x", figure, 1.0, 0.8, 1.25)["passed"] is passed


@pytest.mark.parametrize("figure, passed", [(10.49, True), (10.51, False), (9.51, True), (9.49, False)])
def test_a_difference_just_inside_and_just_past_its_tolerance(figure, passed):
    assert checks.difference_row("x", figure, 10.0, 0.5)["passed"] is passed


def test_a_zero_second_value_fails():
    with pytest.raises(checks.CheckError, match="is 0"):
        checks.ratio_row("x", 1.0, 0.0, 0.8, 1.25)


def trace(tau_p, tau_n, step=2e-6, start=1e-6):
    """Both outputs step at the edge and settle exponentially, the sink current flowing out of outn."""
    rows = []
    for index in range(0, 4500):
        time = index * 0.1
        after = time >= STEP["edge_ns"]
        p = start + (step * (1 - math.exp(-(time - STEP["edge_ns"]) / tau_p)) if after else 0)
        n = start + (step * (1 - math.exp(-(time - STEP["edge_ns"]) / tau_n)) if after else 0)
        rows.append((time * 1e-9, p, -n))
    return rows


@pytest.mark.parametrize("tau_p, tau_n", [(2.0, 5.0), (5.0, 2.0)])
def test_settling_from_a_trace_takes_the_last_entry_after_the_falling_edge(tau_p, tau_n):
    found = checks.settle_from_trace(trace(tau_p, tau_n), STEP, 1e-3)
    # an exponential enters 0.1 % of its step after ln(1000) time constants
    assert found == pytest.approx([tau_p * math.log(1000), tau_n * math.log(1000)], abs=0.1)


def test_a_current_outside_the_band_at_the_window_end_takes_the_whole_window():
    found = checks.settle_from_trace(trace(2.0, 40.0), STEP, 1e-3)
    assert found[1] == STEP["end_ns"] - STEP["edge_ns"]


def test_a_trace_with_a_short_line_fails(tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text(" 0 1e-6 0\n")
    with pytest.raises(checks.CheckError, match="columns"):
        checks.read_trace(path)


def test_the_whole_check_fails_without_its_runs(tmp_path):
    with pytest.raises(checks.CheckError, match="mismatch"):
        checks.checks(tmp_path, tmp_path, tmp_path, [STEP], 1e-3)
