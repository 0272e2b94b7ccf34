import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COUNT = re.compile(r"^(tb_\w+): (\d+) checks, (\d+) mismatches$", re.M)

CHECKS = {"gu_c2_x1": 6144, "gu_dcvsl_xor2": 551, "gu_tgedcvsl_xor2": 416, "gu_ac2p_x1": 6144, "gu_cd2_x1": 12960}
DIRECTIONS = {"I": "input", "O": "output"}


class BenchFailure(Exception):
    pass


def model(cell):
    return ROOT / "cells" / cell / f"{cell}.v"


def run(command, folder):
    done = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode:
        raise BenchFailure(f"{command[0]} exited with {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def simulate(bench, models, folder):
    binary = folder / f"{bench.stem}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", bench.stem, "-o", binary, bench, *models], folder)
    output = run(["vvp", "-n", binary], folder).stdout
    counts = COUNT.findall(output)
    if len(counts) != 1 or counts[0][0] != bench.stem:
        raise BenchFailure(f"{bench.name} printed no count line\n{output}")
    return int(counts[0][1]), int(counts[0][2])


def patched(cell, folder, old, new):
    text = model(cell).read_text()
    assert old in text, f"the patch no longer fits {cell}.v"
    copy = folder / f"{cell}.v"
    copy.write_text(text.replace(old, new))
    return copy


def schematic_ports(cell):
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    pins = dict(word.split(":") for word in re.search(r"^\*\.PININFO (.*)$", text, re.M)[1].split())
    assert sorted(name for name, kind in pins.items() if kind == "B") == ["VDD", "VSS"]
    return {name: DIRECTIONS[kind] for name, kind in pins.items() if kind != "B"}


# MODELS
@pytest.mark.parametrize("cell", sorted(CHECKS))
def test_bench_passes(cell, tmp_path):
    checks, mismatches = simulate(CASES / f"tb_{cell}.v", [model(cell)], tmp_path)
    assert mismatches == 0
    assert checks == CHECKS[cell]


@pytest.mark.parametrize("cell", sorted(CHECKS))
def test_model_compiles_alone(cell, tmp_path):
    done = run(["iverilog", "-g2012", "-Wall", "-s", cell, "-o", tmp_path / "model.vvp", model(cell)], tmp_path)
    assert done.stdout + done.stderr == ""


@pytest.mark.parametrize("cell", sorted(CHECKS))
def test_yosys_reads_model(cell, tmp_path):
    netlist = tmp_path / "model.json"
    run(["yosys", "-q", "-p", f"read_verilog {model(cell)}; hierarchy -check -top {cell}; write_json {netlist}"], tmp_path)
    ports = json.loads(netlist.read_text())["modules"][cell]["ports"]
    assert {name: port["direction"] for name, port in ports.items()} == schematic_ports(cell)


