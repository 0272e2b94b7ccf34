from pathlib import Path

import klayout.db as db
import pytest

from gudrel import cdl, variants

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "variants.toml"
CONFIG = ROOT / "signoff" / "variants.toml"

ONE = '''
[[variant]]
name = "gu_c2_x1_probe"
cell = "gu_c2_x1"
about = "probe"
sizes = {MNK1 = [0.2, 1.5]}
'''


def write(tmp_path, text, name="cases.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def config(tmp_path, cells):
    listed = ", ".join(f'"{cell}"' for cell in cells)
    return write(tmp_path, f'kind = "cells"\n[library]\ncells = [{listed}]\n', "config.toml")


def test_committed_list_agrees_with_its_configuration():
    variants.check_configuration(variants.read_cases(CASES), CONFIG)


def test_builds_gds_lef_and_resized_schematic(tmp_path):
    entry = variants.read_cases(write(tmp_path, ONE))[0]
    gds = variants.build_variant(entry, tmp_path / "out")
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["gu_c2_x1_probe"]
    schematic = cdl.read("gu_c2_x1_probe", tmp_path / "out" / "cdl" / "gu_c2_x1_probe.cdl")
    original = cdl.read("gu_c2_x1")
    assert (schematic.device("MNK1").w, schematic.device("MNK1").l) == (0.2, 1.5)
    for name, device in original.devices.items():
        if name != "MNK1":
            assert (schematic.device(name).w, schematic.device(name).l) == (device.w, device.l)
    assert (tmp_path / "out" / "lef" / "gu_c2_x1_probe.lef").read_text().count("MACRO gu_c2_x1_probe") == 1


@pytest.mark.parametrize("text, message", [
    ("", "lists no"),
    ("[[variant]\n", "cases.toml"),
    ('other = 1\n' + ONE, "unknown keys"),
    (ONE.replace('about = "probe"\n', ""), "exactly name"),
    (ONE.replace("gu_c2_x1_probe", "gu_c2_x1"), "no new cell name"),
    (ONE.replace("gu_c2_x1_probe", "Bad-Name"), "no new cell name"),
    (ONE + ONE, "listed twice"),
    (ONE.replace('cell = "gu_c2_x1"', 'cell = "nokit_inv_1"'), "unknown cell"),
    (ONE.replace("{MNK1 = [0.2, 1.5]}", "{}"), "changes no size"),
    (ONE.replace("[0.2, 1.5]", "[0.2]"), r"must be \[w, l\]"),
    (ONE.replace("[0.2, 1.5]", '["0.2", 1.5]'), r"must be \[w, l\]"),
    (ONE.replace("[0.2, 1.5]", "[true, 1.5]"), r"must be \[w, l\]"),
])
def test_bad_list_fails(tmp_path, text, message):
    with pytest.raises(variants.VariantError, match=message):
        variants.read_cases(write(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(variants.VariantError, match="no variant list"):
        variants.read_cases(tmp_path / "absent.toml")


def test_unknown_device_fails(tmp_path):
    entry = variants.read_cases(write(tmp_path, ONE.replace("MNK1", "MNX9")))[0]
    with pytest.raises(variants.VariantError, match="no device MNX9"):
        variants.build_variant(entry, tmp_path / "out")


@pytest.mark.parametrize("cells", [[], ["gu_c2_x1_probe", "gu_c2_x1_other"], ["gu_c2_x1_other"]])
def test_configuration_must_list_exactly_the_variants(tmp_path, cells):
    listed = variants.read_cases(write(tmp_path, ONE))
    with pytest.raises(variants.VariantError, match="lists"):
        variants.check_configuration(listed, config(tmp_path, cells))


def test_unreadable_configuration_fails(tmp_path):
    listed = variants.read_cases(write(tmp_path, ONE))
    with pytest.raises(variants.VariantError, match="cannot read"):
        variants.check_configuration(listed, write(tmp_path, "kind = 'cells'\n", "config.toml"))


def test_size_outside_the_rules_fails_the_command(tmp_path, capsys):
    cases = write(tmp_path, ONE.replace("[0.2, 1.5]", "[0.1, 1.5]"))
    assert variants.main(["--cases", str(cases), "--config", str(config(tmp_path, ["gu_c2_x1_probe"])),
                          "--out", str(tmp_path / "out")]) == 1
    assert "MNK1 w" in capsys.readouterr().err
    assert not (tmp_path / "out" / "gds" / "gu_c2_x1_probe.gds").exists()
