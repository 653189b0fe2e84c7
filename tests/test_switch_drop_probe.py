import re

import pytest

from conftest import load_script


@pytest.fixture(scope="module")
def probe():
    return load_script("doc/probes/switch_drop.py")


def output(probe, values=None, extra=""):
    values = values or ["5.5e-02", "9.9e-03", "6.1e-02", "9.8e-03"]
    lines = ["Note: Compatibility modes selected: hs a"]
    lines += [f"{name} = {value}" for name, value in zip(probe.FIGURES, values)]
    return "\n".join(lines + [extra]) + "\n"


def test_a_clean_run_gives_the_four_lines_in_order(probe):
    lines = probe.read_run(output(probe), "", 0)
    assert lines == [f"{name} = {value}" for name, value in
                     zip(probe.FIGURES, ["5.5e-02", "9.9e-03", "6.1e-02", "9.8e-03"])]


@pytest.mark.parametrize("values, extra, returncode, says", [
    (["5.5e-02", "9.9e-03", "6.1e-02"], "", 0, "not one line of 3e-6/@m.xm2"),
    (["5.5e-02", "9.9e-03x", "6.1e-02", "9.8e-03"], "", 0, "unreadable v(dn)-v(sn)"),
    (["5.5e-02", "nan", "6.1e-02", "9.8e-03"], "", 0, "unreadable v(dn)-v(sn)"),
    (None, "v(s)-v(d) = 1.0e-02", 0, "not one line of v(s)-v(d)"),
    (None, "Warning: singular matrix", 0, "singular"),
    (None, "", 1, "exit code 1"),
])
def test_a_doubtful_run_is_refused(probe, values, extra, returncode, says):
    with pytest.raises(RuntimeError, match=says.replace("(", r"\(").replace(")", r"\)").replace("[", r"\[")):
        probe.read_run(output(probe, values, extra), "", returncode)


def test_a_run_without_hsa_mode_is_refused(probe):
    with pytest.raises(RuntimeError, match="hsa mode"):
        probe.read_run(output(probe).replace("hs a", "spice3"), "", 0)


@pytest.mark.parametrize("corner, temp", [("ff", 85), ("tt", 0)])
def test_the_point_is_set_on_the_lib_and_temp_lines(probe, corner, temp):
    deck = probe.at_point(probe.DECK.read_text(), corner, temp)
    assert f"sky130.lib.spice {corner}\n" in deck and f"\n.temp {temp}\n" in deck
    assert len(re.findall(r"(?m)^\.lib ", deck)) == 1 and len(re.findall(r"(?m)^\.temp ", deck)) == 1


@pytest.mark.parametrize("change", [lambda deck: deck.replace(".temp 0\n", ""),
                                    lambda deck: deck + ".temp 27\n",
                                    lambda deck: deck.replace("$PDK_ROOT", "/elsewhere")])
def test_a_deck_without_one_lib_and_one_temp_line_is_refused(probe, change):
    with pytest.raises(RuntimeError, match="one .lib line under"):
        probe.at_point(change(probe.DECK.read_text()), "ss", 0)
