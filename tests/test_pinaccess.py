import re

import pytest

from gudrel import pinaccess

ROOT = pinaccess.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pinaccess"
HEADER = "VERSION 5.7 ;\nMACRO x\n  SIZE 1.92 BY 3.78 ;\n"
EXACT_FIT = (0.855, 1.0, 1.065, 1.29)  # one landing on track 0.96, its Metal2 pad spans y 1.0 to 1.29


def lef(tmp_path, pins, obstruction=None):
    text = HEADER
    for name, boxes in pins.items():
        text += f"  PIN {name}\n    PORT\n      LAYER Metal1 ;\n"
        for box in boxes:
            text += "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;\n".format(*box)
        text += f"    END\n  END {name}\n"
    if obstruction:
        text += "  OBS\n"
        for layer, boxes in obstruction.items():
            text += f"    LAYER {layer} ;\n"
            for box in boxes:
                text += "      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;\n".format(*box)
        text += "  END\n"
    text += "END x\n"
    path = tmp_path / "x.lef"
    path.write_text(text)
    return path


def kit(tmp_path, edit):
    """A kit root whose technology LEF is the real one passed through edit."""
    text = edit(pinaccess.tech_lef_file().read_text())
    path = tmp_path / "kit" / pinaccess.TECH_LEF
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path / "kit"


def without_via(text, name):
    edited, count = re.subn(rf"^Via\s+{name}\s+DEFAULT\n.*?^\s*END {name}\n", "", text, flags=re.M | re.S)
    assert count == 1
    return edited


@pytest.fixture(scope="module")
def shapes():
    return pinaccess.router_via_shapes()


# COMMITTED VIEWS
@pytest.mark.parametrize("cell", ["gu_c2_x1", "gu_dcvsl_xor2", "gu_ac2p_x1", "gu_cd2_x1"])
def test_committed_cells_have_landings(cell):
    assert pinaccess.check(ROOT / "lef" / f"{cell}.lef") == []


def test_committed_obstruction_is_read():
    _, obstruction, width = pinaccess.read_lef(ROOT / "lef" / "gu_dcvsl_xor2.lef")
    assert width == 12480
    assert [len(obstruction[layer]) for layer in ("Metal1", "Via1", "Metal2")] == [24, 9, 6]
    assert obstruction["Metal2"][0] == (2645, 2190, 7820, 2390)


# SINGLE PINS
def test_exact_fit_on_track_passes(tmp_path, shapes):
    path = lef(tmp_path, {"A": [EXACT_FIT]})
    assert pinaccess.check(path) == []
    assert pinaccess.landings([pinaccess.read_lef(path)[0]["A"][0]], 1920, shapes) == {960: [1145]}


def test_just_too_narrow_fails(tmp_path):
    path = lef(tmp_path, {"A": [(0.86, 1.0, 1.065, 1.29)]})
    assert pinaccess.check(path) == ["A: no on-track Via1 landing"]


def test_just_too_short_fails(tmp_path):
    path = lef(tmp_path, {"A": [(0.855, 1.0, 1.065, 1.285)]})
    assert pinaccess.check(path) == ["A: no on-track Via1 landing"]


def test_horizontal_landing_passes(tmp_path, shapes):
    path = lef(tmp_path, {"A": [(0.815, 1.0, 1.105, 1.21)]})
    assert pinaccess.check(path) == []
    assert pinaccess.landings(pinaccess.read_lef(path)[0]["A"], 1920, shapes) == {960: [1105]}


@pytest.mark.parametrize("box", [(0.82, 1.0, 1.105, 1.21), (0.815, 1.005, 1.105, 1.21)])
def test_horizontal_landing_one_step_short_fails(tmp_path, box):
    assert pinaccess.check(lef(tmp_path, {"A": [box]})) == ["A: no on-track Via1 landing"]


def test_off_track_fails(tmp_path):
    path = lef(tmp_path, {"A": [(0.6, 1.0, 0.84, 1.6)]})
    assert pinaccess.check(path) == ["A: no on-track Via1 landing"]


def test_landing_across_two_rectangles(tmp_path):
    path = lef(tmp_path, {"A": [(0.855, 1.0, 0.96, 1.4), (0.96, 1.0, 1.065, 1.4)]})
    assert pinaccess.check(path) == []


def test_supplies_are_not_judged(tmp_path):
    path = lef(tmp_path, {"VDD": [(0.0, 3.56, 1.92, 3.6)], "A": [(0.855, 1.0, 1.065, 1.4)]})
    assert pinaccess.check(path) == []


