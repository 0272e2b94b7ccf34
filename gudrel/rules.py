import json
import math
import os
from pathlib import Path

# SG13G2 RULE VALUES (um, um2 for areas)
RULES = {
    "grid": 0.005,          # manufacturing grid
    "NW_c": 0.31,           # NWell enclosure of P+Activ
    "NW_d": 0.31,           # NWell space to N+Activ
    "NW_e": 0.24,           # NWell enclosure of NWell tie
    "NW_f": 0.24,           # NWell space to substrate tie
    "Act_a": 0.15,          # Activ width
    "Act_b": 0.21,          # Activ space
    "Act_c": 0.23,          # Activ drain/source extension
    "Act_d": 0.122,         # Activ area
    "Gat_a": 0.13,          # GatPoly width
    "Gat_b": 0.18,          # GatPoly space
    "Gat_c": 0.18,          # GatPoly end cap over Activ
    "Gat_d": 0.07,          # GatPoly space to Activ
    "Gat_e": 0.09,          # GatPoly area
    "pSD_c": 0.18,          # pSD enclosure of P+Activ in NWell
    "pSD_d": 0.18,          # pSD space to N+Activ in PWell
    "pSD_i": 0.3,           # pSD enclosure of PFET gate
    "pSD_j": 0.3,           # pSD space to NFET gate
    "Cnt_a": 0.16,          # Cont size
    "Cnt_b": 0.18,          # Cont space
    "Cnt_c": 0.07,          # Activ enclosure of Cont
    "Cnt_d": 0.07,          # GatPoly enclosure of Cont
    "Cnt_e": 0.14,          # Cont on GatPoly space to Activ
    "Cnt_f": 0.11,          # Cont on Activ space to GatPoly
    "M1_a": 0.16,           # Metal1 width
    "M1_b": 0.18,           # Metal1 space
    "M1_c1": 0.05,          # Metal1 end cap enclosure of Cont
    "M1_d": 0.09,           # Metal1 area
    "M1_e": 0.22,           # Metal1 space next to a wide line
    "M1_e_w": 0.3,          # width that makes a Metal1 line wide
    "V1_a": 0.19,           # Via1 size
    "V1_b": 0.22,           # Via1 space
    "V1_c": 0.01,           # Metal1 enclosure of Via1
    "V1_c1": 0.05,          # Metal1 end cap enclosure of Via1
    "Mn_a": 0.2,            # Metal2 width
    "Mn_b": 0.21,           # Metal2 space
    "Vn_c": 0.005,          # Metal2 enclosure of Via1
    "Vn_c1": 0.05,          # Metal2 end cap enclosure of Via1
    "Mn_d": 0.144,          # Metal2 area
}

KIT_RULES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


class RuleError(Exception):
    pass


def rule(name):
    return RULES[name]


def kit_rule_file(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule file cannot be found")
    return Path(root) / KIT_RULES


def load_kit_rules(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"kit rule file {path} is missing")
    try:
        data = json.loads(path.read_text())
        rules = data["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"kit rule file {path} cannot be read: {error}") from error
    if not isinstance(rules, dict):
        raise RuleError(f"kit rule file {path} has no drc_rules table")
    return rules


def compare(table, path):
    kit = load_kit_rules(path)
    problems = []
    for name, value in sorted(table.items()):
        if name not in kit:
            problems.append(f"{name}: not in the kit's rule file")
            continue
        try:
            expected = float(kit[name])
        except (TypeError, ValueError):
            problems.append(f"{name}: kit value {kit[name]!r} is not a number")
            continue
        if not math.isclose(float(value), expected, rel_tol=0, abs_tol=1e-9):
            problems.append(f"{name}: table {value} against kit {expected}")
    return problems


def main():
    import sys
    try:
        problems = compare(RULES, kit_rule_file())
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for line in problems:
        print(f"rules: {line}", file=sys.stderr)
    print(f"rules: {len(RULES)} entries, {len(problems)} differ from the kit")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
