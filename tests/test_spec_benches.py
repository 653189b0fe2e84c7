import re

import pytest

from mudbrick.benches import SPEC_BENCHES, SWING, spec_context, write_dac3_benches
from mudbrick.blocks.dac3 import Dac3Core
from mudbrick.blocks.dac3.top import ports
from mudbrick.netlist import spice


@pytest.fixture(scope="module")
def decks(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("spec_benches")
    return {path.stem: path.read_text() for path in write_dac3_benches(kit, 7, folder)}


def control(text):
    return text[text.index(".control"):]


def number(value):
    return float(value.rstrip("n").rstrip("u"))


def test_every_bench_is_a_plain_deck_with_a_title_line(decks):
    for name in SPEC_BENCHES:
        text = decks[name]
        assert re.match(r"\* dac3\w* ", text), name
        assert "{{" not in text and "{%" not in text, name
        assert not re.search(r"(?im)^\.(lib|temp|include)\b", text), name
        assert text.rstrip().endswith(".end"), name
        assert "klu" in text, name


@pytest.mark.parametrize("name", ["supply", "ripple", "settling", "static"])
def test_the_benches_of_the_whole_dac_instantiate_dac3_with_its_ports(decks, name):
    line = re.search(r"(?m)^Xdut (.*) dac3$", decks[name])
    assert line, name
    expected = ["avdd", "0", "dvdd", "0", "vref", "vcm", "clk"] + ports(7)[7:]
    assert line[1].split() == expected


@pytest.mark.parametrize("name", ["mismatch", "swing"])
def test_the_dc_benches_drive_the_core_gates_in_its_port_order(decks, kit, name):
    core = Dac3Core(kit)
    subckt = re.search(r"(?m)^\.subckt dac3_core (.*)$", spice(kit, core.cell()))[1].split()
    line = re.search(r"(?m)^Xcore (.*) dac3_core$", decks[name])[1].split()
    assert len(line) == len(subckt)
    gates = [net for net in subckt if net.startswith("sw")]
    assert line[7:7 + len(gates)] == gates
    assert line[:7] == ["avdd", "0", "vbp", "vcp", "vbn", "vcn", "vcm"]
    assert re.search(r"(?m)^Xbias avdd 0 vref vbp vcp vbn vcn dac3_bias$", decks[name])


def turns(text):
    """For each op or dc sweep of the control block, the gate gains set since the one before."""
    found, pending = [], {}
    for line in control(text).splitlines():
        match = re.match(r"alter @e(sw\w\w)(\d)\[gain\] = (\d)$", line)
        if match:
            pending[(match[1], int(match[2]))] = int(match[3])
        elif line.startswith(("op", "dc ")):
            found.append(pending)
            pending = {}
    return found


@pytest.mark.parametrize("name", ["mismatch", "swing"])
def test_each_element_is_at_plus_one_for_its_own_operating_points_only(decks, name):
    text = decks[name]
    for element in range(7):
        for gate, level in (("swpp", 1), ("swpn", 1), ("swpc", 0), ("swnp", 0), ("swnn", 0), ("swnc", 1)):
            assert re.search(rf"(?m)^E{gate}{element} {gate}{element} 0 avdd 0 {level}$", text), (gate, element)
    gains = {(gate, element): level for element in range(7)
             for gate, level in (("swpp", 1), ("swpc", 0), ("swnn", 0), ("swnc", 1))}
    steps = turns(text)
    assert len(steps) == 7
    for element, changed in enumerate(steps):
        gains.update(changed)
        # pMOS switches conduct with a low gate, nMOS ones with a high gate
        on = [k for k in range(7) if (gains[("swpp", k)], gains[("swpc", k)], gains[("swnn", k)], gains[("swnc", k)]) == (0, 1, 1, 0)]
        idle = [k for k in range(7) if (gains[("swpp", k)], gains[("swpc", k)], gains[("swnn", k)], gains[("swnc", k)]) == (1, 0, 0, 1)]
        assert on == [element] and len(idle) == 6


@pytest.mark.parametrize("name", ["mismatch", "swing"])
def test_the_dc_benches_start_from_the_committed_guesses(decks, name):
    guesses = re.findall(r"(?m)^\.nodeset v\((\S+)\)=(\S+)$", decks[name])
    names = {node for node, _ in guesses}
    assert {"vbp", "vcp", "vbn", "vcn", "xbias.vx", "xbias.tail"} <= names
    assert {f"xcore.{kind}{k}" for kind in ("ncas", "nsrc", "pcas", "psrc") for k in range(7)} <= names
    assert all(0 <= float(value) <= 1.8 for _, value in guesses)
    assert ".nodeset" not in decks["dac3_nodes"]


def test_the_supply_bench_moves_both_supplies_and_holds_vcm_and_the_loads(decks):
    text = decks["supply"]
    assert re.search(r"(?m)^Vmove moved supply dc 0$", text)
    assert re.search(r"(?m)^Vavdd avdd moved 0$", text) and re.search(r"(?m)^Vdvdd dvdd moved 0$", text)
    for name in ("Vvcm vcm", "Voutp outp", "Voutn outn"):
        assert re.search(rf"(?m)^{name} 0 {{vcm}}$", text), name
    assert "dc vmove -0.05 0.05 0.05" in control(text)
    # SR1: the worst of the source, the sink and their difference
    assert "max(p_pct_per_v, max(n_pct_per_v, diff_pct_per_v))" in text


def test_the_swing_bench_moves_both_loads_over_the_swing(decks):
    text = decks["swing"]
    assert re.search(r"(?m)^Voutp outp swing 0$", text) and re.search(r"(?m)^Voutn outn swing 0$", text)
    sweeps = re.findall(r"(?m)^dc vswing (\S+) (\S+) (\S+)$", text)
    assert len(sweeps) == 7
    assert {tuple(float(value) for value in sweep) for sweep in sweeps} == {(SWING[0], SWING[-1], SWING[1] - SWING[0])}


def test_the_ripple_window_holds_whole_periods_of_the_ripple_and_the_clock(decks, kit):
    text = decks["ripple"]
    values = spec_context(kit, 7)
    match = re.search(r"(?m)^meas tran p_s integ p_sin from=(\S+)u to=(\S+)u$", text)
    start, stop = float(match[1]), float(match[2])
    ripple_period, clock_period = 1.0, values["period_ns"] / 1000
    assert (stop - start) / ripple_period == pytest.approx(round((stop - start) / ripple_period))
    assert (stop - start) / clock_period == pytest.approx(round((stop - start) / clock_period), abs=1e-3)
    assert re.search(r"(?m)^Vsupply supply 0 dc {vdd} sin\({vdd} 0.01 1meg\)$", text)
    assert "max(p_pct_per_v, max(n_pct_per_v, diff_pct_per_v))" in text


def test_the_settling_windows_open_at_the_falling_edge_and_close_before_the_rising_one(kit):
    values = spec_context(kit, 7)
    period = values["period_ns"]
    for step in values["steps"]:
        edge = step["edge_ns"]
        # clk rises at half + k period and falls at whole periods
        assert edge / period == pytest.approx(round(edge / period), abs=1e-4)
        assert edge - period / 2 < step["code_ns"] < edge
        assert edge < step["end_ns"] < step["rise_ns"] == pytest.approx(edge + period / 2)
        assert step["next_ns"] == pytest.approx(edge + period)


def test_the_settling_bench_takes_the_later_output_and_the_worst_element(decks):
    text = decks["settling"]
    for element in range(7):
        assert f"let e{element}_settle_ns = max(p{element}_ns, n{element}_ns)" in text
    assert text.count("let worst = max($worst") == 7


def test_the_static_bench_ramps_from_zero_in_one_and_a_hundred_microseconds(decks):
    text = decks["static"]
    assert re.search(r"(?m)^Vavdd avdd 0 pwl\(0 0 {ramp} {vdd}\)$", text)
    assert re.search(r"(?m)^Vdvdd dvdd 0 pwl\(0 0 {ramp} {vdd}\)$", text)
    assert re.search(r"(?m)^Vclk clk 0 0$", text)
    assert ".param ramp=1u" in text and "alterparam ramp=100u" in text
    assert "min($least_fs, fast_plus_outp_ua)" in text and "min($least_fs, slow_plus_outp_ua)" in text
