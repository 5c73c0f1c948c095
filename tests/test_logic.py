"""Logic bench failing on broken controllers"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = Path("rtl") / "dll_ctrl.sv"
DECODE = Path("rtl") / "pi_decode.sv"


def copy_project(destination):
    """The bench, its cases, the stand-in and the RTL, laid out as in the project."""
    (destination / "benches").mkdir(parents=True)
    shutil.copy2(ROOT / "benches" / "logic.py", destination / "benches" / "logic.py")
    ignore = shutil.ignore_patterns("__pycache__")
    shutil.copytree(ROOT / "benches" / "logic", destination / "benches" / "logic", ignore=ignore)
    shutil.copytree(ROOT / "dll", destination / "dll", ignore=ignore)
    shutil.copytree(ROOT / "rtl", destination / "rtl")
    return destination


def edit(root, pattern, replacement, source=CONTROLLER):
    """Replace one line of the RTL in the copy; the pattern must match exactly once."""
    path = root / source
    text, count = re.subn(pattern, replacement, path.read_text(), flags=re.M)
    assert count == 1, f"{pattern!r} matched {count} times in {source}"
    path.write_text(text)


def run_bench(root, *cases):
    environment = dict(os.environ, SIGNOFF_DIR=str(root / "out"))
    environment.pop("PYTEST_CURRENT_TEST", None)
    command = [sys.executable, str(root / "benches" / "logic.py")]
    for case in cases:
        command += ["--case", case]
    print(f"running {' '.join(command[1:])}", flush=True)
    done = subprocess.run(command, cwd=root, env=environment, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    tail = "\n".join(done.stdout.splitlines()[-12:])
    print(tail)
    return done.returncode, {name: int(value) for name, value in figures.items()}, done.stdout


@pytest.fixture
def project(tmp_path):
    return copy_project(tmp_path / "project")


def test_clean_copy_passes(project):
    code, figures, _ = run_bench(project, "reset_state", "cold_start_2g0")
    assert code == 0
    assert figures == {"failures": 0, "cases": 2, "reset_unknowns": 0}


def test_lock_tied_low_is_a_failure(project):
    edit(project, r"^(\s*)lock(\s*)<= 1'b1;$", r"\1lock\2<= 1'b0;")
    code, figures, output = run_bench(project, "cold_start_2g0")
    assert code == 0
    assert figures["failures"] == 1 and figures["cases"] == 1
    assert "cold_start_2g0: no lock" in output


def test_unknown_output_is_counted(project):
    edit(project, r"^\s*assign pi_weight3 = pi_weight\[3\];$", "  assign pi_weight3 = 16'bx;")
    code, figures, _ = run_bench(project, "reset_state")
    assert code == 0
    assert figures["reset_unknowns"] == 16
    assert figures["failures"] == 1


def test_unreflected_weight_is_a_failure(project):
    edit(project, r"^\s*assign odd_weight = .*;$", "  assign odd_weight = {1'b0, fine};", DECODE)
    code, figures, output = run_bench(project, "lane_code_sweep")
    assert code == 0
    assert figures["failures"] == 1 and figures["cases"] == 1
    assert "lane_code_sweep: code 15 to 16: even select moved with 1 of the 16 units on its bus" in output
    assert "code 16: lines (2, 1, 0), (1, 1, 65535) expected" in output


def test_jumping_decode_is_a_failure(project):
    edit(project, r"^\s*assign next_code = [^;]*;$", "  assign next_code = code;", DECODE)
    code, figures, output = run_bench(project, "unrelated_clocks", "lane_code_jump")
    assert code == 0
    assert figures["failures"] == 2 and figures["cases"] == 2
    assert re.search(r"^  unrelated_clocks: \d+ port rule misses, first: cycle \d+: lane \d present code \d+ to "
                     r"\d+ \(\d+ steps\)", output, re.M)
    assert "lane_code_jump: code 0 to 70: 2 cycles" in output


def test_static_decode_is_a_failure(project):
    edit(project, r"^\s*assign even_target\s+= [^;]*;$", "  assign even_target = octant[2:1] + {1'b0, octant[0]};",
         DECODE)
    edit(project, r"^\s*assign odd_target\s+= [^;]*;$", "  assign odd_target = octant[2:1];", DECODE)
    edit(project, r"^\s*assign select_first\s+= [^;]*;$", "  assign select_first = 1'b0;", DECODE)
    code, figures, output = run_bench(project, "lane_code_sweep")
    assert code == 0
    assert figures["failures"] == 1 and figures["cases"] == 1
    assert "lane_code_sweep: code 15 to 16: even select and 1 weight line moved in one cycle" in output


def test_broken_build_is_no_pass(project):
    edit(project, r"^endmodule$", "endmodul")
    code, figures, output = run_bench(project, "reset_state")
    assert code != 0
    assert "failures" not in figures
    assert "build failed" in output
