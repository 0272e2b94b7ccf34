import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# At this share of its usual settling time, exactly one point of gu_c2_x1 is cut short: the B fall of
# b_last at the fastest slew and lightest load at slow, which has not reached 10% of VDD by the step's end.
SHORT = 0.27
ENOUGH = 0.28


def make_lib(tmp_path, scale):
    flags = f"--settle-scale {scale} --work {tmp_path / 'work'} --out {tmp_path / 'lib'}"
    environment = dict(os.environ, MAKEFLAGS="")
    return subprocess.run(["make", "-s", "lib", "CELLS=gu_c2_x1", f"CHAR_FLAGS={flags}"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_a_window_too_short_for_one_point_fails_make_lib(tmp_path):
    done = make_lib(tmp_path, SHORT)
    assert done.returncode != 0
    failures = re.findall(r"^gu_c2_x1 (\w+) (\w+): .*point \[(\d+), (\d+)\] failed: (.*)$", done.stderr, re.M)
    assert failures == [("slow", "b_last", "0", "0", failures[0][4])], done.stderr
    assert "has not settled" in failures[0][4]
    assert not (tmp_path / "lib").exists()


def test_just_past_that_window_make_lib_passes(tmp_path):
    done = make_lib(tmp_path, ENOUGH)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^runs: \d+ in \d+ groups on \d+ workers, \d+ s, largest worker \d+ MB resident$",
                     done.stdout, re.M)
    assert (tmp_path / "lib" / "gudrel_slow_1p08V_125C.lib").is_file()
