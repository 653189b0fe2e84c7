import os
import stat

import pytest

from mudbrick import sim
from mudbrick.benches import SPEC_BENCHES, SWING

ELEMENTS = 7


def mismatch_line(where="tt temp=0.0 sample=1", scale=1.0):
    figures = [f"ip{k}_ua={1.97 + 0.001 * k * scale:g}" for k in range(ELEMENTS)]
    figures += [f"in{k}_ua={1.96 - 0.001 * k * scale:g}" for k in range(ELEMENTS)]
    return f"mismatch {where}: " + ", ".join(figures + ["unit_sigma_pct=0.11"])


def swing_line(where="tt temp=27.0"):
    figures = []
    for k in range(ELEMENTS):
        for index in range(len(SWING)):
            figures += [f"ip{k}_s{index}_ua={1.97 + 1e-4 * index:g}", f"in{k}_s{index}_ua={1.96 - 1e-4 * index:g}"]
    return f"swing {where}: " + ", ".join(figures + ["change_pct=0.01"])


def printed():
    lines = [mismatch_line(), mismatch_line("tt temp=85.0 sample=1", 2.0), swing_line()]
    lines += [f"{bench} tt temp=27.0: x=1" for bench in SPEC_BENCHES if bench not in ("mismatch", "swing")]
    lines += ["row unit_mismatch, met: 0.11 % (at most 0.5) at tt temp=0.0", "Not a sign-off. Extracted netlists"]
    return "\n".join(lines) + "\n"


def test_runs_are_read_by_bench_and_place():
    runs = sim.parse_runs(printed())
    assert sorted(runs) == sorted(SPEC_BENCHES)
    assert runs["mismatch"]["tt temp=85.0 sample=1"]["ip2_ua"] == pytest.approx(1.974)
    assert sim.element_series(runs["mismatch"]["tt temp=0.0 sample=1"], "in{}_ua", ELEMENTS)[6] == pytest.approx(1.954)


@pytest.mark.parametrize("line", ["supply tt temp=27.0: dc_pct_per_v=fast", "supply tt temp=27.0 dc_pct_per_v=0.2",
                                  "supply tt temp=27.0: dc_pct_per_v 0.2"])
def test_a_garbled_run_line_fails(line):
    with pytest.raises(sim.SimError):
        sim.parse_runs(printed() + line + "\n")


def test_a_missing_element_fails():
    figures = sim.parse_runs(printed())["mismatch"]["tt temp=0.0 sample=1"]
    del figures["ip6_ua"]
    with pytest.raises(sim.SimError, match="ip6_ua"):
        sim.element_series(figures, "ip{}_ua", ELEMENTS)


def test_values_are_read_and_a_missing_or_garbled_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    with pytest.raises(sim.SimError, match="missing"):
        sim.read_values(path)
    path.write_text("row,where,value,unit,netlist\nsupply_dc,tt temp=0,0.21,%/V,layout\n")
    assert sim.read_values(path) == [("supply_dc", "tt temp=0", 0.21, "%/V")]
    path.write_text("row,where,value,unit,netlist\nsupply_dc,tt temp=0,high,%/V,layout\n")
    with pytest.raises(sim.SimError, match="unreadable"):
        sim.read_values(path)
    path.write_text("name,value\nsupply_dc,0.21\n")
    with pytest.raises(sim.SimError, match="columns"):
        sim.read_values(path)


def test_a_trace_is_read_and_a_short_line_fails(tmp_path):
    path = tmp_path / "settling.txt"
    path.write_text(" 0 1e-6 0 -1e-6\n 1e-9 2e-6 1e-9 -2e-6\n")
    assert sim.read_trace(path) == [(0.0, 1e-6, -1e-6), (1e-9, 2e-6, -2e-6)]
    path.write_text(" 0 1e-6 0\n")
    with pytest.raises(sim.SimError, match="columns"):
        sim.read_trace(path)
    path.write_text("")
    with pytest.raises(sim.SimError, match="no trace"):
        sim.read_trace(path)


def fake_signoff(folder, status=0, benches=SPEC_BENCHES):
    """A stand-in for signoff sim that prints runs and leaves values.csv and one settling trace."""
    script = folder / "signoff"
    lines = [line for line in printed().splitlines() if line.split(" ", 1)[0] in benches or line.startswith("row")]
    script.write_text(f"""#!/bin/sh
out=""
while [ $# -gt 0 ]; do [ "$1" = --out ] && out=$2; shift; done
mkdir -p "$out/spec/settling/tt_temp_27.0"
printf 'row,where,value,unit,netlist\\nsupply_dc,tt temp=27.0,0.21,%%/V,layout\\n' > "$out/spec/values.csv"
printf ' 0 0 0 0\\n 1e-9 2e-6 1e-9 -2e-6\\n' > "$out/spec/settling/tt_temp_27.0/settling.txt"
cat <<'END'
{chr(10).join(lines)}
END
exit {status}
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "dac3_sky130.toml").write_text("")
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tmp_path, tools


def test_sim_draws_the_three_plots(project):
    root, tools = project
    fake_signoff(tools)
    written = sim.run("dac3", "sky130", ["tt"], 2, 11, root / "build", root / "plots")
    assert [path.name for path in written] == ["unit_currents.png", "swing.png", "settling.png"]
    assert all(path.stat().st_size > 1000 for path in written)


def test_sim_fails_where_signoff_is_missing(project, monkeypatch):
    root, tools = project
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(sim.SimError, match="not on PATH"):
        sim.run("dac3", "sky130", ["tt"], 2, 11, root / "build", root / "plots")


def test_sim_fails_where_a_run_fails(project):
    root, tools = project
    fake_signoff(tools, status=1)
    with pytest.raises(sim.SimError, match="status 1"):
        sim.run("dac3", "sky130", ["tt"], 2, 11, root / "build", root / "plots")


def test_sim_fails_where_a_bench_printed_nothing(project):
    root, tools = project
    fake_signoff(tools, benches=[bench for bench in SPEC_BENCHES if bench != "ripple"])
    with pytest.raises(sim.SimError, match="ripple"):
        sim.run("dac3", "sky130", ["tt"], 2, 11, root / "build", root / "plots")
