import json

import pytest

from gudrel import rules


@pytest.fixture
def kit_file():
    return rules.kit_rule_file()


def test_table_matches_kit(kit_file):
    assert rules.compare(rules.RULES, kit_file) == []


def test_one_grid_step_off_fails(kit_file):
    for step in (rules.RULES["grid"], -rules.RULES["grid"]):
        table = dict(rules.RULES, Cnt_f=round(rules.RULES["Cnt_f"] + step, 3))
        problems = rules.compare(table, kit_file)
        assert len(problems) == 1 and problems[0].startswith("Cnt_f")


def test_rule_missing_from_kit_fails(kit_file, tmp_path):
    data = json.loads(kit_file.read_text())
    del data["drc_rules"]["Gat_c"]
    copy = tmp_path / "rules.json"
    copy.write_text(json.dumps(data))
    problems = rules.compare(rules.RULES, copy)
    assert problems == ["Gat_c: not in the kit's rule file"]


def test_unknown_table_entry_fails(kit_file):
    table = dict(rules.RULES, Gat_zz=0.2)
    assert rules.compare(table, kit_file) == ["Gat_zz: not in the kit's rule file"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.compare(rules.RULES, tmp_path / "none.json")


def test_garbled_file_fails(kit_file, tmp_path):
    copy = tmp_path / "rules.json"
    copy.write_text(kit_file.read_text()[:400])
    with pytest.raises(rules.RuleError, match="cannot be read"):
        rules.compare(rules.RULES, copy)


def test_non_numeric_kit_value_fails(kit_file, tmp_path):
    data = json.loads(kit_file.read_text())
    data["drc_rules"]["M1_a"] = "wide"
    copy = tmp_path / "rules.json"
    copy.write_text(json.dumps(data))
    assert rules.compare(rules.RULES, copy) == ["M1_a: kit value 'wide' is not a number"]


def test_wrong_kit_root_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.compare(rules.RULES, rules.kit_rule_file(tmp_path / "nokit"))
