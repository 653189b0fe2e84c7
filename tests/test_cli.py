import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

CASES = tomllib.loads((Path(__file__).parent / "cases" / "compile_arguments.toml").read_text())["case"]


def run(arguments, folder):
    command = [sys.executable, "-m", "mudbrick.cli", "compile", "dac3", "--kit", "sky130", "--out", str(folder), *arguments]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.mark.parametrize("case", CASES, ids=[" ".join(case["arguments"]) for case in CASES])
def test_compile_arguments(tmp_path, case):
    out = tmp_path / "build"
    done = run(case["arguments"], out)
    if "says" in case:
        assert done.returncode == 2
        lines = done.stderr.strip().splitlines()
        assert len(lines) == 1 and case["says"] in lines[0], done.stderr
        assert not out.exists()
    else:
        assert done.returncode == 0, done.stderr
        names = sorted(path.name for path in (out / "sky130" / "dac3").iterdir())
        assert names == sorted(["bias.spice", "bias_noise.spice", "bias_startup.spice",
                         "dac3.gds", "dac3.placement.json", "dac3.spice",
                         "dac3_bias.gds", "dac3_bias.placement.json", "dac3_bias.spice", "dac3_checks.spice",
                         "dac3_nodes.spice",
                         "dac3_core.gds", "dac3_core.placement.json", "dac3_core.spice",
                         "dac3_latches.gds", "dac3_latches.placement.json", "dac3_latches.spice",
                         "dac3_steps.spice", "mismatch.spice", "mismatch_dac3.spice", "ripple.spice",
                         "settling.spice", "static.spice", "supply.spice", "swing.spice"])


def test_both_views_carry_the_size_that_was_asked_for(tmp_path):
    out = tmp_path / "build"
    done = run(["--elements", "1", "--unit-w", "4.005", "--unit-l", "2.01"], out)
    assert done.returncode == 0, done.stderr
    folder = out / "sky130" / "dac3"
    cards = [line for line in (folder / "dac3_core.spice").read_text().splitlines() if line.startswith("Xmsink_r0_c0 ")]
    assert cards and "W=4.005" in cards[0] and "L=2.01" in cards[0]

    layout = db.Layout()
    layout.read(str(folder / "dac3_core.gds"))
    unit = layout.cell("nmos_w4p005_l2p01")
    diff = [shape.box for shape in unit.shapes(layout.layer(65, 20)).each()]
    poly = [shape.box for shape in unit.shapes(layout.layer(66, 20)).each() if shape.box.left < 0]
    assert [box.width() for box in diff] == [4005]
    assert [box.height() for box in poly] == [2010]


@pytest.mark.parametrize("arguments, says", [
    (["compile", "dac3"], "--kit"),
    (["compile", "dac3", "--kit", "nokit"], "nokit"),
    (["compile", "--kit", "sky130"], "block"),
    (["compile", "dac4", "--kit", "sky130"], "dac4"),
])
def test_a_missing_or_wrong_argument_writes_nothing(tmp_path, arguments, says):
    out = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "mudbrick.cli", *arguments, "--out", str(out)],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and says in lines[0], done.stderr
    assert not out.exists() and not (tmp_path / "build").exists()
