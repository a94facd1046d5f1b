import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_script(module, folder, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return values


def write_residue_log(folder, bump_mv):
    lines = []
    for k in range(1, 22):
        vin = 0.65 + 0.025 * (k - 1)
        held = 2 * (vin - 0.9) + (bump_mv * 1e-3 if k == 11 else 0.0)
        lines += [f"sample {k} {vin}", f"held {k} {held}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_residue_finds_a_bump_of_either_sign(tmp_path):
    write_residue_log(tmp_path, 1.0)
    up = figures(run_script("measure.residue", tmp_path).stdout)
    assert up["gain"] == pytest.approx(2.0, abs=1e-3)
    assert up["deviation_mv"] == pytest.approx(0.952, abs=0.01)
    assert up["offset_at_vcm_mv"] == pytest.approx(0.048, abs=0.01)
    write_residue_log(tmp_path, -1.0)
    down = figures(run_script("measure.residue", tmp_path).stdout)
    assert down["deviation_mv"] == pytest.approx(0.952, abs=0.01)


def test_residue_fails_without_its_log(tmp_path):
    result = run_script("measure.residue", tmp_path)
    assert result.returncode != 0
    assert "no run log" in result.stderr


def test_staircase_reads_codes_and_inputs(tmp_path):
    shutil.copy(os.path.join(CASES, "staircase_run.log"), tmp_path / "run.log")
    shutil.copy(os.path.join(CASES, "staircase_codes.log"), tmp_path / "codes.log")
    result = run_script("measure.staircase", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_7"] == 440
    assert values["max_error_lsb"] == pytest.approx(values["consecutive_max_error_lsb"])
    assert values["max_error_lsb"] == pytest.approx(9.02, abs=0.01)


def test_staircase_fails_when_a_code_is_missing(tmp_path):
    shutil.copy(os.path.join(CASES, "staircase_run.log"), tmp_path / "run.log")
    codes = open(os.path.join(CASES, "staircase_codes.log")).read().splitlines()
    (tmp_path / "codes.log").write_text("\n".join(codes[:-1]) + "\n")
    result = run_script("measure.staircase", tmp_path)
    assert result.returncode != 0
    assert "8 conversions were run but 7 codes were logged" in result.stderr


def test_ripple_refuses_to_run_outside_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = ROOT
    result = subprocess.run([sys.executable, "-m", "measure.ripple"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
