# ---------------------------------------------------------------------------
# test_logic_run.py   sequencer bench log, whole and damaged
# ---------------------------------------------------------------------------
import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_run)

CLEAN = """CASE nip_seq_tb.tester.run_case all_pass
PASS nip_seq_tb.tester.judge all_pass: done within the sequence budget
PASS nip_seq_tb.tester.judge all_pass: pass_mask 111, expected 111
END-OF-TEST checks 2 failures 0
"""

MISSED = """CASE nip_seq_tb.tester.run_case stuck_present
FAIL nip_seq_tb.tester.judge stuck_present: pass_mask 111, expected 000
PASS nip_seq_tb.tester.judge stuck_present: no unknown output after the first reset
FAIL nip_seq_tb.tester.judge stuck_present: each strobe after its wait
END-OF-TEST checks 3 failures 2
"""


# Whole logs
def test_clean_log():
    assert logic_run.read_log(CLEAN) == (2, 0, [])


def test_failures_counted():
    checks, failures, missed = logic_run.read_log(MISSED)
    assert (checks, failures) == (3, 2)
    assert all(line.startswith("FAIL") for line in missed)


# Damaged logs
@pytest.mark.parametrize("log", [
    "",
    CLEAN.replace("END-OF-TEST checks 2 failures 0\n", ""),
    CLEAN + "PASS nip_seq_tb.tester.judge all_pass: late line\n",
    CLEAN.replace("CASE", "VCD info: dumpfile opened\nCASE"),
    CLEAN.replace("checks 2", "checks 3"),
    MISSED.replace("failures 2", "failures 1"),
    "CASE nip_seq_tb.tester.run_case all_pass\nEND-OF-TEST checks 0 failures 0\n",
])
def test_garbled_log_fails(log):
    with pytest.raises(ValueError):
        logic_run.read_log(log)


# Product waits
# The bench must run the sequencer with its own defaults, so no bench file
# may name a wait or override a parameter of nip_seq.
def test_bench_runs_product_waits():
    for name in logic_run.SOURCES[1:]:
        text = (ROOT / name).read_text()
        for wait in ("READY_CYCLES", "FORGET_CYCLES", "ATTACK_CYCLES"):
            assert wait not in text, f"{name} names {wait}"
        assert re.search(r"\bnip_seq\s*#", text) is None, f"{name} overrides nip_seq's parameters"
        assert "defparam" not in text, f"{name} overrides a parameter"


# Whole runs on a damaged copy
def copy_project(tmp_path):
    for name in logic_run.SOURCES + ["benches/logic/run.py"]:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return tmp_path


def run_copy(project):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    return subprocess.run([sys.executable, "benches/logic/run.py", str(project / "work")],
                          cwd=project, capture_output=True, text=True, timeout=120)


def test_copy_passes(tmp_path):
    result = run_copy(copy_project(tmp_path))
    assert result.returncode == 0
    assert result.stdout == "failures = 0\n"


def test_compile_error_gives_no_figure(tmp_path):
    project = copy_project(tmp_path)
    rtl = project / "rtl" / "nip_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
    result = run_copy(project)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_cycle_limit_gives_no_figure(tmp_path):
    project = copy_project(tmp_path)
    bench = project / "benches" / "logic" / "nip_seq_tb.sv"
    text = bench.read_text()
    assert "MAX_CYCLES = 20000" in text
    bench.write_text(text.replace("MAX_CYCLES = 20000", "MAX_CYCLES = 300"))
    result = run_copy(project)
    assert result.returncode != 0
    assert "failures" not in result.stdout