# OBSTRUCTION
# The landing of EXACT_FIT is judged with the 0.29 um square pad from x 0.815 to 1.105 and y 1.0 to 1.29.
@pytest.mark.parametrize(
    "metal2, passes",
    [
        ((0.6, 1.5, 1.4, 1.7), True),  # above the pad
        ((0.6, 1.495, 1.4, 1.7), False),
        ((0.6, 0.59, 1.4, 0.79), True),  # below the pad
        ((0.6, 0.595, 1.4, 0.795), False),
        ((1.315, 0.5, 1.515, 2.0), True),  # right of the pad
        ((1.31, 0.5, 1.51, 2.0), False),
        ((0.405, 0.5, 0.605, 2.0), True),  # left of the pad
        ((0.41, 0.5, 0.61, 2.0), False),
        ((1.255, 1.44, 1.455, 1.64), True),  # off the pad corner, 0.15 by 0.15
        ((1.25, 1.435, 1.45, 1.635), False),
    ],
)
def test_pad_spacing_to_obstruction(tmp_path, metal2, passes):
    path = lef(tmp_path, {"A": [EXACT_FIT]}, {"Metal2": [metal2]})
    expected = [] if passes else ["A: no on-track Via1 landing clear of the obstruction"]
    assert pinaccess.check(path) == expected


@pytest.mark.parametrize("bottom, passes", [(1.46, True), (1.455, False)])
def test_via_spacing_to_obstruction(tmp_path, bottom, passes):
    path = lef(tmp_path, {"A": [EXACT_FIT]}, {"Via1": [(0.865, bottom, 1.055, bottom + 0.19)]})
    expected = [] if passes else ["A: no on-track Via1 landing clear of the obstruction"]
    assert pinaccess.check(path) == expected


def test_obstruction_leaves_the_other_landings(tmp_path):
    path = lef(tmp_path, {"A": [(0.855, 1.0, 1.065, 1.8)]}, {"Metal2": [(0.6, 1.5, 1.4, 1.7)]})
    assert pinaccess.check(path) == []


def test_obstruction_metal1_does_not_block(tmp_path):
    path = lef(tmp_path, {"A": [EXACT_FIT]}, {"Metal1": [(1.3, 1.0, 1.5, 1.3)]})
    assert pinaccess.check(path) == []


def test_no_obstruction_is_legal(tmp_path):
    _, obstruction, _ = pinaccess.read_lef(lef(tmp_path, {"A": [EXACT_FIT]}))
    assert obstruction == {"Metal1": [], "Via1": [], "Metal2": []}


# PAIRS
def test_pads_on_one_track_at_spacing(tmp_path):
    assert pinaccess.check(lef(tmp_path, {"A": [EXACT_FIT], "B": [(0.855, 1.5, 1.065, 1.79)]})) == []


def test_pads_on_one_track_one_step_closer(tmp_path):
    path = lef(tmp_path, {"A": [EXACT_FIT], "B": [(0.855, 1.495, 1.065, 1.785)]})
    assert pinaccess.check(path) == ["A/B: no landings clear of each other"]


# With the kit's values the Metal2 pad rule binds before the Via1 rule on every pair of tracks, so Mn_b is
# set to zero here to reach the Via1 limit.
@pytest.mark.parametrize("bottom, passes", [(1.41, True), (1.405, False)])
def test_vias_on_one_track_at_spacing(tmp_path, monkeypatch, bottom, passes):
    monkeypatch.setitem(pinaccess.RULES, "Mn_b", 0.0)
    path = lef(tmp_path, {"A": [EXACT_FIT], "B": [(0.855, bottom, 1.065, bottom + 0.29)]})
    assert pinaccess.check(path) == ([] if passes else ["A/B: no landings clear of each other"])


# Square pads on tracks 0.48 apart leave 0.19 sideways, so their centres need 0.38 vertically for a 0.09 corner gap.
@pytest.mark.parametrize("order", ["AB", "BA"])
@pytest.mark.parametrize("bottom, passes", [(1.38, True), (1.375, False)])
def test_neighbouring_tracks_at_spacing(tmp_path, order, bottom, passes):
    boxes = [(0.375, 1.0, 0.585, 1.29), (0.855, bottom, 1.065, bottom + 0.29)]
    path = lef(tmp_path, dict(zip(order, ([box] for box in boxes))))
    assert pinaccess.check(path) == ([] if passes else ["A/B: no landings clear of each other"])


def test_neighbouring_tracks_level_pads_clash(tmp_path):
    path = lef(tmp_path, {"A": [(0.365, 1.0, 0.595, 1.29)], "B": [(0.845, 1.0, 1.075, 1.29)]})
    assert pinaccess.check(path) == ["A/B: no landings clear of each other"]


