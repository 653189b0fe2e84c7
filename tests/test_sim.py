import os
import stat

import pytest

from mudbrick import sim
from mudbrick.benches import SPEC_BENCHES, SWING

ELEMENTS = 7


def mismatch_log(scale=1.0):
    lines = [f"ip{k}_ua = {1.97 + 0.001 * k * scale:g}" for k in range(ELEMENTS)]
    lines += [f"in{k}_ua = {1.96 - 0.001 * k * scale:g}" for k in range(ELEMENTS)]
    return "\n".join(lines + ["p0_before = -2e-15 from= 6e-07 to= 6.6e-07", "unit_sigma_pct = 0.11"]) + "\n"


def swing_log():
    lines = []
    for k in range(ELEMENTS):
        for index in range(len(SWING)):
            lines += [f"ip{k}_s{index}_ua = {1.97 + 1e-4 * index:g}", f"in{k}_s{index}_ua = {1.96 - 1e-4 * index:g}"]
    return "\n".join(lines + ["change_pct = 0.01"]) + "\n"


def logs():
    """Run folders as signoff sim leaves them: {(bench, point): log text}."""
    found = {("mismatch", "tt_temp_0.0_sample_1"): mismatch_log(), ("mismatch", "tt_temp_85.0_sample_1"): mismatch_log(2.0),
             ("swing", "tt_temp_27.0"): swing_log()}
    found.update({(bench, "tt_temp_27.0"): "x = 1\n" for bench in SPEC_BENCHES if bench not in ("mismatch", "swing")})
    return found


def write_logs(folder, skip=(), extra=None):
    for (bench, point), text in logs().items():
        if bench in skip:
            continue
        run = folder / "spec" / bench / point
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(text + (extra or {}).get(bench, ""))


def test_runs_are_read_by_bench_and_place(tmp_path):
    write_logs(tmp_path)
    runs = sim.read_runs(tmp_path)
    assert sorted(runs) == sorted(SPEC_BENCHES)
    assert runs["mismatch"]["tt_temp_85.0_sample_1"]["ip2_ua"] == pytest.approx(1.974)
    assert "p0_before" not in runs["mismatch"]["tt_temp_0.0_sample_1"]
    assert sim.element_series(runs["mismatch"]["tt_temp_0.0_sample_1"], "in{}_ua", ELEMENTS)[6] == pytest.approx(1.954)


@pytest.mark.parametrize("line", ["dc_pct_per_v = fast", "Error: measure dc_pct_per_v failed"])
def test_a_garbled_or_failed_run_fails(tmp_path, line):
    write_logs(tmp_path, extra={"supply": line + "\n"})
    with pytest.raises(sim.SimError):
        sim.read_runs(tmp_path)


def test_a_bench_without_runs_fails(tmp_path):
    write_logs(tmp_path, skip=("ripple",))
    with pytest.raises(sim.SimError, match="ripple"):
        sim.read_runs(tmp_path)


def test_a_missing_element_fails(tmp_path):
    write_logs(tmp_path)
    figures = sim.read_runs(tmp_path)["mismatch"]["tt_temp_0.0_sample_1"]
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


def fake_signoff(folder, status=0, skip=()):
    """A stand-in for signoff sim that leaves run folders, values.csv and one settling trace."""
    script = folder / "signoff"
    writes = []
    for (bench, point), text in logs().items():
        if bench in skip:
            continue
        writes.append(f'mkdir -p "$out/spec/{bench}/{point}"')
        writes.append(f"cat > \"$out/spec/{bench}/{point}/run.log\" <<'END'\n{text}END")
    body = "\n".join(writes)
    trace = "".join(f" {time * 1e-9:g} {2e-6 * (time // 333):g} {time * 1e-9:g} {-2e-6 * (time // 333):g}\n"
                    for time in range(0, 3001))
    script.write_text(f"""#!/bin/sh
out=""
while [ $# -gt 0 ]; do [ "$1" = --out ] && out=$2; shift; done
{body}
printf 'row,where,value,unit,netlist\\nsupply_dc,tt temp=27.0,0.21,%%/V,layout\\n' > "$out/spec/values.csv"
if [ -d "$out/spec/settling/tt_temp_27.0" ]; then
cat > "$out/spec/settling/tt_temp_27.0/settling.txt" <<'END'
{trace}END
fi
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


def test_sim_fails_where_a_bench_left_no_run(project):
    root, tools = project
    fake_signoff(tools, skip=("ripple",))
    with pytest.raises(sim.SimError, match="ripple"):
        sim.run("dac3", "sky130", ["tt"], 2, 11, root / "build", root / "plots")


@pytest.mark.parametrize("arguments", [["--mc", "-1"], ["--corners", ","]])
def test_the_command_refuses_a_count_under_zero_or_no_corner(arguments, capsys):
    from mudbrick.cli import main
    assert main(["sim", "dac3", "--kit", "sky130", *arguments]) == 2
    assert "mudbrick:" in capsys.readouterr().err
