"""Sequencer bench tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import seq  # noqa: E402


def summary(counts, total=None, checks=10):
    """Testbench output with the given failures by case."""
    lines = ["running reset", "120000 ps reset: model mismatch: dut bias_en 1, model bias_en 0"]
    lines += [f"case {name} failures = {count} checks = {checks}" for name, count in counts.items()]
    lines.append(f"failures = {sum(counts.values()) if total is None else total}")
    lines.append("tb/mudif_seq_tb.sv:594: $finish called at 447552000 (1ps)")
    return "\n".join(lines) + "\n"


def clean_counts():
    return {name: 0 for name in seq.CASES}


def test_clean_summary():
    cases, total = seq.parse(summary(clean_counts()))
    assert cases == clean_counts()
    assert total == 0


def test_failures_add_up():
    counts = clean_counts()
    counts["enable_drop"] = 13
    counts["random"] = 1569
    cases, total = seq.parse(summary(counts))
    assert cases["enable_drop"] == 13
    assert cases["random"] == 1569
    assert total == 1582


def test_total_that_does_not_add_up_fails():
    counts = clean_counts()
    counts["reset"] = 2
    with pytest.raises(seq.BenchError, match="differs from the sum"):
        seq.parse(summary(counts, total=1))


@pytest.mark.parametrize("original, garbled", [
    ("case reset failures = 0 checks = 10", "case reset failures = x checks = 10"),
    ("case reset failures = 0 checks = 10", "case reset failures = 0"),
    ("case reset failures = 0 checks = 10", "case reset failures = -1 checks = 10"),
    ("failures = 0\n", "failures = 0 1\n"),
    ("failures = 0\n", "failures=0\n"),
])
def test_garbled_line_fails(original, garbled):
    text = summary(clean_counts()).replace(original, garbled, 1)
    with pytest.raises(seq.BenchError, match="garbled"):
        seq.parse(text)


def test_missing_case_fails():
    counts = clean_counts()
    del counts["trim_awake"]
    with pytest.raises(seq.BenchError, match="trim_awake"):
        seq.parse(summary(counts))


def test_missing_total_fails():
    text = summary(clean_counts()).replace("failures = 0\n", "")
    with pytest.raises(seq.BenchError, match="did not finish"):
        seq.parse(text)


def test_watchdog_fails():
    text = "running random\nwatchdog: no end after 40000 cycles\n"
    with pytest.raises(seq.BenchError, match="did not finish"):
        seq.parse(text)


def test_case_given_twice_fails():
    text = summary(clean_counts()).replace("failures = 0\n", "case reset failures = 0 checks = 10\nfailures = 0\n")
    with pytest.raises(seq.BenchError, match="second time"):
        seq.parse(text)


def test_unknown_case_fails():
    counts = clean_counts()
    counts["spare"] = 0
    with pytest.raises(seq.BenchError, match="unknown case"):
        seq.parse(summary(counts))


def test_case_without_checks_fails():
    with pytest.raises(seq.BenchError, match="checked nothing"):
        seq.parse(summary(clean_counts(), checks=0))


def test_missing_simulator_fails(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)}
    done = subprocess.run([sys.executable, "benches/seq.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr
    assert done.stdout == ""


def test_bench_on_the_rtl(tmp_path):
    # A missing simulator fails this test, never skips it
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert shutil.which("vvp"), "vvp is not on PATH"

    print(f"running benches/seq.py in {tmp_path}")
    done = subprocess.run([sys.executable, "benches/seq.py"], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stderr[-2000:]

    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.MULTILINE))
    assert set(figures) == {"failures"} | {f"{name}_failures" for name in seq.CASES}
    assert int(figures["failures"]) == sum(int(figures[f"{name}_failures"]) for name in seq.CASES)
    assert int(figures["failures"]) == 0, (tmp_path / seq.LOG).read_text()[-3000:]