def test_second_track_over_is_clear(tmp_path):
    path = lef(tmp_path, {"A": [(0.375, 1.0, 0.585, 1.29)], "B": [(1.335, 1.0, 1.545, 1.29)]})
    assert pinaccess.check(path) == []


# A_N and B in the top band of the first drawn gu_dcvsl_xor2, where the router put its Via1 landings too close.
def test_first_xor2_top_band_pair_fails(shapes):
    path = CASES / "xor2_top_band.lef"
    pins, _, width = pinaccess.read_lef(path)
    band = list(range(2885, 3236, 5))
    assert pinaccess.landings(pins["A_N"], width, shapes) == {8160: band}
    assert pinaccess.landings(pins["B"], width, shapes) == {8640: band}
    assert pinaccess.check(path) == ["A_N/B: no landings clear of each other"]


# A is tall and B is an exact fit, so only the landing on A farthest from B can clear B.
@pytest.mark.parametrize("order", ["AB", "BA"])
@pytest.mark.parametrize(
    "pins, passes",
    [
        ({"A": (0.855, 1.0, 1.065, 1.4), "B": (0.855, 1.5, 1.065, 1.79)}, True),  # A below B
        ({"A": (0.855, 1.0, 1.065, 1.4), "B": (0.855, 1.495, 1.065, 1.785)}, False),
        ({"A": (0.855, 1.39, 1.065, 1.79), "B": EXACT_FIT}, True),  # A above B
        ({"A": (0.855, 1.385, 1.065, 1.785), "B": EXACT_FIT}, False),
    ],
)
def test_pair_verdict_ignores_pin_order(tmp_path, order, pins, passes):
    path = lef(tmp_path, {name: [pins[name]] for name in order})
    assert pinaccess.check(path) == ([] if passes else ["A/B: no landings clear of each other"])


def test_only_the_crowded_pair_is_reported(tmp_path):
    pins = {
        "A": [(0.855, 0.5, 1.065, 0.79)],
        "B": [EXACT_FIT],  # 0.21 above A
        "C": [(0.855, 1.495, 1.065, 1.785)],  # 0.205 above B
    }
    assert pinaccess.check(lef(tmp_path, pins)) == ["B/C: no landings clear of each other"]


def test_pair_is_not_judged_for_a_pin_without_landing(tmp_path):
    path = lef(tmp_path, {"A": [EXACT_FIT], "B": [(0.86, 1.0, 1.065, 1.29)]})
    assert pinaccess.check(path) == ["B: no on-track Via1 landing"]


# ROUTER VIAS
def test_kit_vias_are_read(shapes):
    assert shapes == pinaccess.ViaShapes(
        enclosures=((-145, -105, 145, 105), (-105, -145, 105, 145)),
        cut=(-95, -95, 95, 95),
        pad=(-145, -145, 145, 145),
    )


@pytest.mark.parametrize(
    "name, old, new, pad",
    [
        ("Via1_XX", "RECT -0.145 -0.1 0.145 0.1 ;", "RECT -0.145 -0.2 0.145 0.2 ;", (-145, -200, 145, 200)),
        ("Via1_XY", "RECT -0.1 -0.145 0.1 0.145 ;", "RECT -0.2 -0.145 0.2 0.145 ;", (-200, -145, 200, 145)),
    ],
)
def test_pad_is_the_envelope_of_the_vias(tmp_path, name, old, new, pad):
    def edit(text):
        start = text.index(f"Via  {name} DEFAULT")
        end = text.index(f"END {name}\n", start)
        return text[:start] + text[start:end].replace(old, new) + text[end:]

    assert pinaccess.router_via_shapes(kit(tmp_path, edit)).pad == pad


def test_nokit_root_fails(tmp_path):
    with pytest.raises(pinaccess.PinAccessError, match="technology LEF .*nokit.* is missing"):
        pinaccess.check(lef(tmp_path, {"A": [EXACT_FIT]}), pdk_root="nokit")


