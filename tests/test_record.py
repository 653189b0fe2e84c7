import pytest

from conftest import load_script

record = load_script("doc/dac3/record.py")


def values(tmp_path, name, rows, comment=""):
    path = tmp_path / name
    path.write_text(comment + "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,layout\n"
                                                                          for row, where, value in rows))
    return path


@pytest.mark.parametrize("value, off", [(101.9, False), (102.1, True), (98.1, False), (97.9, True)])
def test_a_figure_just_inside_and_just_past_two_percent(tmp_path, value, off):
    recorded = record.read(values(tmp_path, "record.csv", [("settling", "tt temp=0", 100.0)], "# Written by x\n"))
    run = record.read(values(tmp_path, "values.csv", [("settling", "tt temp=0", value)]))
    assert bool(record.compare(run, recorded)) is off


def test_a_recorded_figure_missing_from_the_run_fails(tmp_path):
    recorded = record.read(values(tmp_path, "record.csv", [("settling", "tt temp=0", 5.0), ("settling", "ss temp=0", 6.0)]))
    run = record.read(values(tmp_path, "values.csv", [("settling", "tt temp=0", 5.0)]))
    assert record.compare(run, recorded) == ["settling at ss temp=0: recorded 6, not in the run"]


def test_a_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(record.RecordError, match="unreadable"):
        record.read(values(tmp_path, "values.csv", [("settling", "tt temp=0", "fast")]))
    with pytest.raises(record.RecordError, match="missing"):
        record.read(tmp_path / "none.csv")


def test_the_check_exits_one_on_a_miss(tmp_path):
    recorded = values(tmp_path, "record.csv", [("settling", "tt temp=0", 5.0)])
    assert record.main(["record.py", "check", str(values(tmp_path, "values.csv", [("settling", "tt temp=0", 5.5)])),
                        str(recorded)]) == 1
    assert record.main(["record.py", "check", str(values(tmp_path, "same.csv", [("settling", "tt temp=0", 5.05)])),
                        str(recorded)]) == 0
