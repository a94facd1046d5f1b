import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = ["ip/cbsc_ctrl.sv", "model/cbsc_adc_behavioural.sv", "model/cbsc_adc_behavioural_tb.sv"]


def run_bench(root, folder):
    """Compiles and runs the behavioural testbench under root; returns its figures."""
    program = os.path.join(folder, "bench.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", program] + SOURCES,
                           cwd=root, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    assert build.stderr.strip() == "", build.stderr
    run = subprocess.run(["vvp", "-n", program], cwd=root, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    assert "failures" in values, run.stdout
    return values


def patched_copy(tmp_path, patch_name):
    copy = tmp_path / "copy"
    for source in SOURCES:
        os.makedirs(copy / os.path.dirname(source), exist_ok=True)
        shutil.copy(os.path.join(ROOT, source), copy / source)
    with open(os.path.join(CASES, patch_name)) as patch:
        result = subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=patch, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def test_model_meets_its_bench(tmp_path):
    values = run_bench(ROOT, tmp_path)
    assert values["failures"] == 0
    assert values["conversions"] >= 4096
    assert values["worst_error_lsb"] <= 1.0


@pytest.mark.parametrize("patch_name", ["behavioural_swapped_reference.patch", "behavioural_reference_step.patch"])
def test_bench_catches_a_broken_model(tmp_path, patch_name):
    copy = patched_copy(tmp_path, patch_name)
    values = run_bench(str(copy), tmp_path)
    assert values["failures"] > 100
