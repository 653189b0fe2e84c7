import pytest

from conftest import load_script

steps = load_script("doc/dac3/steps.py")


def run(delays=(167.1, 167.3, 167.2, 167.2, 167.0, 167.4), pcas=12.0, ncas=8.0):
    lines = []
    for step in range(3):
        for side, delay in zip("pn", delays[2 * step:2 * step + 2]):
            lines.append(f"e0_s{step}_{side}_ns = {delay}")
        lines += [f"e0_s{step}_p_ua = {(2, -4, 2)[step]}", f"e0_s{step}_n_ua = {(-2, 4, -2)[step]}"]
    lines += [f"pcas0_rise_mv = {pcas}", f"ncas0_fall_mv = {ncas}", "p0_gate_v = 0.003", "n0_gate_v = 1.77",
              "vcp_swing_mv = 4.5", "vcn_swing_mv = 6.0"]
    return "\n".join(lines) + "\n"


def test_a_run_is_read_and_tabled():
    table = steps.rows(steps.read(run()), 1)
    assert table[0]["least"] == 167.0 and table[0]["most"] == 167.4
    assert table[0]["steps"] == [(2, -2), (-4, 4), (2, -2)]
    text = steps.rst(table, "run.txt")
    assert "167.00 to 167.40" in text and "+2.000, -2.000" in text and "12.0" in text and "1.770" in text
    assert steps.shared(steps.read(run())) == (4.5, 6.0)


@pytest.mark.parametrize("delays", [(160.0, 170.0, 165, 165, 165, 165), (170.0, 160.0, 165, 165, 165, 165)])
def test_least_and_most_delay_in_either_order(delays):
    row = steps.rows(steps.read(run(delays)), 1)[0]
    assert (row["least"], row["most"]) == (160.0, 170.0)


def test_a_missing_figure_fails():
    text = run().replace("pcas0_rise_mv = 12.0\n", "")
    with pytest.raises(steps.StepsError, match="pcas0_rise_mv"):
        steps.rows(steps.read(text), 1)
    with pytest.raises(steps.StepsError, match="vcn_swing_mv"):
        steps.shared(steps.read(run().replace("vcn_swing_mv = 6.0\n", "")))


@pytest.mark.parametrize("line", ["e0_s0_p_ns = fast", "e0_s0_p_ns: 167", "Error: measure failed"])
def test_a_garbled_line_fails(line):
    with pytest.raises(steps.StepsError):
        steps.read(run() + line + "\n")


def test_a_run_without_figures_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(steps.StepsError, match="no step figures"):
        steps.main(["steps.py", str(path)])
