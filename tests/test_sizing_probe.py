import pytest

from conftest import load_script



@pytest.fixture(scope="module")
def probe():
    return load_script("doc/sizing/run_probe.py")


def output(currents, gate="6.742e-01", extra=""):
    lines = ["Compatibility modes selected: hs a", f"v(g) = {gate}"]
    lines += [f"i(vsense{index}) = {value}" for index, value in enumerate(currents, start=1)]
    return "\n".join(lines + [extra]) + "\n"


def row(series, parallel, sigma, draws=200, runs=10):
    return {"series": series, "parallel": parallel, "units": series * parallel, "sigma_rms": sigma, "draws": draws, "runs": runs}


def test_a_clean_run_is_read(probe):
    gate, currents = probe.read_run(output(["2.0e-06", "2.1e-06"]), "", 0, copies=2)
    assert gate == pytest.approx(0.6742)
    assert currents == pytest.approx([2.0e-6, 2.1e-6])


@pytest.mark.parametrize("stdout, returncode, says", [
    (output(["2.0e-06"]), 0, "missing or non-positive"),
    (output(["2.0e-06", "-1e-09"]), 0, "missing or non-positive"),
    (output(["2.0e-06", "2.1e-06x"]), 0, "unreadable value"),
    (output(["2.0e-06", "nan"]), 0, "unreadable value"),
    (output(["2.0e-06", "2.1e-06"], extra="Error: no such vector"), 0, "Error"),
    (output(["2.0e-06", "2.1e-06"]), 1, "exit code 1"),
    (output(["2.0e-06", "2.1e-06"]).replace("hs a", ""), 0, "hsa mode"),
    (output(["2.0e-06", "2.1e-06"]).replace("v(g) = 6.742e-01\n", ""), 0, r"missing v\(g\)"),
])
def test_a_doubtful_run_fails(probe, stdout, returncode, says):
    with pytest.raises(RuntimeError, match=says):
        probe.read_run(stdout, "", returncode, copies=2)


def test_spread_is_the_rms_of_each_run_over_its_own_mean(probe):
    runs = [{"seed": 1, "gate": 0.6, "currents": [1.0, 2.0, 3.0], "seconds": 1},
            {"seed": 2, "gate": 0.7, "currents": [2.0, 2.0, 2.0 + 1e-9], "seconds": 1}]
    summary = probe.summarize(probe.case("nmos", 6), runs)
    assert summary["units"] == 36
    assert summary["sigma_rms"] == pytest.approx(100 * (0.5 ** 2 / 2) ** 0.5, rel=1e-6)
    assert summary["gate"] == pytest.approx(0.65)


def test_the_smallest_size_that_meets_the_limit_is_chosen_in_either_order(probe):
    rows = [row(6, 6, 0.34), row(8, 6, 0.30), row(9, 9, 0.20)]
    assert probe.choose(rows) == row(8, 6, 0.30)
    assert probe.choose(rows[::-1]) == row(8, 6, 0.30)


def test_the_limit_holds_with_one_standard_error(probe):
    # 190 degrees of freedom: one standard error is 5.13 % of the figure
    edge = 0.35 / (1 + 1 / (2 * 190) ** 0.5)
    assert probe.choose([row(6, 6, edge)]) == row(6, 6, edge)
    assert probe.choose([row(6, 6, edge + 0.0001)]) is None
    assert probe.choose([row(6, 6, 0.34)]) is None


def test_an_odd_number_of_chains_is_never_chosen(probe):
    assert probe.choose([row(7, 7, 0.30), row(8, 8, 0.26)]) == row(8, 8, 0.26)
    assert probe.choose([row(7, 7, 0.30)]) is None


def test_equal_sizes_prefer_the_lower_spread(probe):
    rows = [row(8, 6, 0.30), row(6, 8, 0.28)]
    assert probe.choose(rows) == row(6, 8, 0.28)
    assert probe.choose(rows[::-1]) == row(6, 8, 0.28)


def test_standard_error_follows_the_degrees_of_freedom(probe):
    assert probe.upper(row(6, 6, 1.0, draws=200, runs=10)) == pytest.approx(1 + 1 / 380 ** 0.5)
    assert probe.upper(row(6, 6, 1.0, draws=51, runs=1)) == pytest.approx(1.1)


def test_shared_or_repeated_draws_fail(probe):
    same = [{"seed": 1, "currents": [1.0, 1.0]}]
    with pytest.raises(RuntimeError, match="share a draw"):
        probe.check_draws(probe.case("nmos", 4), same)
    twice = [{"seed": 1, "currents": [1.0, 2.0]}, {"seed": 2, "currents": [1.0, 2.0]}]
    with pytest.raises(RuntimeError, match="same draws"):
        probe.check_draws(probe.case("nmos", 4), twice)


def test_gate_step_must_be_read_and_positive(probe):
    good = "Compatibility modes selected: hs a\nstep = 5.93e-04\n"
    assert probe.read_step(good, "", 0) == pytest.approx(5.93e-4)
    for bad in (good.replace("5.93e-04", "0"), good.replace("step = 5.93e-04\n", ""), good + "Error: x\n"):
        with pytest.raises(RuntimeError):
            probe.read_step(bad, "", 0)


def test_a_deck_holds_series_times_parallel_units_in_each_composite(probe):
    deck = probe.render_deck("pmos", 3, "ss_mm", 0, 0.5, 1, "/kit", copies=2, parallel=2)
    composite = deck.split(".subckt source")[1].split(".ends")[0]
    assert composite.count("sky130_fd_pr__pfet_01v8 W=4 L=2") == 6
    assert deck.count("Xcopy") == 2


