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


# Product and long waits
# The bench runs the sequencer with its own defaults, and once more with
# long waits through one override, the only place a bench file may name a
# wait. Each long wait must overflow the counter that the defaults need,
# and forget must also overflow a counter sized from ready alone (design
# failure 7.1), so that a counter sized for too few waits shows in the run.
WAITS = ("READY_CYCLES", "FORGET_CYCLES", "ATTACK_CYCLES")
OVERRIDE = re.compile(r"\bnip_seq\s*#\s*\((.*?)\)\s*\w+\s*\(", re.S)


def counter_bits(longest):
    """Width of a counter that holds longest, as $clog2(longest + 1)."""
    return longest.bit_length()


def product_waits():
    text = (ROOT / logic_run.SOURCES[0]).read_text()
    waits = {name: int(value)
             for name, value in re.findall(r"parameter\s+int\s+(\w+_CYCLES)\s*=\s*(\d+)", text)}
    assert sorted(waits) == sorted(WAITS), f"rtl/nip_seq.sv gives waits {waits}"
    return waits


def test_bench_waits():
    overrides = []
    named = {}
    for name in logic_run.SOURCES[1:]:
        text = (ROOT / name).read_text()
        assert "defparam" not in text, f"{name} overrides a parameter"
        overrides += [(name, body) for body in OVERRIDE.findall(text)]
        named[name] = sum(text.count(wait) for wait in WAITS)
    assert len(overrides) == 1, f"{len(overrides)} overrides of nip_seq's parameters, expected one"

    name, body = overrides[0]
    named[name] -= 3
    assert not any(named.values()), f"a wait named outside the override: {named}"
    long_waits = {wait: int(value) for wait, value in re.findall(r"\.(\w+)\s*\(\s*(\d+)\s*\)", body)}
    assert sorted(long_waits) == sorted(WAITS), f"{name} overrides {body.split()}"

    defaults_range = 2 ** counter_bits(max(product_waits().values())) - 1
    for wait, value in long_waits.items():
        assert value > defaults_range, f"{wait} = {value} fits the defaults' counter (up to {defaults_range})"
    ready_range = 2 ** counter_bits(long_waits["READY_CYCLES"]) - 1
    assert long_waits["FORGET_CYCLES"] > max(long_waits["READY_CYCLES"], long_waits["ATTACK_CYCLES"])
    assert long_waits["FORGET_CYCLES"] > ready_range, "forget fits a counter sized from ready alone"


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
    project = copy_project(tmp_path)
    result = run_copy(project)
    assert result.returncode == 0
    assert result.stdout == "failures = 0\n"
    log = (project / "work" / "nip_seq_tb.log").read_text()
    for elaboration in ("tester", "field", "tester_long"):
        assert f"CASE nip_seq_tb.{elaboration}." in log, f"no case of {elaboration}"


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
