import re

import pytest

from mudbrick.kit import Kit, KitError, Rule


def test_sky130_loads_with_named_rules(kit):
    assert kit.name == "sky130"
    assert kit.rule("diff_space") == 270
    assert kit.rules["diff_space"].name == "difftap.3"
    assert kit.magic_tech.name == "sky130A.tech"
    assert kit.ring_kinds == ["deep"]


def test_unknown_kit_is_named():
    with pytest.raises(KitError, match="no kit named 'nokit'"):
        Kit.load("nokit")


def test_missing_rule_is_named(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(re.sub(r"(?m)^licon_to_gate = .*\n", "", path.read_text()))
    with pytest.raises(KitError, match="missing rule licon_to_gate"):
        Kit.load("sky130", kit_folder)


def test_rule_without_its_name_fails(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(path.read_text().replace('diff_space = [0.27, "difftap.3"]', "diff_space = 0.27"))
    with pytest.raises(KitError, match="rule diff_space must be"):
        Kit.load("sky130", kit_folder)


def test_absent_magic_tech_file_fails(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(path.read_text().replace("sky130A.tech", "sky130A_missing.tech"))
    with pytest.raises(KitError, match="Magic tech file .*sky130A_missing.tech does not exist"):
        Kit.load("sky130", kit_folder)


def test_unnamed_magic_tech_file_fails(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(re.sub(r"(?m)^magic_tech = .*\n", "", path.read_text()))
    with pytest.raises(KitError, match="no Magic tech file is named"):
        Kit.load("sky130", kit_folder)


def test_garbled_kit_file_fails(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(path.read_text() + "\n[rules\n")
    with pytest.raises(KitError, match="not valid TOML"):
        Kit.load("sky130", kit_folder)


# SUPPLY VOLTAGE
def test_the_supply_voltage_is_read(kit):
    assert kit.vdd == 1.8


@pytest.mark.parametrize("pattern, replacement", [
    (r"(?m)^\[supply\]\nvdd = 1\.8\n", ""),
    (r"(?m)^vdd = 1\.8\n", ""),
])
def test_a_kit_without_a_supply_voltage_is_refused(kit_folder, pattern, replacement):
    path = kit_folder / "sky130.toml"
    text, count = re.subn(pattern, replacement, path.read_text())
    assert count == 1
    path.write_text(text)
    with pytest.raises(KitError, match=re.escape("kit sky130: no supply voltage is given ([supply] vdd)")):
        Kit.load("sky130", kit_folder)


@pytest.mark.parametrize("value, shown", [("0.0", "0.0"), ("-1.8", "-1.8"), ('"1.8"', "'1.8'"), ("true", "True"),
                                          ("nan", "nan"), ("inf", "inf")])
def test_a_garbled_supply_voltage_is_refused(kit_folder, value, shown):
    path = kit_folder / "sky130.toml"
    path.write_text(path.read_text().replace("vdd = 1.8\n", f"vdd = {value}\n"))
    with pytest.raises(KitError, match=re.escape(f"[supply] vdd must be a positive number in V, not {shown}")):
        Kit.load("sky130", kit_folder)


def test_a_supply_that_is_no_table_is_refused(kit_folder):
    path = kit_folder / "sky130.toml"
    text = path.read_text().replace("[supply]\nvdd = 1.8\n", "")
    path.write_text(text.replace('ring_kinds = ["deep"]\n', 'ring_kinds = ["deep"]\nsupply = 1.8\n', 1))
    with pytest.raises(KitError, match=re.escape("no supply voltage is given ([supply] vdd)")):
        Kit.load("sky130", kit_folder)


def test_a_supply_voltage_just_over_zero_is_taken(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(path.read_text().replace("vdd = 1.8\n", "vdd = 0.001\n"))
    assert Kit.load("sky130", kit_folder).vdd == 0.001


# RULES THAT A PART NEEDS
def test_a_needed_rule_is_given_with_its_name(kit):
    assert kit.needed_rule("a unit array", "tap_reach_grown") == Rule(14.915, "LU.2, as sky130A.tech grows it")


def test_a_needed_rule_that_the_kit_lacks_is_refused(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(re.sub(r"(?m)^tap_reach_grown = .*\n", "", path.read_text()))
    kit = Kit.load("sky130", kit_folder)
    with pytest.raises(KitError, match="kit sky130: a unit array needs rule tap_reach_grown"):
        kit.needed_rule("a unit array", "tap_reach_grown")
