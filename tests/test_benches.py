import re

import pytest

from mudbrick.benches import BIAS_BENCHES, context, write_bias_benches
from mudbrick.blocks.dac3 import Dac3Core


@pytest.fixture(scope="module")
def decks(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    core = Dac3Core(kit)
    return core, {path.stem: path.read_text() for path in write_bias_benches(core, folder)}


def test_every_bench_is_a_plain_deck_with_a_title_line(decks):
    _, written = decks
    assert sorted(written) == sorted(BIAS_BENCHES)
    for name, text in written.items():
        assert text.startswith("* dac3_bias ")
        assert "{{" not in text and "{%" not in text
        # signoff supplies the models and the temperature
        assert not re.search(r"(?im)^\.(lib|temp)\b", text), name
        assert re.search(r"(?m)^Xdut \S+ 0 vref vbp vcp vbn vcn dac3_bias$", text), name
        assert text.rstrip().endswith(".end")


def test_stand_in_has_the_core_composites_and_the_load_of_the_other_elements(decks):
    core, written = decks
    text = written["bias"]
    sources = re.findall(r"(?m)^Xsp\d+ .* W=4\.0 L=2\.0 m=(\d+)$", text)
    loads = re.findall(r"(?m)^Xlp\d+ .* m=(\d+)$", text)
    assert len(sources) == core.series["p"] and set(sources) == {str(core.parallel["p"])}
    assert len(loads) == core.series["p"] and set(loads) == {str(core.parallel["p"] * (core.elements - 1))}
    assert "vcm" in text and "{vdd/2}" in text


def test_noise_bench_takes_out_every_stand_in_device_and_nothing_else(decks):
    core, written = decks
    text = written["bias_noise"]
    instances = {name.lower() for name in re.findall(r"(?m)^(X(?:s|l|c|lc)[pn]\w*) ", text)}
    taken = set(re.findall(r"onoise_total\.m\.(x\w+)\.m", text))
    assert taken == instances - {"xdut"}
    assert len(taken) == 2 * (2 * core.series["p"] + 2)


def test_input_resistor_maps_the_full_scale(kit):
    core = Dac3Core(kit)
    assert float(context(core)["input_resistor"]) == pytest.approx(0.7 / (7 * 2e-6))
    assert float(context(Dac3Core(kit, elements=5))["input_resistor"]) == pytest.approx(0.7 / (5 * 2e-6))