def test_every_run_renders_its_own_chain_count(probe, tmp_path, monkeypatch):
    written = []
    monkeypatch.setattr(probe, "render_deck", lambda *args, **kwargs: written.append(kwargs.get("parallel")) or "")
    monkeypatch.setattr(probe.subprocess, "run", lambda *args, **kwargs: (_ for _ in ()).throw(RuntimeError("no ngspice here")))
    with pytest.raises(RuntimeError):
        probe.run_one(str(tmp_path), probe.case("nmos", 8, 6), 1, "/kit")
    assert written == [6]


def saturation_output(copies, extra=""):
    lines = ["Compatibility modes selected: hs a"]
    for index, (current, vds, vdsat) in enumerate(copies, start=1):
        lines += [f"current{index} = {current}", f"vds{index} = {vds}", f"vdsat{index} = {vdsat}"]
    return "\n".join(lines + [extra]) + "\n"


def test_a_saturation_deck_holds_one_copy_per_drain_voltage(probe):
    deck = probe.render_saturation_deck("pmos", 12, 2, "ff", 0, (0.401, 0.3, 0.5), "/kit", iunit="2.265u")
    assert "iunit=2.265u" in deck and ".lib /kit/" in deck and " ff\n" in deck
    assert "Vdrain drain" not in deck and "Vsense" not in deck
    assert deck.count("Xcopy") == 3
    assert "Vdrain1 d1 0 {avdd-0.401}" in deck and "Vdrain3 d3 0 {avdd-0.5}" in deck
    assert "@m.xcopy2.xmc1u1.msky130_fd_pr__pfet_01v8[vdsat]" in deck
    composite = deck.split(".subckt source")[1].split(".ends")[0]
    assert composite.count("sky130_fd_pr__pfet_01v8 W=4 L=2") == 24
    assert "XMc1u1 d g" in composite


def test_an_nmos_saturation_deck_holds_its_drains_from_ground(probe):
    deck = probe.render_saturation_deck("nmos", 8, 6, "ss", 0, (0.312, 0.5), "/kit")
    assert "Vdrain1 d1 0 0.312" in deck and "Xcopy2 d2 g 0 0 source" in deck and "iunit=2u" in deck


def test_saturation_values_are_read_for_every_copy(probe):
    copies = probe.read_saturation(saturation_output([("2.0e-06", "0.2", "0.1"), ("2.1e-06", "0.3", "0.1")]), "", 0, 2)
    assert copies[1] == pytest.approx({"current": 2.1e-6, "vds": 0.3, "vdsat": 0.1})


@pytest.mark.parametrize("stdout, says", [
    (saturation_output([("2.0e-06", "0.2", "0.1")]), "copy 2"),
    (saturation_output([("2.0e-06", "0.2", "0.1"), ("2.1e-06", "0.3", "0")]), "non-positive"),
    (saturation_output([("2.0e-06", "0.2", "0.1"), ("2.1e-06", "0.3", "0.1x")]), "unreadable value"),
    (saturation_output([("2.0e-06", "0.2", "0.1"), ("2.1e-06", "0.3", "0.1")], extra="Error: no such device"), "Error"),
])
def test_a_doubtful_saturation_run_fails(probe, stdout, says):
    with pytest.raises(RuntimeError, match=says):
        probe.read_saturation(stdout, "", 0, 2)


def test_margin_and_loss_are_taken_at_the_first_drain_voltage(probe):
    copies = [{"current": 1.9e-6, "vds": 0.25, "vdsat": 0.2}, {"current": 2.0e-6, "vds": 0.35, "vdsat": 0.2}]
    row = probe.margins_and_losses({"polarity": "pmos"}, (0.4, 0.5), copies)
    assert row["margin_mv"] == pytest.approx(50)
    assert row["margin_0.5"] == pytest.approx(150)
    assert row["loss_0.5"] == pytest.approx(5)
    assert row["current_ua"] == pytest.approx(1.9)


def test_only_a_saturated_size_is_chosen(probe):
    rows = [row(12, 2, 0.27), row(16, 2, 0.19)]
    margins = {(12, 2): -0.001, (16, 2): 0.001}
    assert probe.choose(rows, margins=margins) == row(16, 2, 0.19)
    assert probe.choose(rows[::-1], margins=margins) == row(16, 2, 0.19)
    assert probe.choose(rows, margins={(12, 2): 0.001, (16, 2): -0.001}) == row(12, 2, 0.27)
    assert probe.choose(rows, margins={(12, 2): 0.0, (16, 2): 0.0}) is None


def test_a_size_without_a_margin_fails(probe):
    with pytest.raises(RuntimeError, match="16 x 2"):
        probe.choose([row(12, 2, 0.27), row(16, 2, 0.19)], margins={(12, 2): 10.0})


def test_a_recorded_bias_figure_is_read_at_its_point(probe):
    text = ("bias tt temp=0.0: iunit_p_ua=2.0041, m1_vsd=0.39134\n"
            "bias ff temp=0.0: iunit_p_ua=2.265, m1_vsd=0.40121, settle_ns=343.83\n")
    assert probe.recorded_figure(text, "m1_vsd", "ff", 0) == pytest.approx(0.40121)
    assert probe.recorded_figure(text, "iunit_p_ua", "tt", 0) == pytest.approx(2.0041)
    with pytest.raises(RuntimeError, match="no point"):
        probe.recorded_figure(text, "m1_vsd", "ss", 0)
    with pytest.raises(RuntimeError, match="no m1_vsd"):
        probe.recorded_figure(text.replace("0.40121", "n/a"), "m1_vsd", "ff", 0)
    with pytest.raises(RuntimeError, match="no headroom_mv"):
        probe.recorded_figure(text, "headroom_mv", "ff", 0)
