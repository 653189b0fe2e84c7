import pytest

from conftest import ROOT, load_script

table = load_script("doc/dac3/spec_table.py")
LIMITS = ROOT / "signoff" / "dac3_sky130.limits.toml"


def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,layout\n" for row, where, value in rows))
    return path


def every_row(value=1.0):
    return [(row, "tt temp=27", value) for row in table.read_limits(LIMITS)]


def test_the_binding_rows_of_the_locked_limits_are_read():
    limits = table.read_limits(LIMITS)
    assert limits["settling"][:2] == (40, "max") and limits["start_up"][:2] == (7, "min")
    assert "element_noise" not in limits and "loop_sqnr_rc" not in limits


@pytest.mark.parametrize("value, sense, met", [(39.9, "max", True), (40.1, "max", False),
                                               (7.1, "min", True), (6.9, "min", False)])
def test_a_value_just_inside_and_just_past_each_kind_of_limit(value, sense, met):
    limit = 40 if sense == "max" else 7
    assert (table.margin(value, limit, sense) >= 0) is met


def test_an_unmet_row_is_shown_as_unmet(tmp_path):
    limits = table.read_limits(LIMITS)
    rows = [(row, where, 50.0 if row == "settling" else value) for row, where, value in every_row(10.0)]
    text = table.rst(table.read_values(values_file(tmp_path, rows), limits), limits, "a run")
    settling = text[text.index("   * - settling"):].split("   * - ")[1]
    assert "-10 ns" in settling and "- no" in settling


def test_a_missing_row_or_a_garbled_value_fails(tmp_path):
    limits = table.read_limits(LIMITS)
    rows = [entry for entry in every_row() if entry[0] != "start_up"]
    with pytest.raises(table.TableError, match="start_up"):
        table.read_values(values_file(tmp_path, rows), limits)
    rows = every_row() + [("settling", "ss temp=0", "fast")]
    with pytest.raises(table.TableError, match="unreadable"):
        table.read_values(values_file(tmp_path, rows), limits)
    with pytest.raises(table.TableError, match="missing"):
        table.read_values(tmp_path / "none.csv", limits)
