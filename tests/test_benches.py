import os
import shutil
import subprocess
import sys

import pytest

from test_transfers import two_transfers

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


def write_residue_log(folder, bump_mv=0.0, later_mv=0.0):
    """Thirteen inputs through an ideal stage: one first-transfer residue bumped, later ones offset."""
    lines = []
    for k in range(1, 14):
        vin = 0.65 + 0.5 * (k - 1) / 12
        held = 2 * (vin - 0.9) + (bump_mv * 1e-3 if k == 7 else 0.0)
        step_ba = 1 if held > 0.2 else (-1 if held < -0.2 else 0)
        held_ba = 2 * held - 0.5 * step_ba + later_mv * 1e-3
        step_ab = 1 if held_ba > 0.2 else (-1 if held_ba < -0.2 else 0)
        held_ab = 2 * held_ba - 0.5 * step_ab + 0.5 * later_mv * 1e-3
        lines += [f"sample {k} {vin}", f"held {k} {held}", f"held_ba {k} {held_ba}", f"step_ba {k} {step_ba}",
                  f"held_ab {k} {held_ab}", f"step_ab {k} {step_ab}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_residue_finds_a_bump_of_either_sign(tmp_path):
    write_residue_log(tmp_path, 1.0)
    up = figures(run_script("measure.residue", tmp_path).stdout)
    assert up["gain"] == pytest.approx(2.0, abs=1e-3)
    assert up["first_deviation_mv"] == pytest.approx(12 / 13, abs=0.01)
    assert up["offset_at_vcm_mv"] == pytest.approx(1 / 13, abs=0.01)
    assert up["deviation_mv"] >= up["first_deviation_mv"]
    write_residue_log(tmp_path, -1.0)
    down = figures(run_script("measure.residue", tmp_path).stdout)
    assert down["first_deviation_mv"] == pytest.approx(12 / 13, abs=0.01)


def test_residue_reads_later_offsets_apart(tmp_path):
    write_residue_log(tmp_path, 0.0, 6.0)
    values = figures(run_script("measure.residue", tmp_path).stdout)
    assert values["offset_at_vcm_mv"] == pytest.approx(0.0, abs=0.01)
    assert values["later_b_to_a_offset_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["later_a_to_b_offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["later_offset_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["deviation_mv"] == pytest.approx(0.0, abs=0.01)
    write_residue_log(tmp_path, 0.0, -6.0)
    values = figures(run_script("measure.residue", tmp_path).stdout)
    assert values["later_offset_mv"] == pytest.approx(-6.0, abs=0.01)


def test_residue_fails_without_later_transfers(tmp_path):
    write_residue_log(tmp_path)
    kept = [line for line in (tmp_path / "run.log").read_text().splitlines() if not line.startswith("held_ab")]
    (tmp_path / "run.log").write_text("\n".join(kept) + "\n")
    result = run_script("measure.residue", tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_residue_fails_without_its_log(tmp_path):
    result = run_script("measure.residue", tmp_path)
    assert result.returncode != 0
    assert "no run log" in result.stderr


def write_waves(folder):
    """The two transfers of the timing tests, written as ngspice's wrdata writes them."""
    waves = two_transfers()
    names = ["time"] + [name for name in waves if name != "time"]
    rows = [" ".join(names)]
    rows += [" ".join(f"{waves[name][k]:.6e}" for name in names) for k in range(len(waves["time"]))]
    (folder / "waves.txt").write_text("\n".join(rows) + "\n")


def test_staircase_reads_codes_inputs_and_timing(tmp_path):
    shutil.copy(os.path.join(CASES, "staircase_run.log"), tmp_path / "run.log")
    shutil.copy(os.path.join(CASES, "staircase_codes.log"), tmp_path / "codes.log")
    write_waves(tmp_path)
    result = run_script("measure.staircase", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code_7"] == 440
    assert values["max_error_lsb"] == pytest.approx(values["consecutive_max_error_lsb"])
    assert values["max_error_lsb"] == pytest.approx(9.02, abs=0.01)
    assert values["transfers"] == 2
    assert values["edge_to_s_margin_ns"] == pytest.approx(465, abs=0.5)
    assert values["lowest_summing_node_v"] == pytest.approx(0.15, abs=0.01)


def test_staircase_fails_when_a_code_is_missing(tmp_path):
    shutil.copy(os.path.join(CASES, "staircase_run.log"), tmp_path / "run.log")
    codes = open(os.path.join(CASES, "staircase_codes.log")).read().splitlines()
    (tmp_path / "codes.log").write_text("\n".join(codes[:-1]) + "\n")
    write_waves(tmp_path)
    result = run_script("measure.staircase", tmp_path)
    assert result.returncode != 0
    assert "8 conversions were run but 7 codes were logged" in result.stderr


def test_staircase_fails_without_waveforms(tmp_path):
    shutil.copy(os.path.join(CASES, "staircase_run.log"), tmp_path / "run.log")
    shutil.copy(os.path.join(CASES, "staircase_codes.log"), tmp_path / "codes.log")
    result = run_script("measure.staircase", tmp_path)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr
    assert " = " not in result.stdout


def test_ripple_refuses_to_run_outside_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = ROOT
    result = subprocess.run([sys.executable, "-m", "measure.ripple"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_ripple_runs_its_decks_one_at_a_time(tmp_path, monkeypatch, capsys):
    import threading
    import time
    import measure.ripple as ripple

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    lock = threading.Lock()
    state = {"running": 0, "most": 0, "decks": []}

    def fake_run(folder, text):
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
        state["decks"].append(text)
        time.sleep(0.05)
        with lock:
            state["running"] -= 1
        return 500 if folder.endswith("quiet") else 502

    monkeypatch.setattr(ripple, "run", fake_run)
    ripple.main()
    values = figures(capsys.readouterr().out)
    assert state["most"] == 1
    assert len(state["decks"]) == 9
    assert values["reference_code"] == 500
    assert values["code_change_lsb_rms"] == pytest.approx(2.0)