# FAULTS THE BENCHES MUST FIND
FAULTS = {
    "c2_without_hold": ("gu_c2_x1", "  gu_c2_x1_state state (Q, A, B);", "  and (Q, A, B);"),
    "c2_starts_low": ("gu_c2_x1", "  input a, b;\n", "  input a, b;\n  initial q = 1'b0;\n"),
    "ac2p_without_hold": ("gu_ac2p_x1", "  gu_ac2p_x1_state state (Q, A, P);", "  and (Q, A, P);"),
    "ac2p_fall_needs_p": ("gu_ac2p_x1", "     0 ? : ? : 0;\n", "     0 0 : ? : 0;\n     0 1 : ? : -;\n"),
    "ac2p_starts_low": ("gu_ac2p_x1", "  input a, p;\n", "  input a, p;\n  initial q = 1'b0;\n"),
    "cd2_without_hold": (
        "gu_cd2_x1", "  gu_cd2_x1_state state (DONE, A, A_N, B, B_N);", "  assign DONE = (A | A_N) & (B | B_N);"
    ),
    "cd2_illegal_ignored": (
        "gu_cd2_x1",
        "     1  ?  1  ?  : ? : 1;\n     1  ?  ?  1  : ? : 1;\n     ?  1  1  ?  : ? : 1;\n     ?  1  ?  1  : ? : 1;\n",
        "     1  0  1  0  : ? : 1;\n     1  0  0  1  : ? : 1;\n     0  1  1  0  : ? : 1;\n     0  1  0  1  : ? : 1;\n",
    ),
    "cd2_one_pair_clears": ("gu_cd2_x1", "     0  0  ?  ?  : 0 : 0;", "     0  0  ?  ?  : ? : 0;"),
    "cd2_x_taken_low": (
        "gu_cd2_x1", "     1  ?  ?  ?  : 1 : 1;", "     1  ?  ?  ?  : 1 : 1;\n     1  x  0  x  : 0 : 0;"
    ),
    "cd2_starts_low": ("gu_cd2_x1", "  input a, a_n, b, b_n;\n", "  input a, a_n, b, b_n;\n  initial q = 1'b0;\n"),
    "dcvsl_combinational": (
        "gu_dcvsl_xor2",
        "  gu_dcvsl_xor2_rail rail (Y, PRE, pull_y, Y_N, illegal);\n  gu_dcvsl_xor2_rail rail_n (Y_N, PRE, pull_y_n, Y, illegal);",
        "  assign Y = !(PRE & pull_y);\n  assign Y_N = !(PRE & pull_y_n);",
    ),
    "dcvsl_rails_not_cut": (
        "gu_dcvsl_xor2",
        "  gu_dcvsl_xor2_rail rail (Y, PRE, pull_y, Y_N, illegal);\n  gu_dcvsl_xor2_rail rail_n (Y_N, PRE, pull_y_n, Y, illegal);",
        "  gu_dcvsl_xor2_rail rail (Y, PRE, pull_y, 1'b1, illegal);\n  gu_dcvsl_xor2_rail rail_n (Y_N, PRE, pull_y_n, 1'b1, illegal);",
    ),
    "dcvsl_illegal_ignored": ("gu_dcvsl_xor2", "  or (illegal, a_both, b_both);", "  assign illegal = 1'b0;"),
    "tg_combinational": (
        "gu_tgedcvsl_xor2",
        "  gu_tgedcvsl_xor2_rail rail (Y, PRE, fn, Y_N, illegal);\n  gu_tgedcvsl_xor2_rail rail_n (Y_N, PRE, f, Y, illegal);",
        "  assign Y = !(PRE & fn);\n  assign Y_N = !(PRE & f);",
    ),
    "tg_select_without_hold": (
        "gu_tgedcvsl_xor2",
        "  gu_tgedcvsl_xor2_select select_f (f, A_N, A, B, B_N);",
        "  assign f = (A_N & B) | (A & B_N);",
    ),
    "dcvsl_x_released": (
        "gu_dcvsl_xor2",
        "      1   1    x     0      :  0   :  0;",
        "      1   1    x     0      :  ?   :  0;",
    ),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_bench_finds_fault(fault, tmp_path):
    cell, old, new = FAULTS[fault]
    checks, mismatches = simulate(CASES / f"tb_{cell}.v", [patched(cell, tmp_path, old, new)], tmp_path)
    assert checks == CHECKS[cell]
    assert mismatches > 0


def test_garbled_model_fails(tmp_path):
    garbled = patched("gu_c2_x1", tmp_path, "endprimitive", "")
    with pytest.raises(BenchFailure, match="iverilog exited"):
        simulate(CASES / "tb_gu_c2_x1.v", [garbled], tmp_path)


def test_missing_count_line_fails(tmp_path):
    bench = tmp_path / "tb_gu_c2_x1.v"
    bench.write_text(CASES.joinpath("tb_gu_c2_x1.v").read_text().replace("$display(\"tb_gu_c2_x1:", "$display(\"done:"))
    with pytest.raises(BenchFailure, match="no count line"):
        simulate(bench, [model("gu_c2_x1")], tmp_path)
