import os
import re

import pytest

from conftest import load_script
from mudbrick.devices import PolyResistor


@pytest.fixture(scope="module")
def probe():
    return load_script("doc/probes/rx_candidates.py")


def output(currents, extra=""):
    lines = ["Note: Compatibility modes selected: hs a"]
    lines += [f"i(v{name}) = {value}" for name, value in currents.items()]
    return "\n".join(lines + [extra]) + "\n"


def test_a_clean_run_is_read(probe):
    found = probe.read_run(output({"h035": "-1.0e-05", "x069": "-2.0e-05"}), "", 0, ["h035", "x069"])
    assert found == pytest.approx({"h035": 1e5, "x069": 5e4})


@pytest.mark.parametrize("stdout, returncode, says", [
    (output({"h035": "-1.0e-05"}), 0, "no current for x069"),
    (output({"h035": "-1.0e-05", "x069": "-2.0e-05x"}), 0, "unreadable current"),
    (output({"h035": "-1.0e-05", "x069": "nan"}), 0, "unreadable current"),
    (output({"h035": "-1.0e-05", "x069": "0.0e+00"}), 0, "not negative"),
    (output({"h035": "-1.0e-05", "x069": "1.0e-12"}), 0, "not negative"),
    (output({"h035": "-1.0e-05", "x069": "-2.0e-05"}, extra="Error: unknown subckt"), 0, "Error"),
    (output({"h035": "-1.0e-05", "x069": "-2.0e-05"}), 1, "exit code 1"),
    (output({"h035": "-1.0e-05", "x069": "-2.0e-05"}).replace("hs a", ""), 0, "hsa mode"),
])
def test_a_doubtful_run_fails(probe, stdout, returncode, says):
    with pytest.raises(RuntimeError, match=says):
        probe.read_run(stdout, "", returncode, ["h035", "x069"])


def test_spread_is_over_every_point(probe):
    assert probe.spread([90.0, 100.0, 120.0], 100.0) == pytest.approx((120 / 90, 30.0))
    with pytest.raises(ValueError):
        probe.spread([0.0, 100.0], 100.0)


@pytest.mark.parametrize("values", [[90.0, 120.0], [120.0, 90.0], [100.0, 120.0, 90.0], [90.0, 100.0, 120.0]])
def test_spread_takes_the_extremes_in_either_order(probe, values):
    assert probe.spread(values, 100.0) == pytest.approx((120 / 90, 30.0))


@pytest.mark.parametrize("values, nominal, says", [
    ([], 100.0, "no resistance"),
    ([90.0, float("nan")], 100.0, "must be positive"),
    ([float("nan"), 90.0], 100.0, "must be positive"),
    ([90.0, float("inf")], 100.0, "must be positive"),
    ([90.0, -120.0], 100.0, "must be positive"),
    ([90.0, 120.0], 0.0, "must be positive"),
    ([90.0, 120.0], float("nan"), "must be positive"),
])
def test_a_missing_or_garbled_spread_fails(probe, values, nominal, says):
    with pytest.raises(ValueError, match=says):
        probe.spread(values, nominal)


def test_the_smallest_spread_is_chosen_in_either_order(probe):
    rows = [{"name": "a", "spread_pct": 30.0}, {"name": "b", "spread_pct": 26.7}, {"name": "c", "spread_pct": 26.71}]
    assert probe.choose(rows)["name"] == "b"
    assert probe.choose(rows[::-1])["name"] == "b"
    with pytest.raises(ValueError):
        probe.choose([])


def test_fit_gives_the_slope_and_the_part_of_every_segment(probe):
    resistances = {f"w{width}l{length}": 1000 + 10 * length for width in probe.FIT_WIDTHS for length in probe.FIT_LENGTHS}
    assert probe.fit(resistances)[0] == (probe.FIT_WIDTHS[0], pytest.approx(10), pytest.approx(1000))
    assert set(re.findall(r"(?m)^V(w\w+) ", probe.fit_deck())) == set(resistances)
    resistances[f"w{probe.FIT_WIDTHS[-1]}l{probe.FIT_LENGTHS[-1]}"] = 900
    with pytest.raises(ValueError, match="does not grow"):
        probe.fit(resistances)


def test_candidates_are_read_from_the_top_of_the_deck(probe):
    listed = probe.candidates(probe.DECK.read_text())
    names = [name for name, _, _ in listed]
    assert names == ["x035", "x069", "x141", "h035", "h069", "h141", "drawn"]
    assert listed[-1] == ("drawn", "rx_drawn", None)
    with pytest.raises(RuntimeError, match="no resistor"):
        probe.candidates("title\n.end\n")


def test_the_deck_holds_the_drawn_resistor(kit, probe):
    resistor = PolyResistor(kit, 0.35, resistance=100e3)
    body = re.search(r"(?ms)^\.subckt rx_drawn.*?^\.ends", probe.DECK.read_text())[0]
    segments = re.findall(r"(?m)^X\d+ \S+ \S+ sub (\S+) l=(\S+)$", body)
    assert segments == [(resistor.model, f"{resistor.l / 1000:g}")] * resistor.segments


def test_passive_corner_is_swapped_as_signoff_does(probe):
    slow = probe.model_lines(os.environ["PDK_ROOT"], "ss", "high")
    assert "parameters_res_high.spice" in slow and "res_high__cap_high.spice" in slow
    assert "res_nom" not in slow and "cap_nom" not in slow
    typical = probe.model_lines(os.environ["PDK_ROOT"], "tt", "typ")
    assert "parameters_res_nom.spice" in typical


def test_an_absent_section_fails(probe):
    with pytest.raises(RuntimeError, match="no section nocorner"):
        probe.model_lines(os.environ["PDK_ROOT"], "nocorner", "typ")
