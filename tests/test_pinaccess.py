import pytest

from gudrel import pinaccess

ROOT = pinaccess.Path(__file__).resolve().parent.parent
HEADER = "VERSION 5.7 ;\nMACRO x\n  SIZE 1.92 BY 3.78 ;\n"


def lef(tmp_path, pins):
    text = HEADER
    for name, boxes in pins.items():
        text += f"  PIN {name}\n    PORT\n      LAYER Metal1 ;\n"
        for box in boxes:
            text += "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;\n".format(*box)
        text += f"    END\n  END {name}\n"
    text += "END x\n"
    path = tmp_path / "x.lef"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell", ["gu_c2_x1", "gu_dcvsl_xor2"])
def test_committed_cells_have_landings(cell):
    assert pinaccess.check(ROOT / "lef" / f"{cell}.lef") == []


def test_exact_fit_on_track_passes(tmp_path):
    path = lef(tmp_path, {"A": [(0.855, 1.0, 1.065, 1.29)]})
    assert pinaccess.check(path) == []
    assert pinaccess.landing_tracks([(0.855, 1.0, 1.065, 1.29)], 1.92) == [0.96]


def test_just_too_narrow_fails(tmp_path):
    path = lef(tmp_path, {"A": [(0.86, 1.0, 1.065, 1.29)]})
    assert pinaccess.check(path) == ["A: no on-track Via1 landing"]


def test_just_too_short_fails(tmp_path):
    path = lef(tmp_path, {"A": [(0.855, 1.0, 1.065, 1.285)]})
    assert pinaccess.check(path) == ["A: no on-track Via1 landing"]


def test_horizontal_landing_passes(tmp_path):
    path = lef(tmp_path, {"A": [(0.815, 1.0, 1.105, 1.21)]})
    assert pinaccess.check(path) == []


def test_off_track_fails(tmp_path):
    path = lef(tmp_path, {"A": [(0.6, 1.0, 0.84, 1.6)]})
    assert pinaccess.check(path) == ["A: no on-track Via1 landing"]


def test_landing_across_two_rectangles(tmp_path):
    path = lef(tmp_path, {"A": [(0.855, 1.0, 0.96, 1.4), (0.96, 1.0, 1.065, 1.4)]})
    assert pinaccess.check(path) == []


def test_supplies_are_not_judged(tmp_path):
    path = lef(tmp_path, {"VDD": [(0.0, 3.56, 1.92, 3.6)], "A": [(0.855, 1.0, 1.065, 1.4)]})
    assert pinaccess.check(path) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(pinaccess.PinAccessError, match="missing"):
        pinaccess.check(tmp_path / "none.lef")


def test_garbled_rect_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text(HEADER + "  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.8 1.0 wide ;\n")
    with pytest.raises(pinaccess.PinAccessError, match="cannot read"):
        pinaccess.check(path)


def test_unterminated_pin_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text(HEADER + "  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.855 1.0 1.065 1.4 ;\n")
    with pytest.raises(pinaccess.PinAccessError, match="no END"):
        pinaccess.check(path)


def test_no_size_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("MACRO x\n  PIN A\n  END A\nEND x\n")
    with pytest.raises(pinaccess.PinAccessError, match="no SIZE"):
        pinaccess.check(path)


def test_command_line_fails_on_bad_pin(tmp_path, capsys):
    path = lef(tmp_path, {"A": [(0.6, 1.0, 0.84, 1.6)]})
    assert pinaccess.main([str(path)]) == 1
    assert "no on-track Via1 landing" in capsys.readouterr().err
