import subprocess
import sys

import pytest

BAD = [
    (["--elements", "0"], "--elements"),
    (["--elements", "-3"], "--elements"),
    (["--unit-w", "0"], "--unit-w"),
    (["--unit-l", "-2"], "--unit-l"),
    (["--dummies", "-1"], "--dummies"),
    (["--dummies", "0"], "dummies must be at least 1"),
    (["--dummies", "2"], "past the kit's 15 um (LU.2)"),
    (["--ring", "buried"], "no ring kind 'buried'"),
    (["--kit", "nokit"], "no kit named 'nokit'"),
    (["--unit-w", "0.3"], "under the kit's 0.42 um"),
    (["--elements", "two"], "--elements"),
]


def run(arguments, folder):
    command = [sys.executable, "-m", "mudbrick.cli", "compile", "dac3", "--kit", "sky130", "--out", str(folder), *arguments]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.mark.parametrize("arguments, says", BAD)
def test_bad_arguments_stop_with_one_line_and_write_nothing(tmp_path, arguments, says):
    out = tmp_path / "build"
    done = run(arguments, out)
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and says in lines[0]
    assert not out.exists()


def test_good_arguments_write_both_views_and_the_placement(tmp_path):
    out = tmp_path / "build"
    done = run(["--elements", "1", "--dummies", "1"], out)
    assert done.returncode == 0, done.stderr
    names = sorted(path.name for path in (out / "sky130" / "dac3").iterdir())
    assert names == ["dac3_core.gds", "dac3_core.placement.json", "dac3_core.spice"]
