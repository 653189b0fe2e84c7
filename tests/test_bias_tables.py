import pytest

from conftest import load_script

tables = load_script("doc/bias/tables.py")


def line(corner, temperature, **figures):
    return f"bias {corner} temp={temperature}: " + ", ".join(f"{name}={value}" for name, value in figures.items())


def test_runs_are_read_by_corner_and_temperature(tmp_path):
    (tmp_path / "bias_schematic.txt").write_text(
        "row bias_unit_current_p, measured on the schematic\n" + line("tt", 27, iunit_p_ua=1.985, pm_deg=80.9) + "\n"
        + line("ss", "0.0", iunit_p_ua=1.82, settled="2.5e-06..3.1e-06") + "\n")
    runs = tables.read_runs(tmp_path)
    assert runs[("bias", "schematic")][("tt", "27")]["iunit_p_ua"] == 1.985
    assert tables.value(runs, "bias", "schematic", "ss", "0", "iunit_p_ua") == 1.82
    with pytest.raises(tables.StudyError, match="no pm_deg of bias on the schematic at ss"):
        tables.value(runs, "bias", "schematic", "ss", "0", "pm_deg")


def test_a_garbled_figure_or_a_file_without_figures_fails(tmp_path):
    (tmp_path / "bias_extracted.txt").write_text(line("tt", 27, iunit_p_ua="nan(ind)x") + "\n")
    with pytest.raises(tables.StudyError, match="no number"):
        tables.read_runs(tmp_path)
    (tmp_path / "bias_extracted.txt").write_text("Not a sign-off.\n")
    with pytest.raises(tables.StudyError, match="holds no figures"):
        tables.read_runs(tmp_path)


def test_spread_takes_the_least_and_greatest_in_either_order(tmp_path):
    for order in ((1.8, 2.3), (2.3, 1.8)):
        points = {}
        for index, (corner, temperature) in enumerate((c, t) for c in tables.CORNERS for t in tables.TEMPERATURES):
            points[(corner, temperature)] = {"iunit_p_ua": 2.0}
        points[("ss", "85")]["iunit_p_ua"], points[("ff", "0")]["iunit_p_ua"] = order
        low, high, nominal = tables.spread({("bias", "schematic"): points}, "schematic")
        assert (low, high, nominal) == (1.8, 2.3, 2.0)