def test_command_line_fails_on_nokit_root(tmp_path, monkeypatch, capsys):
    path = lef(tmp_path, {"A": [EXACT_FIT]})
    monkeypatch.setenv("PDK_ROOT", "nokit")
    assert pinaccess.main([str(path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_unset_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pinaccess.PinAccessError, match="PDK_ROOT is not set"):
        pinaccess.check(lef(tmp_path, {"A": [EXACT_FIT]}))


def test_tech_lef_without_via1_xy_fails(tmp_path):
    root = kit(tmp_path, lambda text: without_via(text, "Via1_XY"))
    assert "Via1_XY_s" in (root / pinaccess.TECH_LEF).read_text()
    with pytest.raises(pinaccess.PinAccessError, match="has no Via1_XY$"):
        pinaccess.check(lef(tmp_path, {"A": [EXACT_FIT]}), pdk_root=root)


def test_via_that_is_not_default_fails(tmp_path):
    root = kit(tmp_path, lambda text: text.replace("Via  Via1_YX DEFAULT", "Via  Via1_YX"))
    with pytest.raises(pinaccess.PinAccessError, match="Via1_YX is not a DEFAULT via"):
        pinaccess.router_via_shapes(root)


def test_via_without_metal2_fails(tmp_path):
    def edit(text):
        start = text.index("Via  Via1_YY DEFAULT")
        end = text.index("END Via1_YY\n", start)
        block = text[start:end].replace("LAYER Metal2 ;", "").replace("RECT -0.1 -0.145 0.1 0.145 ;", "")
        return text[:start] + block + text[end:]

    with pytest.raises(pinaccess.PinAccessError, match="Via1_YY has no Metal2 shape"):
        pinaccess.router_via_shapes(kit(tmp_path, edit))


def test_garbled_via_rect_fails(tmp_path):
    root = kit(tmp_path, lambda text: text.replace("RECT -0.145 -0.105 0.145 0.105 ;", "RECT -0.145 -0.105 ;", 1))
    with pytest.raises(pinaccess.PinAccessError, match="cannot read"):
        pinaccess.router_via_shapes(root)


def test_unterminated_via_fails(tmp_path):
    root = kit(tmp_path, lambda text: text.replace("END Via1_YY\n", "", 1))
    with pytest.raises(pinaccess.PinAccessError, match="VIA Via1_YY_s inside Via1_YY"):
        pinaccess.router_via_shapes(root)


def test_truncated_tech_lef_fails(tmp_path):
    root = kit(tmp_path, lambda text: text[: text.index("END Via1_YY\n")])
    with pytest.raises(pinaccess.PinAccessError, match="Via1_YY has no END"):
        pinaccess.router_via_shapes(root)


def test_unreadable_tech_lef_fails(tmp_path):
    path = tmp_path / "kit" / pinaccess.TECH_LEF
    path.parent.mkdir(parents=True)
    path.write_bytes(b"\xff\xfe\x00Via1")
    with pytest.raises(pinaccess.PinAccessError, match="cannot be read"):
        pinaccess.router_via_shapes(tmp_path / "kit")


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(pinaccess.PinAccessError, match="missing"):
        pinaccess.check(tmp_path / "none.lef")


def test_garbled_rect_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text(HEADER + "  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.8 1.0 wide ;\n")
    with pytest.raises(pinaccess.PinAccessError, match="cannot read"):
        pinaccess.check(path)


@pytest.mark.parametrize("layer", ["Metal1", "Via1", "Metal2", "Metal3"])
def test_garbled_obstruction_rect_fails(tmp_path, layer):
    path = lef(tmp_path, {"A": [EXACT_FIT]})
    path.write_text(path.read_text().replace("END x", f"  OBS\n    LAYER {layer} ;\n      RECT 0.8 1.0 1.2 ;\n  END\nEND x"))
    with pytest.raises(pinaccess.PinAccessError, match="cannot read"):
        pinaccess.check(path)


def test_unterminated_pin_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text(HEADER + "  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.855 1.0 1.065 1.4 ;\n")
    with pytest.raises(pinaccess.PinAccessError, match="no END"):
        pinaccess.check(path)


def test_unterminated_obstruction_fails(tmp_path):
    path = lef(tmp_path, {"A": [EXACT_FIT]})
    path.write_text(path.read_text().replace("END x", "  OBS\n    LAYER Metal2 ;\n      RECT 0.6 2.0 1.4 2.2 ;\nEND x"))
    with pytest.raises(pinaccess.PinAccessError, match="OBS has no END"):
        pinaccess.check(path)


def test_no_size_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text("MACRO x\n  PIN A\n  END A\nEND x\n")
    with pytest.raises(pinaccess.PinAccessError, match="no SIZE"):
        pinaccess.check(path)


# COMMAND LINE
def test_command_line_fails_on_bad_pin(tmp_path, capsys):
    path = lef(tmp_path, {"A": [(0.6, 1.0, 0.84, 1.6)]})
    assert pinaccess.main([str(path)]) == 1
    assert "no on-track Via1 landing" in capsys.readouterr().err


def test_command_line_fails_on_crowded_pair(tmp_path, capsys):
    path = lef(tmp_path, {"A": [EXACT_FIT], "B": [(0.855, 1.495, 1.065, 1.785)]})
    assert pinaccess.main([str(path)]) == 1
    assert "A/B: no landings clear of each other" in capsys.readouterr().err


def test_command_line_passes_committed_cells(capsys):
    assert pinaccess.main([str(ROOT / "lef" / "gu_c2_x1.lef")]) == 0
