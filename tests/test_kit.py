import re

import pytest

from mudbrick.kit import Kit, KitError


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
